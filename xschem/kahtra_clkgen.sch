v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 830 20 860 {lab=RAIL}
N 20 640 20 830 {lab=RAIL}
N 20 1040 20 1070 {lab=VSS}
N 20 1070 20 1140 {lab=VSS}
N -40 860 -20 860 {lab=CK}
N -40 860 -40 950 {lab=CK}
N -40 950 -40 1040 {lab=CK}
N -40 1040 -20 1040 {lab=CK}
N 20 890 20 950 {lab=CKN}
N 20 950 20 1010 {lab=CKN}
N 380 50 380 80 {lab=RAIL}
N 380 0 380 50 {lab=RAIL}
N 380 110 380 150 {lab=S1}
N 380 150 380 190 {lab=S1}
N 370 220 380 220 {lab=RAIL}
N 370 170 370 220 {lab=RAIL}
N 380 400 380 430 {lab=VSS}
N 380 430 380 500 {lab=VSS}
N 580 400 580 430 {lab=VSS}
N 580 430 580 500 {lab=VSS}
N 380 250 380 310 {lab=X1}
N 380 310 380 370 {lab=X1}
N 380 310 480 310 {lab=X1}
N 480 310 580 310 {lab=X1}
N 580 310 580 370 {lab=X1}
N 260 80 340 80 {lab=CK}
N 260 80 260 310 {lab=CK}
N 260 310 260 400 {lab=CK}
N 260 400 340 400 {lab=CK}
N 380 690 380 720 {lab=RAIL}
N 380 640 380 690 {lab=RAIL}
N 380 750 380 790 {lab=S2}
N 380 790 380 830 {lab=S2}
N 370 860 380 860 {lab=RAIL}
N 370 810 370 860 {lab=RAIL}
N 380 1040 380 1070 {lab=VSS}
N 380 1070 380 1140 {lab=VSS}
N 580 1040 580 1070 {lab=VSS}
N 580 1070 580 1140 {lab=VSS}
N 380 890 380 950 {lab=X2}
N 380 950 380 1010 {lab=X2}
N 380 950 480 950 {lab=X2}
N 480 950 580 950 {lab=X2}
N 580 950 580 1010 {lab=X2}
N 260 720 340 720 {lab=CKN}
N 260 720 260 950 {lab=CKN}
N 260 950 260 1040 {lab=CKN}
N 260 1040 340 1040 {lab=CKN}
N -200 310 -120 310 {lab=CK}
N -120 310 260 310 {lab=CK}
N -120 310 -120 950 {lab=CK}
N -120 950 -40 950 {lab=CK}
N 20 950 250 950 {lab=CKN}
N 250 950 260 950 {lab=CKN}
N 580 310 660 310 {lab=X1}
N 660 310 660 860 {lab=X1}
N 660 860 660 1040 {lab=X1}
N 620 1040 660 1040 {lab=X1}
N 420 860 660 860 {lab=X1}
N 580 950 700 950 {lab=X2}
N 700 400 700 950 {lab=X2}
N 700 220 700 400 {lab=X2}
N 420 220 700 220 {lab=X2}
N 620 400 700 400 {lab=X2}
N 840 190 840 220 {lab=RAIL}
N 840 0 840 190 {lab=RAIL}
N 840 400 840 430 {lab=VSS}
N 840 430 840 500 {lab=VSS}
N 780 220 800 220 {lab=X1}
N 780 220 780 310 {lab=X1}
N 780 310 780 400 {lab=X1}
N 780 400 800 400 {lab=X1}
N 840 250 840 310 {lab=Y11}
N 840 310 840 370 {lab=Y11}
N 660 310 780 310 {lab=X1}
N 1040 190 1040 220 {lab=RAIL}
N 1040 0 1040 190 {lab=RAIL}
N 1040 400 1040 430 {lab=VSS}
N 1040 430 1040 500 {lab=VSS}
N 980 220 1000 220 {lab=Y11}
N 980 220 980 310 {lab=Y11}
N 980 310 980 400 {lab=Y11}
N 980 400 1000 400 {lab=Y11}
N 1040 250 1040 310 {lab=Y12}
N 1040 310 1040 370 {lab=Y12}
N 840 310 970 310 {lab=Y11}
N 970 310 980 310 {lab=Y11}
N 1240 190 1240 220 {lab=RAIL}
N 1240 0 1240 190 {lab=RAIL}
N 1240 400 1240 430 {lab=VSS}
N 1240 430 1240 500 {lab=VSS}
N 1180 220 1200 220 {lab=Y12}
N 1180 220 1180 310 {lab=Y12}
N 1180 310 1180 400 {lab=Y12}
N 1180 400 1200 400 {lab=Y12}
N 1240 250 1240 310 {lab=Y13}
N 1240 310 1240 370 {lab=Y13}
N 1040 310 1170 310 {lab=Y12}
N 1170 310 1180 310 {lab=Y12}
N 1440 190 1440 220 {lab=RAIL}
N 1440 0 1440 190 {lab=RAIL}
N 1440 400 1440 430 {lab=VSS}
N 1440 430 1440 500 {lab=VSS}
N 1380 220 1400 220 {lab=Y13}
N 1380 220 1380 310 {lab=Y13}
N 1380 310 1380 400 {lab=Y13}
N 1380 400 1400 400 {lab=Y13}
N 1440 250 1440 310 {lab=CLK}
N 1440 310 1440 370 {lab=CLK}
N 1240 310 1370 310 {lab=Y13}
N 1370 310 1380 310 {lab=Y13}
N 1440 310 1680 310 {lab=CLK}
N 840 830 840 860 {lab=RAIL}
N 840 640 840 830 {lab=RAIL}
N 840 1040 840 1070 {lab=VSS}
N 840 1070 840 1140 {lab=VSS}
N 780 860 800 860 {lab=X2}
N 780 860 780 950 {lab=X2}
N 780 950 780 1040 {lab=X2}
N 780 1040 800 1040 {lab=X2}
N 840 890 840 950 {lab=Y21}
N 840 950 840 1010 {lab=Y21}
N 700 950 780 950 {lab=X2}
N 1040 830 1040 860 {lab=RAIL}
N 1040 640 1040 830 {lab=RAIL}
N 1040 1040 1040 1070 {lab=VSS}
N 1040 1070 1040 1140 {lab=VSS}
N 980 860 1000 860 {lab=Y21}
N 980 860 980 950 {lab=Y21}
N 980 950 980 1040 {lab=Y21}
N 980 1040 1000 1040 {lab=Y21}
N 1040 890 1040 950 {lab=Y22}
N 1040 950 1040 1010 {lab=Y22}
N 840 950 970 950 {lab=Y21}
N 970 950 980 950 {lab=Y21}
N 1240 830 1240 860 {lab=RAIL}
N 1240 640 1240 830 {lab=RAIL}
N 1240 1040 1240 1070 {lab=VSS}
N 1240 1070 1240 1140 {lab=VSS}
N 1180 860 1200 860 {lab=Y22}
N 1180 860 1180 950 {lab=Y22}
N 1180 950 1180 1040 {lab=Y22}
N 1180 1040 1200 1040 {lab=Y22}
N 1240 890 1240 950 {lab=Y23}
N 1240 950 1240 1010 {lab=Y23}
N 1040 950 1170 950 {lab=Y22}
N 1170 950 1180 950 {lab=Y22}
N 1440 830 1440 860 {lab=RAIL}
N 1440 640 1440 830 {lab=RAIL}
N 1440 1040 1440 1070 {lab=VSS}
N 1440 1070 1440 1140 {lab=VSS}
N 1380 860 1400 860 {lab=Y23}
N 1380 860 1380 950 {lab=Y23}
N 1380 950 1380 1040 {lab=Y23}
N 1380 1040 1400 1040 {lab=Y23}
N 1440 890 1440 950 {lab=CLKB}
N 1440 950 1440 1010 {lab=CLKB}
N 1240 950 1370 950 {lab=Y23}
N 1370 950 1380 950 {lab=Y23}
N 1440 950 1680 950 {lab=CLKB}
N -200 0 380 0 {lab=RAIL}
N 380 0 840 0 {lab=RAIL}
N 840 0 1040 0 {lab=RAIL}
N 1040 0 1240 0 {lab=RAIL}
N 1240 0 1440 0 {lab=RAIL}
N 300 500 380 500 {lab=VSS}
N 380 500 580 500 {lab=VSS}
N 580 500 840 500 {lab=VSS}
N 840 500 1040 500 {lab=VSS}
N 1040 500 1240 500 {lab=VSS}
N 1240 500 1440 500 {lab=VSS}
N -40 640 20 640 {lab=RAIL}
N 20 640 380 640 {lab=RAIL}
N 380 640 840 640 {lab=RAIL}
N 840 640 1040 640 {lab=RAIL}
N 1040 640 1240 640 {lab=RAIL}
N 1240 640 1440 640 {lab=RAIL}
N -200 1140 20 1140 {lab=VSS}
N 20 1140 380 1140 {lab=VSS}
N 380 1140 580 1140 {lab=VSS}
N 580 1140 840 1140 {lab=VSS}
N 840 1140 1040 1140 {lab=VSS}
N 1040 1140 1240 1140 {lab=VSS}
N 1240 1140 1440 1140 {lab=VSS}
C {iopin.sym} -200 0 0 1 {name=p0 lab=RAIL}
C {ipin.sym} -200 310 0 0 {name=p1 lab=CK}
C {opin.sym} 1680 310 0 0 {name=p2 lab=CLK}
C {opin.sym} 1680 950 0 0 {name=p3 lab=CLKB}
C {iopin.sym} -200 1140 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MP0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {input inverter,
light load on the mux} 30 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MN0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {input inverter,
light load on the mux} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 80 0 0 {name=MP1A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {nor latch on the far nor:
shortest gap that stays positive} 450 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 1 {name=MP1B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {series pmos, 2x width} 430 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=MN1A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {nor pull-down} 390 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 1 {name=MN1B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {nor pull-down} 570 440 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=MP2A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {nor latch with the far phase:
non-overlap} 450 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 860 0 1 {name=MP2B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {series pmos, 2x width} 430 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=MN2A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {nor pull-down} 390 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 1 {name=MN2B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {nor pull-down} 570 1080 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 220 0 0 {name=MP11 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {taper x4} 850 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=MN11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {taper x4} 850 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 220 0 0 {name=MP12 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
T {taper x4} 1050 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=MN12 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {taper x4} 1050 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 220 0 0 {name=MP13 l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=117.2u pd=100.6u}
T {taper x4} 1250 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 400 0 0 {name=MN13 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
T {taper x4} 1250 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 220 0 0 {name=MP14 l=0.5u w=384u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=75.36p ad=72.96p ps=418.8u pd=402.2u}
T {plate driver: 17 pF within
5 percent of the period} 1450 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 400 0 0 {name=MN14 l=0.5u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.7u pd=134.1u}
T {plate driver: 17 pF within
5 percent of the period} 1450 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 860 0 0 {name=MP21 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {taper x4} 850 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1040 0 0 {name=MN21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {taper x4} 850 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 860 0 0 {name=MP22 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
T {taper x4} 1050 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1040 0 0 {name=MN22 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {taper x4} 1050 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 860 0 0 {name=MP23 l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=117.2u pd=100.6u}
T {taper x4} 1250 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1040 0 0 {name=MN23 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
T {taper x4} 1250 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 860 0 0 {name=MP24 l=0.5u w=384u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=75.36p ad=72.96p ps=418.8u pd=402.2u}
T {plate driver: 17 pF within
5 percent of the period} 1450 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1040 0 0 {name=MN24 l=0.5u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.7u pd=134.1u}
T {plate driver: 17 pF within
5 percent of the period} 1450 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 170 0 0 {name=l0 lab=RAIL}
C {lab_pin.sym} 370 810 0 0 {name=l1 lab=RAIL}
C {lab_pin.sym} 300 500 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -40 640 0 0 {name=l3 lab=RAIL}
C {lab_wire.sym} 380 150 0 1 {name=p5 sig_type=std_logic lab=S1}
C {lab_wire.sym} 480 310 0 0 {name=p6 sig_type=std_logic lab=X1}
C {lab_wire.sym} 380 790 0 1 {name=p7 sig_type=std_logic lab=S2}
C {lab_wire.sym} 480 950 0 0 {name=p8 sig_type=std_logic lab=X2}
C {lab_wire.sym} 250 950 0 0 {name=p9 sig_type=std_logic lab=CKN}
C {lab_wire.sym} 970 310 0 0 {name=p10 sig_type=std_logic lab=Y11}
C {lab_wire.sym} 1170 310 0 0 {name=p11 sig_type=std_logic lab=Y12}
C {lab_wire.sym} 1370 310 0 0 {name=p12 sig_type=std_logic lab=Y13}
C {lab_wire.sym} 970 950 0 0 {name=p13 sig_type=std_logic lab=Y21}
C {lab_wire.sym} 1170 950 0 0 {name=p14 sig_type=std_logic lab=Y22}
C {lab_wire.sym} 1370 950 0 0 {name=p15 sig_type=std_logic lab=Y23}
