* kahtra top_halfcycle: the core and the LDO over one half-cycle from a store at 1.0 V
.include ../spice/kahtra_core.spice
.include ../spice/kahtra_top.spice

.param vdd=0.6 vdd_t=1.2
.param fin=20k thalf={0.5/fin}
.param ramp=1u lead={0.5*thalf} start={ramp+lead}

* harvester from rest to the peak of the half-cycle before, as in halfcycle
vharv h m dc 0 sin(0 {vdd} {fin} {ramp} 0 90)
vramp m AC2 pwl 0 {-vdd} {ramp} 0
rharv h AC1 500

* store at 1.0 V behind a probe, and VREG at 0.9 V, each held by a source through a
* switch that opens at 1 us; EN rises then. At slow_cold the whole circuit's
* operating point is found only by ngspice's transient fallback, which kept no .ic
* on VREG, and the LDO's reference starts on EN's rise
cstore S 0 10n
vstore S VOUT 0
vhold HOLD 0 pwl 0 1 1u 1 1.1u 0
vstorefill SFILL 0 1.0
sstorefill SFILL S HOLD 0 precharge
vregfill RFILL 0 0.9
sregfill RFILL VREG HOLD 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1e15
ven EN 0 pwl 0 0 1u 0 1.1u 1.0

* sensor: 0.2 uA on VREG with its 1 nF decoupling
rsensor VREG 0 4.5meg
cdecouple VREG 0 1n

rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

xtop AC1 AC2 VOUT VREG EN 0 VDD_T TEST_EN TCLK OSC_T kahtra_top

.save v(S) v(VREG) i(vstore)
.tran 1n {start+thalf} 0 5n

* the probe's current flows out of the store, so its integral is the charge lost
.meas tran q_lost integ i(vstore) from={start} to={start+thalf}
.meas tran q_net_pc param='-q_lost*1e12'
.meas tran vreg_min_v min v(VREG) from={start} to={start+thalf}
.meas tran vreg_max_v max v(VREG) from={start} to={start+thalf}
.meas tran vstore_start_v find v(S) at={start}
.end
