v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {well tied to out, narrow: it conducts back in the gap} -560 -490 0 1 0.2 0.2 {}
T {second finger of mp1} -160 -490 0 1 0.2 0.2 {}
T {3.5u in two: half the off current of 8u, about 9 nA at ff 70 C} -570 -40 0 1 0.2 0.2 {}
T {second finger of mn1, placed abba} -170 -40 0 1 0.2 0.2 {}
T {4 pF flying, bottom plate on the clock} -750 -250 0 1 0.2 0.2 {}
T {8u in two, well tied to out, 2x the nmos} 560 -490 0 0 0.2 0.2 {}
T {second finger of mp2} 160 -490 0 0 0.2 0.2 {}
T {l=0.5u: best on/off ratio at low vgs} 570 -40 0 0 0.2 0.2 {}
T {second finger of mn2} 170 -40 0 0 0.2 0.2 {}
T {4 pF flying, bottom plate on the clock} 750 -250 0 0 0.2 0.2 {}
N -540 -400 -540 -430 {lab=OUT}
N -540 -430 -540 -520 {lab=OUT}
N -540 -70 -540 0 {lab=IN}
N -540 -100 -550 -100 {lab=VSS}
N -550 -100 -550 40 {lab=VSS}
N -140 -400 -140 -430 {lab=OUT}
N -140 -430 -140 -520 {lab=OUT}
N -140 -70 -140 0 {lab=IN}
N -140 -100 -150 -100 {lab=VSS}
N -150 -100 -150 40 {lab=VSS}
N -540 -370 -540 -320 {lab=A}
N -540 -320 -540 -260 {lab=A}
N -540 -260 -540 -180 {lab=A}
N -540 -180 -540 -130 {lab=A}
N -540 -320 -140 -320 {lab=A}
N -140 -320 -140 -370 {lab=A}
N -540 -180 -140 -180 {lab=A}
N -140 -180 -140 -130 {lab=A}
N -100 -400 -80 -400 {lab=B}
N -80 -400 -80 -280 {lab=B}
N -80 -280 -80 -240 {lab=B}
N -80 -240 -80 -220 {lab=B}
N -80 -220 -80 -100 {lab=B}
N -80 -100 -100 -100 {lab=B}
N -500 -400 -480 -400 {lab=B}
N -480 -400 -480 -280 {lab=B}
N -480 -280 -80 -280 {lab=B}
N -500 -100 -480 -100 {lab=B}
N -480 -100 -480 -220 {lab=B}
N -480 -220 -80 -220 {lab=B}
N -720 -230 -720 -260 {lab=A}
N -720 -260 -620 -260 {lab=A}
N -620 -260 -540 -260 {lab=A}
N 540 -400 540 -430 {lab=OUT}
N 540 -430 540 -520 {lab=OUT}
N 540 -70 540 0 {lab=IN}
N 540 -100 550 -100 {lab=VSS}
N 550 -100 550 40 {lab=VSS}
N 140 -400 140 -430 {lab=OUT}
N 140 -430 140 -520 {lab=OUT}
N 140 -70 140 0 {lab=IN}
N 140 -100 150 -100 {lab=VSS}
N 150 -100 150 40 {lab=VSS}
N 540 -370 540 -320 {lab=B}
N 540 -320 540 -240 {lab=B}
N 540 -240 540 -180 {lab=B}
N 540 -180 540 -130 {lab=B}
N 540 -320 140 -320 {lab=B}
N 140 -320 140 -370 {lab=B}
N 540 -180 140 -180 {lab=B}
N 140 -180 140 -130 {lab=B}
N 100 -400 80 -400 {lab=A}
N 80 -400 80 -280 {lab=A}
N 80 -280 80 -260 {lab=A}
N 80 -260 80 -220 {lab=A}
N 80 -220 80 -100 {lab=A}
N 80 -100 100 -100 {lab=A}
N 500 -400 480 -400 {lab=A}
N 480 -400 480 -280 {lab=A}
N 480 -280 80 -280 {lab=A}
N 500 -100 480 -100 {lab=A}
N 480 -100 480 -220 {lab=A}
N 480 -220 80 -220 {lab=A}
N 720 -230 720 -240 {lab=B}
N 720 -240 620 -240 {lab=B}
N 620 -240 540 -240 {lab=B}
N -540 -260 80 -260 {lab=A}
N 540 -240 -80 -240 {lab=B}
N -1000 0 -540 0 {lab=IN}
N -540 0 -140 0 {lab=IN}
N -140 0 140 0 {lab=IN}
N 140 0 540 0 {lab=IN}
N -1000 40 -550 40 {lab=VSS}
N -550 40 -150 40 {lab=VSS}
N -150 40 150 40 {lab=VSS}
N 150 40 550 40 {lab=VSS}
N -540 -520 -140 -520 {lab=OUT}
N -140 -520 140 -520 {lab=OUT}
N 140 -520 540 -520 {lab=OUT}
N 540 -520 1000 -520 {lab=OUT}
N -720 -170 -720 -150 {lab=CLK}
N -720 -150 -1000 -150 {lab=CLK}
N 720 -170 720 -150 {lab=CLKB}
N 720 -150 960 -150 {lab=CLKB}
N 960 -150 960 80 {lab=CLKB}
N 960 80 -1000 80 {lab=CLKB}
C {iopin.sym} -1000 0 0 1 {name=p0 lab=IN}
C {iopin.sym} 1000 -520 0 0 {name=p1 lab=OUT}
C {ipin.sym} -1000 -150 0 0 {name=p2 lab=CLK}
C {ipin.sym} -1000 80 0 0 {name=p3 lab=CLKB}
C {iopin.sym} -1000 40 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -100 0 1 {name=MN1A l=0.5u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.595p ad=0.595p ps=4.18u pd=4.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -100 0 1 {name=MN1B l=0.5u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.595p ad=0.595p ps=4.18u pd=4.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MN2A l=0.5u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.595p ad=0.595p ps=4.18u pd=4.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -100 0 0 {name=MN2B l=0.5u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.595p ad=0.595p ps=4.18u pd=4.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -400 0 1 {name=MP1A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -400 0 1 {name=MP1B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=MP2A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -400 0 0 {name=MP2B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/cap_cmim.sym} -720 -200 0 0 {name=C1 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 -200 0 1 {name=C2 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_wire.sym} -620 -260 0 0 {name=la lab=A}
C {lab_wire.sym} 620 -240 0 1 {name=lb lab=B}
