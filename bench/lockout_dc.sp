* kahtra lockout_dc: static fall and rise points of the lockout and its draw
.param vdd=0.6 vdd_t=1.2

* rail from an ideal source, swept; V_OUT held
vrail RAIL 0 0.45
vprobe RAIL LRAIL 0
vout VOUT 0 1.0
xlockout LRAIL VOUT RUN 0 kahtra_lockout

* the mux is RUN's real load
xtmux RAIL OSC RUN TEST_EN TCLK VDD_T CK OSC_T 0 kahtra_tmux
rosc OSC 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
rvddt VDD_T 0 1k
cosct OSC_T 0 10f

* the cell carries picoamperes at slow_cold, below the default abstol of 1 pA, at
* which the sweeps settled on points that were not solutions
.option abstol=1e-15

* The rail is swept down from 150 mV above V_OUT/4 to 70 mV below it and back up in
* 2 mV steps at V_OUT 1.0 and 1.5 V. RUN is read against half the rail. The sweep follows one
* branch of the comparator's latch until that branch ends, so the two sweeps give the
* static fall and rise points. The rise is the last one of the upward sweep, because
* on a rail below about 0.2 V RUN may stand high at dc before it falls. N_OFF is V_OUT over the rail at the fall.
* The draw is taken with RUN high: from VOUT at 1.5 V with a 0.5 V rail, and from the
* rail at 0.57 V into 1.5 V.
.control
set noff_min = 100
set noff_max = 0
set hyst_min = 1
set hyst_max = 0
compose levels values 1.0 1.5
let k = 0
while k lt 2
  let vo = levels[k]
  let high = vo / 4 + 0.15
  let low = vo / 4 - 0.07
  alter vout dc = $&vo
  dc vrail $&high $&low -2m
  let level = v(run) - 0.5 * v(rail)
  meas dc v_fall find v(rail) when level=0 fall=1
  set fall = "$&v_fall"
  setplot const
  dc vrail $&low $&high 2m
  let level = v(run) - 0.5 * v(rail)
  meas dc v_rise find v(rail) when level=0 rise=last
  let noff = vo / $fall
  let hyst = v_rise - $fall
  echo "v_out $&vo V: fall $fall V, rise $&v_rise V, n_off $&noff"
  if noff lt $noff_min
    set noff_min = "$&noff"
  end
  if noff gt $noff_max
    set noff_max = "$&noff"
  end
  if hyst lt $hyst_min
    set hyst_min = "$&hyst"
  end
  if hyst gt $hyst_max
    set hyst_max = "$&hyst"
  end
  setplot const
  let k = k + 1
end

alter vout dc = 1.5
alter vrail dc = 0.5
op
let ivout = -i(vout) * 1e9
echo "ivout_na = $&ivout"
alter vrail dc = 0.57
op
let prail = i(vprobe) * v(rail) * 1e6
echo "prail_uw = $&prail"

let hmin = $hyst_min * 1000
let hmax = $hyst_max * 1000
echo "noff_min = $noff_min"
echo "noff_max = $noff_max"
echo "hyst_min_mv = $&hmin"
echo "hyst_max_mv = $&hmax"
.endc
.end
