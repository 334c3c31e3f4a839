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

* every stage latched, one plate at its OUT and the other at its IN;
* pol swaps the plates, and the rest share of vout is a quarter a stage.
* a stage that holds more than 0.1 V with its plates within 0.1 V of each
* other sits on the symmetric solution, so no figure is printed then
.nodeset v(xcore.RAIL)=0
.nodeset v(xcore.P1)={0.25*vout} v(xcore.P2)={0.5*vout} v(xcore.P3)={0.75*vout}
.nodeset v(xcore.xstage1.A)={pol*0.25*vout} v(xcore.xstage1.B)={(1-pol)*0.25*vout}
.nodeset v(xcore.xstage2.A)={(0.25+pol*0.25)*vout} v(xcore.xstage2.B)={(0.25+(1-pol)*0.25)*vout}
.nodeset v(xcore.xstage3.A)={(0.5+pol*0.25)*vout} v(xcore.xstage3.B)={(0.5+(1-pol)*0.25)*vout}
.nodeset v(xcore.xstage4.A)={(0.75+pol*0.25)*vout} v(xcore.xstage4.B)={(0.75+(1-pol)*0.25)*vout}

.control
* the nets on each side of stages 1 to 4
set ins = ( xcore.rail xcore.p1 xcore.p2 xcore.p3 )
set outs = ( xcore.p1 xcore.p2 xcore.p3 vout )
let worst = -1
let balanced = 0
foreach polarity 1 0
  alterparam pol = $polarity
  reset
  op
  let current = -i(vout) * 1e9
  echo "polarity $polarity: $&current nA, rail $&v(xcore.RAIL) V"
  foreach stage 1 2 3 4
    let plates = v(xcore.xstage{$stage}.a) - v(xcore.xstage{$stage}.b)
    let held = v($outs[$stage]) - v($ins[$stage])
    if (abs(plates) lt 0.1) & (held gt 0.1)
      let balanced = 1
    end
    echo "  stage $stage holds $&held V, plate a-b $&plates V"
  end
  if current gt worst
    let worst = current
  end
end
if balanced = 0
  echo "ileak_na = $&worst"
end
.endc
.end
