* birefdq channel: controller package, 5 cm coupled board trace, DRAM package

* The trace is a ladder of 30 sections of 1.67 mm (10 ps each), fine enough to 5 GHz.
* Its conductor loss (9.6 ohm/cm at 600 MHz) is set so that the channel loses 4.0 dB at
* 600 MHz between 50 ohm ports, more than ten times what 5 cm of FR4 microstrip would give. We keep
* the internal inductance that goes with such a loss and trim the external inductance so that
* sqrt(L/C) is 50 ohm at 600 MHz. Below about 100 MHz the line is therefore slower and of higher
* impedance.

* skin loss, one section of one line
* R-L pairs at 40 MHz x 4^n fit 9.6 ohm/cm * sqrt(f / 600 MHz) within 1 % from 0.1 to 8 GHz
.subckt trace_skin a b
rdc a s0 83.33m                     ; 0.5 ohm/cm at DC
r1 s0 s1 590.9m
l1 s0 s1 2.351n
r2 s1 s2 404.5m
l2 s1 s2 402.4p
r3 s2 s3 1.106
l3 s2 s3 275.1p
r4 s3 s4 1.918
l4 s3 s4 119.2p
r5 s4 s5 5.237
l5 s4 s5 81.39p
r6 s5 b 514.1m
l6 s5 b 1.998p
.ends

* dielectric loss of one line, part = 1 for a section and 0.5 at the ends
* R-C branches at 10 MHz x 10^n fit a loss tangent of 0.025 within 6 % from 10 MHz to 5 GHz
.subckt trace_dielectric a params: part=1
r1 a d1 {1.87meg / part}
c1 d1 0 {part * 8.511f}
r2 a d2 {219.9k / part}
c2 d2 0 {part * 7.236f}
r3 a d3 {21.99k / part}
c3 d3 0 {part * 7.236f}
r4 a d4 {1.87k / part}
c4 d4 0 {part * 8.511f}
.ends

* shunt part of the three coupled lines
* Coupling is that of an edge-coupled microstrip at about two trace widths of spacing, 8 % inductive
* and 5 % capacitive between neighbours.
.subckt trace_shunt3 n1 n2 n3 params: part=1
x1 n1 trace_dielectric part={part}
x2 n2 trace_dielectric part={part}
x3 n3 trace_dielectric part={part}
c1 n1 0 {part * 176f}
c2 n2 0 {part * 166f}
c3 n3 0 {part * 176f}
c12 n1 n2 {part * 10f}
c23 n2 n3 {part * 10f}
.ends

* series part of the three coupled lines
* The k values look large because they act on the external inductance alone, while the 8 % is of
* the whole 0.5 nH a section has at 600 MHz.
.subckt trace_series3 a1 a2 a3 b1 b2 b3
x1 a1 s1 trace_skin
x2 a2 s2 trace_skin
x3 a3 s3 trace_skin
l1 s1 b1 120.4p
l2 s2 b2 120.4p
l3 s3 b3 120.4p
k12 l1 l2 0.332
k23 l2 l3 0.332
k13 l1 l3 0.0831
.ends

.subckt trace_section3 a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 b1 b2 b3 trace_series3
x2 b1 b2 b3 trace_shunt3
.ends

.subckt trace_group3 a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 m11 m12 m13 trace_section3
x2 m11 m12 m13 m21 m22 m23 trace_section3
x3 m21 m22 m23 m31 m32 m33 trace_section3
x4 m31 m32 m33 m41 m42 m43 trace_section3
x5 m41 m42 m43 b1 b2 b3 trace_section3
.ends

* 5 cm board trace, 30 sections with half a shunt at each end
.subckt trace3 a1 a2 a3 b1 b2 b3
xa a1 a2 a3 trace_shunt3 part=0.5
x1 a1 a2 a3 m11 m12 m13 trace_group3
x2 m11 m12 m13 m21 m22 m23 trace_group3
x3 m21 m22 m23 m31 m32 m33 trace_group3
x4 m31 m32 m33 m41 m42 m43 trace_group3
x5 m41 m42 m43 m51 m52 m53 trace_group3
x6 m51 m52 m53 m61 m62 m63 trace_section3
x7 m61 m62 m63 m71 m72 m73 trace_section3
x8 m71 m72 m73 m81 m82 m83 trace_section3
x9 m81 m82 m83 m91 m92 m93 trace_section3
x10 m91 m92 m93 b1 b2 b3 trace_series3
xb b1 b2 b3 trace_shunt3 part=0.5
.ends

* single line with the same per-line constants
.subckt trace_section1 a b
x1 a s trace_skin
l1 s b 120.4p
x2 b trace_dielectric
c1 b 0 186f
.ends

.subckt trace_group1 a b
x1 a m1 trace_section1
x2 m1 m2 trace_section1
x3 m2 m3 trace_section1
x4 m3 m4 trace_section1
x5 m4 b trace_section1
.ends

.subckt trace1 a b
xa a trace_dielectric part=0.5
ca a 0 93f
x1 a m1 trace_group1
x2 m1 m2 trace_group1
x3 m2 m3 trace_group1
x4 m3 m4 trace_group1
x5 m4 m5 trace_group1
x6 m5 m6 trace_section1
x7 m6 m7 trace_section1
x8 m7 m8 trace_section1
x9 m8 m9 trace_section1
x10 m9 s trace_skin
l10 s b 120.4p
xb b trace_dielectric part=0.5
cb b 0 93f
.ends

* controller package, wire bond on a BGA substrate
.subckt package_controller3 die1 die2 die3 ball1 ball2 ball3
r1 die1 w1 0.15                     ; bond wire and substrate trace
r2 die2 w2 0.15
r3 die3 w3 0.15
lw1 w1 m1 1.2n                      ; 1.5 mm bond wire
lw2 w2 m2 1.2n
lw3 w3 m3 1.2n
kw12 lw1 lw2 0.1                    ; bond wires at 100 um pitch
kw23 lw2 lw3 0.1
kw13 lw1 lw3 0.04
cm1 m1 0 0.24p                      ; substrate trace and via
cm2 m2 0 0.22p
cm3 m3 0 0.24p
cm12 m1 m2 20f                      ; substrate trace to trace
cm23 m2 m3 20f
lt1 m1 ball1 0.8n                   ; substrate trace to the ball
lt2 m2 ball2 0.8n
lt3 m3 ball3 0.8n
kt12 lt1 lt2 0.06
kt23 lt2 lt3 0.06
kt13 lt1 lt3 0.015
cb1 ball1 0 0.3p                    ; ball and board via
cb2 ball2 0 0.3p
cb3 ball3 0 0.3p
.ends

.subckt package_controller1 die ball
r1 die w 0.15
lw w m 1.2n
cm m 0 0.26p
lt m ball 0.8n
cb ball 0 0.3p
.ends

* DRAM package, FBGA with centre bond pads
.subckt package_dram3 ball1 ball2 ball3 die1 die2 die3
cb1 ball1 0 0.3p                    ; ball and board via
cb2 ball2 0 0.3p
cb3 ball3 0 0.3p
lt1 ball1 m1 0.7n                   ; substrate trace to the window
lt2 ball2 m2 0.7n
lt3 ball3 m3 0.7n
kt12 lt1 lt2 0.06
kt23 lt2 lt3 0.06
kt13 lt1 lt3 0.015
cm1 m1 0 0.18p                      ; substrate trace
cm2 m2 0 0.16p
cm3 m3 0 0.18p
cm12 m1 m2 20f
cm23 m2 m3 20f
lw1 m1 w1 0.9n                      ; 1 mm bond wire through the window
lw2 m2 w2 0.9n
lw3 m3 w3 0.9n
kw12 lw1 lw2 0.1
kw23 lw2 lw3 0.1
kw13 lw1 lw3 0.04
r1 w1 die1 0.2
r2 w2 die2 0.2
r3 w3 die3 0.2
.ends

.subckt package_dram1 ball die
cb ball 0 0.3p
lt ball m 0.7n
cm m 0 0.2p
lw m w 0.9n
r1 w die 0.2
.ends

* Each end of a line carries 200 fF of pad and ESD. At the far end and at the neighbours' near ends
* it is a plain capacitor. A deck that places the IP's own pad cell on the victim or a strobe line
* passes lumped, the pad metal that is left once the cell's devices are counted. Those are taken
* at 600 MHz and 0.84 V at typical:
*
*   pad                      diodes   rx_clamp   receiver gates   lumped
*   DQ, read lane             52 fF     4 fF      30 fF (slicers)  114f
*   DQ, write lane only       52 fF                                148f
*   DQS                       52 fF     4 fF      13 fF (dqs_rx)   131f
*
* The write lane holds no receiver, so its share stays in the lumped part.

* DQ line 2 and its two neighbours, controller pads (near) to DRAM pads (far)
.subckt chan3 near1 near2 near3 far1 far2 far3 params: lumped=200f
cn1 near1 0 200f
cn2 near2 0 {lumped}
cn3 near3 0 200f
x1 near1 near2 near3 bn1 bn2 bn3 package_controller3
x2 bn1 bn2 bn3 bf1 bf2 bf3 trace3
x3 bf1 bf2 bf3 far1 far2 far3 package_dram3
cf1 far1 0 200f
cf2 far2 0 200f
cf3 far3 0 200f
.ends

* one strobe pad's line
.subckt chan1 near far params: lumped=200f
cn near 0 {lumped}
x1 near bn package_controller1
x2 bn bf trace1
x3 bf far package_dram1
cf far 0 200f
.ends
