* RC victim with resistive neighbours in place of chan3, for nodal analysis in the test
.subckt chan3 near1 near2 near3 far1 far2 far3
r1 near1 far1 20
r2 near2 far2 25
c2 far2 0 2p
r3 near3 far3 30
c12 near1 near2 0.5p
r23 far2 far3 400
.ends
