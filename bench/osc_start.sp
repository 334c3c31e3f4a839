* kahtra osc_start: lowest dc rail at which the ring starts from rest
.param vdd=0.55 vdd_t=1.2 vlev=0.30

* rail from rest through 500 ohm, 10 us rise
vsup s 0 pwl 0 0 10u {vlev}
rsup s RAIL 500

* bridge at rest gives the rail its reservoir and off-state load
rac1 AC1 0 500
rac2 AC2 0 500
xfbr AC1 AC2 RAIL 0 kahtra_fbr

* RUN on the rail: the clock driver and the stages run, as with the lockout's
* RUN high, so they load the rail in full
xrosc RAIL OSC 0 kahtra_rosc
xtmux RAIL OSC RAIL TEST_EN TCLK VDD_T CK OSC_T 0 kahtra_tmux
xclkgen RAIL CK CLK CLKB 0 kahtra_clkgen
xstage1 RAIL P1 CLK CLKB 0 kahtra_cp_stage
xstage2 P1 P2 CLK CLKB 0 kahtra_cp_stage
xstage3 P2 P3 CLK CLKB 0 kahtra_cp_stage
xstage4 P3 VOUT CLK CLKB 0 kahtra_cp_stage
vout VOUT 0 1.0

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

.save v(RAIL) v(OSC)
.tran 2n 90u 0 20n

* vfull_v: the lowest source level on a 10 mV grid from 0.10 to 0.30 V at which the
* ring, started from rest by the rising rail, completes three periods below 10 % and
* above 90 % of the rail within 90 us of the rail's start. The source stands behind
* 500 ohm, so the rail itself sits a little lower than the printed level.
* fosc_mhz is the ring's rate at that level over the same three periods.
* The window also sets a rate floor. The fourth fall comes about 4.1 periods after
* the rail's 10 us rise, so a ring slower than about 51 kHz fails. At slow_cold the
* ring runs at 45 kHz at 0.25 V, 59 kHz at 0.26 V and 79 kHz at 0.27 V.
* Each level runs in 5 us chunks from 15 us on, with the rail taken as its mean over
* the last 10 us, and stops once its fourth fall is in; only a level that fails
* runs the whole 90 us.
* Bisection on the grid index: 0.30 V, the row's limit, must pass, else the search
* stops there and prints nothing, which fails the row as a higher figure would. The
* first split is at 0.25 V, near the slow ring's start, and then a level that passes
* becomes the top and one that fails the bottom. 0.10 V is taken as failing and is not
* run, so a ring that started there would read 0.11 V.
.control
let lo = 10
let hi = 30
let index = 30
let tested = 0
let verdict = 0
let fosc = 0
while 1
  let level = index / 100
  alterparam vlev = $&level
  reset
  delete all
  let check = 15u
  stop when time > $&check
  run
  while 1
    delete all
    let now = time[length(time) - 1]
    let from = now - 10u
    meas tran vrail avg v(RAIL) from=$&from to=$&now
    let thi_first = 0
    let thi = 1
    let tlo = 1
    meas tran thi_first when v(OSC)='0.9*vrail' rise=1
    meas tran thi when v(OSC)='0.9*vrail' rise=4
    meas tran tlo when v(OSC)='0.1*vrail' fall=4
    let pass = (thi lt 90u) & (tlo lt 90u)
    if pass | (now ge 89.99u)
      break
    end
    let check = now + 5u
    stop when time > $&check
    resume
  end
  let rate = 0
  if pass
    let rate = 3e-6 / (thi - thi_first)
    let fosc = rate
  end
  echo "level $&level V: rail $&vrail V, fourth rise $&thi s, fourth fall $&tlo s, rate $&rate MHz, pass $&pass, run to $&now s"
  let tested = tested + 1
  if tested eq 1
    if pass eq 0
      echo "note: the ring does not start at the top of the grid"
      break
    end
    let index = 25
    continue
  end
  if pass
    let hi = index
  else
    let lo = index
  end
  if hi - lo le 1
    let verdict = hi
    break
  end
  let index = floor((lo + hi) / 2)
end
if verdict gt 0
  let vfull = verdict / 100
  echo "vfull_v = $&vfull"
  echo "fosc_mhz = $&fosc"
end
.endc
.end
