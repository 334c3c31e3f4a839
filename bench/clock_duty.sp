* kahtra clock duty: ring, mux, clock driver and the four stages on a held rail
.param vout=1.0

* harvester behind its 500 ohm, held at its amplitude through the bridge
vharv h AC2 pwl 0 0 5u {vdd} 10u {vdd}
rharv h AC1 500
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
vout VOUT 0 {vout}

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

.save v(RAIL) v(OSC) v(CLK) v(CLKB)
.tran 1n 10u 0 5n

* high time over period at half the rail, from 7 us, where the rail and
* the duty have settled at every corner
.control
run
meas tran vrail avg v(RAIL) from=7u to=10u
let half = 0.5 * vrail
meas tran osc_rise when v(OSC)=$&half rise=1 td=7u
meas tran osc_fall when v(OSC)=$&half fall=1 td=$&osc_rise
meas tran osc_next when v(OSC)=$&half rise=2 td=7u
meas tran clk_rise when v(CLK)=$&half rise=1 td=7u
meas tran clk_fall when v(CLK)=$&half fall=1 td=$&clk_rise
meas tran clk_next when v(CLK)=$&half rise=2 td=7u
meas tran clkb_rise when v(CLKB)=$&half rise=1 td=7u
meas tran clkb_fall when v(CLKB)=$&half fall=1 td=$&clkb_rise
meas tran clkb_next when v(CLKB)=$&half rise=2 td=7u
let period_ns = (osc_next - osc_rise) * 1e9
let osc_duty_pct = 100 * (osc_fall - osc_rise) / (osc_next - osc_rise)
let clk_high_ns = (clk_fall - clk_rise) * 1e9
let clkb_high_ns = (clkb_fall - clkb_rise) * 1e9
let clk_duty_pct = 100 * (clk_fall - clk_rise) / (clk_next - clk_rise)
let clkb_duty_pct = 100 * (clkb_fall - clkb_rise) / (clkb_next - clkb_rise)
print vrail period_ns osc_duty_pct clk_high_ns clkb_high_ns clk_duty_pct clkb_duty_pct
.endc
.end
