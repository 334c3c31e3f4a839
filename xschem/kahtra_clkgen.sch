v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p0 lab=RAIL}
C {ipin.sym} -300 60 0 0 {name=p1 lab=CK}
C {opin.sym} -200 120 0 0 {name=p2 lab=CLK}
C {opin.sym} -200 180 0 0 {name=p3 lab=CLKB}
C {iopin.sym} -300 240 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MP0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N -20 560 -60 560 {lab=CK}
C {lab_pin.sym} -60 560 0 0 {name=l1 sig_type=std_logic lab=CK}
N 20 530 20 510 {lab=RAIL}
C {lab_pin.sym} 20 510 0 1 {name=l2 sig_type=std_logic lab=RAIL}
N 20 560 60 560 {lab=RAIL}
C {lab_pin.sym} 60 560 0 1 {name=l3 sig_type=std_logic lab=RAIL}
N 20 590 20 610 {lab=CKN}
C {lab_pin.sym} 20 610 0 1 {name=l4 sig_type=std_logic lab=CKN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N -20 720 -60 720 {lab=CK}
C {lab_pin.sym} -60 720 0 0 {name=l5 sig_type=std_logic lab=CK}
N 20 690 20 670 {lab=CKN}
C {lab_pin.sym} 20 670 0 1 {name=l6 sig_type=std_logic lab=CKN}
N 20 720 60 720 {lab=VSS}
C {lab_pin.sym} 60 720 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 20 750 20 770 {lab=VSS}
C {lab_pin.sym} 20 770 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter,
light load on the mux} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MP1A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 280 220 240 220 {lab=CKN}
C {lab_pin.sym} 240 220 0 0 {name=l9 sig_type=std_logic lab=CKN}
N 320 190 320 170 {lab=RAIL}
C {lab_pin.sym} 320 170 0 1 {name=l10 sig_type=std_logic lab=RAIL}
N 320 220 360 220 {lab=RAIL}
C {lab_pin.sym} 360 220 0 1 {name=l11 sig_type=std_logic lab=RAIL}
N 320 250 320 270 {lab=X1}
C {lab_pin.sym} 320 270 0 1 {name=l12 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 220 0 0 {name=MP1B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 460 220 420 220 {lab=X2}
C {lab_pin.sym} 420 220 0 0 {name=l13 sig_type=std_logic lab=X2}
N 500 190 500 170 {lab=RAIL}
C {lab_pin.sym} 500 170 0 1 {name=l14 sig_type=std_logic lab=RAIL}
N 500 220 540 220 {lab=RAIL}
C {lab_pin.sym} 540 220 0 1 {name=l15 sig_type=std_logic lab=RAIL}
N 500 250 500 270 {lab=X1}
C {lab_pin.sym} 500 270 0 1 {name=l16 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 400 0 0 {name=MN1A l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 370 400 330 400 {lab=CKN}
C {lab_pin.sym} 330 400 0 0 {name=l17 sig_type=std_logic lab=CKN}
N 410 370 410 350 {lab=X1}
C {lab_pin.sym} 410 350 0 1 {name=l18 sig_type=std_logic lab=X1}
N 410 400 450 400 {lab=VSS}
C {lab_pin.sym} 450 400 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 410 430 410 450 {lab=S1}
C {lab_pin.sym} 410 450 0 1 {name=l20 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 540 0 0 {name=MN1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 370 540 330 540 {lab=X2}
C {lab_pin.sym} 330 540 0 0 {name=l21 sig_type=std_logic lab=X2}
N 410 510 410 490 {lab=S1}
C {lab_pin.sym} 410 490 0 1 {name=l22 sig_type=std_logic lab=S1}
N 410 540 450 540 {lab=VSS}
C {lab_pin.sym} 450 540 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 410 570 410 590 {lab=VSS}
C {lab_pin.sym} 410 590 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 220 0 0 {name=MP10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 640 220 600 220 {lab=X1}
C {lab_pin.sym} 600 220 0 0 {name=l25 sig_type=std_logic lab=X1}
N 680 190 680 170 {lab=RAIL}
C {lab_pin.sym} 680 170 0 1 {name=l26 sig_type=std_logic lab=RAIL}
N 680 220 720 220 {lab=RAIL}
C {lab_pin.sym} 720 220 0 1 {name=l27 sig_type=std_logic lab=RAIL}
N 680 250 680 270 {lab=X1I}
C {lab_pin.sym} 680 270 0 1 {name=l28 sig_type=std_logic lab=X1I}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=MN10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 640 400 600 400 {lab=X1}
C {lab_pin.sym} 600 400 0 0 {name=l29 sig_type=std_logic lab=X1}
N 680 370 680 350 {lab=X1I}
C {lab_pin.sym} 680 350 0 1 {name=l30 sig_type=std_logic lab=X1I}
N 680 400 720 400 {lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 680 430 680 450 {lab=VSS}
C {lab_pin.sym} 680 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MP11 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
N 820 220 780 220 {lab=X1I}
C {lab_pin.sym} 780 220 0 0 {name=l33 sig_type=std_logic lab=X1I}
N 860 190 860 170 {lab=RAIL}
C {lab_pin.sym} 860 170 0 1 {name=l34 sig_type=std_logic lab=RAIL}
N 860 220 900 220 {lab=RAIL}
C {lab_pin.sym} 900 220 0 1 {name=l35 sig_type=std_logic lab=RAIL}
N 860 250 860 270 {lab=Y11}
C {lab_pin.sym} 860 270 0 1 {name=l36 sig_type=std_logic lab=Y11}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MN11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 820 400 780 400 {lab=X1I}
C {lab_pin.sym} 780 400 0 0 {name=l37 sig_type=std_logic lab=X1I}
N 860 370 860 350 {lab=Y11}
C {lab_pin.sym} 860 350 0 1 {name=l38 sig_type=std_logic lab=Y11}
N 860 400 900 400 {lab=VSS}
C {lab_pin.sym} 900 400 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 860 430 860 450 {lab=VSS}
C {lab_pin.sym} 860 450 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MP12 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
N 1020 220 980 220 {lab=Y11}
C {lab_pin.sym} 980 220 0 0 {name=l41 sig_type=std_logic lab=Y11}
N 1060 190 1060 170 {lab=RAIL}
C {lab_pin.sym} 1060 170 0 1 {name=l42 sig_type=std_logic lab=RAIL}
N 1060 220 1100 220 {lab=RAIL}
C {lab_pin.sym} 1100 220 0 1 {name=l43 sig_type=std_logic lab=RAIL}
N 1060 250 1060 270 {lab=Y12}
C {lab_pin.sym} 1060 270 0 1 {name=l44 sig_type=std_logic lab=Y12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN12 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 1020 400 980 400 {lab=Y11}
C {lab_pin.sym} 980 400 0 0 {name=l45 sig_type=std_logic lab=Y11}
N 1060 370 1060 350 {lab=Y12}
C {lab_pin.sym} 1060 350 0 1 {name=l46 sig_type=std_logic lab=Y12}
N 1060 400 1100 400 {lab=VSS}
C {lab_pin.sym} 1100 400 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1060 430 1060 450 {lab=VSS}
C {lab_pin.sym} 1060 450 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 220 0 0 {name=MP13 l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=117.2u pd=100.6u}
N 1220 220 1180 220 {lab=Y12}
C {lab_pin.sym} 1180 220 0 0 {name=l49 sig_type=std_logic lab=Y12}
N 1260 190 1260 170 {lab=RAIL}
C {lab_pin.sym} 1260 170 0 1 {name=l50 sig_type=std_logic lab=RAIL}
N 1260 220 1300 220 {lab=RAIL}
C {lab_pin.sym} 1300 220 0 1 {name=l51 sig_type=std_logic lab=RAIL}
N 1260 250 1260 270 {lab=Y13}
C {lab_pin.sym} 1260 270 0 1 {name=l52 sig_type=std_logic lab=Y13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MN13 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
N 1220 400 1180 400 {lab=Y12}
C {lab_pin.sym} 1180 400 0 0 {name=l53 sig_type=std_logic lab=Y12}
N 1260 370 1260 350 {lab=Y13}
C {lab_pin.sym} 1260 350 0 1 {name=l54 sig_type=std_logic lab=Y13}
N 1260 400 1300 400 {lab=VSS}
C {lab_pin.sym} 1300 400 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1260 430 1260 450 {lab=VSS}
C {lab_pin.sym} 1260 450 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 220 0 0 {name=MP14 l=0.5u w=384u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=75.36p ad=72.96p ps=418.8u pd=402.2u}
N 1420 220 1380 220 {lab=Y13}
C {lab_pin.sym} 1380 220 0 0 {name=l57 sig_type=std_logic lab=Y13}
N 1460 190 1460 170 {lab=RAIL}
C {lab_pin.sym} 1460 170 0 1 {name=l58 sig_type=std_logic lab=RAIL}
N 1460 220 1500 220 {lab=RAIL}
C {lab_pin.sym} 1500 220 0 1 {name=l59 sig_type=std_logic lab=RAIL}
N 1460 250 1460 270 {lab=CLK}
C {lab_pin.sym} 1460 270 0 1 {name=l60 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MN14 l=0.5u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.7u pd=134.1u}
N 1420 400 1380 400 {lab=Y13}
C {lab_pin.sym} 1380 400 0 0 {name=l61 sig_type=std_logic lab=Y13}
N 1460 370 1460 350 {lab=CLK}
C {lab_pin.sym} 1460 350 0 1 {name=l62 sig_type=std_logic lab=CLK}
N 1460 400 1500 400 {lab=VSS}
C {lab_pin.sym} 1500 400 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 1460 430 1460 450 {lab=VSS}
C {lab_pin.sym} 1460 450 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 860 0 0 {name=MP2A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 280 860 240 860 {lab=CK}
C {lab_pin.sym} 240 860 0 0 {name=l65 sig_type=std_logic lab=CK}
N 320 830 320 810 {lab=RAIL}
C {lab_pin.sym} 320 810 0 1 {name=l66 sig_type=std_logic lab=RAIL}
N 320 860 360 860 {lab=RAIL}
C {lab_pin.sym} 360 860 0 1 {name=l67 sig_type=std_logic lab=RAIL}
N 320 890 320 910 {lab=X2}
C {lab_pin.sym} 320 910 0 1 {name=l68 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 860 0 0 {name=MP2B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 460 860 420 860 {lab=X1}
C {lab_pin.sym} 420 860 0 0 {name=l69 sig_type=std_logic lab=X1}
N 500 830 500 810 {lab=RAIL}
C {lab_pin.sym} 500 810 0 1 {name=l70 sig_type=std_logic lab=RAIL}
N 500 860 540 860 {lab=RAIL}
C {lab_pin.sym} 540 860 0 1 {name=l71 sig_type=std_logic lab=RAIL}
N 500 890 500 910 {lab=X2}
C {lab_pin.sym} 500 910 0 1 {name=l72 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 1040 0 0 {name=MN2A l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 370 1040 330 1040 {lab=CK}
C {lab_pin.sym} 330 1040 0 0 {name=l73 sig_type=std_logic lab=CK}
N 410 1010 410 990 {lab=X2}
C {lab_pin.sym} 410 990 0 1 {name=l74 sig_type=std_logic lab=X2}
N 410 1040 450 1040 {lab=VSS}
C {lab_pin.sym} 450 1040 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 410 1070 410 1090 {lab=S2}
C {lab_pin.sym} 410 1090 0 1 {name=l76 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 1180 0 0 {name=MN2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 370 1180 330 1180 {lab=X1}
C {lab_pin.sym} 330 1180 0 0 {name=l77 sig_type=std_logic lab=X1}
N 410 1150 410 1130 {lab=S2}
C {lab_pin.sym} 410 1130 0 1 {name=l78 sig_type=std_logic lab=S2}
N 410 1180 450 1180 {lab=VSS}
C {lab_pin.sym} 450 1180 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 410 1210 410 1230 {lab=VSS}
C {lab_pin.sym} 410 1230 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 860 0 0 {name=MP20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 640 860 600 860 {lab=X2}
C {lab_pin.sym} 600 860 0 0 {name=l81 sig_type=std_logic lab=X2}
N 680 830 680 810 {lab=RAIL}
C {lab_pin.sym} 680 810 0 1 {name=l82 sig_type=std_logic lab=RAIL}
N 680 860 720 860 {lab=RAIL}
C {lab_pin.sym} 720 860 0 1 {name=l83 sig_type=std_logic lab=RAIL}
N 680 890 680 910 {lab=X2I}
C {lab_pin.sym} 680 910 0 1 {name=l84 sig_type=std_logic lab=X2I}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1040 0 0 {name=MN20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 640 1040 600 1040 {lab=X2}
C {lab_pin.sym} 600 1040 0 0 {name=l85 sig_type=std_logic lab=X2}
N 680 1010 680 990 {lab=X2I}
C {lab_pin.sym} 680 990 0 1 {name=l86 sig_type=std_logic lab=X2I}
N 680 1040 720 1040 {lab=VSS}
C {lab_pin.sym} 720 1040 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 680 1070 680 1090 {lab=VSS}
C {lab_pin.sym} 680 1090 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 860 0 0 {name=MP21 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
N 820 860 780 860 {lab=X2I}
C {lab_pin.sym} 780 860 0 0 {name=l89 sig_type=std_logic lab=X2I}
N 860 830 860 810 {lab=RAIL}
C {lab_pin.sym} 860 810 0 1 {name=l90 sig_type=std_logic lab=RAIL}
N 860 860 900 860 {lab=RAIL}
C {lab_pin.sym} 900 860 0 1 {name=l91 sig_type=std_logic lab=RAIL}
N 860 890 860 910 {lab=Y21}
C {lab_pin.sym} 860 910 0 1 {name=l92 sig_type=std_logic lab=Y21}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MN21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 820 1040 780 1040 {lab=X2I}
C {lab_pin.sym} 780 1040 0 0 {name=l93 sig_type=std_logic lab=X2I}
N 860 1010 860 990 {lab=Y21}
C {lab_pin.sym} 860 990 0 1 {name=l94 sig_type=std_logic lab=Y21}
N 860 1040 900 1040 {lab=VSS}
C {lab_pin.sym} 900 1040 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 860 1070 860 1090 {lab=VSS}
C {lab_pin.sym} 860 1090 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 860 0 0 {name=MP22 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
N 1020 860 980 860 {lab=Y21}
C {lab_pin.sym} 980 860 0 0 {name=l97 sig_type=std_logic lab=Y21}
N 1060 830 1060 810 {lab=RAIL}
C {lab_pin.sym} 1060 810 0 1 {name=l98 sig_type=std_logic lab=RAIL}
N 1060 860 1100 860 {lab=RAIL}
C {lab_pin.sym} 1100 860 0 1 {name=l99 sig_type=std_logic lab=RAIL}
N 1060 890 1060 910 {lab=Y22}
C {lab_pin.sym} 1060 910 0 1 {name=l100 sig_type=std_logic lab=Y22}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MN22 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 1020 1040 980 1040 {lab=Y21}
C {lab_pin.sym} 980 1040 0 0 {name=l101 sig_type=std_logic lab=Y21}
N 1060 1010 1060 990 {lab=Y22}
C {lab_pin.sym} 1060 990 0 1 {name=l102 sig_type=std_logic lab=Y22}
N 1060 1040 1100 1040 {lab=VSS}
C {lab_pin.sym} 1100 1040 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 1060 1070 1060 1090 {lab=VSS}
C {lab_pin.sym} 1060 1090 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 860 0 0 {name=MP23 l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=117.2u pd=100.6u}
N 1220 860 1180 860 {lab=Y22}
C {lab_pin.sym} 1180 860 0 0 {name=l105 sig_type=std_logic lab=Y22}
N 1260 830 1260 810 {lab=RAIL}
C {lab_pin.sym} 1260 810 0 1 {name=l106 sig_type=std_logic lab=RAIL}
N 1260 860 1300 860 {lab=RAIL}
C {lab_pin.sym} 1300 860 0 1 {name=l107 sig_type=std_logic lab=RAIL}
N 1260 890 1260 910 {lab=Y23}
C {lab_pin.sym} 1260 910 0 1 {name=l108 sig_type=std_logic lab=Y23}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1040 0 0 {name=MN23 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
N 1220 1040 1180 1040 {lab=Y22}
C {lab_pin.sym} 1180 1040 0 0 {name=l109 sig_type=std_logic lab=Y22}
N 1260 1010 1260 990 {lab=Y23}
C {lab_pin.sym} 1260 990 0 1 {name=l110 sig_type=std_logic lab=Y23}
N 1260 1040 1300 1040 {lab=VSS}
C {lab_pin.sym} 1300 1040 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 1260 1070 1260 1090 {lab=VSS}
C {lab_pin.sym} 1260 1090 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 860 0 0 {name=MP24 l=0.5u w=384u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=75.36p ad=72.96p ps=418.8u pd=402.2u}
N 1420 860 1380 860 {lab=Y23}
C {lab_pin.sym} 1380 860 0 0 {name=l113 sig_type=std_logic lab=Y23}
N 1460 830 1460 810 {lab=RAIL}
C {lab_pin.sym} 1460 810 0 1 {name=l114 sig_type=std_logic lab=RAIL}
N 1460 860 1500 860 {lab=RAIL}
C {lab_pin.sym} 1500 860 0 1 {name=l115 sig_type=std_logic lab=RAIL}
N 1460 890 1460 910 {lab=CLKB}
C {lab_pin.sym} 1460 910 0 1 {name=l116 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MN24 l=0.5u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.7u pd=134.1u}
N 1420 1040 1380 1040 {lab=Y23}
C {lab_pin.sym} 1380 1040 0 0 {name=l117 sig_type=std_logic lab=Y23}
N 1460 1010 1460 990 {lab=CLKB}
C {lab_pin.sym} 1460 990 0 1 {name=l118 sig_type=std_logic lab=CLKB}
N 1460 1040 1500 1040 {lab=VSS}
C {lab_pin.sym} 1500 1040 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 1460 1070 1460 1090 {lab=VSS}
C {lab_pin.sym} 1460 1090 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {nand latch: parallel pmos pull-ups,
because at a 0.27 v rail this kit's pmos
is some 30 times weaker than its nmos
and two in series could not lift
the node within a phase at slow_cold} 260 100 0 0 0.2 0.2 {}
T {series nmos, twice the width} 260 620 0 0 0.2 0.2 {}
T {inverter to the taper, so
clk stays high while ck is low} 640 100 0 0 0.2 0.2 {}
T {taper x4} 840 100 0 0 0.2 0.2 {}
T {plate driver: 17 pF within
5 percent of the period} 1440 100 0 0 0.2 0.2 {}
