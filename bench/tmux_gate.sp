* kahtra tmux_gate: RUN stops and restarts CK at any phase of the clock, on a 0.30 V rail
.param vlev=0.30

* rail from a source behind 500 ohm; the bridge at rest gives it its reservoir
vsup s 0 pwl 0 0 1u {vlev}
rsup s RAIL 500
rac1 AC1 0 500
rac2 AC2 0 500
xfbr AC1 AC2 RAIL 0 kahtra_fbr

xrosc RAIL OSC 0 kahtra_rosc
xtmux RAIL OSC RUN TEST_EN TCLK VDD_T CK OSC_T 0 kahtra_tmux
xclkgen RAIL CK CLK CLKB 0 kahtra_clkgen
xstage1 RAIL P1 CLK CLKB 0 kahtra_cp_stage
xstage2 P1 P2 CLK CLKB 0 kahtra_cp_stage
xstage3 P2 P3 CLK CLKB 0 kahtra_cp_stage
xstage4 P3 VOUT CLK CLKB 0 kahtra_cp_stage
vout VOUT 0 1.0

* four toggles at times unrelated to the clock, after the ring has started; each
* low stretch holds two periods of the slowest clock (near 6 us at slow_cold)
vrun r0 0 pwl 0 0 1u {vlev} 17.3u {vlev} 17.35u 0 29.9u 0 29.95u {vlev}
+ 38.6u {vlev} 38.65u 0 50.2u 0 50.25u {vlev}
rrun r0 RUN 1k

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

.save v(RAIL) v(RUN) v(OSC) v(CK) v(CLK) v(CLKB)
.tran 2n 56u 0 5n

* every node is read at half the mean rail, from 10 us on, once the ring runs at
* every corner. A RUN fall that comes less than the latch's setup time before the
* selected clock rises is latched one period late, so it lets one more full pulse
* through. That pulse is the one allowed: the first to begin within one ring period
* of the fall. Figures:
*   ck_min_high_ns    shortest complete high pulse of CK
*   clk_min_high_ns   shortest complete high pulse of CLK or CLKB, printed only when
*                     both switch
*   ck_edges_stopped  CK edges while RUN is low, past the allowed pulse and past the
*                     end of a pulse begun before RUN fell
*   ck_high_ns        first CK pulse after 10 us, RUN high: the normal high time
*   clk_high_ns       the shorter of the first CLK and CLKB pulses, likewise
.control
run
linearize v(RAIL) v(RUN) v(OSC) v(CK) v(CLK) v(CLKB)
let n = length(time)
let dt = time[1] - time[0]
let first = floor(10u / dt)
let rail = v(RAIL)
let half = 0.5 * mean(rail[first,n-1])
let run_level = v(RUN)

* ring period from OSC, which RUN never stops
let period = 0
let rises = 0
let x = v(OSC)
let i = first + 1
while (i lt n) & (rises lt 2)
  if (x[i] gt half) & (x[i-1] le half)
    let rises = rises + 1
    if rises eq 1
      let period = -time[i]
    else
      let period = period + time[i]
    end
  end
  let i = i + 1
end
if rises lt 2
  let period = 0
end

* high pulses of each clock, crossing times interpolated
let which = 0
let ck_pulses = 0
let clk_pulses = 1e6
let clk_shortest = 1
let clk_normal = 1
foreach name CK CLK CLKB
  let x = v($name)
  let i = first + 1
  let high = 0
  let rise_time = 0
  let fall_of_run = -1
  let allowed = 0
  let began_stopped = 0
  let stopped = 0
  let pulses = 0
  let shortest = 1
  let normal = 0
  while i lt n
    let before = x[i-1]
    let now = x[i]
    if (run_level[i] lt half) & (run_level[i-1] ge half)
      let fall_of_run = time[i]
      let allowed = 1
    end
    if (now gt half) & (before le half)
      let rise_time = time[i-1] + dt * (half - before) / (now - before)
      let high = 1
      let began_stopped = run_level[i] lt half
      if began_stopped & allowed & (rise_time - fall_of_run lt period)
        let began_stopped = 0
        if which eq 0
          let late = (rise_time - fall_of_run) * 1e9
          echo "note: RUN fell $&late ns before a pulse of CK, which was let through"
        end
      end
      let allowed = 0
      let stopped = stopped + began_stopped
    end
    if (now le half) & (before gt half) & (high gt 0)
      let width = time[i-1] + dt * (before - half) / (before - now) - rise_time
      if pulses eq 0
        let normal = width
      end
      let pulses = pulses + 1
      if width lt shortest
        let shortest = width
      end
      if began_stopped & (run_level[i] lt half)
        let stopped = stopped + 1
      end
      let high = 0
    end
    let i = i + 1
  end
  if pulses gt 0
    let shortest_ns = shortest * 1e9
    let normal_ns = normal * 1e9
    echo "note: $name has $&pulses complete high pulses, shortest $&shortest_ns ns, first $&normal_ns ns"
  else
    echo "note: $name has no complete high pulse"
  end
  if which eq 0
    let ck_pulses = pulses
    let ck_shortest = shortest
    let ck_normal = normal
    let ck_stopped = stopped
  else
    let clk_pulses = min(clk_pulses, pulses)
    let clk_shortest = min(clk_shortest, shortest)
    let clk_normal = min(clk_normal, normal)
  end
  let which = which + 1
end

* a clock that hardly runs gives no figure rather than a long shortest pulse
if ck_pulses ge 3
  let ck_min_high_ns = ck_shortest * 1e9
  let ck_high_ns = ck_normal * 1e9
  echo "ck_min_high_ns = $&ck_min_high_ns"
  echo "ck_high_ns = $&ck_high_ns"
  echo "ck_edges_stopped = $&ck_stopped"
else
  echo "note: CK has fewer than three complete pulses"
end
if clk_pulses ge 3
  let clk_min_high_ns = clk_shortest * 1e9
  let clk_high_ns = clk_normal * 1e9
  echo "clk_min_high_ns = $&clk_min_high_ns"
  echo "clk_high_ns = $&clk_high_ns"
else
  echo "note: CLK or CLKB has fewer than three complete pulses"
end
.endc
.end
