* kahtra power by block: one half-cycle at 20 kHz with a probe in each block's rail
.param vdd=0.6 vdd_t=1.2 vout=1.0
.param fin=20k thalf={0.5/fin}

* harvester behind its 500 ohm
vharv h AC2 dc 0 sin(0 {vdd} {fin})
rharv h AC1 500
xfbr AC1 AC2 RAIL 0 kahtra_fbr

* every load of the rail through its own probe
vrosc RAIL RAIL_ROSC 0
xrosc RAIL_ROSC OSC 0 kahtra_rosc
vlockout RAIL RAIL_LOCKOUT 0
xlockout RAIL_LOCKOUT VOUT RUN 0 kahtra_lockout
vtmux RAIL RAIL_TMUX 0
xtmux RAIL_TMUX OSC RUN TEST_EN TCLK VDD_T CK OSC_T 0 kahtra_tmux
vclkgen RAIL RAIL_CLKGEN 0
xclkgen RAIL_CLKGEN CK CLK CLKB 0 kahtra_clkgen
vstage RAIL RAIL_STAGE 0
xstage1 RAIL_STAGE P1 CLK CLKB 0 kahtra_cp_stage
xstage2 P1 P2 CLK CLKB 0 kahtra_cp_stage
xstage3 P2 P3 CLK CLKB 0 kahtra_cp_stage
xstage4 P3 VOUT CLK CLKB 0 kahtra_cp_stage
vout VOUT 0 {vout}

* test domain unpowered
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

.tran 1n {2*thalf} 0 5n

* the second half-cycle; the bridge's share is what the harvester delivers less
* what the rail's loads take
.meas tran p_in avg par('-(v(AC1)-v(AC2))*i(vharv)') from={thalf} to={2*thalf}
.meas tran p_rosc avg par('v(RAIL)*i(vrosc)') from={thalf} to={2*thalf}
.meas tran p_lockout avg par('v(RAIL)*i(vlockout)') from={thalf} to={2*thalf}
.meas tran p_tmux avg par('v(RAIL)*i(vtmux)') from={thalf} to={2*thalf}
.meas tran p_clkgen avg par('v(RAIL)*i(vclkgen)') from={thalf} to={2*thalf}
.meas tran p_stage avg par('v(RAIL)*i(vstage)') from={thalf} to={2*thalf}
.meas tran p_out avg par('v(VOUT)*i(vout)') from={thalf} to={2*thalf}
.meas tran pin_uw param='p_in*1e6'
.meas tran rosc_uw param='p_rosc*1e6'
.meas tran lockout_uw param='p_lockout*1e6'
.meas tran tmux_uw param='p_tmux*1e6'
.meas tran clkgen_uw param='p_clkgen*1e6'
.meas tran stage1_uw param='p_stage*1e6'
.meas tran fbr_uw param='(p_in-p_rosc-p_lockout-p_tmux-p_clkgen-p_stage)*1e6'
.meas tran pout_uw param='p_out*1e6'
.end
