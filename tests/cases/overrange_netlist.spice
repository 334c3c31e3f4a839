* two levels: a leaf with one transistor of each kind and a capacitor, and a top
* that places it twice, the second with its ports crossed
.subckt leaf IN OUT CLK VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMP OUT IN CLK CLK sg13_lv_pmos w=2u
+ l=0.5u
XC1 OUT CLK cap_cmim w=5u l=5u
.ends
.subckt top A B VSS
x1 A MID B VSS leaf
x2 MID A B 0 leaf
.ends
