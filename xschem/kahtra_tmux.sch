v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -1120 200 -1040 200 {lab=TEST_EN}
N -1040 200 -300 200 {lab=TEST_EN}
N -1040 200 -1040 270 {lab=TEST_EN}
N -1040 330 -1040 580 {lab=VSS}
N -240 90 -240 120 {lab=RAIL}
N -240 0 -240 90 {lab=RAIL}
N -240 290 -240 320 {lab=VSS}
N -240 320 -240 580 {lab=VSS}
N -240 150 -240 200 {lab=ENB}
N -240 200 -240 260 {lab=ENB}
N -300 120 -280 120 {lab=TEST_EN}
N -300 290 -280 290 {lab=TEST_EN}
N -300 120 -300 200 {lab=TEST_EN}
N -300 200 -300 290 {lab=TEST_EN}
N 20 90 20 120 {lab=RAIL}
N 20 0 20 90 {lab=RAIL}
N 20 290 20 320 {lab=VSS}
N 20 320 20 580 {lab=VSS}
N 20 150 20 200 {lab=EN}
N 20 200 20 260 {lab=EN}
N -40 120 -20 120 {lab=ENB}
N -40 290 -20 290 {lab=ENB}
N -40 120 -40 200 {lab=ENB}
N -40 200 -40 290 {lab=ENB}
N -240 200 -170 200 {lab=ENB}
N -170 200 -100 200 {lab=ENB}
N -100 200 -40 200 {lab=ENB}
N 20 200 60 200 {lab=EN}
N 60 200 140 200 {lab=EN}
N 260 90 260 120 {lab=RAIL}
N 260 0 260 90 {lab=RAIL}
N 480 90 480 120 {lab=RAIL}
N 480 0 480 90 {lab=RAIL}
N 260 150 260 200 {lab=SELO}
N 260 200 260 260 {lab=SELO}
N 260 200 480 200 {lab=SELO}
N 480 150 480 200 {lab=SELO}
N 260 320 260 360 {lab=S3}
N 260 360 260 390 {lab=S3}
N 260 420 260 450 {lab=VSS}
N 260 450 260 580 {lab=VSS}
N 260 290 340 290 {lab=VSS}
N 200 120 220 120 {lab=OSC}
N 200 290 220 290 {lab=OSC}
N 200 120 200 290 {lab=OSC}
N 180 420 220 420 {lab=ENB}
N 420 120 440 120 {lab=ENB}
N -100 200 -100 500 {lab=ENB}
N -100 500 180 500 {lab=ENB}
N 180 500 420 500 {lab=ENB}
N 420 120 420 500 {lab=ENB}
N 180 420 180 500 {lab=ENB}
N -1120 -60 200 -60 {lab=OSC}
N 200 -60 200 120 {lab=OSC}
N 480 200 580 200 {lab=SELO}
N 580 40 580 200 {lab=SELO}
N 580 40 620 40 {lab=SELO}
N 620 40 1100 40 {lab=SELO}
N 1100 40 1100 120 {lab=SELO}
N 720 90 720 120 {lab=RAIL}
N 720 0 720 90 {lab=RAIL}
N 940 90 940 120 {lab=RAIL}
N 940 0 940 90 {lab=RAIL}
N 720 150 720 200 {lab=SELT}
N 720 200 720 260 {lab=SELT}
N 720 200 940 200 {lab=SELT}
N 940 150 940 200 {lab=SELT}
N 720 320 720 360 {lab=S4}
N 720 360 720 390 {lab=S4}
N 720 420 720 450 {lab=VSS}
N 720 450 720 580 {lab=VSS}
N 720 290 800 290 {lab=VSS}
N 660 120 680 120 {lab=TCLK}
N 660 290 680 290 {lab=TCLK}
N 660 120 660 290 {lab=TCLK}
N 640 420 680 420 {lab=EN}
N 880 120 900 120 {lab=EN}
N 140 200 140 540 {lab=EN}
N 140 540 640 540 {lab=EN}
N 640 540 880 540 {lab=EN}
N 880 120 880 540 {lab=EN}
N 640 420 640 540 {lab=EN}
N -1120 -120 660 -120 {lab=TCLK}
N 660 -120 660 120 {lab=TCLK}
N 940 200 1020 200 {lab=SELT}
N 1020 200 1020 320 {lab=SELT}
N 1020 320 1020 500 {lab=SELT}
N 1160 90 1160 120 {lab=RAIL}
N 1160 0 1160 90 {lab=RAIL}
N 1380 90 1380 120 {lab=RAIL}
N 1380 0 1380 90 {lab=RAIL}
N 1160 150 1160 200 {lab=CKMUX}
N 1160 200 1160 260 {lab=CKMUX}
N 1160 200 1380 200 {lab=CKMUX}
N 1380 150 1380 200 {lab=CKMUX}
N 1160 320 1160 360 {lab=S5}
N 1160 360 1160 390 {lab=S5}
N 1160 420 1160 450 {lab=VSS}
N 1160 450 1160 580 {lab=VSS}
N 1160 290 1240 290 {lab=VSS}
N 1100 120 1120 120 {lab=SELO}
N 1100 290 1120 290 {lab=SELO}
N 1100 120 1100 290 {lab=SELO}
N 1080 420 1120 420 {lab=SELT}
N 1320 120 1340 120 {lab=SELT}
N 1020 500 1080 500 {lab=SELT}
N 1080 500 1320 500 {lab=SELT}
N 1320 120 1320 500 {lab=SELT}
N 1080 420 1080 500 {lab=SELT}
N 1380 200 1560 200 {lab=CKMUX}
N -1120 0 -240 0 {lab=RAIL}
N -240 0 20 0 {lab=RAIL}
N 20 0 260 0 {lab=RAIL}
N 260 0 480 0 {lab=RAIL}
N 480 0 720 0 {lab=RAIL}
N 720 0 940 0 {lab=RAIL}
N 940 0 1160 0 {lab=RAIL}
N 1160 0 1380 0 {lab=RAIL}
N 1380 0 1700 0 {lab=RAIL}
N 1700 0 2060 0 {lab=RAIL}
N 2060 0 2460 0 {lab=RAIL}
N 2460 0 2800 0 {lab=RAIL}
N 2800 0 3300 0 {lab=RAIL}
N 3300 0 3520 0 {lab=RAIL}
N 3520 0 3780 0 {lab=RAIL}
N 1480 580 1700 580 {lab=VSS}
N 1700 580 2060 580 {lab=VSS}
N 2060 580 2460 580 {lab=VSS}
N 2460 580 2800 580 {lab=VSS}
N 2800 580 3300 580 {lab=VSS}
N 3300 580 3780 580 {lab=VSS}
N 1560 200 1640 200 {lab=CKMUX}
N 1560 40 1560 200 {lab=CKMUX}
N 1560 40 2140 40 {lab=CKMUX}
N 2140 40 2980 40 {lab=CKMUX}
N 2980 40 3240 40 {lab=CKMUX}
N 1700 0 1700 90 {lab=RAIL}
N 1700 90 1700 120 {lab=RAIL}
N 1700 150 1700 200 {lab=CKMUXB}
N 1700 200 1700 260 {lab=CKMUXB}
N 1700 290 1700 320 {lab=VSS}
N 1700 320 1700 580 {lab=VSS}
N 1640 120 1660 120 {lab=CKMUX}
N 1640 290 1660 290 {lab=CKMUX}
N 1640 120 1640 200 {lab=CKMUX}
N 1640 200 1640 290 {lab=CKMUX}
N 1700 200 1780 200 {lab=CKMUXB}
N 1780 60 1780 200 {lab=CKMUXB}
N 1780 60 2160 60 {lab=CKMUXB}
N 2160 60 2960 60 {lab=CKMUXB}
N -1120 -180 1920 -180 {lab=RUN}
N 1920 -180 1920 120 {lab=RUN}
N 1920 120 2020 120 {lab=RUN}
N 1920 120 1920 460 {lab=RUN}
N 1920 460 2020 460 {lab=RUN}
N 2060 0 2060 90 {lab=RAIL}
N 2060 90 2060 120 {lab=RAIL}
N 2060 150 2060 200 {lab=P11}
N 2060 230 1980 230 {lab=RAIL}
N 2060 260 2060 290 {lab=LATB}
N 2060 290 2060 320 {lab=LATB}
N 2060 350 1980 350 {lab=VSS}
N 2060 380 2060 430 {lab=S11}
N 2060 460 2060 490 {lab=VSS}
N 2060 490 2060 580 {lab=VSS}
N 2100 230 2140 230 {lab=CKMUX}
N 2140 40 2140 230 {lab=CKMUX}
N 2100 350 2160 350 {lab=CKMUXB}
N 2160 60 2160 350 {lab=CKMUXB}
N 2060 290 2300 290 {lab=LATB}
N 2300 290 2400 290 {lab=LATB}
N 2460 0 2460 90 {lab=RAIL}
N 2460 90 2460 120 {lab=RAIL}
N 2460 150 2460 200 {lab=LAT}
N 2460 200 2460 260 {lab=LAT}
N 2460 290 2460 320 {lab=VSS}
N 2460 320 2460 580 {lab=VSS}
N 2400 120 2420 120 {lab=LATB}
N 2400 290 2420 290 {lab=LATB}
N 2400 120 2400 290 {lab=LATB}
N 2460 200 2660 200 {lab=LAT}
N 2660 200 2660 230 {lab=LAT}
N 2660 230 2760 230 {lab=LAT}
N 2660 230 2660 350 {lab=LAT}
N 2660 350 2760 350 {lab=LAT}
N 2660 350 2660 540 {lab=LAT}
N 2800 0 2800 90 {lab=RAIL}
N 2800 90 2800 120 {lab=RAIL}
N 2800 150 2800 200 {lab=P14}
N 2800 230 2880 230 {lab=RAIL}
N 2800 260 2800 290 {lab=LATB}
N 2800 290 2800 320 {lab=LATB}
N 2800 350 2880 350 {lab=VSS}
N 2800 380 2800 430 {lab=S14}
N 2800 460 2800 490 {lab=VSS}
N 2800 490 2800 580 {lab=VSS}
N 2840 120 2960 120 {lab=CKMUXB}
N 2960 60 2960 120 {lab=CKMUXB}
N 2840 460 2980 460 {lab=CKMUX}
N 2980 40 2980 460 {lab=CKMUX}
N 2800 290 2940 290 {lab=LATB}
N 2940 290 2940 520 {lab=LATB}
N 2300 520 2940 520 {lab=LATB}
N 2300 290 2300 520 {lab=LATB}
N 3240 40 3240 120 {lab=CKMUX}
N 3240 120 3260 120 {lab=CKMUX}
N 3240 120 3240 290 {lab=CKMUX}
N 3240 290 3260 290 {lab=CKMUX}
N 3300 0 3300 90 {lab=RAIL}
N 3300 90 3300 120 {lab=RAIL}
N 3520 0 3520 90 {lab=RAIL}
N 3520 90 3520 120 {lab=RAIL}
N 3300 150 3300 200 {lab=GATEB}
N 3300 200 3300 260 {lab=GATEB}
N 3300 200 3520 200 {lab=GATEB}
N 3520 150 3520 200 {lab=GATEB}
N 3300 320 3300 360 {lab=S15}
N 3300 360 3300 390 {lab=S15}
N 3300 420 3300 450 {lab=VSS}
N 3300 450 3300 580 {lab=VSS}
N 3300 290 3380 290 {lab=VSS}
N 3220 420 3260 420 {lab=LAT}
N 3460 120 3480 120 {lab=LAT}
N 2660 540 3220 540 {lab=LAT}
N 3220 540 3460 540 {lab=LAT}
N 3460 120 3460 540 {lab=LAT}
N 3220 420 3220 540 {lab=LAT}
N 3520 200 3720 200 {lab=GATEB}
N 3780 0 3780 90 {lab=RAIL}
N 3780 90 3780 120 {lab=RAIL}
N 3780 150 3780 200 {lab=CK}
N 3780 200 3780 260 {lab=CK}
N 3780 290 3780 320 {lab=VSS}
N 3780 320 3780 580 {lab=VSS}
N 3720 120 3740 120 {lab=GATEB}
N 3720 290 3740 290 {lab=GATEB}
N 3720 120 3720 200 {lab=GATEB}
N 3720 200 3720 290 {lab=GATEB}
N 3780 200 3980 200 {lab=CK}
N 3980 200 4100 200 {lab=CK}
N -1120 580 -1040 580 {lab=VSS}
N -1040 580 -240 580 {lab=VSS}
N -240 580 20 580 {lab=VSS}
N 20 580 260 580 {lab=VSS}
N 260 580 720 580 {lab=VSS}
N 720 580 1160 580 {lab=VSS}
N 1160 580 1480 580 {lab=VSS}
N 1480 580 1480 1240 {lab=VSS}
N -540 870 -540 900 {lab=RAIL}
N -540 820 -540 870 {lab=RAIL}
N -540 1070 -540 1100 {lab=VSS}
N -540 1100 -540 1240 {lab=VSS}
N -540 930 -540 980 {lab=OSCB}
N -540 980 -540 1040 {lab=OSCB}
N -600 900 -580 900 {lab=OSC}
N -600 1070 -580 1070 {lab=OSC}
N -600 900 -600 980 {lab=OSC}
N -600 980 -600 1070 {lab=OSC}
N -740 980 -700 980 {lab=OSC}
N -700 980 -600 980 {lab=OSC}
N -700 980 -700 1280 {lab=OSC}
N -700 1280 180 1280 {lab=OSC}
N 180 1070 180 1280 {lab=OSC}
N 160 1070 180 1070 {lab=OSC}
N -540 980 -400 980 {lab=OSCB}
N -400 980 -240 980 {lab=OSCB}
N -240 980 -240 1070 {lab=OSCB}
N -240 1070 -220 1070 {lab=OSCB}
N -180 870 -180 900 {lab=VDD_T}
N -180 780 -180 870 {lab=VDD_T}
N -180 1070 -180 1100 {lab=VSS}
N -180 1100 -180 1240 {lab=VSS}
N 120 870 120 900 {lab=VDD_T}
N 120 780 120 870 {lab=VDD_T}
N 120 1070 120 1100 {lab=VSS}
N 120 1100 120 1240 {lab=VSS}
N -180 930 -180 1000 {lab=LSP}
N -180 1000 -180 1040 {lab=LSP}
N -180 1000 -120 1000 {lab=LSP}
N -120 1000 60 1000 {lab=LSP}
N 60 900 60 1000 {lab=LSP}
N 60 900 80 900 {lab=LSP}
N 120 930 120 960 {lab=LSN}
N 120 960 120 1000 {lab=LSN}
N 120 1000 120 1040 {lab=LSN}
N -120 960 120 960 {lab=LSN}
N -120 900 -120 960 {lab=LSN}
N -140 900 -120 900 {lab=LSN}
N 360 870 360 900 {lab=VDD_T}
N 360 780 360 870 {lab=VDD_T}
N 360 1070 360 1100 {lab=VSS}
N 360 1100 360 1240 {lab=VSS}
N 360 930 360 980 {lab=OSC_T}
N 360 980 360 1040 {lab=OSC_T}
N 300 900 320 900 {lab=LSN}
N 300 1070 320 1070 {lab=LSN}
N 300 900 300 1000 {lab=LSN}
N 300 1000 300 1070 {lab=LSN}
N 120 1000 240 1000 {lab=LSN}
N 240 1000 300 1000 {lab=LSN}
N 360 980 500 980 {lab=OSC_T}
N 500 980 600 980 {lab=OSC_T}
N -280 780 -180 780 {lab=VDD_T}
N -180 780 120 780 {lab=VDD_T}
N 120 780 360 780 {lab=VDD_T}
N -540 1240 -180 1240 {lab=VSS}
N -180 1240 120 1240 {lab=VSS}
N 120 1240 360 1240 {lab=VSS}
N 360 1240 500 1240 {lab=VSS}
N 500 1240 1480 1240 {lab=VSS}
C {iopin.sym} -1120 0 0 1 {name=p0 lab=RAIL}
C {ipin.sym} -1120 -60 0 0 {name=p1 lab=OSC}
C {ipin.sym} -1120 -180 0 0 {name=p8 lab=RUN}
C {ipin.sym} -1120 200 0 0 {name=p2 lab=TEST_EN}
C {ipin.sym} -1120 -120 0 0 {name=p3 lab=TCLK}
C {iopin.sym} -280 780 0 1 {name=p4 lab=VDD_T}
C {opin.sym} 4100 200 0 0 {name=p5 lab=CK}
C {opin.sym} 600 980 0 0 {name=p6 lab=OSC_T}
C {iopin.sym} -1120 580 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/rhigh.sym} -1040 300 0 0 {name=R1 w=0.5u l=200u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {540 kohm pull-down:
test off when the pin floats} -1020 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 120 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {gate only: takes the
1.32 V test level} -230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 290 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {gate only: takes the
1.32 V test level} -230 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {rail-domain enable} 30 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 290 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {rail-domain enable} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 120 0 0 {name=MP3A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {oscillator path, mid length
for a 0.25 V rail; pmos twice
the nmos pair for ck's duty} 270 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 120 0 0 {name=MP3B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {nand pull-up, as mp3a} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 290 0 0 {name=MN3A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {series nmos} 270 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 420 0 0 {name=MN3B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {series nmos} 270 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MP4A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {test clock path,
tclk reaches a gate only} 730 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 120 0 0 {name=MP4B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {nand pull-up} 950 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 290 0 0 {name=MN4A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {series nmos} 730 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MN4B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {series nmos} 730 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 120 0 0 {name=MP5A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {mux output, drives
the clock gate} 1170 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 120 0 0 {name=MP5B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {nand pull-up} 1390 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 290 0 0 {name=MN5A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {series nmos} 1170 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 420 0 0 {name=MN5B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {series nmos} 1170 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 900 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {complement for the shifter} -530 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 1070 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {complement for the shifter} -530 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 900 0 1 {name=MP8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {weak long pull-up,
no static current} -290 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MP7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {weak long pull-up,
no static current} 130 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1070 0 0 {name=MN8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {low threshold at l=0.5u} -170 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1070 0 1 {name=MN7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {low threshold at l=0.5u,
beats the pull-up
from a 0.4 V input} -30 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 900 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {test-domain buffer} 370 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1070 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {test-domain buffer} 370 1110 0 0 0.2 0.2 {}
C {lab_wire.sym} -170 200 0 0 {name=l0 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 260 360 0 0 {name=l1 sig_type=std_logic lab=S3}
C {lab_pin.sym} 340 290 0 1 {name=l2 lab=VSS}
C {lab_wire.sym} 620 40 0 0 {name=l3 sig_type=std_logic lab=SELO}
C {lab_wire.sym} 720 360 0 0 {name=l4 sig_type=std_logic lab=S4}
C {lab_pin.sym} 800 290 0 1 {name=l5 lab=VSS}
C {lab_wire.sym} 60 200 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_wire.sym} 1020 320 0 0 {name=l7 sig_type=std_logic lab=SELT}
C {lab_wire.sym} 1160 360 0 0 {name=l8 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1240 290 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -540 820 0 1 {name=l10 lab=RAIL}
C {lab_pin.sym} -740 980 0 0 {name=l11 lab=OSC}
C {lab_wire.sym} -400 980 0 0 {name=l12 sig_type=std_logic lab=OSCB}
C {lab_wire.sym} -120 1000 0 0 {name=l13 sig_type=std_logic lab=LSP}
C {lab_wire.sym} 240 1000 0 0 {name=l14 sig_type=std_logic lab=LSN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 120 0 0 {name=MP10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {four times its nmos, for
ck's duty at a low rail} 1710 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 290 0 0 {name=MN10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {half size: loads only
the latch clock gates} 1710 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 120 0 0 {name=MP11A l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {half size: RUN is slow} 2260 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 230 0 1 {name=MP11B l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {half size, clock next to
the output: a RUN edge
never reaches the held node} 2260 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 350 0 1 {name=MN11B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {half size, clock next
to the output} 2260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 460 0 0 {name=MN11A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {half size: RUN is slow} 2260 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 120 0 0 {name=MP13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {half size: switches
only with RUN} 2470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 290 0 0 {name=MN13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {half size: switches
only with RUN} 2470 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 120 0 1 {name=MP14A l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {keeper, half size; clock
at the rail, as LAT moves
only while the input drives} 3000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 230 0 0 {name=MP14B l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {keeper, half size} 3000 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 350 0 0 {name=MN14B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {keeper, half size} 3000 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 460 0 1 {name=MN14A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {keeper, half size;
clock at the rail} 3000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 120 0 0 {name=MP15A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {nand pull-up, twice its
nmos for ck's duty} 3310 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 120 0 0 {name=MP15B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {nand pull-up, drives
one inverter} 3530 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 290 0 0 {name=MN15A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {series nmos} 3310 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 420 0 0 {name=MN15B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {series nmos} 3310 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 120 0 0 {name=MP16 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {ck pull-up 8u: at a 0.27 V rail
at slow_cold this kit's pmos is
some 30 times weaker than its
nmos, and a 2u pull-up left
ck high for only 42 % of
the period} 3790 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 290 0 0 {name=MN16 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {as the mux nands: drives
the clock generator input} 3790 330 0 0 0.2 0.2 {}
C {lab_wire.sym} 1620 40 0 0 {name=l16 sig_type=std_logic lab=CKMUX}
C {lab_wire.sym} 1840 60 0 0 {name=l15 sig_type=std_logic lab=CKMUXB}
C {lab_pin.sym} 1980 230 0 0 {name=l17 lab=RAIL}
C {lab_pin.sym} 1980 350 0 0 {name=l18 lab=VSS}
C {lab_wire.sym} 2060 175 0 0 {name=l19 sig_type=std_logic lab=P11}
C {lab_wire.sym} 2060 405 0 0 {name=l20 sig_type=std_logic lab=S11}
C {lab_wire.sym} 2200 290 0 0 {name=l21 sig_type=std_logic lab=LATB}
C {lab_wire.sym} 2560 200 0 0 {name=l22 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 2880 230 0 1 {name=l23 lab=RAIL}
C {lab_pin.sym} 2880 350 0 1 {name=l24 lab=VSS}
C {lab_wire.sym} 2800 175 0 0 {name=l25 sig_type=std_logic lab=P14}
C {lab_wire.sym} 2800 405 0 0 {name=l26 sig_type=std_logic lab=S14}
C {lab_pin.sym} 3380 290 0 1 {name=l28 lab=VSS}
C {lab_wire.sym} 3300 360 0 0 {name=l27 sig_type=std_logic lab=S15}
C {lab_wire.sym} 3400 200 0 0 {name=l29 sig_type=std_logic lab=GATEB}
