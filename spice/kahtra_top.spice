* kahtra_top: the core and the output LDO on one VOUT

.subckt kahtra_top AC1 AC2 VOUT VREG EN VSS VDD_T TEST_EN TCLK OSC_T
xcore AC1 AC2 VOUT VSS VDD_T TEST_EN TCLK OSC_T kahtra_core
xldo VOUT VREG EN VSS kahtra_ldo
.ends kahtra_top
