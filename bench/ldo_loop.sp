* kahtra ldo_loop: phase and gain margin of the LDO's loop, broken at the divider's top
.param vdd=0.6 vdd_t=1.2

* the LDO's three parts, with the loop opened between VREG and the divider for ac
* alone: 1e12 H closes it at dc, and 1 F brings the test signal in. A replica
* divider keeps the real load on VREG
vsupply SUP 0 1.0
rsupply SUP VIN 100
xref VIN VIN VREF 0 kahtra_ldo_ref
xamp VIN VIN VREF FB VREG 0 kahtra_ldo_amp
xfb TOP FB 0 kahtra_ldo_fb
xreplica VREG REPLICA 0 kahtra_ldo_fb
lbreak VREG TOP 1e12
cbreak INJECT TOP 1
vinject INJECT 0 dc 0 ac 1
rload VREG 0 90e3
cload VREG 0 1n

.option abstol=1e-15

* every pair of V_IN 1.0 and 1.5 V, 0.1 and 10 uA (9 Mohm and 90 kohm at 0.9 V),
* and C_LOAD 1 and 10 nF; the gain margin is taken where the phase first reaches
* -180 degrees, and counts as 99 dB where it never does
.control
let margins = vector(3)
let margins[0] = 999
let margins[1] = 999
foreach vi 1.0 1.5
  foreach rl 9e6 90e3
    foreach cl 1n 10n
      alter vsupply dc = $vi
      alter rload = $rl
      alter cload = $cl
      ac dec 20 0.01 1g
      let gain = -v(vreg) / v(top)
      let magnitude = db(gain)
      let phase = 180 / pi * cph(gain)
      meas ac crossover when magnitude=0 fall=last
      meas ac phase_cross find phase at=crossover
      let pm = 180 + phase_cross
      let gm = 99
      let below = phase lt -180
      if vecmax(below) gt 0
        meas ac f180 when phase=-180 fall=1
        meas ac magnitude180 find magnitude at=f180
        let gm = -magnitude180
      end
      echo "vin $vi V, load $rl ohm, cload $cl: crossover $&crossover Hz, phase margin $&pm deg, gain margin $&gm dB"
      let margins[0] = min(margins[0], pm)
      let margins[1] = min(margins[1], gm)
      if ($vi eq 1.0) & ($rl eq 90e3) & ($cl eq 1n)
        let margins[2] = pm
      end
      destroy all
    end
  end
end
let pm_min_deg = margins[0]
let gm_min_db = margins[1]
let pm_10u_1n_deg = margins[2]
echo "pm_min_deg = $&pm_min_deg"
echo "gm_min_db = $&gm_min_db"
echo "pm_10u_1n_deg = $&pm_10u_1n_deg"
.endc
.end
