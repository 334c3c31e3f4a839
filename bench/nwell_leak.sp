* kahtra nwell leak: the pump stages' n-well to substrate diodes at rest
.param vout=1.0

* one stage's well as drawn, 10.4 x 7.8 um, reverse-biased by the full output.
* Every stage well on V_OUT bounds the four, whose wells sit on P1, P2, P3 and VOUT.
* The kit's isolation box model is the only n-well to substrate diode it has.
vwell WELL 0 {vout}
xwell WELL 0 ddnwpsub w=10.4u l=7.8u

.control
op
let ileak = -i(vwell)
let nwell_pa = 4 * ileak * 1e12
print nwell_pa
.endc
.end
