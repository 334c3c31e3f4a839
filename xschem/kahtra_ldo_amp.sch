v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VIN}
C {ipin.sym} -400 80 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 160 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 240 0 0 {name=p3 lab=FB}
C {opin.sym} -400 320 0 0 {name=p4 lab=VREG}
C {iopin.sym} -400 400 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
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
minimum, drives three gates} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=IN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 20 290 20 250 {lab=ENB}
C {lab_pin.sym} 20 250 0 1 {name=l5 sig_type=std_logic lab=ENB}
N -20 320 -60 320 {lab=EN}
C {lab_pin.sym} -60 320 0 0 {name=l6 sig_type=std_logic lab=EN}
N 20 350 20 390 {lab=EM}
C {lab_pin.sym} 20 390 0 1 {name=l7 sig_type=std_logic lab=EM}
N 20 320 60 320 {lab=VSS}
C {lab_pin.sym} 60 320 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {halo length leaks least at fast_hot} 90 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=IM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 20 610 20 570 {lab=EM}
C {lab_pin.sym} 20 570 0 1 {name=l9 sig_type=std_logic lab=EM}
N -20 640 -60 640 {lab=EN}
C {lab_pin.sym} -60 640 0 0 {name=l10 sig_type=std_logic lab=EN}
N 20 670 20 710 {lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 20 640 60 640 {lab=VSS}
C {lab_pin.sym} 60 640 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {stacked under xin to halve its leak} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=B1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 20 930 20 890 {lab=NB}
C {lab_pin.sym} 20 890 0 1 {name=l13 sig_type=std_logic lab=NB}
N -20 960 -60 960 {lab=NB}
C {lab_pin.sym} -60 960 0 0 {name=l14 sig_type=std_logic lab=NB}
N 20 990 20 1030 {lab=VSS}
C {lab_pin.sym} 20 1030 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 20 960 60 960 {lab=VSS}
C {lab_pin.sym} 60 960 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {bias
weak inversion at the bias current} 90 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=B2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 20 1250 20 1210 {lab=PB}
C {lab_pin.sym} 20 1210 0 1 {name=l17 sig_type=std_logic lab=PB}
N -20 1280 -60 1280 {lab=NB}
C {lab_pin.sym} -60 1280 0 0 {name=l18 sig_type=std_logic lab=NB}
N 20 1310 20 1350 {lab=BS}
C {lab_pin.sym} 20 1350 0 1 {name=l19 sig_type=std_logic lab=BS}
N 20 1280 60 1280 {lab=VSS}
C {lab_pin.sym} 60 1280 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {four times xb1, sets the ptat current with xr} 90 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=BS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 20 1570 20 1530 {lab=BS}
C {lab_pin.sym} 20 1530 0 1 {name=l21 sig_type=std_logic lab=BS}
N -20 1600 -60 1600 {lab=EN}
C {lab_pin.sym} -60 1600 0 0 {name=l22 sig_type=std_logic lab=EN}
N 20 1630 20 1670 {lab=RS}
C {lab_pin.sym} 20 1670 0 1 {name=l23 sig_type=std_logic lab=RS}
N 20 1600 60 1600 {lab=VSS}
C {lab_pin.sym} 60 1600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cuts the path of xb2 when off} 90 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R w=0.5u l=4000u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 600 -30 600 -70 {lab=RS}
C {lab_pin.sym} 600 -70 0 1 {name=l25 sig_type=std_logic lab=RS}
N 600 30 600 70 {lab=VSS}
C {lab_pin.sym} 600 70 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {13 mohm, about 5 na a branch at tt} 690 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=B3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 620 350 620 390 {lab=PB}
C {lab_pin.sym} 620 390 0 1 {name=l27 sig_type=std_logic lab=PB}
N 580 320 540 320 {lab=PB}
C {lab_pin.sym} 540 320 0 0 {name=l28 sig_type=std_logic lab=PB}
N 620 290 620 250 {lab=VIN}
C {lab_pin.sym} 620 250 0 1 {name=l29 sig_type=std_logic lab=VIN}
N 620 320 660 320 {lab=VIN}
C {lab_pin.sym} 660 320 0 1 {name=l30 sig_type=std_logic lab=VIN}
T {long for matching and low leakage} 690 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 640 0 0 {name=B4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 620 670 620 710 {lab=NB}
C {lab_pin.sym} 620 710 0 1 {name=l31 sig_type=std_logic lab=NB}
N 580 640 540 640 {lab=PB}
C {lab_pin.sym} 540 640 0 0 {name=l32 sig_type=std_logic lab=PB}
N 620 610 620 570 {lab=VIN}
C {lab_pin.sym} 620 570 0 1 {name=l33 sig_type=std_logic lab=VIN}
N 620 640 660 640 {lab=VIN}
C {lab_pin.sym} 660 640 0 1 {name=l34 sig_type=std_logic lab=VIN}
T {same as xb3} 690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=BE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 620 990 620 1030 {lab=PB}
C {lab_pin.sym} 620 1030 0 1 {name=l35 sig_type=std_logic lab=PB}
N 580 960 540 960 {lab=EN}
C {lab_pin.sym} 540 960 0 0 {name=l36 sig_type=std_logic lab=EN}
N 620 930 620 890 {lab=VIN}
C {lab_pin.sym} 620 890 0 1 {name=l37 sig_type=std_logic lab=VIN}
N 620 960 660 960 {lab=VIN}
C {lab_pin.sym} 660 960 0 1 {name=l38 sig_type=std_logic lab=VIN}
T {switch, minimum} 690 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=BF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 620 1250 620 1210 {lab=NB}
C {lab_pin.sym} 620 1210 0 1 {name=l39 sig_type=std_logic lab=NB}
N 580 1280 540 1280 {lab=ENB}
C {lab_pin.sym} 540 1280 0 0 {name=l40 sig_type=std_logic lab=ENB}
N 620 1310 620 1350 {lab=VSS}
C {lab_pin.sym} 620 1350 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 620 1280 660 1280 {lab=VSS}
C {lab_pin.sym} 660 1280 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {switch, halo length for low leakage} 690 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=S1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 620 1570 620 1530 {lab=PB}
C {lab_pin.sym} 620 1530 0 1 {name=l43 sig_type=std_logic lab=PB}
N 580 1600 540 1600 {lab=SU}
C {lab_pin.sym} 540 1600 0 0 {name=l44 sig_type=std_logic lab=SU}
N 620 1630 620 1670 {lab=SX}
C {lab_pin.sym} 620 1670 0 1 {name=l45 sig_type=std_logic lab=SX}
N 620 1600 660 1600 {lab=VSS}
C {lab_pin.sym} 660 1600 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {start-up
kick, minimum} 690 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=S2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1220 -30 1220 -70 {lab=SX}
C {lab_pin.sym} 1220 -70 0 1 {name=l47 sig_type=std_logic lab=SX}
N 1180 0 1140 0 {lab=EN}
C {lab_pin.sym} 1140 0 0 0 {name=l48 sig_type=std_logic lab=EN}
N 1220 30 1220 70 {lab=VSS}
C {lab_pin.sym} 1220 70 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1220 0 1260 0 {lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {no kick while off} 1290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=S3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1220 350 1220 390 {lab=SU}
C {lab_pin.sym} 1220 390 0 1 {name=l51 sig_type=std_logic lab=SU}
N 1180 320 1140 320 {lab=VIN}
C {lab_pin.sym} 1140 320 0 0 {name=l52 sig_type=std_logic lab=VIN}
N 1220 290 1220 250 {lab=VIN}
C {lab_pin.sym} 1220 250 0 1 {name=l53 sig_type=std_logic lab=VIN}
N 1220 320 1260 320 {lab=VIN}
C {lab_pin.sym} 1260 320 0 1 {name=l54 sig_type=std_logic lab=VIN}
T {off device, its leakage holds su high} 1290 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=S4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1220 610 1220 570 {lab=SU}
C {lab_pin.sym} 1220 570 0 1 {name=l55 sig_type=std_logic lab=SU}
N 1180 640 1140 640 {lab=NB}
C {lab_pin.sym} 1140 640 0 0 {name=l56 sig_type=std_logic lab=NB}
N 1220 670 1220 710 {lab=VSS}
C {lab_pin.sym} 1220 710 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 1220 640 1260 640 {lab=VSS}
C {lab_pin.sym} 1260 640 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {copy of xb1, pulls su low once biased} 1290 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 960 0 0 {name=CS model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 1200 930 1200 890 {lab=EN}
C {lab_pin.sym} 1200 890 0 1 {name=l59 sig_type=std_logic lab=EN}
N 1200 990 1200 1030 {lab=SU}
C {lab_pin.sym} 1200 1030 0 1 {name=l60 sig_type=std_logic lab=SU}
T {37 ff, lifts su on a rise of en, also with en tied to a rising vin} 1290 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=T0 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1220 1250 1220 1210 {lab=TAIL}
C {lab_pin.sym} 1220 1210 0 1 {name=l61 sig_type=std_logic lab=TAIL}
N 1180 1280 1140 1280 {lab=NB}
C {lab_pin.sym} 1140 1280 0 0 {name=l62 sig_type=std_logic lab=NB}
N 1220 1310 1220 1350 {lab=TS}
C {lab_pin.sym} 1220 1350 0 1 {name=l63 sig_type=std_logic lab=TS}
N 1220 1280 1260 1280 {lab=VSS}
C {lab_pin.sym} 1260 1280 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {error amplifier
floor of the tail, about 1 na, keeps the pair alive when xd is off} 1290 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=TA l=2u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=3.6u pd=3.6u}
N 1220 1570 1220 1530 {lab=TAIL}
C {lab_pin.sym} 1220 1530 0 1 {name=l65 sig_type=std_logic lab=TAIL}
N 1180 1600 1140 1600 {lab=NX}
C {lab_pin.sym} 1140 1600 0 0 {name=l66 sig_type=std_logic lab=NX}
N 1220 1630 1220 1670 {lab=TS}
C {lab_pin.sym} 1220 1670 0 1 {name=l67 sig_type=std_logic lab=TS}
N 1220 1600 1260 1600 {lab=VSS}
C {lab_pin.sym} 1260 1600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {adaptive tail, four 0.3/2 um units on the two of xn1, twice the xd current} 1290 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=I1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 1820 -30 1820 -70 {lab=DM}
C {lab_pin.sym} 1820 -70 0 1 {name=l69 sig_type=std_logic lab=DM}
N 1780 0 1740 0 {lab=FB}
C {lab_pin.sym} 1740 0 0 0 {name=l70 sig_type=std_logic lab=FB}
N 1820 30 1820 70 {lab=TAIL}
C {lab_pin.sym} 1820 70 0 1 {name=l71 sig_type=std_logic lab=TAIL}
N 1820 0 1860 0 {lab=VSS}
C {lab_pin.sym} 1860 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {weak inversion up to about 1 ua, 8 um2 for offset} 1890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=I2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 1820 290 1820 250 {lab=X}
C {lab_pin.sym} 1820 250 0 1 {name=l73 sig_type=std_logic lab=X}
N 1780 320 1740 320 {lab=VREF}
C {lab_pin.sym} 1740 320 0 0 {name=l74 sig_type=std_logic lab=VREF}
N 1820 350 1820 390 {lab=TAIL}
C {lab_pin.sym} 1820 390 0 1 {name=l75 sig_type=std_logic lab=TAIL}
N 1820 320 1860 320 {lab=VSS}
C {lab_pin.sym} 1860 320 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {same as xi1} 1890 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=M1 l=1u w=2.1u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=5.12u pd=5.12u}
N 1820 670 1820 710 {lab=DM}
C {lab_pin.sym} 1820 710 0 1 {name=l77 sig_type=std_logic lab=DM}
N 1780 640 1740 640 {lab=DM}
C {lab_pin.sym} 1740 640 0 0 {name=l78 sig_type=std_logic lab=DM}
N 1820 610 1820 570 {lab=VIN}
C {lab_pin.sym} 1820 570 0 1 {name=l79 sig_type=std_logic lab=VIN}
N 1820 640 1860 640 {lab=VIN}
C {lab_pin.sym} 1860 640 0 1 {name=l80 sig_type=std_logic lab=VIN}
T {seven 0.3/1 um units; l 1 um halves the gate load on x against 2 um} 1890 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=M2 l=1u w=1.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.357p ad=0.357p ps=4.48u pd=4.48u}
N 1820 990 1820 1030 {lab=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l81 sig_type=std_logic lab=X}
N 1780 960 1740 960 {lab=DM}
C {lab_pin.sym} 1740 960 0 0 {name=l82 sig_type=std_logic lab=DM}
N 1820 930 1820 890 {lab=VIN}
C {lab_pin.sym} 1820 890 0 1 {name=l83 sig_type=std_logic lab=VIN}
N 1820 960 1860 960 {lab=VIN}
C {lab_pin.sym} 1860 960 0 1 {name=l84 sig_type=std_logic lab=VIN}
T {six units, leaves one unit of current to xl} 1890 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=L l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1820 1310 1820 1350 {lab=X}
C {lab_pin.sym} 1820 1350 0 1 {name=l85 sig_type=std_logic lab=X}
N 1780 1280 1740 1280 {lab=X}
C {lab_pin.sym} 1740 1280 0 0 {name=l86 sig_type=std_logic lab=X}
N 1820 1250 1820 1210 {lab=VIN}
C {lab_pin.sym} 1820 1210 0 1 {name=l87 sig_type=std_logic lab=VIN}
N 1820 1280 1860 1280 {lab=VIN}
C {lab_pin.sym} 1860 1280 0 1 {name=l88 sig_type=std_logic lab=VIN}
T {one unit as a diode, keeps the gain at x low and its pole fast} 1890 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=XE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1820 1630 1820 1670 {lab=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l89 sig_type=std_logic lab=X}
N 1780 1600 1740 1600 {lab=EN}
C {lab_pin.sym} 1740 1600 0 0 {name=l90 sig_type=std_logic lab=EN}
N 1820 1570 1820 1530 {lab=VIN}
C {lab_pin.sym} 1820 1530 0 1 {name=l91 sig_type=std_logic lab=VIN}
N 1820 1600 1860 1600 {lab=VIN}
C {lab_pin.sym} 1860 1600 0 1 {name=l92 sig_type=std_logic lab=VIN}
T {pulls x to vin when off} 1890 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=D l=1u w=2.1u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=5.12u pd=5.12u}
N 2420 30 2420 70 {lab=NX}
C {lab_pin.sym} 2420 70 0 1 {name=l93 sig_type=std_logic lab=NX}
N 2380 0 2340 0 {lab=X}
C {lab_pin.sym} 2340 0 0 0 {name=l94 sig_type=std_logic lab=X}
N 2420 -30 2420 -70 {lab=DS}
C {lab_pin.sym} 2420 -70 0 1 {name=l95 sig_type=std_logic lab=DS}
N 2420 0 2460 0 {lab=VIN}
C {lab_pin.sym} 2460 0 0 1 {name=l96 sig_type=std_logic lab=VIN}
T {buffer and pass device
seven units like xm1, so x sits at dm when xd carries the tail current} 2490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 320 0 0 {name=DS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 2420 350 2420 390 {lab=DS}
C {lab_pin.sym} 2420 390 0 1 {name=l97 sig_type=std_logic lab=DS}
N 2380 320 2340 320 {lab=ENB}
C {lab_pin.sym} 2340 320 0 0 {name=l98 sig_type=std_logic lab=ENB}
N 2420 290 2420 250 {lab=VIN}
C {lab_pin.sym} 2420 250 0 1 {name=l99 sig_type=std_logic lab=VIN}
N 2420 320 2460 320 {lab=VIN}
C {lab_pin.sym} 2460 320 0 1 {name=l100 sig_type=std_logic lab=VIN}
T {cuts the off leak of xd; 1 um keeps its drop under 5 mv at 1 ua} 2490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=N1 l=2u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=2.22u pd=2.22u}
N 2420 610 2420 570 {lab=NX}
C {lab_pin.sym} 2420 570 0 1 {name=l101 sig_type=std_logic lab=NX}
N 2380 640 2340 640 {lab=NX}
C {lab_pin.sym} 2340 640 0 0 {name=l102 sig_type=std_logic lab=NX}
N 2420 670 2420 710 {lab=VSS}
C {lab_pin.sym} 2420 710 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 2420 640 2460 640 {lab=VSS}
C {lab_pin.sym} 2460 640 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {two 0.3/2 um units; w/l 0.15 lifts nx above 3 vt at fast_hot, no load} 2490 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=N2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2420 930 2420 890 {lab=PG}
C {lab_pin.sym} 2420 890 0 1 {name=l105 sig_type=std_logic lab=PG}
N 2380 960 2340 960 {lab=NX}
C {lab_pin.sym} 2340 960 0 0 {name=l106 sig_type=std_logic lab=NX}
N 2420 990 2420 1030 {lab=PS}
C {lab_pin.sym} 2420 1030 0 1 {name=l107 sig_type=std_logic lab=PS}
N 2420 960 2460 960 {lab=VSS}
C {lab_pin.sym} 2460 960 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {one unit, half the xd current into the pass gate} 2490 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1280 0 0 {name=TE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2420 1250 2420 1210 {lab=TS}
C {lab_pin.sym} 2420 1210 0 1 {name=l109 sig_type=std_logic lab=TS}
N 2380 1280 2340 1280 {lab=EN}
C {lab_pin.sym} 2340 1280 0 0 {name=l110 sig_type=std_logic lab=EN}
N 2420 1310 2420 1350 {lab=VSS}
C {lab_pin.sym} 2420 1350 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 2420 1280 2460 1280 {lab=VSS}
C {lab_pin.sym} 2460 1280 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {cuts the leak of xt0 and xta when off, 1 na at fast_hot without it} 2490 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=NS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2420 1570 2420 1530 {lab=PS}
C {lab_pin.sym} 2420 1530 0 1 {name=l113 sig_type=std_logic lab=PS}
N 2380 1600 2340 1600 {lab=EN}
C {lab_pin.sym} 2340 1600 0 0 {name=l114 sig_type=std_logic lab=EN}
N 2420 1630 2420 1670 {lab=VSS}
C {lab_pin.sym} 2420 1670 0 1 {name=l115 sig_type=std_logic lab=VSS}
N 2420 1600 2460 1600 {lab=VSS}
C {lab_pin.sym} 2460 1600 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {cuts the leak of xn2 when off} 2490 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=PU l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 3020 30 3020 70 {lab=PG}
C {lab_pin.sym} 3020 70 0 1 {name=l117 sig_type=std_logic lab=PG}
N 2980 0 2940 0 {lab=PB}
C {lab_pin.sym} 2940 0 0 0 {name=l118 sig_type=std_logic lab=PB}
N 3020 -30 3020 -70 {lab=VIN}
C {lab_pin.sym} 3020 -70 0 1 {name=l119 sig_type=std_logic lab=VIN}
N 3020 0 3060 0 {lab=VIN}
C {lab_pin.sym} 3060 0 0 1 {name=l120 sig_type=std_logic lab=VIN}
T {about 5 na at tt, keeps xd on at no load and above the leak of xn2} 3090 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 320 0 0 {name=PD l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
N 3020 350 3020 390 {lab=PG}
C {lab_pin.sym} 3020 390 0 1 {name=l121 sig_type=std_logic lab=PG}
N 2980 320 2940 320 {lab=PG}
C {lab_pin.sym} 2940 320 0 0 {name=l122 sig_type=std_logic lab=PG}
N 3020 290 3020 250 {lab=VIN}
C {lab_pin.sym} 3020 250 0 1 {name=l123 sig_type=std_logic lab=VIN}
N 3020 320 3060 320 {lab=VIN}
C {lab_pin.sym} 3060 320 0 1 {name=l124 sig_type=std_logic lab=VIN}
T {pass / 40, its gm sets the pole at pg} 3090 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 640 0 0 {name=PE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 3020 670 3020 710 {lab=PG}
C {lab_pin.sym} 3020 710 0 1 {name=l125 sig_type=std_logic lab=PG}
N 2980 640 2940 640 {lab=EN}
C {lab_pin.sym} 2940 640 0 0 {name=l126 sig_type=std_logic lab=EN}
N 3020 610 3020 570 {lab=VIN}
C {lab_pin.sym} 3020 570 0 1 {name=l127 sig_type=std_logic lab=VIN}
N 3020 640 3060 640 {lab=VIN}
C {lab_pin.sym} 3060 640 0 1 {name=l128 sig_type=std_logic lab=VIN}
T {switch, minimum} 3090 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 960 0 0 {name=P l=0.5u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.87p ad=1.87p ps=11.68u pd=11.68u}
N 3020 990 3020 1030 {lab=VREG}
C {lab_pin.sym} 3020 1030 0 1 {name=l129 sig_type=std_logic lab=VREG}
N 2980 960 2940 960 {lab=PG}
C {lab_pin.sym} 2940 960 0 0 {name=l130 sig_type=std_logic lab=PG}
N 3020 930 3020 890 {lab=VIN}
C {lab_pin.sym} 3020 890 0 1 {name=l131 sig_type=std_logic lab=VIN}
N 3020 960 3060 960 {lab=VIN}
C {lab_pin.sym} 3060 960 0 1 {name=l132 sig_type=std_logic lab=VIN}
T {drive of a 10/1 um at a quarter of its gate area, so the pg pole moves up; 0.8 na off at fast_hot} 3090 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1280 0 0 {name=FV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 3020 1250 3020 1210 {lab=FB}
C {lab_pin.sym} 3020 1210 0 1 {name=l133 sig_type=std_logic lab=FB}
N 2980 1280 2940 1280 {lab=ENB}
C {lab_pin.sym} 2940 1280 0 0 {name=l134 sig_type=std_logic lab=ENB}
N 3020 1310 3020 1350 {lab=VREG}
C {lab_pin.sym} 3020 1350 0 1 {name=l135 sig_type=std_logic lab=VREG}
N 3020 1280 3060 1280 {lab=VSS}
C {lab_pin.sym} 3060 1280 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {ties fb to vreg when off, or gate leak charges fb and the divider caps hold it after en} 3090 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=DV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 3020 1570 3020 1530 {lab=VREG}
C {lab_pin.sym} 3020 1530 0 1 {name=l137 sig_type=std_logic lab=VREG}
N 2980 1600 2940 1600 {lab=ENB}
C {lab_pin.sym} 2940 1600 0 0 {name=l138 sig_type=std_logic lab=ENB}
N 3020 1630 3020 1670 {lab=VSS}
C {lab_pin.sym} 3020 1670 0 1 {name=l139 sig_type=std_logic lab=VSS}
N 3020 1600 3060 1600 {lab=VSS}
C {lab_pin.sym} 3060 1600 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {empties c_load and with xfv the divider while off, so en restarts from vss as at its first rise} 3090 1540 0 0 0.2 0.2 {}
T {drafted by xschem/draft_sheet.tcl from kahtra_ldo_amp.cir} -400 -120 0 0 0.3 0.3 {}
