* kahtra weak: steady harvester levels stepped down through the reversal band and back up
.include ../spice/kahtra_core.spice

.param vdd=0.6 vdd_t=1.2 vout=1.0

* harvester held at one dc level at a time behind its 500 ohm. The pump is
* quasi-static at the clock rate, so a level stands for one instant of a slow
* vibration. The source starts on the first level; the control block below adds
* each later step, a 1 us ramp, to its pwl once the level before has been judged.
* The first level is reached in 4 us: with 2 us the solver stopped on a timestep
* too small at the harvester node at tt into 1.5 V, with every leaf extracted
vharv h AC2 pwl 0 0 4u {0.40*vout} 1 {0.40*vout}
rharv h AC1 500
vout VOUT 0 {vout}

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

xcore AC1 AC2 VOUT 0 VDD_T TEST_EN TCLK OSC_T kahtra_core

.save v(h) v(AC2) v(xcore.RAIL) v(xcore.RUN) v(xcore.CK) v(xcore.CLK) v(xcore.CLKB) i(vout)
* steps of at most 5 ns: with 10 ns the solver stopped on a timestep too small
* at the harvester node
.tran 2n 1 0 5n

* levels as fractions of V_OUT, but 0.14 V, which lies below the ring's start. The
* first levels pump, so every stage is latched when the lockout stops the clock,
* and the way back up crosses the lockout's rise point.
* A level is judged in 1 us chunks of the run. Where CK rises five times through
* half the rail after the level's settling time, the mean output current is taken
* over the three whole CK periods before the latest rise, so the hold follows the
* clock of the corner and the first period, in which the rail still moves, is left
* out. A draining level whose first and third periods differ by more than 0.5 nA is
* held for more periods, up to the twelfth rise. A level with no CK rise in its last
* 5 us is held until the means of its last two 2.5 us windows lie within 0.05 nA of
* each other, and at least 10 us after its step, as a stopped level settles 10 to
* 15 us after it, or up to about 70 us below the ring's start, where a slow phase swap
* is still settling. A level with a stopped clock still undecided after 100 us is
* judged on its last 5 us. The settling time is 2 us after the ramp, and 4 us for the
* first level, whose figure only has to be positive.
* The drift of a draining level is the difference of its first and third periods,
* or of its last two windows. A level whose periods hold fewer than three rises of
* CLK or of CLKB through half the rail counts as a dead clock. RUN's toggles are
* counted from the second level on, because the first starts from rest
.control
let vo = @vout[dc]
compose fractions values 0.40 0.30 0.27 0.24 0.21 0 0.24 0.30 0.36
let harvester = fractions * vo
let harvester[5] = 0.14
let start_level = harvester[0]
set points = ( 0 0 4u $&start_level )

let worst = 1
let worst_level = 0
let drift_max = 0
let toggles_max = 0
let dead_levels = 0
let level = 0
let begin = 0
let settle = 8u
let check = 1u
stop when time > $&check
run
while level lt length(harvester)
  delete all
  let now = time[length(time) - 1]
  let n = length(time) - 1
  let since = now - begin
  let from = begin + settle
  let half = 0.5 * v(xcore.rail)[n]
  if since gt (settle + 0.5u)
    meas tran vsettled avg v(xcore.rail) from=$&from to=$&now
    let half = 0.5 * vsettled
  end
  let ck = v(xcore.ck) - half
  let rises = (ck[0,n-1] lt 0) & (ck[1,n] ge 0)
  let marks = rises * (time[1,n] gt from)
  let ck_rises = floor(mean(marks) * length(marks) + 0.5)
  let marks = rises * (time[1,n] gt (now - 5u))
  let recent = floor(mean(marks) * length(marks) + 0.5)
  let gate = v(xcore.run) - 0.5 * v(xcore.rail)
  let kind = 0
  if (ck_rises ge 5) | (since ge 10u)
    let q = integ(i(vout))
  end

  if ck_rises ge 5
    let r1 = ck_rises - 3
    let r2 = ck_rises - 2
    let r3 = ck_rises - 1
    meas tran t1 when v(xcore.ck)=$&half rise=$&r1 from=$&from
    meas tran t2 when v(xcore.ck)=$&half rise=$&r2 from=$&from
    meas tran t3 when v(xcore.ck)=$&half rise=$&r3 from=$&from
    meas tran t4 when v(xcore.ck)=$&half rise=$&ck_rises from=$&from
    meas tran qa find q at=$&t1
    meas tran qb find q at=$&t2
    meas tran qc find q at=$&t3
    meas tran qd find q at=$&t4
    let whole = (qd - qa) / (t4 - t1) * 1e9
    let first = (qb - qa) / (t2 - t1) * 1e9
    let third = (qd - qc) / (t4 - t3) * 1e9
    let kind = 1
    set judged = "over three clock periods"
    if (whole lt 0) & (abs(third - first) gt 0.5) & (ck_rises lt 12)
      let kind = 0
    end
  end
  if (kind eq 0) & (since ge 10u)
    let t1 = now - 5u
    let t3 = now - 2.5u
    let t4 = now
    meas tran qa find q at=$&t1
    meas tran qc find q at=$&t3
    let qd = q[n]
    let whole = (qd - qa) / 5u * 1e9
    let first = (qc - qa) / 2.5u * 1e9
    let third = (qd - qc) / 2.5u * 1e9
    let clk_rises = 0
    let clkb_rises = 0
    if (recent eq 0) & (abs(first - third) le 0.05)
      let kind = 2
      set judged = "settled with the clock stopped"
    end
    if (kind eq 0) & (since ge 100u) & (ck_rises lt 5)
      let kind = 3
      set judged = "unsettled after 100 us"
    end
  end

  if kind gt 0
    if kind eq 1
      let clk = v(xcore.clk) - half
      let clkb = v(xcore.clkb) - half
      let inside = (time[1,n] gt t1) & (time[1,n] le t4)
      let marks = (clk[0,n-1] lt 0) & (clk[1,n] ge 0) & inside
      let clk_rises = floor(mean(marks) * length(marks) + 0.5)
      let marks = (clkb[0,n-1] lt 0) & (clkb[1,n] ge 0) & inside
      let clkb_rises = floor(mean(marks) * length(marks) + 0.5)
      if (clk_rises lt 3) | (clkb_rises lt 3)
        let dead_levels = dead_levels + 1
      end
    end
    meas tran vrail avg v(xcore.rail) from=$&t1 to=$&t4
    let vlevel = harvester[level]
    let inlevel = (time[1,n] gt begin) & (time[1,n] le now)
    let marks = ((gate[0,n-1] * gate[1,n]) lt 0) & inlevel
    let toggles = floor(mean(marks) * length(marks) + 0.5)
    let drift = 0
    if whole lt 0
      let drift = abs(third - first)
    end
    let held = since * 1e6
    echo "level $&level: harvester $&vlevel V, rail $&vrail V, held $&held us, $judged, mean $&whole nA, drift $&drift nA, ck rises $&ck_rises, clk $&clk_rises, clkb $&clkb_rises, run toggles $&toggles"
    if whole lt worst
      let worst = whole
      let worst_level = vlevel
    end
    if drift gt drift_max
      let drift_max = drift
    end
    if (toggles gt toggles_max) & (level gt 0)
      let toggles_max = toggles
    end

    let level = level + 1
    if level ge length(harvester)
      break
    end
    let previous = harvester[level - 1]
    let next = harvester[level]
    let begin = (floor(now / 10n) + 1) * 10n
    let top = begin + 1u
    set points = ( $points $&begin $&previous $&top $&next )
    alter @vharv[pwl] = [ $points 1 $&next ]
    let settle = 3u
  end

  let check = now + 1u
  stop when time > $&check
  resume
end
echo "iout_min_na = $&worst"
echo "level_min_v = $&worst_level"
echo "drift_max_na = $&drift_max"
echo "toggles_max = $&toggles_max"
echo "dead_clock_levels = $&dead_levels"
.endc
.end
