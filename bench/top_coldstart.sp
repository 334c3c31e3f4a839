* kahtra top_coldstart: the core and the LDO from an empty store, EN tied to the store
.include ../spice/kahtra_core.spice
.include ../spice/kahtra_top.spice

.param vdd=0.6 vdd_t=1.2 fin=20k

vharv h AC2 dc 0 sin(0 {vdd} {fin})
rharv h AC1 500

* empty 100 pF store and empty 1 nF decoupling, 0.2 uA of sensor at 0.9 V
cstore VOUT 0 100p
cdecouple VREG 0 1n
rsensor VREG 0 4.5meg
.ic v(VOUT)=0 v(VREG)=0

rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

xtop AC1 AC2 VOUT VREG VOUT 0 VDD_T TEST_EN TCLK OSC_T kahtra_top

.save v(VOUT) v(VREG)
.tran 1n 3m 0 5n

* VREG in its window, and V_OUT at 1.0 V, each once, or the run's end
.control
stop when v(vreg) > 0.85
run
let t_vreg_us = 0
meas tran t_window when v(vreg)=0.81 rise=1
let t_vreg_us = t_window * 1e6
meas tran vout_then find v(vout) at=t_window
echo "t_vreg_window_us = $&t_vreg_us"
echo "vout_at_window_v = $&vout_then"
.endc
.end
