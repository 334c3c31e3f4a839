v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -1300 180 -1300 150 {lab=VOUT}
N -1300 210 -1300 240 {lab=D1}
N -1340 180 -1360 180 {lab=D1}
N -1360 180 -1360 240 {lab=D1}
N -1360 240 -1300 240 {lab=D1}
N -1300 240 -1300 270 {lab=D1}
N -1300 300 -1300 270 {lab=D1}
N -1300 330 -1300 360 {lab=D2}
N -1340 300 -1360 300 {lab=D2}
N -1360 300 -1360 360 {lab=D2}
N -1360 360 -1300 360 {lab=D2}
N -1300 360 -1300 390 {lab=D2}
N -1300 420 -1300 390 {lab=D2}
N -1300 450 -1300 480 {lab=VT}
N -1340 420 -1360 420 {lab=VT}
N -1360 420 -1360 480 {lab=VT}
N -1360 480 -1300 480 {lab=VT}
N -1300 480 -1300 510 {lab=VT}
N -1300 540 -1300 510 {lab=VT}
N -1300 570 -1300 600 {lab=VSS}
N -1340 540 -1360 540 {lab=VSS}
N -1360 540 -1360 600 {lab=VSS}
N -1360 600 -1300 600 {lab=VSS}
N -1540 80 -1300 80 {lab=VOUT}
N -1300 80 -900 80 {lab=VOUT}
N -1300 80 -1300 150 {lab=VOUT}
N -1300 600 -1300 720 {lab=VSS}
N -900 80 -900 250 {lab=VOUT}
N -900 310 -900 480 {lab=VT}
N -900 480 -900 560 {lab=VT}
N -900 620 -900 720 {lab=VSS}
N -540 480 -540 560 {lab=VT}
N -540 620 -540 720 {lab=VSS}
N -180 480 -180 560 {lab=VT}
N -180 620 -180 720 {lab=VSS}
N -1300 480 -900 480 {lab=VT}
N -900 480 -540 480 {lab=VT}
N -540 480 -180 480 {lab=VT}
N -180 480 -100 480 {lab=VT}
N -100 480 -60 480 {lab=VT}
N -1540 720 -1300 720 {lab=VSS}
N -1300 720 -900 720 {lab=VSS}
N -900 720 -540 720 {lab=VSS}
N -540 720 -180 720 {lab=VSS}
N -1540 0 0 0 {lab=RAIL}
N 0 0 240 0 {lab=RAIL}
N 240 0 480 0 {lab=RAIL}
N 480 0 920 0 {lab=RAIL}
N 920 0 1200 0 {lab=RAIL}
N 1200 0 1620 0 {lab=RAIL}
N 1620 0 1860 0 {lab=RAIL}
N 0 0 0 70 {lab=RAIL}
N 0 100 0 70 {lab=RAIL}
N 240 0 240 70 {lab=RAIL}
N 240 100 240 70 {lab=RAIL}
N 40 100 80 100 {lab=Y}
N 80 100 200 100 {lab=Y}
N 80 100 80 180 {lab=Y}
N 80 180 80 220 {lab=Y}
N 80 180 0 180 {lab=Y}
N 0 130 0 180 {lab=Y}
N 0 180 0 370 {lab=Y}
N 480 0 480 70 {lab=RAIL}
N 480 100 480 70 {lab=RAIL}
N 440 100 420 100 {lab=RUN}
N 480 130 480 160 {lab=S}
N 480 160 480 190 {lab=S}
N 480 220 560 220 {lab=RAIL}
N 80 220 160 220 {lab=Y}
N 160 220 440 220 {lab=Y}
N 240 130 240 300 {lab=X}
N 240 300 240 370 {lab=X}
N 480 250 480 300 {lab=X}
N 240 300 360 300 {lab=X}
N 360 300 480 300 {lab=X}
N 480 300 640 300 {lab=X}
N 640 300 840 300 {lab=X}
N 840 300 840 100 {lab=X}
N 840 100 880 100 {lab=X}
N 0 400 80 400 {lab=VSS}
N 240 400 160 400 {lab=VSS}
N 280 400 300 400 {lab=RAIL}
N 0 430 0 480 {lab=TL}
N 0 480 0 530 {lab=TL}
N 240 430 240 480 {lab=TL}
N 0 480 120 480 {lab=TL}
N 120 480 240 480 {lab=TL}
N 0 560 0 590 {lab=VSS}
N 0 590 0 620 {lab=VSS}
N -40 400 -60 400 {lab=VT}
N -60 400 -60 480 {lab=VT}
N -60 480 -60 560 {lab=VT}
N -60 560 -40 560 {lab=VT}
N -60 560 -60 760 {lab=VT}
N -60 760 400 760 {lab=VT}
N 400 760 860 760 {lab=VT}
N 860 760 1140 760 {lab=VT}
N 920 0 920 70 {lab=RAIL}
N 920 100 920 70 {lab=RAIL}
N 920 130 920 180 {lab=Z}
N 920 180 920 370 {lab=Z}
N 920 400 920 430 {lab=VSS}
N 920 430 920 460 {lab=VSS}
N 860 760 860 400 {lab=VT}
N 860 400 880 400 {lab=VT}
N 1200 0 1200 70 {lab=RAIL}
N 1200 100 1200 70 {lab=RAIL}
N 1200 130 1200 180 {lab=Z}
N 920 180 1200 180 {lab=Z}
N 1140 760 1140 100 {lab=VT}
N 1140 100 1160 100 {lab=VT}
N 1620 0 1620 70 {lab=RAIL}
N 1620 100 1620 70 {lab=RAIL}
N 1620 130 1620 180 {lab=ZB}
N 1620 180 1620 230 {lab=ZB}
N 1620 260 1620 290 {lab=VSS}
N 1620 290 1620 320 {lab=VSS}
N 1580 100 1560 100 {lab=Z}
N 1560 100 1560 180 {lab=Z}
N 1560 180 1560 260 {lab=Z}
N 1560 260 1580 260 {lab=Z}
N 1860 0 1860 70 {lab=RAIL}
N 1860 100 1860 70 {lab=RAIL}
N 1860 130 1860 180 {lab=RUN}
N 1860 180 1860 230 {lab=RUN}
N 1860 260 1860 290 {lab=VSS}
N 1860 290 1860 320 {lab=VSS}
N 1820 100 1800 100 {lab=ZB}
N 1800 100 1800 180 {lab=ZB}
N 1800 180 1800 260 {lab=ZB}
N 1800 260 1820 260 {lab=ZB}
N 1200 180 1400 180 {lab=Z}
N 1400 180 1560 180 {lab=Z}
N 1620 180 1740 180 {lab=ZB}
N 1740 180 1800 180 {lab=ZB}
N 1860 180 2020 180 {lab=RUN}
C {iopin.sym} -1540 0 0 1 {name=p0 lab=RAIL}
C {ipin.sym} -1540 80 0 0 {name=p1 lab=VOUT}
C {opin.sym} 2020 180 0 0 {name=p2 lab=RUN}
C {iopin.sym} -1540 720 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 180 2 1 {name=D1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 300 2 1 {name=D2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 420 2 1 {name=D3 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 540 2 1 {name=D4 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_wire.sym} -1360 240 0 0 {name=l0 lab=D1}
C {lab_wire.sym} -1360 360 0 0 {name=l1 lab=D2}
T {four equal pmos diodes, bulk on
source, hold the tap at VOUT/4
at any current, w 0.15 l 100 draws
less than 2 nA at fast_hot and 1.5 V} -1390 270 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 280 0 0 {name=CT model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -900 590 0 0 {name=CB1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -540 590 0 0 {name=CB2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -180 590 0 0 {name=CB3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_wire.sym} -100 480 0 0 {name=l2 lab=VT}
T {1 to 3 mim units, the same ratio,
let VT follow VOUT at once, and
gate leakage or kickback move
it little} -800 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 100 0 1 {name=PY l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 100 0 0 {name=PX l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {wide pmos mirror,
small Vsg at the low rail} -90 85 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=PS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 100 0 0 {name=l3 lab=RUN}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 220 0 0 {name=PH l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=3.18p ps=19.06u pd=19.06u}
C {vdd.sym} 560 220 0 0 {name=l4 lab=RAIL global=false}
C {lab_wire.sym} 160 220 0 0 {name=l5 lab=Y}
C {lab_wire.sym} 480 160 0 0 {name=l6 lab=S}
T {hysteresis, 1.5 times the mirror,
switched in while RUN is low, the
rail then has to rise about 40 mV
higher to restart} 600 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 360 300 0 0 {name=l7 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 400 0 0 {name=MV l=24u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {gnd.sym} 80 400 0 0 {name=l8 lab=VSS global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 1 {name=MR l=24u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {gnd.sym} 160 400 0 0 {name=l9 lab=VSS global=false}
C {vdd.sym} 300 400 0 0 {name=l10 lab=RAIL global=false}
T {pair, long and narrow so its Vgs
exceeds the loads' Vsg, which keeps
it saturated at a 0.25 V rail} 340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 560 0 0 {name=MT l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_wire.sym} 120 480 0 0 {name=l11 lab=TL}
C {gnd.sym} 0 620 0 0 {name=l12 lab=VSS global=false}
T {tail from VT, its current is set
by VOUT and not by the rail,
long for a few nA} 100 540 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 760 0 0 {name=l13 lab=VT}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M7 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {gnd.sym} 920 460 0 0 {name=l14 lab=VSS global=false}
T {second stage matched to the first
(M6 as PY, M7 half of MT), so it
switches where X equals Y} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 100 0 0 {name=ST l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {cold-start pull-up, holds Z high
while VT is near 0 (empty storage
capacitor) and RUN high at start,
off at the threshold} 1310 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=I1P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=I1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 100 0 0 {name=I2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 260 0 0 {name=I2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {gnd.sym} 1620 320 0 0 {name=l15 lab=VSS global=false}
C {gnd.sym} 1860 320 0 0 {name=l16 lab=VSS global=false}
C {lab_wire.sym} 1400 180 0 0 {name=l17 lab=Z}
C {lab_wire.sym} 1740 180 0 0 {name=l18 lab=ZB}
T {output inverters, pmos ratioed up
for the weak pmos at a low rail} 1580 380 0 0 0.2 0.2 {}
