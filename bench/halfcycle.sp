* kahtra halfcycle: one rectified half-cycle of a 20 kHz tone into a 1.0 V output
.include ../spice/kahtra_core.spice

.param vdd=0.6 vdd_t=1.2 vout=1.0
.param fin=20k thalf={0.5/fin}

* harvester behind its 500 ohm
vharv h AC2 dc 0 sin(0 {vdd} {fin})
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
.tran 1n {2*thalf} 0 5n

* last half-cycle and the one before; the charge that flows back from V_OUT,
* mostly in the non-overlap gap, is a share of the charge delivered
.meas tran iout_avg avg i(vout) from={thalf} to={2*thalf}
.meas tran iout_prev_avg avg i(vout) from=0 to={thalf}
.meas tran pin_avg avg par('-(v(AC1)-v(AC2))*i(vharv)') from={thalf} to={2*thalf}
.meas tran rail_peak_v max v(xcore.RAIL) from={thalf} to={2*thalf}
.meas tran rail_dip_v pp v(xcore.RAIL) from={1.5*thalf-1.2u} to={1.5*thalf+1.2u}
.meas tran charge_out integ par('max(i(vout),0)') from={thalf} to={2*thalf}
.meas tran charge_back integ par('max(-i(vout),0)') from={thalf} to={2*thalf}
.meas tran iout_ua param='iout_avg*1e6'
.meas tran iout_prev_ua param='iout_prev_avg*1e6'
.meas tran pin_uw param='pin_avg*1e6'
.meas tran eff_pct param='100*vout*iout_ua/pin_uw'
.meas tran reverse_share_pct param='100*charge_back/charge_out'
.end
