v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=IN}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=OUT}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=CLKB}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=0.665p ps=8.36u pd=4.26u}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {3.5u: half the off current of 8u, about 9 nA at ff 70 C} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.5u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=0.665p ps=8.36u pd=4.26u}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=B}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=IN}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VSS}
T {l=0.5u: best on/off ratio at low vgs} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=B}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=A}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=OUT}
T {well tied to out, narrow: it conducts back in the gap} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=A}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=B}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=OUT}
T {well tied to out, 2x the nmos} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l16 lab=A}
C {lab_pin.sym} 1200 30 0 0 {name=l17 lab=CLK}
T {4 pF flying, bottom plate on the clock} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l18 lab=B}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=CLKB}
T {4 pF flying, bottom plate on the clock} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C3 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} 0 290 0 0 {name=l21 lab=VSS}
T {bottom plate to substrate, about 5 percent} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=C4 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 300 290 0 0 {name=l23 lab=VSS}
T {bottom plate to substrate, about 5 percent} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l24 lab=A}
C {lab_pin.sym} 600 290 0 0 {name=l25 lab=VSS}
T {top plate wiring} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l26 lab=B}
C {lab_pin.sym} 900 290 0 0 {name=l27 lab=VSS}
T {top plate wiring} 960 300 0 0 0.2 0.2 {}
