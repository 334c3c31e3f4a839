* kahtra overrange: the harvester above its range, device voltages over one tone period
.include ../spice/kahtra_core.spice

.param vdd=0.7 vdd_t=1.08 amp=1.0 vout=1.0 rclamp=1 fin=20k

* harvester behind its 500 ohm
vharv h AC2 dc 0 sin(0 {amp} {fin})
rharv h AC1 500

* storage capacitor behind its clamp; rclamp of 1 Tohm leaves it bare, from empty
vclamp CLAMP 0 {vout}
rclamp CLAMP VOUT {rclamp}
cstore VOUT 0 100p
.ic v(VOUT)={vout}

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

xcore AC1 AC2 VOUT 0 VDD_T TEST_EN TCLK OSC_T kahtra_core

* steps of at most 5 ns, as in the other whole-circuit runs
.tran 1n {1/fin} 0 5n
.end
