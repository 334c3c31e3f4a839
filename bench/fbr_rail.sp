* kahtra fbr_rail: the bridge alone from a 20 kHz tone behind 500 ohm into the core's peak load
.param vdd=0.6 fin=20k

* harvester behind its 500 ohm, from rest
vharv h AC2 dc 0 sin(0 {vdd} {fin})
rharv h AC1 500

* the core at its peak draw, about 2.2 uW from 0.54 V at slow_cold
rload RAIL 0 130k

xfbr AC1 AC2 RAIL 0 kahtra_fbr

.save v(RAIL) v(AC1) v(AC2)
.tran 1n {1/fin} 0 5n

* the first half-cycle charges C_RAIL from zero
.meas tran rail_peak_v max v(RAIL) from={0.5/fin} to={1/fin}
.end
