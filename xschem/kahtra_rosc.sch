v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 60 -50 180 -50 {lab=RAIL}
N 180 -50 180 130 {lab=RAIL}
N 180 190 180 220 {lab=NB}
N 180 220 180 250 {lab=NB}
N 180 220 240 220 {lab=NB}
N 240 220 240 280 {lab=NB}
N 240 280 220 280 {lab=NB}
N 180 280 180 310 {lab=VSS}
N 180 310 180 360 {lab=VSS}
N 180 360 60 360 {lab=VSS}
N 240 280 240 400 {lab=NB}
N 420 0 420 -30 {lab=RAIL}
N 420 -30 420 -50 {lab=RAIL}
N 420 160 480 160 {lab=VSS}
N 420 280 420 310 {lab=VSS}
N 420 310 420 330 {lab=VSS}
N 380 0 380 80 {lab=N5}
N 380 80 380 160 {lab=N5}
N 420 30 420 80 {lab=N1}
N 420 80 420 130 {lab=N1}
N 420 80 640 80 {lab=N1}
N 640 80 740 80 {lab=N1}
N 740 80 860 80 {lab=N1}
N 420 190 420 230 {lab=T1}
N 420 230 420 250 {lab=T1}
N 380 400 380 280 {lab=NB}
N 240 400 320 400 {lab=NB}
N 320 400 380 400 {lab=NB}
N 900 0 900 -30 {lab=RAIL}
N 900 -30 900 -50 {lab=RAIL}
N 900 160 960 160 {lab=VSS}
N 900 280 900 310 {lab=VSS}
N 900 310 900 330 {lab=VSS}
N 860 0 860 80 {lab=N1}
N 860 80 860 160 {lab=N1}
N 900 30 900 80 {lab=N2}
N 900 80 900 130 {lab=N2}
N 900 80 1120 80 {lab=N2}
N 1120 80 1220 80 {lab=N2}
N 1220 80 1340 80 {lab=N2}
N 900 190 900 230 {lab=T2}
N 900 230 900 250 {lab=T2}
N 860 400 860 280 {lab=NB}
N 380 400 860 400 {lab=NB}
N 1380 0 1380 -30 {lab=RAIL}
N 1380 -30 1380 -50 {lab=RAIL}
N 1380 160 1440 160 {lab=VSS}
N 1380 280 1380 310 {lab=VSS}
N 1380 310 1380 330 {lab=VSS}
N 1340 0 1340 80 {lab=N2}
N 1340 80 1340 160 {lab=N2}
N 1380 30 1380 80 {lab=N3}
N 1380 80 1380 130 {lab=N3}
N 1380 80 1600 80 {lab=N3}
N 1600 80 1700 80 {lab=N3}
N 1700 80 1820 80 {lab=N3}
N 1380 190 1380 230 {lab=T3}
N 1380 230 1380 250 {lab=T3}
N 1340 400 1340 280 {lab=NB}
N 860 400 1340 400 {lab=NB}
N 1860 0 1860 -30 {lab=RAIL}
N 1860 -30 1860 -50 {lab=RAIL}
N 1860 160 1920 160 {lab=VSS}
N 1860 280 1860 310 {lab=VSS}
N 1860 310 1860 330 {lab=VSS}
N 1820 0 1820 80 {lab=N3}
N 1820 80 1820 160 {lab=N3}
N 1860 30 1860 80 {lab=N4}
N 1860 80 1860 130 {lab=N4}
N 1860 80 2080 80 {lab=N4}
N 2080 80 2180 80 {lab=N4}
N 2180 80 2300 80 {lab=N4}
N 1860 190 1860 230 {lab=T4}
N 1860 230 1860 250 {lab=T4}
N 1820 400 1820 280 {lab=NB}
N 1340 400 1820 400 {lab=NB}
N 2340 0 2340 -30 {lab=RAIL}
N 2340 -30 2340 -50 {lab=RAIL}
N 2340 160 2400 160 {lab=VSS}
N 2340 310 2340 330 {lab=VSS}
N 2300 0 2300 80 {lab=N4}
N 2300 80 2300 160 {lab=N4}
N 2340 30 2340 80 {lab=N5}
N 2340 80 2340 130 {lab=N5}
N 2340 80 2560 80 {lab=N5}
N 2560 80 2660 80 {lab=N5}
N 2660 80 2740 80 {lab=N5}
N 2740 80 2780 80 {lab=N5}
N 2340 190 2340 310 {lab=VSS}
N 2740 80 2740 -140 {lab=N5}
N 2740 -140 340 -140 {lab=N5}
N 340 -140 340 80 {lab=N5}
N 340 80 380 80 {lab=N5}
N 2820 0 2820 -30 {lab=RAIL}
N 2820 -30 2820 -50 {lab=RAIL}
N 2820 160 2820 190 {lab=VSS}
N 2820 190 2820 210 {lab=VSS}
N 2780 0 2780 80 {lab=N5}
N 2780 80 2780 160 {lab=N5}
N 2820 30 2820 80 {lab=OSC}
N 2820 80 2820 130 {lab=OSC}
N 2820 80 3140 80 {lab=OSC}
N 3140 80 3260 80 {lab=OSC}
C {iopin.sym} 60 -50 0 1 {name=p0 lab=RAIL}
C {opin.sym} 3260 80 0 0 {name=p1 lab=OSC}
C {iopin.sym} 60 360 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/rhigh.sym} 180 160 0 1 {name=R1 w=0.5u l=2000u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {2000 um for about 59 nA at a 0.55 V rail (tt), long enough
to hold the period near 550 ns with stage 5 unstarved} -200 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 1 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {bias diode, long for low threshold, matches the tails} -200 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {mid length for threshold at 0.25 V} 520 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {switch, mid length} 520 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=MS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {starving tail, copies the bias 1:1} 520 275 0 0 0.2 0.2 {}
C {vdd.sym} 420 -50 0 0 {name=l1 lab=RAIL global=false}
C {gnd.sym} 480 160 0 0 {name=l2 lab=VSS global=false}
C {gnd.sym} 420 330 0 0 {name=l3 lab=VSS global=false}
C {lab_wire.sym} 640 80 0 0 {name=l100 lab=N1}
C {lab_wire.sym} 420 230 0 0 {name=l110 lab=T1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {mid length for threshold at 0.25 V} 1000 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 160 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {switch, mid length} 1000 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {starving tail, copies the bias 1:1} 1000 275 0 0 0.2 0.2 {}
C {vdd.sym} 900 -50 0 0 {name=l5 lab=RAIL global=false}
C {gnd.sym} 960 160 0 0 {name=l6 lab=VSS global=false}
C {gnd.sym} 900 330 0 0 {name=l7 lab=VSS global=false}
C {lab_wire.sym} 1120 80 0 0 {name=l101 lab=N2}
C {lab_wire.sym} 900 230 0 0 {name=l111 lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MP3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {mid length for threshold at 0.25 V} 1480 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 160 0 0 {name=MN3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {switch, mid length} 1480 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 280 0 0 {name=MS3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {starving tail, copies the bias 1:1} 1480 275 0 0 0.2 0.2 {}
C {vdd.sym} 1380 -50 0 0 {name=l9 lab=RAIL global=false}
C {gnd.sym} 1440 160 0 0 {name=l10 lab=VSS global=false}
C {gnd.sym} 1380 330 0 0 {name=l11 lab=VSS global=false}
C {lab_wire.sym} 1600 80 0 0 {name=l102 lab=N3}
C {lab_wire.sym} 1380 230 0 0 {name=l112 lab=T3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 0 0 0 {name=MP4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {mid length for threshold at 0.25 V} 1960 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 160 0 0 {name=MN4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {switch, mid length} 1960 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 280 0 0 {name=MS4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {starving tail, copies the bias 1:1} 1960 275 0 0 0.2 0.2 {}
C {vdd.sym} 1860 -50 0 0 {name=l13 lab=RAIL global=false}
C {gnd.sym} 1920 160 0 0 {name=l14 lab=VSS global=false}
C {gnd.sym} 1860 330 0 0 {name=l15 lab=VSS global=false}
C {lab_wire.sym} 2080 80 0 0 {name=l103 lab=N4}
C {lab_wire.sym} 1860 230 0 0 {name=l113 lab=T4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 0 0 0 {name=MP5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {mid length for threshold at 0.25 V} 2440 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 160 0 0 {name=MN5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {switch, mid length} 2440 155 0 0 0.2 0.2 {}
T {no starving tail, so each half period holds two slow falls
and the duty stays near 50 %} 2440 275 0 0 0.2 0.2 {}
C {vdd.sym} 2340 -50 0 0 {name=l17 lab=RAIL global=false}
C {gnd.sym} 2400 160 0 0 {name=l18 lab=VSS global=false}
C {gnd.sym} 2340 330 0 0 {name=l19 lab=VSS global=false}
C {lab_wire.sym} 2560 80 0 0 {name=l104 lab=N5}
C {lab_wire.sym} 320 400 0 0 {name=l120 lab=NB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {output buffer, drives the mux} 2920 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 160 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {output buffer} 2920 155 0 0 0.2 0.2 {}
C {vdd.sym} 2820 -50 0 0 {name=l21 lab=RAIL global=false}
C {gnd.sym} 2820 210 0 0 {name=l22 lab=VSS global=false}
