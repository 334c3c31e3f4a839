* kahtra cosim: self-test counter in icarus against the transistor ring at a 0.5 v rail
.param vdd=0.6 vdd_t=1.2 vrail=0.5

* rail from a dc source through 500 ohm, real rise
vsup s 0 pwl 0 0 10u {vrail}
rsup s RAIL 500

* bridge at rest gives the rail its reservoir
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

* tester: supply, mux held on the ring, reset and window
vtester t 0 {vdd_t}
rtester t VDD_T 100
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
vrst rst0 0 pwl 0 0 12u 0 12.01u {vdd_t}
rrst rst0 RST_N 1k
vwin win0 0 pwl 0 0 20.013u 0 20.023u {vdd_t} 110.013u {vdd_t} 110.023u 0
rwin win0 WIN 1k
crst RST_N 0 20f
cwin WIN 0 20f

* counter through d_cosim, its input pins seen as gates of the counter's cells
.model tester_in adc_bridge in_low={0.3*vdd_t} in_high={0.7*vdd_t}
.model count_out dac_bridge out_low=0 out_high=1
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/kahtra_counter.vvp"]
ain [OSC_T RST_N WIN] [dclk drst dwin] tester_in
xcounter_load OSC_T 0 cparasitic C=5f
acounter [dclk drst dwin] [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter
aout [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15] [b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15] count_out

.save v(OSC) v(RAIL) v(WIN) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15)
.tran 2n 115u 0 20n

.control
run
let count = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7)
let count = count + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11) + 4096*v(b12)
let count = count + 8192*v(b13) + 16384*v(b14) + 32768*v(b15)
let final = count[length(count) - 1]
echo "counter_count = $&final"
wrdata cosim_wave.txt v(OSC) v(RAIL) v(WIN)
.endc
.end
