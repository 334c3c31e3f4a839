* kahtra ldo_dc: VREG, regulation and supply current of the LDO at its input and load ends
.param vdd=0.6 vdd_t=1.2

vin VIN 0 1.0
ven EN 0 1.0
xldo VIN VREG EN 0 kahtra_ldo
rload VREG 0 1e12

* nodes of the reference and the amplifier carry nA
.option abstol=1e-15

* without a guess the operating point at slow_cold fails its stepping and falls back to
* a transient one that does not regulate; the reference's own start is ldo_start's
.nodeset v(xldo.vref)=0.4 v(xldo.fb)=0.4 v(VREG)=0.9

* operating points at V_IN 1.0 and 1.5 V with no load and with 10 uA (90 kohm at
* 0.9 V); the supply current at no load is the quiescent current, and with EN low
* at 1.5 V the off current, VREG falling through a 9 Mohm load
.control
let regulated = vector(4)
let supply = vector(4)
let k = 0
foreach vi 1.0 1.5
  foreach rl 1e12 90e3
    alter vin dc = $vi
    alter ven dc = $vi
    alter rload = $rl
    op
    let regulated[k] = v(vreg)
    let supply[k] = -i(vin)
    destroy all
    let k = k + 1
  end
end
alter vin dc = 1.5
alter ven dc = 0
alter rload = 9e6
let offstate = vector(2)
op
let offstate[0] = -i(vin) * 1e9
let offstate[1] = v(vreg)
destroy all
let off = offstate[0]
let vreg_off = offstate[1]

let vreg_min_v = vecmin(regulated)
let vreg_max_v = vecmax(regulated)
let vreg_drop_v = regulated[1]
let line_mv = 1000 * max(abs(regulated[2] - regulated[0]), abs(regulated[3] - regulated[1]))
let load_mv = 1000 * max(abs(regulated[1] - regulated[0]), abs(regulated[3] - regulated[2]))
let iq_na = 1e9 * max(supply[0], supply[2])
let vreg_nom_v = regulated[0]
echo "vreg_nom_v = $&vreg_nom_v"
echo "vreg_min_v = $&vreg_min_v"
echo "vreg_max_v = $&vreg_max_v"
echo "vreg_drop_v = $&vreg_drop_v"
echo "line_mv = $&line_mv"
echo "load_mv = $&load_mv"
echo "iq_na = $&iq_na"
echo "ioff_na = $&off"
echo "vreg_off_v = $&vreg_off"
.endc
.end
