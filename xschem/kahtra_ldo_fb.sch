v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VREG}
C {opin.sym} -400 80 0 0 {name=p1 lab=FB}
C {iopin.sym} -400 160 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 20 30 20 70 {lab=N6}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=N6}
N -20 0 -60 0 {lab=N6}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=N6}
N 20 -30 20 -70 {lab=VREG}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=VREG}
N 20 0 60 0 {lab=VREG}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VREG}
T {seven equal diodes in own wells, 0.5 na at tt and 12 na at fast_hot, the bleed for the pass leak} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=P6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 20 350 20 390 {lab=N5}
C {lab_pin.sym} 20 390 0 1 {name=l5 sig_type=std_logic lab=N5}
N -20 320 -60 320 {lab=N5}
C {lab_pin.sym} -60 320 0 0 {name=l6 sig_type=std_logic lab=N5}
N 20 290 20 250 {lab=N6}
C {lab_pin.sym} 20 250 0 1 {name=l7 sig_type=std_logic lab=N6}
N 20 320 60 320 {lab=N6}
C {lab_pin.sym} 60 320 0 1 {name=l8 sig_type=std_logic lab=N6}
T {same as xp7} 90 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=P5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 20 670 20 710 {lab=N4}
C {lab_pin.sym} 20 710 0 1 {name=l9 sig_type=std_logic lab=N4}
N -20 640 -60 640 {lab=N4}
C {lab_pin.sym} -60 640 0 0 {name=l10 sig_type=std_logic lab=N4}
N 20 610 20 570 {lab=N5}
C {lab_pin.sym} 20 570 0 1 {name=l11 sig_type=std_logic lab=N5}
N 20 640 60 640 {lab=N5}
C {lab_pin.sym} 60 640 0 1 {name=l12 sig_type=std_logic lab=N5}
T {same as xp7} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=P4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 20 990 20 1030 {lab=FB}
C {lab_pin.sym} 20 1030 0 1 {name=l13 sig_type=std_logic lab=FB}
N -20 960 -60 960 {lab=FB}
C {lab_pin.sym} -60 960 0 0 {name=l14 sig_type=std_logic lab=FB}
N 20 930 20 890 {lab=N4}
C {lab_pin.sym} 20 890 0 1 {name=l15 sig_type=std_logic lab=N4}
N 20 960 60 960 {lab=N4}
C {lab_pin.sym} 60 960 0 1 {name=l16 sig_type=std_logic lab=N4}
T {same as xp7} 90 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=P3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 20 1310 20 1350 {lab=N2}
C {lab_pin.sym} 20 1350 0 1 {name=l17 sig_type=std_logic lab=N2}
N -20 1280 -60 1280 {lab=N2}
C {lab_pin.sym} -60 1280 0 0 {name=l18 sig_type=std_logic lab=N2}
N 20 1250 20 1210 {lab=FB}
C {lab_pin.sym} 20 1210 0 1 {name=l19 sig_type=std_logic lab=FB}
N 20 1280 60 1280 {lab=FB}
C {lab_pin.sym} 60 1280 0 1 {name=l20 sig_type=std_logic lab=FB}
T {same as xp7} 90 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=P2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 20 1630 20 1670 {lab=N1}
C {lab_pin.sym} 20 1670 0 1 {name=l21 sig_type=std_logic lab=N1}
N -20 1600 -60 1600 {lab=N1}
C {lab_pin.sym} -60 1600 0 0 {name=l22 sig_type=std_logic lab=N1}
N 20 1570 20 1530 {lab=N2}
C {lab_pin.sym} 20 1530 0 1 {name=l23 sig_type=std_logic lab=N2}
N 20 1600 60 1600 {lab=N2}
C {lab_pin.sym} 60 1600 0 1 {name=l24 sig_type=std_logic lab=N2}
T {same as xp7} 90 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=P1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 620 30 620 70 {lab=VSS}
C {lab_pin.sym} 620 70 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 580 0 540 0 {lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 620 -30 620 -70 {lab=N1}
C {lab_pin.sym} 620 -70 0 1 {name=l27 sig_type=std_logic lab=N1}
N 620 0 660 0 {lab=N1}
C {lab_pin.sym} 660 0 0 1 {name=l28 sig_type=std_logic lab=N1}
T {same as xp7} 690 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 320 0 0 {name=CT1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 600 290 600 250 {lab=VREG}
C {lab_pin.sym} 600 250 0 1 {name=l29 sig_type=std_logic lab=VREG}
N 600 350 600 390 {lab=FB}
C {lab_pin.sym} 600 390 0 1 {name=l30 sig_type=std_logic lab=FB}
T {three units across the top four diodes hold 3/7 in transients} 690 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 640 0 0 {name=CT2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 600 610 600 570 {lab=VREG}
C {lab_pin.sym} 600 570 0 1 {name=l31 sig_type=std_logic lab=VREG}
N 600 670 600 710 {lab=FB}
C {lab_pin.sym} 600 710 0 1 {name=l32 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 600 960 0 0 {name=CT3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 600 930 600 890 {lab=VREG}
C {lab_pin.sym} 600 890 0 1 {name=l33 sig_type=std_logic lab=VREG}
N 600 990 600 1030 {lab=FB}
C {lab_pin.sym} 600 1030 0 1 {name=l34 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 600 1280 0 0 {name=CB1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 600 1250 600 1210 {lab=FB}
C {lab_pin.sym} 600 1210 0 1 {name=l35 sig_type=std_logic lab=FB}
N 600 1310 600 1350 {lab=VSS}
C {lab_pin.sym} 600 1350 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {four units across the bottom three} 690 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CB2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 600 1570 600 1530 {lab=FB}
C {lab_pin.sym} 600 1530 0 1 {name=l37 sig_type=std_logic lab=FB}
N 600 1630 600 1670 {lab=VSS}
C {lab_pin.sym} 600 1670 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1200 -30 1200 -70 {lab=FB}
C {lab_pin.sym} 1200 -70 0 1 {name=l39 sig_type=std_logic lab=FB}
N 1200 30 1200 70 {lab=VSS}
C {lab_pin.sym} 1200 70 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 320 0 0 {name=CB4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1200 290 1200 250 {lab=FB}
C {lab_pin.sym} 1200 250 0 1 {name=l41 sig_type=std_logic lab=FB}
N 1200 350 1200 390 {lab=VSS}
C {lab_pin.sym} 1200 390 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {drafted by xschem/draft_sheet.tcl from kahtra_ldo_fb.cir} -400 -120 0 0 0.3 0.3 {}
