* kahtra tmux_pass: the level shifter passes a slow OSC to OSC_T on a 0.47 V rail, and CK's duty
.param vdd=0.6 vdd_t=1.2 vrail=0.47 fosc=300k

* the lowest rail of the self-test, and a starved ring's 200 ns edges
vrail RAIL 0 {vrail}
vosc OSC 0 pulse(0 {vrail} 1u 200n 200n {0.5/fosc-200n} {1/fosc})

* TEST_EN high for four rises of OSC, then low so that CK follows OSC
vvddt VDD_T 0 {vdd_t}
vten TEST_EN 0 pwl(0 {vdd_t} 13u {vdd_t} 13.1u 0)
vtclk TCLK 0 0

xtmux RAIL OSC RAIL TEST_EN TCLK VDD_T CK OSC_T 0 kahtra_tmux

* CK into the clock driver's schematic, OSC_T into the counter's input
.include ../build/kahtra_clkgen.spice
xclkgen RAIL CK CLK CLKB 0 kahtra_clkgen
cosct OSC_T 0 5f

.save v(RAIL) v(VDD_T) v(OSC) v(OSC_T) v(CK)

* osct_periods counts the full periods of OSC_T, each from a rise above 90 %
* of VDD_T through a fall below 10 % to the next rise, in the first 13 us,
* which hold four rises of OSC, so every edge passed gives 3. ck_duty_pct is
* CK's high share at half the rail over three periods from its first rise
* after 14 us. Every edge time starts at -1 so that a missing edge shows
.control
tran 2n 28u 0 5n
linearize v(VDD_T) v(OSC_T)
let dt = time[1] - time[0]
let supply = v(vdd_t)
let low = 0.1 * supply[0]
let high = 0.9 * supply[0]
let x = v(osc_t)
let last = floor(13u / dt)
let seen_low = 0
let rises = 0
let lowest = x[0]
let highest = x[0]
let i = 0
while i lt last
  if x[i] lt lowest
    let lowest = x[i]
  end
  if x[i] gt highest
    let highest = x[i]
  end
  if x[i] lt low
    let seen_low = 1
  end
  if (x[i] gt high) & (seen_low eq 1)
    let rises = rises + 1
    let seen_low = 0
  end
  let i = i + 1
end
echo "note: OSC_T between $&lowest and $&highest V, $&rises full rises"
let osct_periods = 0
if rises gt 1
  let osct_periods = rises - 1
end
echo "osct_periods = $&osct_periods"

setplot tran1
let rail = v(rail)
let half = 0.5 * rail[0]
let missing = 0
foreach k 1 2 3 4
  let ck_rise$k = -1
  meas tran ck_rise$k when v(ck)=$&half rise=$k td=14u
  if ck_rise$k lt 0
    let missing = 1
  end
end
foreach k 1 2 3
  let ck_fall$k = -1
  meas tran ck_fall$k when v(ck)=$&half fall=$k td=14u
  if ck_fall$k lt ck_rise$k
    let missing = 1
  end
end
if missing eq 0
  let high_time = (ck_fall1 - ck_rise1) + (ck_fall2 - ck_rise2) + (ck_fall3 - ck_rise3)
  let ck_duty_pct = 100 * high_time / (ck_rise4 - ck_rise1)
  echo "ck_duty_pct = $&ck_duty_pct"
else
  echo "note: CK has fewer than three whole periods after 14 us"
end
.endc
.end
