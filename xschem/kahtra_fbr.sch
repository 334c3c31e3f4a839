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
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=130u l=130u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l16 lab=RAIL}
C {lab_pin.sym} 1200 30 0 0 {name=l17 lab=VSS}
T {c_rail quarter, 25 pF: 100 pF holds the edge dip near 50 mV} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=130u l=130u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l18 lab=RAIL}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=VSS}
T {c_rail quarter, 25 pF: 100 pF holds the edge dip near 50 mV} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C3 model=cap_cmim w=130u l=130u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=RAIL}
C {lab_pin.sym} 0 290 0 0 {name=l21 lab=VSS}
T {c_rail quarter, 25 pF: 100 pF holds the edge dip near 50 mV} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=C4 model=cap_cmim w=130u l=130u m=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l22 lab=RAIL}
C {lab_pin.sym} 300 290 0 0 {name=l23 lab=VSS}
T {c_rail quarter, 25 pF: 100 pF holds the edge dip near 50 mV} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l24 lab=AC1}
C {lab_pin.sym} 600 290 0 0 {name=l25 lab=VSS}
T {pad and wire estimate} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l26 lab=AC2}
C {lab_pin.sym} 900 290 0 0 {name=l27 lab=VSS}
T {pad and wire estimate} 960 300 0 0 0.2 0.2 {}
