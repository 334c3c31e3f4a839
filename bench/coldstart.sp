* kahtra coldstart: an empty 100 pF storage capacitor charged to 1.0 V
.include ../spice/kahtra_core.spice

.param vdd=0.6 vdd_t=1.2 fin=20k

* harvester behind its 500 ohm
vharv h AC2 dc 0 sin(0 {vdd} {fin})
rharv h AC1 500

* storage capacitor stand-in, empty and with no clamp
cstore VOUT 0 100p
.ic v(VOUT)=0

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

xcore AC1 AC2 VOUT 0 VDD_T TEST_EN TCLK OSC_T kahtra_core

.save v(VOUT) v(xcore.RAIL) v(xcore.RUN)
* steps of at most 5 ns: with 10 ns the solver stopped on a timestep too small
* at the harvester node
.tran 1n 320u 0 5n

* the run stops once the output passes 1.0 V; a capacitor that never gets
* there within 320 us leaves no figure
.control
stop when v(vout) > 1.02
run
meas tran t_1v0 when v(vout)=1.0 rise=1
let t_1v0_us = t_1v0 * 1e6
echo "t_1v0_us = $&t_1v0_us"
.endc
.end
