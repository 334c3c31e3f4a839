* deck case: a title, an include, the bench's own supplies
.include ../spice/kahtra_core.spice
.param vdd=0.6 vdd_t=1.2 vout=1.0
.param vdd=0.6
r1 a 0 1k
.end
