v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 280 -250 280 -220 {lab=RAIL}
N 280 -320 280 -250 {lab=RAIL}
N 280 220 280 250 {lab=VSS}
N 280 250 280 320 {lab=VSS}
N 620 -250 620 -220 {lab=RAIL}
N 620 -320 620 -250 {lab=RAIL}
N 620 220 620 250 {lab=VSS}
N 620 250 620 320 {lab=VSS}
N 280 -190 280 -100 {lab=AC1}
N 280 -100 280 150 {lab=AC1}
N 280 150 280 190 {lab=AC1}
N 620 -190 620 100 {lab=AC2}
N 620 100 620 150 {lab=AC2}
N 620 150 620 190 {lab=AC2}
N 320 -220 360 -220 {lab=AC2}
N 360 -220 360 100 {lab=AC2}
N 360 100 360 220 {lab=AC2}
N 320 220 360 220 {lab=AC2}
N 540 -220 580 -220 {lab=AC1}
N 540 -220 540 -100 {lab=AC1}
N 540 -100 540 220 {lab=AC1}
N 540 220 580 220 {lab=AC1}
N -300 -100 280 -100 {lab=AC1}
N 280 -100 540 -100 {lab=AC1}
N -300 100 360 100 {lab=AC2}
N 360 100 620 100 {lab=AC2}
N 1500 -320 1500 -290 {lab=RAIL}
N 1500 -230 1500 -190 {lab=VSS}
N 1920 -320 1920 -290 {lab=RAIL}
N 1920 -230 1920 -190 {lab=VSS}
N 2340 -320 2340 -290 {lab=RAIL}
N 2340 -230 2340 -190 {lab=VSS}
N 1500 -150 1500 -120 {lab=RAIL}
N 1500 -60 1500 -20 {lab=VSS}
N 1920 -150 1920 -120 {lab=RAIL}
N 1920 -60 1920 -20 {lab=VSS}
N 2340 -150 2340 -120 {lab=RAIL}
N 2340 -60 2340 -20 {lab=VSS}
N 1500 20 1500 50 {lab=RAIL}
N 1500 110 1500 150 {lab=VSS}
N 1920 20 1920 50 {lab=RAIL}
N 1920 110 1920 150 {lab=VSS}
N 2340 20 2340 50 {lab=RAIL}
N 2340 110 2340 150 {lab=VSS}
N 1500 190 1500 220 {lab=RAIL}
N 1500 280 1500 320 {lab=VSS}
N 1920 190 1920 220 {lab=RAIL}
N 1920 280 1920 320 {lab=VSS}
N 2340 190 2340 220 {lab=RAIL}
N 2340 280 2340 320 {lab=VSS}
N 1500 -190 1920 -190 {lab=VSS}
N 1920 -190 2340 -190 {lab=VSS}
N 2340 -190 2460 -190 {lab=VSS}
N 1140 -150 1500 -150 {lab=RAIL}
N 1500 -150 1920 -150 {lab=RAIL}
N 1920 -150 2340 -150 {lab=RAIL}
N 1500 -20 1920 -20 {lab=VSS}
N 1920 -20 2340 -20 {lab=VSS}
N 2340 -20 2460 -20 {lab=VSS}
N 1140 20 1500 20 {lab=RAIL}
N 1500 20 1920 20 {lab=RAIL}
N 1920 20 2340 20 {lab=RAIL}
N 1500 150 1920 150 {lab=VSS}
N 1920 150 2340 150 {lab=VSS}
N 2340 150 2460 150 {lab=VSS}
N 1140 190 1500 190 {lab=RAIL}
N 1500 190 1920 190 {lab=RAIL}
N 1920 190 2340 190 {lab=RAIL}
N 1140 -320 1140 -150 {lab=RAIL}
N 1140 -150 1140 20 {lab=RAIL}
N 1140 20 1140 190 {lab=RAIL}
N 2460 -190 2460 -20 {lab=VSS}
N 2460 -20 2460 150 {lab=VSS}
N 2460 150 2460 320 {lab=VSS}
N 280 -320 620 -320 {lab=RAIL}
N 620 -320 1140 -320 {lab=RAIL}
N 1140 -320 1500 -320 {lab=RAIL}
N 1500 -320 1920 -320 {lab=RAIL}
N 1920 -320 2340 -320 {lab=RAIL}
N 2340 -320 2860 -320 {lab=RAIL}
N -300 320 0 320 {lab=VSS}
N 0 320 280 320 {lab=VSS}
N 280 320 620 320 {lab=VSS}
N 620 320 900 320 {lab=VSS}
N 900 320 1500 320 {lab=VSS}
N 1500 320 1920 320 {lab=VSS}
N 1920 320 2340 320 {lab=VSS}
N 2340 320 2460 320 {lab=VSS}
C {iopin.sym} -300 -100 0 1 {name=p0 lab=AC1}
C {iopin.sym} -300 100 0 1 {name=p1 lab=AC2}
C {iopin.sym} 2860 -320 0 0 {name=p2 lab=RAIL}
C {iopin.sym} -300 320 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 1 {name=MN1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MN2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 1 {name=MP1 l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=17.6p ad=15.2p ps=100.4u pd=83.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=MP2 l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=17.6p ad=15.2p ps=100.4u pd=83.8u}
C {sg13g2_pr/cap_cmim.sym} 1500 -260 0 0 {name=C1 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 -260 0 0 {name=C2 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2340 -260 0 0 {name=C3 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 -90 0 0 {name=C4 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 -90 0 0 {name=C7 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2340 -90 0 0 {name=C8 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 80 0 0 {name=C9 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 80 0 0 {name=C10 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2340 80 0 0 {name=C11 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C12 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 250 0 0 {name=C13 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2340 250 0 0 {name=C14 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
T {4x the nmos for equal drop} 200 -230 0 1 0.2 0.2 {}
T {4x the nmos for equal drop} 700 -230 0 0 0.2 0.2 {}
T {mid length: low threshold
at a 0.5 V swing} 200 250 0 1 0.2 0.2 {}
T {20 uA peak within 25 mV at ss} 700 250 0 0 0.2 0.2 {}
T {c_rail in twelfths, 8.4 pF each:
MIM.g caps a device at 75 x 75 um} 2500 -60 0 0 0.2 0.2 {}
