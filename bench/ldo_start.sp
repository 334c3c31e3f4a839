* kahtra ldo_start: VREG after V_IN ramps from 0 with EN tied to it, and after EN rises on a charged store
.param vdd=0.6 vdd_t=1.2

* V_IN from 0 to 1.0 V in 100 us, EN tied to it, 1 nF and 10 uA on VREG
vramp VINA 0 pwl 0 0 100u 1.0
xramp VINA VREGA VINA 0 kahtra_ldo
cloada VREGA 0 1n
rloada VREGA 0 90k

* EN raised at 10 us on a 2 nF store at 1.5 V, VREG empty with 1 nF and 0.1 uA; the
* store alone feeds it, so 10 uA would drain it by 1 V in 200 us
cstore VINB 0 2n
.ic v(VINB)=1.5 v(VREGB)=0
ven ENB 0 pwl 0 0 10u 0 11u 1.5
xenable VINB VREGB ENB 0 kahtra_ldo
cloadb VREGB 0 1n
rloadb VREGB 0 9meg

.option abstol=1e-15
.save v(VREGA) v(VREGB) v(VINB)
.tran 20n 600u 0 200n

* the ramp's final value is VREGA at the run's end, 500 us after V_IN reached 1.0 V
.control
run
meas tran vfinal find v(vrega) at=600u
meas tran vat find v(vrega) at=300u
let ramp_err_pct = 100 * abs(vat - vfinal) / vfinal
meas tran en_vreg_v find v(vregb) at=210u
meas tran vstore_v find v(vinb) at=210u
echo "vreg_final_v = $&vfinal"
echo "ramp_err_pct = $&ramp_err_pct"
echo "en_vreg_v = $&en_vreg_v"
echo "en_store_v = $&vstore_v"
.endc
.end
