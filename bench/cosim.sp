* kahtra cosim: the self-test counter in icarus against the transistor ring, and the tester clock path
.param vdd=0.6 vdd_t=1.2 vsource=0.53

* the rail's only way in is the bridge, so the tester supplies a dc level across
* AC1 and AC2 behind 500 ohm, with a real rise; the source stands above the 0.5 V
* that the rail must sit at by the bridge's drop under the pump's draw
vsup s AC2 pwl 0 0 5u {vsource}
rsup s AC1 500
xfbr AC1 AC2 RAIL 0 kahtra_fbr

* RUN on the rail: the clock driver and the stages run, as with the lockout's
* RUN high, so they load the rail in full
xrosc RAIL OSC 0 kahtra_rosc
xtmux RAIL OSC RAIL TEST_EN TCLK VDD_T CK OSC_T 0 kahtra_tmux
xclkgen RAIL CK CLK CLKB 0 kahtra_clkgen

* the clock generator drives the four pump stages into the 1.0 V output
xstage1 RAIL P1 CLK CLKB 0 kahtra_cp_stage
xstage2 P1 P2 CLK CLKB 0 kahtra_cp_stage
xstage3 P2 P3 CLK CLKB 0 kahtra_cp_stage
xstage4 P3 VOUT CLK CLKB 0 kahtra_cp_stage
vout VOUT 0 1.0

* tester supply, reset and a count window that the control block below closes once
* it holds 51 rising edges of OSC, so that the count needs no longer run at a fast
* corner than at a slow one. Then a test phase with TEST_EN high and a 500 khz TCLK,
* unlike the ring's 0.9 to 3 mhz, that CK, CLK and CLKB must follow for six TCLK
* periods. The window, TEST_EN and TCLK start parked and are set by the control block.
* A source altered during the run gets no breakpoints at its corners, so their edges
* are 100 ns long, five of the largest steps
vtester t 0 {vdd_t}
rtester t VDD_T 100
* the counter leaves reset two OSC_T edges after rst_n rises, and a window that
* opens before that loses its first edge, so reset is released 4 us ahead of it
vrst rst0 0 pwl 0 0 4u 0 4.01u {vdd_t}
rrst rst0 RST_N 1k
vwin win0 0 pwl 0 0 8.013u 0 8.023u {vdd_t} 1 {vdd_t}
rwin win0 WIN 1k
vten ten0 0 pwl 0 0 1 0
rten ten0 TEST_EN 1k
vtclk tclk0 0 pwl 0 0 1 0
rtclk tclk0 TCLK 1k
crst RST_N 0 20f
cwin WIN 0 20f

* counter through d_cosim; the bridges switch at half the tester supply, as the
* counter's cells do, with no unknown band: a 0-x-1 input would be two posedges
.model tester_in adc_bridge in_low={0.5*vdd_t} in_high={0.5*vdd_t}
.model count_out dac_bridge out_low=0 out_high=1
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/kahtra_counter.vvp"]
ain [OSC_T RST_N WIN] [dclk drst dwin] tester_in
xcounter_load OSC_T 0 cparasitic C=5f
acounter [dclk drst dwin] [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter
aout [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15] [b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15] count_out

.save v(OSC) v(RAIL) v(WIN) v(TEST_EN) v(TCLK) v(CK) v(CLK) v(CLKB)
.save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15)
.tran 2n 200u 0 20n

* the window closes once the reference, rising edges of OSC through half the rail
* after it opened, reaches 51, checked every 1 us; count_edges.tcl counts them again
* from the waveform and asks for at least 50. The count is read at the end, after
* the window has closed
.control
let opened = 8.023u
let tester = @vtester[dc]
let check = 20u
stop when time > $&check
run
while 1
  delete all
  let n = length(time) - 1
  let now = time[n]
  let reference = v(osc) - 0.5 * v(rail)
  let inside = time[1,n] gt opened
  let marks = (reference[0,n-1] lt 0) & (reference[1,n] ge 0) & inside
  let edges = floor(mean(marks) * length(marks) + 0.5)
  if edges ge 51
    break
  end
  let check = now + 1u
  stop when time > $&check
  resume
end
let closing = (floor(now / 10n) + 2) * 10n
let closed = closing + 100n
alter @vwin[pwl] = [ 0 0 8.013u 0 $&opened $&tester $&closing $&tester $&closed 0 1 0 ]
let enable = closed + 1u
let enabled = enable + 100n
alter @vten[pwl] = [ 0 0 $&enable 0 $&enabled $&tester 1 $&tester ]
let first = enable + 0.5u
set tclk_points = ( 0 0 )
let period = 0
while period lt 6
  let up = first + period * 2u
  let high = up + 100n
  let down = up + 1u
  let low = down + 100n
  set tclk_points = ( $tclk_points $&up 0 $&high $&tester $&down $&tester $&low 0 )
  let period = period + 1
end
alter @vtclk[pwl] = [ $tclk_points 1 0 ]
let finish = first + 12u
stop when time > $&finish
resume
delete all

* the rail's mean over the count window; the source level is fixed, so the
* rail sits below it by the bridge's drop and the draw through 500 ohm
meas tran rail_mean_v avg v(RAIL) from=$&opened to=$&closing

let count = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7)
let count = count + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11) + 4096*v(b12)
let count = count + 8192*v(b13) + 16384*v(b14) + 32768*v(b15)
let final = count[length(count) - 1]
echo "counter_count = $&final"
wrdata cosim_wave.txt v(OSC) v(RAIL) v(WIN) v(TEST_EN) v(TCLK) v(CK) v(CLK) v(CLKB)
.endc
.end
