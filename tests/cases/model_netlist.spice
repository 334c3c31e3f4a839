* two cells, one with two MIM plates
.subckt kahtra_fbr AC1 AC2 RAIL VSS
XC1 RAIL VSS cap_cmim w=75u l=75u m=1
.ends
.subckt kahtra_cp_stage IN OUT CLK CLKB VSS
X5 b CLKB cap_cmim l=51.6u w=51.6u
X6 a CLK cap_cmim l=40u w=20u
Cw0 CLK CLKB 1.38872e-15
.ends
.subckt kahtra_rosc RAIL OSC VSS
XR1 RAIL NB VSS rhigh w=0.5u l=1400u m=1 b=0
.ends
