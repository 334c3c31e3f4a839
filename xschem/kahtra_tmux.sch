v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=RAIL}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=OSC}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=TEST_EN}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=TCLK}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=VDD_T}
C {opin.sym} -200 -200 0 0 {name=p5 lab=CK}
C {opin.sym} -200 -160 0 0 {name=p6 lab=OSC_T}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=200u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=TEST_EN}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=VSS}
T {540 kohm pull-down: test off when the pin floats} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=RAIL}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=TEST_EN}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=ENB}
C {lab_pin.sym} 320 0 0 1 {name=l5 lab=RAIL}
T {gate only: takes the 1.32 V test level} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=TEST_EN}
C {lab_pin.sym} 620 30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l9 lab=VSS}
T {gate only: takes the 1.32 V test level} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=RAIL}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 920 30 0 1 {name=l12 lab=EN}
C {lab_pin.sym} 920 0 0 1 {name=l13 lab=RAIL}
T {rail-domain enable} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=EN}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=ENB}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l17 lab=VSS}
T {rail-domain enable} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l18 lab=RAIL}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=OSC}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=SELO}
C {lab_pin.sym} 1520 0 0 1 {name=l21 lab=RAIL}
T {oscillator path, mid length for a 0.25 V rail} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP3B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=RAIL}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=SELO}
C {lab_pin.sym} 20 260 0 1 {name=l25 lab=RAIL}
T {nand pull-up} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MN3A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 230 0 1 {name=l26 lab=SELO}
C {lab_pin.sym} 280 260 0 0 {name=l27 lab=OSC}
C {lab_pin.sym} 320 290 0 1 {name=l28 lab=S3}
C {lab_pin.sym} 320 260 0 1 {name=l29 lab=VSS}
T {series nmos} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN3B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=S3}
C {lab_pin.sym} 580 260 0 0 {name=l31 lab=ENB}
C {lab_pin.sym} 620 290 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 620 260 0 1 {name=l33 lab=VSS}
T {series nmos} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MP4A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 230 0 1 {name=l34 lab=RAIL}
C {lab_pin.sym} 880 260 0 0 {name=l35 lab=TCLK}
C {lab_pin.sym} 920 290 0 1 {name=l36 lab=SELT}
C {lab_pin.sym} 920 260 0 1 {name=l37 lab=RAIL}
T {test clock path, tclk reaches a gate only} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MP4B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=RAIL}
C {lab_pin.sym} 1180 260 0 0 {name=l39 lab=EN}
C {lab_pin.sym} 1220 290 0 1 {name=l40 lab=SELT}
C {lab_pin.sym} 1220 260 0 1 {name=l41 lab=RAIL}
T {nand pull-up} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MN4A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 230 0 1 {name=l42 lab=SELT}
C {lab_pin.sym} 1480 260 0 0 {name=l43 lab=TCLK}
C {lab_pin.sym} 1520 290 0 1 {name=l44 lab=S4}
C {lab_pin.sym} 1520 260 0 1 {name=l45 lab=VSS}
T {series nmos} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN4B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 490 0 1 {name=l46 lab=S4}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 20 550 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l49 lab=VSS}
T {series nmos} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MP5A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 490 0 1 {name=l50 lab=RAIL}
C {lab_pin.sym} 280 520 0 0 {name=l51 lab=SELO}
C {lab_pin.sym} 320 550 0 1 {name=l52 lab=CK}
C {lab_pin.sym} 320 520 0 1 {name=l53 lab=RAIL}
T {mux output, drives the clock generator input} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP5B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 490 0 1 {name=l54 lab=RAIL}
C {lab_pin.sym} 580 520 0 0 {name=l55 lab=SELT}
C {lab_pin.sym} 620 550 0 1 {name=l56 lab=CK}
C {lab_pin.sym} 620 520 0 1 {name=l57 lab=RAIL}
T {nand pull-up} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN5A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 490 0 1 {name=l58 lab=CK}
C {lab_pin.sym} 880 520 0 0 {name=l59 lab=SELO}
C {lab_pin.sym} 920 550 0 1 {name=l60 lab=S5}
C {lab_pin.sym} 920 520 0 1 {name=l61 lab=VSS}
T {series nmos} 960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MN5B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 490 0 1 {name=l62 lab=S5}
C {lab_pin.sym} 1180 520 0 0 {name=l63 lab=SELT}
C {lab_pin.sym} 1220 550 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l65 lab=VSS}
T {series nmos} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 490 0 1 {name=l66 lab=RAIL}
C {lab_pin.sym} 1480 520 0 0 {name=l67 lab=OSC}
C {lab_pin.sym} 1520 550 0 1 {name=l68 lab=OSCB}
C {lab_pin.sym} 1520 520 0 1 {name=l69 lab=RAIL}
T {complement for the shifter} 1560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 750 0 1 {name=l70 lab=OSCB}
C {lab_pin.sym} -20 780 0 0 {name=l71 lab=OSC}
C {lab_pin.sym} 20 810 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l73 lab=VSS}
T {complement for the shifter} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MN7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 750 0 1 {name=l74 lab=LSN}
C {lab_pin.sym} 280 780 0 0 {name=l75 lab=OSC}
C {lab_pin.sym} 320 810 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=l77 lab=VSS}
T {low threshold at l=0.5u, beats the pull-up from a 0.4 V input} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MN8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 750 0 1 {name=l78 lab=LSP}
C {lab_pin.sym} 580 780 0 0 {name=l79 lab=OSCB}
C {lab_pin.sym} 620 810 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 620 780 0 1 {name=l81 lab=VSS}
T {low threshold at l=0.5u} 660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MP7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 750 0 1 {name=l82 lab=VDD_T}
C {lab_pin.sym} 880 780 0 0 {name=l83 lab=LSP}
C {lab_pin.sym} 920 810 0 1 {name=l84 lab=LSN}
C {lab_pin.sym} 920 780 0 1 {name=l85 lab=VDD_T}
T {weak long pull-up, no static current} 960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MP8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 750 0 1 {name=l86 lab=VDD_T}
C {lab_pin.sym} 1180 780 0 0 {name=l87 lab=LSN}
C {lab_pin.sym} 1220 810 0 1 {name=l88 lab=LSP}
C {lab_pin.sym} 1220 780 0 1 {name=l89 lab=VDD_T}
T {weak long pull-up, no static current} 1260 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 750 0 1 {name=l90 lab=VDD_T}
C {lab_pin.sym} 1480 780 0 0 {name=l91 lab=LSN}
C {lab_pin.sym} 1520 810 0 1 {name=l92 lab=OSC_T}
C {lab_pin.sym} 1520 780 0 1 {name=l93 lab=VDD_T}
T {test-domain buffer} 1560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1010 0 1 {name=l94 lab=OSC_T}
C {lab_pin.sym} -20 1040 0 0 {name=l95 lab=LSN}
C {lab_pin.sym} 20 1070 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l97 lab=VSS}
T {test-domain buffer} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1040 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=l98 lab=CK}
C {lab_pin.sym} 300 1070 0 0 {name=l99 lab=VSS}
T {wire to clock generator} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1040 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l100 lab=OSC_T}
C {lab_pin.sym} 600 1070 0 0 {name=l101 lab=VSS}
T {wire to counter} 660 1080 0 0 0.2 0.2 {}
