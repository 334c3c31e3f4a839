* kahtra osc_start: lowest dc rail at which the ring and the clock driver start from rest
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

* overlap of the two phases
bboth BOTH 0 v=min(v(CLK),v(CLKB))

* a lockout on its own rail into the same 1.0 V, with RUN's gate load; it sits at
* 0 V through the searches and is ramped once at the end
vlock LRAIL 0 pwl 0 0 1 0
xlockout LRAIL VOUT LRUN 0 kahtra_lockout
clrun LRUN 0 5f

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

.save v(RAIL) v(OSC) v(CLK) v(CLKB) v(BOTH) v(LRAIL) v(LRUN)
.tran 2n 90u 0 20n

* vfull_v: the lowest source level on a 10 mV grid from 0.10 to 0.30 V at which the
* ring, started from rest by the rising rail, completes three periods below 10 % and
* above 90 % of the rail within 90 us of the rail's start. The source stands behind
* 500 ohm, so the rail itself sits a little lower than the printed level.
* fosc_mhz is the ring's rate at that level over the same three periods.
* vchain_v: the same for CLK and CLKB together, each with three periods below 10 %
* and above 90 % of the rail, and the two never both above half the rail from CLK's
* second rise on. vchain_rail_v is the mean rail at that level.
* vrise_v: the rail at which the lockout's RUN last rises through half its rail while
* its own rail ramps from 0.20 to 0.36 V in 240 us (0.67 mV/us, about twice a 100 Hz
* tone's slope), and run_margin_mv its height above vchain_rail_v.
* The window also sets a rate floor. The fourth fall comes about 4.1 periods after
* the rail's 10 us rise, so a ring slower than about 51 kHz fails. At slow_cold the
* ring runs at 45 kHz at 0.25 V, 59 kHz at 0.26 V and 79 kHz at 0.27 V.
* Each level runs in 5 us chunks from 15 us on, with the rail taken as its mean over
* the last 10 us, and stops once the ring and both phases have passed; only a level
* that fails one of them runs the whole 90 us.
* Bisection on the grid index, from a first level of 0.26 V, the slow ring's start.
* A pass there is followed by 0.25 V, so a slow ring that starts at 0.26 V takes two
* levels. A fail there is followed by 0.30 V, the rows' limit, which must pass for
* the ring, else the search stops and prints nothing, which fails the rows as a
* higher figure would. Then a level that passes becomes the top and one that fails
* the bottom. 0.10 V is taken as failing and is not run, so a ring that started there
* would read 0.11 V. The clock driver's search then steps up one level at a time
* from the highest level at which the phases failed, at or above the ring's bracket,
* to the lowest at which they pass, as they start within a few levels of the ring;
* with no pass up to 0.30 V, vchain_v is not printed.
.control
let rails = vector(31)
let lo = 10
let hi = 0
let index = 26
let tested = 0
let verdict = 0
let fosc = 0
let chain_lo = 10
let chain_hi = 0
let phase = 1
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
    let clk_second = 1
    let clk_hi = 1
    let clk_lo = 1
    let clkb_hi = 1
    let clkb_lo = 1
    meas tran clk_second when v(CLK)='0.9*vrail' rise=2
    meas tran clk_hi when v(CLK)='0.9*vrail' rise=4
    meas tran clk_lo when v(CLK)='0.1*vrail' fall=4
    meas tran clkb_hi when v(CLKB)='0.9*vrail' rise=4
    meas tran clkb_lo when v(CLKB)='0.1*vrail' fall=4
    let swing = (clk_hi lt 90u) & (clk_lo lt 90u) & (clkb_hi lt 90u) & (clkb_lo lt 90u)
    let apart = 0
    if swing
      meas tran overlap max v(BOTH) from=$&clk_second to=$&now
      let apart = overlap lt 0.5 * vrail
    end
    let chain = swing & apart
    if (pass & chain) | (now ge 89.99u)
      break
    end
    let check = now + 5u
    stop when time > $&check
    resume
  end
  let rails[index] = vrail
  let rate = 0
  if pass
    let rate = 3e-6 / (thi - thi_first)
  end
  echo "level $&level V: rail $&vrail V, fourth rise $&thi s, fourth fall $&tlo s, rate $&rate MHz, ring $&pass, phases $&chain, run to $&now s"
  let tested = tested + 1
  if chain & ((chain_hi eq 0) | (index lt chain_hi))
    let chain_hi = index
  end
  if (chain eq 0) & (index gt chain_lo)
    let chain_lo = index
  end

  if phase eq 1
    if pass
      let hi = index
      let fosc = rate
    else
      let lo = index
    end
    if hi eq 0
      if index ge 30
        echo "note: the ring does not start at the top of the grid"
        break
      end
      let index = 30
      continue
    end
    if tested eq 1
      let index = hi - 1
      continue
    end
    if hi - lo gt 1
      let index = floor((lo + hi) / 2)
      continue
    end
    let verdict = hi
    let phase = 2
    if lo gt chain_lo
      let chain_lo = lo
    end
  end

  if (chain_hi gt 0) & (chain_hi - chain_lo le 1)
    break
  end
  if chain_lo ge 30
    echo "note: CLK and CLKB do not switch at the top of the grid"
    break
  end
  let index = chain_lo + 1
end

if verdict gt 0
  let vfull = verdict / 100
  echo "vfull_v = $&vfull"
  echo "fosc_mhz = $&fosc"
end
if (verdict gt 0) & (chain_hi gt 0)
  let vchain = chain_hi / 100
  let vchain_rail = rails[chain_hi]
  echo "vchain_v = $&vchain"
  echo "vchain_rail_v = $&vchain_rail"
  set chain_rail = "$&vchain_rail"

  * lockout's rise point, with the rest of the circuit at rest. A dc sweep of the
  * whole circuit failed to converge at slow_cold
  alterparam vlev = 0
  reset
  delete all
  alter @vlock[pwl] = [ 0 0.20 240u 0.36 ]
  tran 20n 240u 0 100n
  let run_level = v(lrun) - 0.5 * v(lrail)
  let vrise = 0
  meas tran vrise find v(lrail) when run_level=0 rise=last
  if vrise gt 0
    let margin = (vrise - $chain_rail) * 1000
    echo "vrise_v = $&vrise"
    echo "run_margin_mv = $&margin"
  else
    echo "note: no rise of RUN from 0.20 to 0.36 V"
  end
end
.endc
.end
