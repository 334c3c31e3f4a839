* kahtra lockout: fall point after a V_OUT ramp, lag, response, start-up and collapse of the lockout
.param vdd=0.6 vdd_t=1.2

* rail from a source behind 500 ohm; the control block sets both waveforms per case
vsup s 0 pwl 0 0.3 1 0.3
rsup s RAIL 500
vout VOUT 0 pwl 0 1.0 1 1.0

* bridge at rest gives the rail its reservoir and off-state load
rac1 AC1 0 500
rac2 AC2 0 500
xfbr AC1 AC2 RAIL 0 kahtra_fbr

xlockout RAIL VOUT RUN 0 kahtra_lockout

* the mux is RUN's real load
xtmux RAIL OSC RUN TEST_EN TCLK VDD_T CK OSC_T 0 kahtra_tmux
rosc OSC 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
rvddt VDD_T 0 1k
cosct OSC_T 0 10f

.save v(RAIL) v(RUN) v(VOUT) v(xlockout.VT)
.tran 20n 100u 0 50n

* RUN is read against half the rail throughout. Slow ramps fall at 0.35 mV/us, the
* slope of a 100 Hz tone of 0.6 V at the fall point, from 40 mV above V_OUT/4 to
* 40 mV below it, after a ten times faster approach. Results are kept in set
* variables, because every analysis opens a new plot.
* noff_ramp: V_OUT over the rail at RUN's fall, 200 us after V_OUT ramped from 0 in
* 100 us; tap_err_pct: the tap then against its dc value.
* lag_mv: from a dc start at V_OUT 1.0 V, the fall at a tenth of the tone's slope less
* the fall at the tone's slope.
* resp_max_us: the slower of RUN's fall and rise after rail steps from 0.36 to 0.20 V
* and back (10 ns edges, V_OUT 1.0 V).
* resp_start_us: RUN's rise after the rail steps from 0 to 0.40 V (V_OUT 1.0 V), so
* that it holds the start of whatever bias the lockout has.
* cold_dev_pct: V_OUT at 0 and the rail ramped from 0 to 0.4 V in 100 us, the largest
* (rail - RUN) / rail above a 0.15 V rail.
* run_low_mv: the rail collapsing from 0.30 to 0 V in 5 us, RUN's largest value while
* the rail is between 0.18 and 0.05 V.
.control
let slope = 0.35e3
set noff_min = 100
set noff_max = 0
set tap_err = 0
compose levels values 1.0 1.5

* taps at a dc start
let k = 0
while k lt 2
  let vo = levels[k]
  alter @vout[pwl] = [ 0 $&vo 1 $&vo ]
  alter @vsup[pwl] = [ 0 0.45 1 0.45 ]
  op
  let tap = v(xlockout.vt)
  if k eq 0
    set tap_low = "$&tap"
  else
    set tap_high = "$&tap"
  end
  setplot const
  let k = k + 1
end

* fall point after a v_out ramp
setplot const
let k = 0
while k lt 2
  let vo = levels[k]
  let top = vo / 4 + 0.25
  let knee = vo / 4 + 0.04
  let bottom = vo / 4 - 0.04
  let t1 = 300u
  let tk = t1 + (top - knee) / (10 * slope)
  let t2 = tk + (knee - bottom) / slope
  alter @vout[pwl] = [ 0 0 100u $&vo 1 $&vo ]
  alter @vsup[pwl] = [ 0 $&top $&t1 $&top $&tk $&knee $&t2 $&bottom ]
  set vo = "$&vo"
  set index = "$&k"
  tran 20n $&t2 0 50n
  let level = v(run) - 0.5 * v(rail)
  meas tran v_fall find v(rail) when level=0 fall=1 from=300u
  meas tran tap_ramp find v(xlockout.vt) at=300u
  let noff = $vo / v_fall
  if $index eq 0
    let error = abs(tap_ramp / $tap_low - 1)
  else
    let error = abs(tap_ramp / $tap_high - 1)
  end
  echo "after a v_out ramp to $vo V: fall $&v_fall V, tap $&tap_ramp V, n_off $&noff"
  if noff lt $noff_min
    set noff_min = "$&noff"
  end
  if noff gt $noff_max
    set noff_max = "$&noff"
  end
  if error gt $tap_err
    set tap_err = "$&error"
  end
  setplot const
  let k = k + 1
end

* lag: the fall at the tone's slope from a dc start, and again at a tenth of it
* from 5 mV above that fall point
setplot const
let top = 0.40
let knee = 0.29
let bottom = 0.21
let t1 = 10u
let tk = t1 + (top - knee) / (10 * slope)
let t2 = tk + (knee - bottom) / slope
alter @vout[pwl] = [ 0 1.0 1 1.0 ]
alter @vsup[pwl] = [ 0 $&top $&t1 $&top $&tk $&knee $&t2 $&bottom ]
tran 20n $&t2 0 50n
let level = v(run) - 0.5 * v(rail)
meas tran v_tone find v(rail) when level=0 fall=1
set tone = "$&v_tone"
setplot const
let knee = $tone + 0.005
let bottom = $tone - 0.01
let tk = t1 + (top - knee) / (10 * slope)
let t2 = tk + (knee - bottom) / (0.1 * slope)
alter @vsup[pwl] = [ 0 $&top $&t1 $&top $&tk $&knee $&t2 $&bottom ]
tran 20n $&t2 0 50n
let level = v(run) - 0.5 * v(rail)
meas tran v_slow find v(rail) when level=0 fall=1
let lag = (v_slow - $tone) * 1000
set lag = "$&lag"

* rail steps
setplot const
alter @vsup[pwl] = [ 0 0.36 20u 0.36 20.01u 0.20 40u 0.20 40.01u 0.36 60u 0.36 ]
tran 5n 60u 0 20n
let level = v(run) - 0.5 * v(rail)
meas tran t_down when level=0 fall=1 from=20u
meas tran t_up when level=0 rise=1 from=40u
let resp = (t_down - 20u) * 1e6
if t_up - 40u gt t_down - 20u
  let resp = (t_up - 40u) * 1e6
end
set resp = "$&resp"

* start-up from a dead rail
setplot const
alter @vsup[pwl] = [ 0 0 5u 0 5.01u 0.40 20u 0.40 ]
tran 5n 20u 0 20n
let level = v(run) - 0.5 * v(rail)
meas tran t_run when level=0 rise=last
let start = (t_run - 5u) * 1e6
set start = "$&start"

* empty storage capacitor
alter @vout[pwl] = [ 0 0 1 0 ]
alter @vsup[pwl] = [ 0 0 100u 0.4 ]
tran 20n 100u 0 50n
let above = v(rail) gt 0.15
let deviation = above * (v(rail) - v(run)) / (v(rail) + 1e-3)
let cold = vecmax(deviation) * 100
set cold = "$&cold"

* collapsing rail
alter @vout[pwl] = [ 0 1.0 1 1.0 ]
alter @vsup[pwl] = [ 0 0.30 20u 0.30 25u 0 30u 0 ]
tran 5n 30u 0 20n
let inside = (v(rail) le 0.18) & (v(rail) ge 0.05) & (time gt 20u)
let low = vecmax(inside * v(run)) * 1000

let tap_pct = $tap_err * 100
echo "noff_ramp_min = $noff_min"
echo "noff_ramp_max = $noff_max"
echo "tap_err_pct = $&tap_pct"
echo "lag_mv = $lag"
echo "resp_max_us = $resp"
echo "resp_start_us = $start"
echo "cold_dev_pct = $cold"
echo "run_low_mv = $&low"
.endc
.end
