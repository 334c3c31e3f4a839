v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=RAIL}
C {opin.sym} -200 -360 0 0 {name=p1 lab=OSC}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=1400u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=RAIL}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=NB}
T {2.8 kohm/um: about 75 nA at a 0.55 V rail, 1.7 MHz} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=NB}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l5 lab=VSS}
T {bias diode, long for low threshold, matches the tails} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=RAIL}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=N5}
C {lab_pin.sym} 620 30 0 1 {name=l8 lab=N1}
C {lab_pin.sym} 620 0 0 1 {name=l9 lab=RAIL}
T {mid length for threshold at 0.25 V} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=N1}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=N5}
C {lab_pin.sym} 920 30 0 1 {name=l12 lab=T1}
C {lab_pin.sym} 920 0 0 1 {name=l13 lab=VSS}
T {switch, mid length} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=T1}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l17 lab=VSS}
T {starving tail, copies the bias 1:1} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l18 lab=RAIL}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=N2}
C {lab_pin.sym} 1520 0 0 1 {name=l21 lab=RAIL}
T {mid length for threshold at 0.25 V} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=N2}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=N1}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=T2}
C {lab_pin.sym} 20 260 0 1 {name=l25 lab=VSS}
T {switch, mid length} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 230 0 1 {name=l26 lab=T2}
C {lab_pin.sym} 280 260 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 320 290 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l29 lab=VSS}
T {starving tail, copies the bias 1:1} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MP3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=RAIL}
C {lab_pin.sym} 580 260 0 0 {name=l31 lab=N2}
C {lab_pin.sym} 620 290 0 1 {name=l32 lab=N3}
C {lab_pin.sym} 620 260 0 1 {name=l33 lab=RAIL}
T {mid length for threshold at 0.25 V} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MN3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 230 0 1 {name=l34 lab=N3}
C {lab_pin.sym} 880 260 0 0 {name=l35 lab=N2}
C {lab_pin.sym} 920 290 0 1 {name=l36 lab=T3}
C {lab_pin.sym} 920 260 0 1 {name=l37 lab=VSS}
T {switch, mid length} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MS3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=T3}
C {lab_pin.sym} 1180 260 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 1220 290 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l41 lab=VSS}
T {starving tail, copies the bias 1:1} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MP4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 230 0 1 {name=l42 lab=RAIL}
C {lab_pin.sym} 1480 260 0 0 {name=l43 lab=N3}
C {lab_pin.sym} 1520 290 0 1 {name=l44 lab=N4}
C {lab_pin.sym} 1520 260 0 1 {name=l45 lab=RAIL}
T {mid length for threshold at 0.25 V} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 490 0 1 {name=l46 lab=N4}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=N3}
C {lab_pin.sym} 20 550 0 1 {name=l48 lab=T4}
C {lab_pin.sym} 20 520 0 1 {name=l49 lab=VSS}
T {switch, mid length} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MS4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 490 0 1 {name=l50 lab=T4}
C {lab_pin.sym} 280 520 0 0 {name=l51 lab=NB}
C {lab_pin.sym} 320 550 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l53 lab=VSS}
T {starving tail, copies the bias 1:1} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 490 0 1 {name=l54 lab=RAIL}
C {lab_pin.sym} 580 520 0 0 {name=l55 lab=N4}
C {lab_pin.sym} 620 550 0 1 {name=l56 lab=N5}
C {lab_pin.sym} 620 520 0 1 {name=l57 lab=RAIL}
T {mid length for threshold at 0.25 V} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 490 0 1 {name=l58 lab=N5}
C {lab_pin.sym} 880 520 0 0 {name=l59 lab=N4}
C {lab_pin.sym} 920 550 0 1 {name=l60 lab=T5}
C {lab_pin.sym} 920 520 0 1 {name=l61 lab=VSS}
T {switch, mid length} 960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MS5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 490 0 1 {name=l62 lab=T5}
C {lab_pin.sym} 1180 520 0 0 {name=l63 lab=NB}
C {lab_pin.sym} 1220 550 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l65 lab=VSS}
T {starving tail, copies the bias 1:1} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 490 0 1 {name=l66 lab=RAIL}
C {lab_pin.sym} 1480 520 0 0 {name=l67 lab=N5}
C {lab_pin.sym} 1520 550 0 1 {name=l68 lab=OSC}
C {lab_pin.sym} 1520 520 0 1 {name=l69 lab=RAIL}
T {output buffer, drives the mux} 1560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 750 0 1 {name=l70 lab=OSC}
C {lab_pin.sym} -20 780 0 0 {name=l71 lab=N5}
C {lab_pin.sym} 20 810 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l73 lab=VSS}
T {output buffer} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 780 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l74 lab=OSC}
C {lab_pin.sym} 300 810 0 0 {name=l75 lab=VSS}
T {output wire estimate} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l76 lab=N1}
C {lab_pin.sym} 600 810 0 0 {name=l77 lab=VSS}
T {stage wire estimate} 660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 780 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l78 lab=N2}
C {lab_pin.sym} 900 810 0 0 {name=l79 lab=VSS}
T {stage wire estimate} 960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 780 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l80 lab=N3}
C {lab_pin.sym} 1200 810 0 0 {name=l81 lab=VSS}
T {stage wire estimate} 1260 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 780 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l82 lab=N4}
C {lab_pin.sym} 1500 810 0 0 {name=l83 lab=VSS}
T {stage wire estimate} 1560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l84 lab=N5}
C {lab_pin.sym} 0 1070 0 0 {name=l85 lab=VSS}
T {stage wire estimate} 60 1080 0 0 0.2 0.2 {}
