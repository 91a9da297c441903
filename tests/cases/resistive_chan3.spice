* resistive lines with resistive coupling in place of chan3 and chan1, settled levels by nodal analysis
.subckt chan3 near1 near2 near3 far1 far2 far3 params: lumped=0
r1 near1 far1 20
r2 near2 far2 10
r3 near3 far3 30
r12 near1 near2 2k
r23 far2 far3 1k
.ends

.subckt chan1 near far params: lumped=0
r1 near far 10
.ends
