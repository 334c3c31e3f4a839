* kahtra cosim: the self-test counter in icarus against the transistor ring, and the tester clock path
.param vdd=0.6 vdd_t=1.2 vsource=0.53

* the rail's only way in is the bridge, so the tester supplies a dc level across
* AC1 and AC2 behind 500 ohm, with a real rise; the source stands above the 0.5 V
* that the rail must sit at by the bridge's drop under the pump's draw
vsup s AC2 pwl 0 0 10u {vsource}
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

* tester supply, reset and a 65 us count window: 50 edges need 0.77 mhz, and the
* ring gives 64 or 65 edges at slow_cold. Then a test phase with TEST_EN high and a
* 500 khz TCLK, unlike the ring's 0.9 to 3 mhz, that CK, CLK and CLKB must follow
vtester t 0 {vdd_t}
rtester t VDD_T 100
* the counter leaves reset two OSC_T edges after rst_n rises, and a window that
* opens before that loses its first edge, so reset is released 6 us ahead of it
vrst rst0 0 pwl 0 0 6u 0 6.01u {vdd_t}
rrst rst0 RST_N 1k
vwin win0 0 pwl 0 0 12.013u 0 12.023u {vdd_t} 77.013u {vdd_t} 77.023u 0
rwin win0 WIN 1k
vten ten0 0 pwl 0 0 78u 0 78.02u {vdd_t} 90u {vdd_t}
rten ten0 TEST_EN 1k
vtclk tclk0 0 pulse 0 {vdd_t} 78.5u 20n 20n 980n 2u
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
.tran 2n 90u 0 20n

* the count is read at the end, after the window has closed; count_edges.tcl
* counts the reference from the waveform
.control
run

* the rail's mean over the count window; the source level is fixed, so the
* rail sits below it by the bridge's drop and the draw through 500 ohm
meas tran rail_mean_v avg v(RAIL) from=12.02u to=77.02u

let count = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7)
let count = count + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11) + 4096*v(b12)
let count = count + 8192*v(b13) + 16384*v(b14) + 32768*v(b15)
let final = count[length(count) - 1]
echo "counter_count = $&final"
wrdata cosim_wave.txt v(OSC) v(RAIL) v(WIN) v(TEST_EN) v(TCLK) v(CK) v(CLK) v(CLKB)
.endc
.end
