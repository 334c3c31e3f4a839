* kahtra ldo_reenable: VREG after EN is lowered for 300 us and raised again while VREG still holds charge
.param vdd=0.6 vdd_t=1.2

* EN raised at 300 us, lowered at 600 us and raised again at 900 us, with a 1 us and a
* 200 us edge, at V_IN 1.0 and 1.5 V; 1 nF and 900 kohm (1 uA at 0.9 V) on VREG
vin10 VIN10 0 1.0
vin15 VIN15 0 1.5
ven10f EN10F 0 pwl 0 0 300u 0 301u 1.0 600u 1.0 601u 0 900u 0 901u 1.0
ven15f EN15F 0 pwl 0 0 300u 0 301u 1.5 600u 1.5 601u 0 900u 0 901u 1.5
ven10s EN10S 0 pwl 0 0 300u 0 500u 1.0 600u 1.0 800u 0 900u 0 1100u 1.0
ven15s EN15S 0 pwl 0 0 300u 0 500u 1.5 600u 1.5 800u 0 900u 0 1100u 1.5
xfast10 VIN10 VREG10F EN10F 0 kahtra_ldo
xfast15 VIN15 VREG15F EN15F 0 kahtra_ldo
xslow10 VIN10 VREG10S EN10S 0 kahtra_ldo
xslow15 VIN15 VREG15S EN15S 0 kahtra_ldo
cload10f VREG10F 0 1n
cload15f VREG15F 0 1n
cload10s VREG10S 0 1n
cload15s VREG15S 0 1n
rload10f VREG10F 0 900k
rload15f VREG15F 0 900k
rload10s VREG10S 0 900k
rload15s VREG15S 0 900k

* the drain of the largest C_LOAD, 10 nF, at the lower V_IN and so the weaker switch,
* with EN left low
ven10d EN10D 0 pwl 0 0 300u 0 301u 1.0 600u 1.0 601u 0
xdrain VIN10 VREGD EN10D 0 kahtra_ldo
cloadd VREGD 0 10n
rloadd VREGD 0 900k

.option abstol=1e-15
.save v(VREG10F) v(VREG15F) v(VREG10S) v(VREG15S) v(VREGD)
.tran 20n 1300u 0 500n

* judged 200 us after EN reaches its high level the second time; the level when EN
* falls shows the first enable, and the drain times run from the end of EN's fall to
* VREG below 10 mV
.control
run
meas tran first10f find v(vreg10f) at=600u
meas tran first15f find v(vreg15f) at=600u
meas tran low10f find v(vreg10f) at=900u
meas tran low15f find v(vreg15f) at=900u
meas tran again10f find v(vreg10f) at=1101u
meas tran again15f find v(vreg15f) at=1101u
meas tran again10s find v(vreg10s) at=1300u
meas tran again15s find v(vreg15s) at=1300u
meas tran drained1n when v(vreg10f)=10m fall=1
meas tran drained10n when v(vregd)=10m fall=1
let drain_1n_us = (drained1n - 601u) * 1e6
let drain_10n_us = (drained10n - 601u) * 1e6
let again = vector(4)
let again[0] = again10f
let again[1] = again15f
let again[2] = again10s
let again[3] = again15s
let reenable_min_v = vecmin(again)
let reenable_max_v = vecmax(again)
echo "first_vreg_1v0_v = $&first10f"
echo "first_vreg_1v5_v = $&first15f"
echo "off_vreg_1v0_v = $&low10f"
echo "off_vreg_1v5_v = $&low15f"
echo "reenable_1v0_fast_edge_v = $&again10f"
echo "reenable_1v5_fast_edge_v = $&again15f"
echo "reenable_1v0_slow_edge_v = $&again10s"
echo "reenable_1v5_slow_edge_v = $&again15s"
echo "drain_1n_us = $&drain_1n_us"
echo "drain_10n_us = $&drain_10n_us"
echo "reenable_min_v = $&reenable_min_v"
echo "reenable_max_v = $&reenable_max_v"
.endc
.end
