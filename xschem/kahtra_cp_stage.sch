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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1A l=0.5u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.595p ad=0.595p ps=4.18u pd=4.18u}
C {lab_pin.sym} 20 -30 0 1 {name=lmn1ad lab=A}
C {lab_pin.sym} -20 0 0 0 {name=lmn1ag lab=B}
C {lab_pin.sym} 20 30 0 1 {name=lmn1as lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=lmn1ab lab=VSS}
T {3.5u in two: half the off current of 8u, about 9 nA at ff 70 C} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1B l=0.5u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.595p ad=0.595p ps=4.18u pd=4.18u}
C {lab_pin.sym} 320 -30 0 1 {name=lmn1bd lab=A}
C {lab_pin.sym} 280 0 0 0 {name=lmn1bg lab=B}
C {lab_pin.sym} 320 30 0 1 {name=lmn1bs lab=IN}
C {lab_pin.sym} 320 0 0 1 {name=lmn1bb lab=VSS}
T {second finger of mn1, placed abba} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2A l=0.5u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.595p ad=0.595p ps=4.18u pd=4.18u}
C {lab_pin.sym} 620 -30 0 1 {name=lmn2ad lab=B}
C {lab_pin.sym} 580 0 0 0 {name=lmn2ag lab=A}
C {lab_pin.sym} 620 30 0 1 {name=lmn2as lab=IN}
C {lab_pin.sym} 620 0 0 1 {name=lmn2ab lab=VSS}
T {l=0.5u: best on/off ratio at low vgs} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2B l=0.5u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.595p ad=0.595p ps=4.18u pd=4.18u}
C {lab_pin.sym} 920 -30 0 1 {name=lmn2bd lab=B}
C {lab_pin.sym} 880 0 0 0 {name=lmn2bg lab=A}
C {lab_pin.sym} 920 30 0 1 {name=lmn2bs lab=IN}
C {lab_pin.sym} 920 0 0 1 {name=lmn2bb lab=VSS}
T {second finger of mn2} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=lmp1ad lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=lmp1ag lab=B}
C {lab_pin.sym} 1220 30 0 1 {name=lmp1as lab=A}
C {lab_pin.sym} 1220 0 0 1 {name=lmp1ab lab=OUT}
T {well tied to out, narrow: it conducts back in the gap} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP1B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=lmp1bd lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=lmp1bg lab=B}
C {lab_pin.sym} 1520 30 0 1 {name=lmp1bs lab=A}
C {lab_pin.sym} 1520 0 0 1 {name=lmp1bb lab=OUT}
T {second finger of mp1} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP2A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 -30 0 1 {name=lmp2ad lab=OUT}
C {lab_pin.sym} 1780 0 0 0 {name=lmp2ag lab=A}
C {lab_pin.sym} 1820 30 0 1 {name=lmp2as lab=B}
C {lab_pin.sym} 1820 0 0 1 {name=lmp2ab lab=OUT}
T {8u in two, well tied to out, 2x the nmos} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP2B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2120 -30 0 1 {name=lmp2bd lab=OUT}
C {lab_pin.sym} 2080 0 0 0 {name=lmp2bg lab=A}
C {lab_pin.sym} 2120 30 0 1 {name=lmp2bs lab=B}
C {lab_pin.sym} 2120 0 0 1 {name=lmp2bb lab=OUT}
T {second finger of mp2} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C1 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l16 lab=A}
C {lab_pin.sym} 2400 30 0 0 {name=l17 lab=CLK}
T {4 pF flying, bottom plate on the clock} 2460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=C2 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l18 lab=B}
C {lab_pin.sym} 2700 30 0 0 {name=l19 lab=CLKB}
T {4 pF flying, bottom plate on the clock} 2760 40 0 0 0.2 0.2 {}
