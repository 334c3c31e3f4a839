v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=AC1}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=AC2}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=RAIL}
C {iopin.sym} -200 -280 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=AC1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=AC2}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {mid length: low threshold at a 0.5 V swing} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=AC2}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=AC1}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VSS}
T {20 uA peak within 25 mV at ss} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=17.6p ad=15.2p ps=100.4u pd=83.8u}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=RAIL}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=AC2}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=AC1}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=RAIL}
T {4x the nmos for equal drop} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=17.6p ad=15.2p ps=100.4u pd=83.8u}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=RAIL}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=AC1}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=AC2}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=RAIL}
T {4x the nmos for equal drop} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l24 lab=AC1}
C {lab_pin.sym} 600 290 0 0 {name=l25 lab=VSS}
T {pad and wire estimate} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l26 lab=AC2}
C {lab_pin.sym} 900 290 0 0 {name=l27 lab=VSS}
T {pad and wire estimate} 960 300 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l28 lab=RAIL}
C {lab_pin.sym} 0 550 0 0 {name=l29 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=C2 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l30 lab=RAIL}
C {lab_pin.sym} 300 550 0 0 {name=l31 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=C3 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l32 lab=RAIL}
C {lab_pin.sym} 600 550 0 0 {name=l33 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=C4 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l34 lab=RAIL}
C {lab_pin.sym} 900 550 0 0 {name=l35 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=C7 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l36 lab=RAIL}
C {lab_pin.sym} 1200 550 0 0 {name=l37 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=C8 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l38 lab=RAIL}
C {lab_pin.sym} 1500 550 0 0 {name=l39 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 1560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C9 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l40 lab=RAIL}
C {lab_pin.sym} 0 810 0 0 {name=l41 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C10 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l42 lab=RAIL}
C {lab_pin.sym} 300 810 0 0 {name=l43 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=C11 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l44 lab=RAIL}
C {lab_pin.sym} 600 810 0 0 {name=l45 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 780 0 0 {name=C12 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l46 lab=RAIL}
C {lab_pin.sym} 900 810 0 0 {name=l47 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=C13 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l48 lab=RAIL}
C {lab_pin.sym} 1200 810 0 0 {name=l49 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 1260 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 780 0 0 {name=C14 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l50 lab=RAIL}
C {lab_pin.sym} 1500 810 0 0 {name=l51 lab=VSS}
T {c_rail twelfth, 8.4 pF: MIM.g caps a device at 75 x 75 um} 1560 820 0 0 0.2 0.2 {}
