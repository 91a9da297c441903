* chan1 with a port missing
.subckt chan1 near
r1 near 0 50
.ends
