* kahtra osc_start: lowest dc rail at which the ring starts from rest
.param vdd=0.55 vdd_t=1.2 vlev=0.40

* rail from rest through 500 ohm, 10 us rise
vsup s 0 pwl 0 0 10u {vlev}
rsup s RAIL 500

* bridge at rest gives the rail its reservoir and off-state load
rac1 AC1 0 500
rac2 AC2 0 500
xfbr AC1 AC2 RAIL 0 kahtra_fbr

xrosc RAIL OSC 0 kahtra_rosc
xtmux RAIL OSC TEST_EN TCLK VDD_T CK OSC_T 0 kahtra_tmux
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
.tran 2n 110u 0 20n

* bisection on a 10 mV grid from 0.10 to 0.40 V: a level passes when the ring,
* started by the rising rail, completes five periods below 10 % and above 90 %
* of the rail within 100 us of the rail's start
.control
set lo = 0.10
set hi = 0.40
set found = 0
let level = 0.40
while 1
  alterparam vlev = $&level
  reset
  run
  meas tran vrail avg v(RAIL) from=100u to=110u
  let thi = 0
  let tlo = 0
  meas tran thi when v(OSC)='0.9*vrail' rise=6
  meas tran tlo when v(OSC)='0.1*vrail' fall=6
  let pass = (thi gt 0) & (tlo gt 0) & (thi lt 110u) & (tlo lt 110u)
  if pass
    let hi_v = level
    set found = 1
  else
    let lo_v = level
  end
  if $found = 0
    break
  end
  if level eq 0.40
    let lo_v = 0.10
    let hi_v = 0.40
  end
  let width = hi_v - lo_v
  if width lt 0.0101
    break
  end
  let level = floor((lo_v + hi_v) / 2 * 100 + 0.5) / 100
  if level ge hi_v
    let level = hi_v - 0.01
  end
  if level le lo_v
    let level = lo_v + 0.01
  end
end
if $found = 1
  echo "vfull_v = $&hi_v"
end
.endc
.end
