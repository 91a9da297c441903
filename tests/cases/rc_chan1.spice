* series R and shunt C in place of chan1, S21 known in closed form
.subckt chan1 near far
r1 near far 25
c1 far 0 2p
.ends
