* kahtra_core: bridge, ring, lockout, test mux, clock generator and four pump stages

.subckt kahtra_core AC1 AC2 VOUT VSS VDD_T TEST_EN TCLK OSC_T
xfbr AC1 AC2 RAIL VSS kahtra_fbr
xrosc RAIL OSC VSS kahtra_rosc
xlockout RAIL VOUT RUN VSS kahtra_lockout
xtmux RAIL OSC RUN TEST_EN TCLK VDD_T CK OSC_T VSS kahtra_tmux
xclkgen RAIL CK CLK CLKB VSS kahtra_clkgen

* pump chain, stage 1 fed straight from the rail
xstage1 RAIL P1 CLK CLKB VSS kahtra_cp_stage
xstage2 P1 P2 CLK CLKB VSS kahtra_cp_stage
xstage3 P2 P3 CLK CLKB VSS kahtra_cp_stage
xstage4 P3 VOUT CLK CLKB VSS kahtra_cp_stage
.ends kahtra_core
