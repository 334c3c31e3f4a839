* kahtra halfcycle: one rectified half-cycle of a 20 kHz tone into a 1.0 V output
.include ../spice/kahtra_core.spice

.param vdd=0.6 vdd_t=1.2 vout=1.0
.param fin=20k thalf={0.5/fin}

* harvester behind its 500 ohm. The run starts on the falling half of the
* half-cycle before the one measured, after a 1 us ramp from rest to its peak, so
* that the ring and the lockout have started and the rail and the pump's nodes
* hold what they hold at a zero crossing in the field. The ramp source only
* cancels the sine's peak until the ramp is done
.param ramp=1u lead={0.5*thalf} start={ramp+lead}
vharv h m dc 0 sin(0 {vdd} {fin} {ramp} 0 90)
vramp m AC2 pwl 0 {-vdd} {ramp} 0
rharv h AC1 500

* storage capacitor and clamp
vout VOUT 0 {vout}

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

xcore AC1 AC2 VOUT 0 VDD_T TEST_EN TCLK OSC_T kahtra_core

.save v(AC1) v(AC2) v(xcore.RAIL) i(vout) i(vharv)
.tran 1n {start+thalf} 0 5n

* the measured half-cycle; the charge that flows back from V_OUT, mostly in the
* non-overlap gap, is a share of the charge delivered
.meas tran iout_avg avg i(vout) from={start} to={start+thalf}
.meas tran pin_avg avg par('-(v(AC1)-v(AC2))*i(vharv)') from={start} to={start+thalf}
.meas tran rail_peak_v max v(xcore.RAIL) from={start} to={start+thalf}
.meas tran rail_dip_v pp v(xcore.RAIL) from={start+0.5*thalf-1.2u} to={start+0.5*thalf+1.2u}
.meas tran charge_out integ par('max(i(vout),0)') from={start} to={start+thalf}
.meas tran charge_back integ par('max(-i(vout),0)') from={start} to={start+thalf}
.meas tran iout_ua param='iout_avg*1e6'
.meas tran pin_uw param='pin_avg*1e6'
.meas tran eff_pct param='100*vout*iout_ua/pin_uw'
.meas tran reverse_share_pct param='100*charge_back/charge_out'
.end
