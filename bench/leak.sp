* kahtra leak: reverse current from a 1.0 V output with the harvester at rest
.include ../spice/kahtra_core.spice

.param vdd=0.7 vdd_t=1.08 vout=1.0 pol=1

* harvester at rest behind its 500 ohm
rac1 AC1 0 500
rac2 AC2 0 500
vout VOUT 0 {vout}

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

xcore AC1 AC2 VOUT 0 VDD_T TEST_EN TCLK OSC_T kahtra_core

* every stage starts latched, one plate at its OUT and the other at its IN, and
* pol swaps the plates. The latched state is the stable one, so the transient
* settles there; a bare operating point can land on the balanced solution
.ic v(xcore.RAIL)=0
.ic v(xcore.P1)={0.25*vout} v(xcore.P2)={0.5*vout} v(xcore.P3)={0.75*vout}
.ic v(xcore.xstage1.A)={pol*0.25*vout} v(xcore.xstage1.B)={(1-pol)*0.25*vout}
.ic v(xcore.xstage2.A)={(0.25+pol*0.25)*vout} v(xcore.xstage2.B)={(0.25+(1-pol)*0.25)*vout}
.ic v(xcore.xstage3.A)={(0.5+pol*0.25)*vout} v(xcore.xstage3.B)={(0.5+(1-pol)*0.25)*vout}
.ic v(xcore.xstage4.A)={(0.75+pol*0.25)*vout} v(xcore.xstage4.B)={(0.75+(1-pol)*0.25)*vout}

.save i(vout) v(xcore.RAIL) v(xcore.P1) v(xcore.P2) v(xcore.P3) v(VOUT)
.save v(xcore.xstage1.A) v(xcore.xstage1.B) v(xcore.xstage2.A) v(xcore.xstage2.B)
.save v(xcore.xstage3.A) v(xcore.xstage3.B) v(xcore.xstage4.A) v(xcore.xstage4.B)

* a stage that holds more than 0.1 V with its plates closer than half of what it
* holds has fallen onto the balanced solution; the count of such stages is printed
* beside the current, and so is the current's drift over the last 1 ms
.control
set ins = ( xcore.rail xcore.p1 xcore.p2 xcore.p3 )
set outs = ( xcore.p1 xcore.p2 xcore.p3 vout )
let worst = -1
let balanced = 0
let worst_drift = 0
foreach polarity 1 0
  alterparam pol = $polarity
  reset
  tran 1u 10m 0 50u
  meas tran current find i(vout) at=10m
  meas tran current_before find i(vout) at=9m
  let current = -current * 1e9
  let drift = 100 * abs(current + current_before * 1e9) / abs(current)
  echo "polarity $polarity: $&current nA, drift over the last 1 ms $&drift %"
  if drift gt worst_drift
    let worst_drift = drift
  end
  foreach stage 1 2 3 4
    let plates = v(xcore.xstage{$stage}.a)[length(time) - 1] - v(xcore.xstage{$stage}.b)[length(time) - 1]
    let held = v($outs[$stage])[length(time) - 1] - v($ins[$stage])[length(time) - 1]
    if (abs(plates) lt 0.5 * held) & (held gt 0.1)
      let balanced = balanced + 1
    end
    echo "  stage $stage holds $&held V, plate a-b $&plates V"
  end
  if current gt worst
    let worst = current
  end
end
echo "ileak_na = $&worst"
echo "balanced_stages = $&balanced"
echo "drift_pct = $&worst_drift"
.endc
.end
