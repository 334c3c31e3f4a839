v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VIN}
C {ipin.sym} -400 80 0 0 {name=p1 lab=EN}
C {opin.sym} -400 160 0 0 {name=p2 lab=VREF}
C {iopin.sym} -400 240 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 20 30 20 70 {lab=ENB}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=ENB}
N -20 0 -60 0 {lab=EN}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=EN}
N 20 -30 20 -70 {lab=VIN}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=VIN}
N 20 0 60 0 {lab=VIN}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {enable
1 um keeps the off leak at 33 pA, ff 70 c} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 20 290 20 250 {lab=ENB}
C {lab_pin.sym} 20 250 0 1 {name=l5 sig_type=std_logic lab=ENB}
N -20 320 -60 320 {lab=EN}
C {lab_pin.sym} -60 320 0 0 {name=l6 sig_type=std_logic lab=EN}
N 20 350 20 390 {lab=NS}
C {lab_pin.sym} 20 390 0 1 {name=l7 sig_type=std_logic lab=NS}
N 20 320 60 320 {lab=VSS}
C {lab_pin.sym} 60 320 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum gate for tunnelling, stacked for leak} 90 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 20 610 20 570 {lab=NS}
C {lab_pin.sym} 20 570 0 1 {name=l9 sig_type=std_logic lab=NS}
N -20 640 -60 640 {lab=EN}
C {lab_pin.sym} -60 640 0 0 {name=l10 sig_type=std_logic lab=EN}
N 20 670 20 710 {lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 20 640 60 640 {lab=VSS}
C {lab_pin.sym} 60 640 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {the stack leaks 0.09 na at ff 70 c, 1.5 v} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MH l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 20 990 20 1030 {lab=VP}
C {lab_pin.sym} 20 1030 0 1 {name=l13 sig_type=std_logic lab=VP}
N -20 960 -60 960 {lab=ENB}
C {lab_pin.sym} -60 960 0 0 {name=l14 sig_type=std_logic lab=ENB}
N 20 930 20 890 {lab=VIN}
C {lab_pin.sym} 20 890 0 1 {name=l15 sig_type=std_logic lab=VIN}
N 20 960 60 960 {lab=VIN}
C {lab_pin.sym} 60 960 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {header, carries 2i only; long for off leak} 90 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MP2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 20 1310 20 1350 {lab=PG}
C {lab_pin.sym} 20 1350 0 1 {name=l17 sig_type=std_logic lab=PG}
N -20 1280 -60 1280 {lab=PG}
C {lab_pin.sym} -60 1280 0 0 {name=l18 sig_type=std_logic lab=PG}
N 20 1250 20 1210 {lab=VP}
C {lab_pin.sym} 20 1210 0 1 {name=l19 sig_type=std_logic lab=VP}
N 20 1280 60 1280 {lab=VIN}
C {lab_pin.sym} 60 1280 0 1 {name=l20 sig_type=std_logic lab=VIN}
T {pmos mirror
long for output resistance, weak inversion at 7 na} 90 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 20 1630 20 1670 {lab=B}
C {lab_pin.sym} 20 1670 0 1 {name=l21 sig_type=std_logic lab=B}
N -20 1600 -60 1600 {lab=PG}
C {lab_pin.sym} -60 1600 0 0 {name=l22 sig_type=std_logic lab=PG}
N 20 1570 20 1530 {lab=VP}
C {lab_pin.sym} 20 1530 0 1 {name=l23 sig_type=std_logic lab=VP}
N 20 1600 60 1600 {lab=VIN}
C {lab_pin.sym} 60 1600 0 1 {name=l24 sig_type=std_logic lab=VIN}
T {same as mp2} 90 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MD l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 620 -30 620 -70 {lab=B}
C {lab_pin.sym} 620 -70 0 1 {name=l25 sig_type=std_logic lab=B}
N 580 0 540 0 {lab=B}
C {lab_pin.sym} 540 0 0 0 {name=l26 sig_type=std_logic lab=B}
N 620 30 620 70 {lab=VREF}
C {lab_pin.sym} 620 70 0 1 {name=l27 sig_type=std_logic lab=VREF}
N 620 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {cascode
sets the cascode gate one vgs above vref} 690 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MC l=5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.36p ps=3.74u pd=2.72u}
N 620 290 620 250 {lab=PG}
C {lab_pin.sym} 620 250 0 1 {name=l29 sig_type=std_logic lab=PG}
N 580 320 540 320 {lab=B}
C {lab_pin.sym} 540 320 0 0 {name=l30 sig_type=std_logic lab=B}
N 620 350 620 390 {lab=X}
C {lab_pin.sym} 620 390 0 1 {name=l31 sig_type=std_logic lab=X}
N 620 320 660 320 {lab=VSS}
C {lab_pin.sym} 660 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {8 fingers of md, so m2 sees the drain voltage of m1} 690 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=M1 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 620 610 620 570 {lab=VREF}
C {lab_pin.sym} 620 570 0 1 {name=l33 sig_type=std_logic lab=VREF}
N 580 640 540 640 {lab=VREF}
C {lab_pin.sym} 540 640 0 0 {name=l34 sig_type=std_logic lab=VREF}
N 620 670 620 710 {lab=S}
C {lab_pin.sym} 620 710 0 1 {name=l35 sig_type=std_logic lab=S}
N 620 640 660 640 {lab=VSS}
C {lab_pin.sym} 660 640 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {threshold and ptat
l 20 um halves the corner spread of l 5 um; area for mismatch} 690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=M2 l=20u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=2.72p ps=7.48u pd=5.44u}
N 620 930 620 890 {lab=X}
C {lab_pin.sym} 620 890 0 1 {name=l37 sig_type=std_logic lab=X}
N 580 960 540 960 {lab=VREF}
C {lab_pin.sym} 540 960 0 0 {name=l38 sig_type=std_logic lab=VREF}
N 620 990 620 1030 {lab=T}
C {lab_pin.sym} 620 1030 0 1 {name=l39 sig_type=std_logic lab=T}
N 620 960 660 960 {lab=VSS}
C {lab_pin.sym} 660 960 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {k = 8 as fingers of m1; wide single fingers are 4x stronger} 690 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1280 0 0 {name=R1 w=0.5u l=2700u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 600 1250 600 1210 {lab=T}
C {lab_pin.sym} 600 1210 0 1 {name=l41 sig_type=std_logic lab=T}
N 600 1310 600 1350 {lab=S}
C {lab_pin.sym} 600 1350 0 1 {name=l42 sig_type=std_logic lab=S}
T {8.6 mohm, i = vt ln 8 / r1, 6.7 na at tt 27 c} 690 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1600 0 0 {name=R2 w=0.5u l=5100u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 600 1570 600 1530 {lab=S}
C {lab_pin.sym} 600 1530 0 1 {name=l43 sig_type=std_logic lab=S}
N 600 1630 600 1670 {lab=VSS}
C {lab_pin.sym} 600 1670 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {2i across r2 is the ptat term; ratio to r1 sets the tilt} 690 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CS model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 1200 -30 1200 -70 {lab=EN}
C {lab_pin.sym} 1200 -70 0 1 {name=l45 sig_type=std_logic lab=EN}
N 1200 30 1200 70 {lab=KICK}
C {lab_pin.sym} 1200 70 0 1 {name=l46 sig_type=std_logic lab=KICK}
T {start-up
24 fF lifts kick with en or the ramp over the parasitics} 1290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MS l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1220 290 1220 250 {lab=EN}
C {lab_pin.sym} 1220 250 0 1 {name=l47 sig_type=std_logic lab=EN}
N 1180 320 1140 320 {lab=KICK}
C {lab_pin.sym} 1140 320 0 0 {name=l48 sig_type=std_logic lab=KICK}
N 1220 350 1220 390 {lab=B}
C {lab_pin.sym} 1220 390 0 1 {name=l49 sig_type=std_logic lab=B}
N 1220 320 1260 320 {lab=VSS}
C {lab_pin.sym} 1260 320 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {pushes current from en into b; vgs -0.57 v once running} 1290 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MK l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1220 610 1220 570 {lab=KICK}
C {lab_pin.sym} 1220 570 0 1 {name=l51 sig_type=std_logic lab=KICK}
N 1180 640 1140 640 {lab=VREF}
C {lab_pin.sym} 1140 640 0 0 {name=l52 sig_type=std_logic lab=VREF}
N 1220 670 1220 710 {lab=VSS}
C {lab_pin.sym} 1220 710 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 1220 640 1260 640 {lab=VSS}
C {lab_pin.sym} 1260 640 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {drains kick once vref is up; slow enough for the kick to act} 1290 580 0 0 0.2 0.2 {}
T {drafted by xschem/draft_sheet.tcl from kahtra_ldo_ref.cir} -400 -120 0 0 0.3 0.3 {}
