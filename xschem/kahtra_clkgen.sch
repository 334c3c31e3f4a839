v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=RAIL}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=CK}
C {opin.sym} -200 -320 0 0 {name=p2 lab=CLK}
C {opin.sym} -200 -280 0 0 {name=p3 lab=CLKB}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=RAIL}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=CKN}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=RAIL}
T {input inverter, light load on the mux} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=CKN}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VSS}
T {input inverter, light load on the mux} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=RAIL}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=S1}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=RAIL}
T {nor latch on the far nor: shortest gap that stays positive} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=S1}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=X2}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=X1}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=RAIL}
T {series pmos, 2x width} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=X1}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=CK}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=VSS}
T {nor pull-down} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN1B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=X1}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=X2}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=VSS}
T {nor pull-down} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP2A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=RAIL}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=CKN}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=S2}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=RAIL}
T {nor latch with the far phase: non-overlap} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MP2B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=S2}
C {lab_pin.sym} 280 260 0 0 {name=l29 lab=X1}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=X2}
C {lab_pin.sym} 320 260 0 1 {name=l31 lab=RAIL}
T {series pmos, 2x width} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN2A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 230 0 1 {name=l32 lab=X2}
C {lab_pin.sym} 580 260 0 0 {name=l33 lab=CKN}
C {lab_pin.sym} 620 290 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 620 260 0 1 {name=l35 lab=VSS}
T {nor pull-down} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MN2B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 230 0 1 {name=l36 lab=X2}
C {lab_pin.sym} 880 260 0 0 {name=l37 lab=X1}
C {lab_pin.sym} 920 290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l39 lab=VSS}
T {nor pull-down} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MP11 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1220 230 0 1 {name=l40 lab=RAIL}
C {lab_pin.sym} 1180 260 0 0 {name=l41 lab=X1}
C {lab_pin.sym} 1220 290 0 1 {name=l42 lab=Y11}
C {lab_pin.sym} 1220 260 0 1 {name=l43 lab=RAIL}
T {taper x4} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MN11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 230 0 1 {name=l44 lab=Y11}
C {lab_pin.sym} 1480 260 0 0 {name=l45 lab=X1}
C {lab_pin.sym} 1520 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l47 lab=VSS}
T {taper x4} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP12 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=RAIL}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=Y11}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=Y12}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=RAIL}
T {taper x4} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MN12 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 320 490 0 1 {name=l52 lab=Y12}
C {lab_pin.sym} 280 520 0 0 {name=l53 lab=Y11}
C {lab_pin.sym} 320 550 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l55 lab=VSS}
T {taper x4} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP13 l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=117.2u pd=100.6u}
C {lab_pin.sym} 620 490 0 1 {name=l56 lab=RAIL}
C {lab_pin.sym} 580 520 0 0 {name=l57 lab=Y12}
C {lab_pin.sym} 620 550 0 1 {name=l58 lab=Y13}
C {lab_pin.sym} 620 520 0 1 {name=l59 lab=RAIL}
T {taper x4} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN13 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 920 490 0 1 {name=l60 lab=Y13}
C {lab_pin.sym} 880 520 0 0 {name=l61 lab=Y12}
C {lab_pin.sym} 920 550 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 920 520 0 1 {name=l63 lab=VSS}
T {taper x4} 960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MP14 l=0.5u w=384u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=75.36p ad=72.96p ps=418.8u pd=402.2u}
C {lab_pin.sym} 1220 490 0 1 {name=l64 lab=RAIL}
C {lab_pin.sym} 1180 520 0 0 {name=l65 lab=Y13}
C {lab_pin.sym} 1220 550 0 1 {name=l66 lab=CLK}
C {lab_pin.sym} 1220 520 0 1 {name=l67 lab=RAIL}
T {plate driver: 17 pF within 5 percent of the period} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MN14 l=0.5u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.7u pd=134.1u}
C {lab_pin.sym} 1520 490 0 1 {name=l68 lab=CLK}
C {lab_pin.sym} 1480 520 0 0 {name=l69 lab=Y13}
C {lab_pin.sym} 1520 550 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1520 520 0 1 {name=l71 lab=VSS}
T {plate driver: 17 pF within 5 percent of the period} 1560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP21 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=RAIL}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=X2}
C {lab_pin.sym} 20 810 0 1 {name=l74 lab=Y21}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=RAIL}
T {taper x4} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MN21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 750 0 1 {name=l76 lab=Y21}
C {lab_pin.sym} 280 780 0 0 {name=l77 lab=X2}
C {lab_pin.sym} 320 810 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=l79 lab=VSS}
T {taper x4} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MP22 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {lab_pin.sym} 620 750 0 1 {name=l80 lab=RAIL}
C {lab_pin.sym} 580 780 0 0 {name=l81 lab=Y21}
C {lab_pin.sym} 620 810 0 1 {name=l82 lab=Y22}
C {lab_pin.sym} 620 780 0 1 {name=l83 lab=RAIL}
T {taper x4} 660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MN22 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 920 750 0 1 {name=l84 lab=Y22}
C {lab_pin.sym} 880 780 0 0 {name=l85 lab=Y21}
C {lab_pin.sym} 920 810 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 920 780 0 1 {name=l87 lab=VSS}
T {taper x4} 960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MP23 l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=117.2u pd=100.6u}
C {lab_pin.sym} 1220 750 0 1 {name=l88 lab=RAIL}
C {lab_pin.sym} 1180 780 0 0 {name=l89 lab=Y22}
C {lab_pin.sym} 1220 810 0 1 {name=l90 lab=Y23}
C {lab_pin.sym} 1220 780 0 1 {name=l91 lab=RAIL}
T {taper x4} 1260 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MN23 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 1520 750 0 1 {name=l92 lab=Y23}
C {lab_pin.sym} 1480 780 0 0 {name=l93 lab=Y22}
C {lab_pin.sym} 1520 810 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1520 780 0 1 {name=l95 lab=VSS}
T {taper x4} 1560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP24 l=0.5u w=384u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=75.36p ad=72.96p ps=418.8u pd=402.2u}
C {lab_pin.sym} 20 1010 0 1 {name=l96 lab=RAIL}
C {lab_pin.sym} -20 1040 0 0 {name=l97 lab=Y23}
C {lab_pin.sym} 20 1070 0 1 {name=l98 lab=CLKB}
C {lab_pin.sym} 20 1040 0 1 {name=l99 lab=RAIL}
T {plate driver: 17 pF within 5 percent of the period} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MN24 l=0.5u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.72p ad=24.32p ps=150.7u pd=134.1u}
C {lab_pin.sym} 320 1010 0 1 {name=l100 lab=CLKB}
C {lab_pin.sym} 280 1040 0 0 {name=l101 lab=Y23}
C {lab_pin.sym} 320 1070 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 320 1040 0 1 {name=l103 lab=VSS}
T {plate driver: 17 pF within 5 percent of the period} 360 1080 0 0 0.2 0.2 {}
