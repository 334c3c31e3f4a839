* kahtra model ring: ring with its real loads on a slowly ramped rail
.param vout=1.0

* rail from a source behind 500 ohm, slow through the ring's start, then to
* the amplitude and held for the output resistance fit; the bridge, with the
* harvester at rest across its inputs, gives the rail its reservoir
vsup s 0 pwl 0 0 5u 0.15 85u 0.40 110u {vdd} 116u {vdd}
rsup s RAILS 500
rharv AC1 AC2 500
xfbr AC1 AC2 RAILS 0 kahtra_fbr

* every load of the rail through one probe
vprobe RAILS RAIL 0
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

.save v(RAIL) v(OSC) v(CLK) v(CLKB) i(vprobe) i(vout)
.tran 2n 116u 0 5n

* charges and the rail's integral, so that every period's means are exact
* on the linear grid that wrdata writes
.control
run
let qrail = integ(i(vprobe))
let qout = integ(i(vout))
let qv = integ(v(rail))
let vrail = v(rail)
let vosc = v(osc)
let vclk = v(clk)
let vclkb = v(clkb)
linearize vrail vosc vclk vclkb qrail qout qv
set wr_singlescale
set wr_vecnames
wrdata model_ring.txt vrail vosc vclk vclkb qrail qout qv
.endc
.end
