* kahtra ldo_step: VREG's dip and settling after a load step from 0.1 to 10 uA in 100 ns
.param vdd=0.6 vdd_t=1.2 vin=1.0
.param tstep=20u

vin VIN 0 {vin}
xldo VIN VREG VIN 0 kahtra_ldo
cload VREG 0 1n

* 0.1 uA at 0.9 V, and 9.9 uA more through a kit nMOS switch whose gate rises in 100 ns
rlight VREG 0 9meg
rheavy VREG SW 90.9k
xswitch SW G 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vgate G 0 pwl 0 0 {tstep} 0 {tstep+100n} 1.2

.option abstol=1e-15
.save v(VREG)
.tran 10n {tstep+130u} 0 50n

* settled once VREG stays within 1 % of its final value, taken at the run's end
.control
run
meas tran vbefore find v(vreg) at=20u
meas tran vlow min v(vreg) from=20u to=150u
meas tran vfinal find v(vreg) at=150u
let undershoot_mv = (vbefore - vlow) * 1000
let band = 0.01 * vfinal
let below = vfinal - band
let above = vfinal + band
let tlow = 20u
let thigh = 20u
meas tran tlow when v(vreg)=$&below cross=last
meas tran thigh when v(vreg)=$&above cross=last
let settle_us = (max(tlow, thigh) - 20u) * 1e6
echo "vreg_before_v = $&vbefore"
echo "undershoot_mv = $&undershoot_mv"
echo "settle_us = $&settle_us"
set wr_singlescale
set wr_vecnames
wrdata ldo_step.txt v(vreg)
.endc
.end
