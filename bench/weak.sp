* kahtra weak: steady harvester levels stepped down through the reversal band and back up
.include ../spice/kahtra_core.spice

.param vdd=0.6 vdd_t=1.2 vout=1.0

* harvester held at one dc level at a time behind its 500 ohm. The pump is
* quasi-static at the clock rate, so a level stands for one instant of a slow
* vibration. The first levels pump, so every stage is latched when the lockout
* stops the clock; 0.14 V lies below the ring's start, and the way back up
* crosses the lockout's rise point. A stopped level settles to within 0.2 nA
* 10 us after its step at fast_hot, and the level below the start 20 us after.
* The first level is held longer because the lockout's own start takes about
* 15 us at slow_cold
vharv h AC2 pwl 0 0 2u {0.40*vout}
+ 20u {0.40*vout} 21u {0.30*vout}
+ 32u {0.30*vout} 33u {0.27*vout}
+ 52u {0.27*vout} 53u {0.24*vout}
+ 72u {0.24*vout} 73u {0.21*vout}
+ 92u {0.21*vout} 93u 0.14
+ 122u 0.14 123u {0.24*vout}
+ 142u {0.24*vout} 143u {0.30*vout}
+ 162u {0.30*vout} 163u {0.36*vout}
+ 174u {0.36*vout}
rharv h AC1 500
vout VOUT 0 {vout}

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

xcore AC1 AC2 VOUT 0 VDD_T TEST_EN TCLK OSC_T kahtra_core

.save v(h) v(AC2) v(xcore.RAIL) v(xcore.RUN) v(xcore.CLK) i(vout)
* steps of at most 5 ns: with 10 ns the solver stopped on a timestep too small
* at the harvester node
.tran 2n 174u 0 5n

* each level's mean output current over the whole clock periods in the second half
* of its hold, and over its third and fourth quarters apart for the settling test;
* without clock edges the window's own ends stand. The drift between the quarters
* is kept for the levels that drain the output. RUN toggles are counted over the
* whole hold at half the rail
.control
run
compose starts values 0 20u 32u 52u 72u 92u 122u 142u 162u
compose ends values 20u 32u 52u 72u 92u 122u 142u 162u 174u
let q = integ(i(vout))
let vh = v(h) - v(ac2)
let worst = 1
let worst_level = 0
let drift_max = 0
let toggles_max = 0
let n = length(time) - 1
let prev = v(xcore.run)[0,n-1] - 0.5 * v(xcore.rail)[0,n-1]
let next = v(xcore.run)[1,n] - 0.5 * v(xcore.rail)[1,n]
let flips = (prev * next) lt 0
let later = time[1,n]
let level = 0
while level lt length(ends)
  let begin = starts[level]
  let end = ends[level] - 10n
  let mid = 0.5 * (begin + 1u + end)
  let quarter = 0.5 * (mid + end)
  meas tran vrail avg v(xcore.rail) from=$&mid to=$&end
  meas tran vlevel find vh at=$&end
  let means = vector(3)
  let marks = vector(3)
  let marks[0] = mid
  let marks[1] = quarter
  let marks[2] = end
  let half = 0.5 * vrail
  let part = 0
  while part lt 3
    let from = marks[0]
    let to = marks[2]
    if part eq 1
      let to = marks[1]
    end
    if part eq 2
      let from = marks[1]
    end
    let first = -1
    let last = -1
    meas tran first when v(xcore.clk)=$&half rise=1 from=$&from to=$&to
    meas tran last when v(xcore.clk)=$&half rise=last from=$&from to=$&to
    if (first gt from) & (last gt first)
      let from = first
      let to = last
    end
    meas tran qa find q at=$&from
    meas tran qb find q at=$&to
    let means[part] = (qb - qa) / (to - from) * 1e9
    let part = part + 1
  end
  let window = (later gt begin) & (later le ends[level])
  let count = mean(flips * window) * length(window)
  let whole = means[0]
  let third = means[1]
  let fourth = means[2]
  let drift = 0
  if whole lt 0
    let drift = abs(fourth - third)
  end
  echo "level $&level: harvester $&vlevel V, rail $&vrail V, mean $&whole nA, quarters $&third and $&fourth nA, run toggles $&count"
  if whole lt worst
    let worst = whole
    let worst_level = vlevel
  end
  if drift gt drift_max
    let drift_max = drift
  end
  if count gt toggles_max
    let toggles_max = count
  end
  let level = level + 1
end
echo "iout_min_na = $&worst"
echo "level_min_v = $&worst_level"
echo "drift_max_na = $&drift_max"
echo "toggles_max = $&toggles_max"
.endc
.end
