.subckt dqs_delay din coarse1 coarse0 code4 code3 code2 code1 code0 dout vdd vss
* A load is an NMOS gate on its control net with a PMOS gate of the same size on the
* net's complement, and it is in while the control net is low. NMOS gates alone
* slowed falling edges more than rising ones, which shortened the strobe's high time
* as the code rose. The control drivers carry the channel charge of their loads on
* every edge, so they are wide to keep the nets quiet and to settle a code change
* within a strobe period.

* thermometer decode of code4 code3
xmt1a or_b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmt1b or_b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmt1c t1x code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt1d or_b code3 t1x vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt1en or or_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives the wide segment driver
xmt1ep or or_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the wide segment driver
xmt1fn seg1 or vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmt1fp seg1 or vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the segment off
xmseg1n seg1_b seg1 vss vss sg13_lv_nmos w=4u l=0.13u ; holds the segment's PMOS loads off
xmseg1p seg1_b seg1 vdd vdd sg13_lv_pmos w=10u l=0.13u ; as wide as the NMOS driver, for the same charge
xmt2n seg2 code4 vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmt2p seg2 code4 vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the segment off
xmseg2n seg2_b seg2 vss vss sg13_lv_nmos w=4u l=0.13u ; holds the segment's PMOS loads off
xmseg2p seg2_b seg2 vdd vdd sg13_lv_pmos w=10u l=0.13u ; as wide as the NMOS driver, for the same charge
xmt3a and_b code4 t3x vss sg13_lv_nmos w=0.6u l=0.13u ; static decode
xmt3b t3x code3 vss vss sg13_lv_nmos w=0.6u l=0.13u ; static decode
xmt3c and_b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt3d and_b code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt3en and and_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives the wide segment driver
xmt3ep and and_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the wide segment driver
xmt3fn seg3 and vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmt3fp seg3 and vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the segment off
xmseg3n seg3_b seg3 vss vss sg13_lv_nmos w=4u l=0.13u ; holds the segment's PMOS loads off
xmseg3p seg3_b seg3 vdd vdd sg13_lv_pmos w=10u l=0.13u ; as wide as the NMOS driver, for the same charge

* binary controls
xmb0n bit0 code0 vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmb0p bit0 code0 vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the bit off
xmbit0n bit0_b bit0 vss vss sg13_lv_nmos w=4u l=0.13u ; holds the bit's PMOS loads off
xmbit0p bit0_b bit0 vdd vdd sg13_lv_pmos w=10u l=0.13u ; as wide as the NMOS driver, for the same charge
xmb1n bit1 code1 vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmb1p bit1 code1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the bit off
xmbit1n bit1_b bit1 vss vss sg13_lv_nmos w=4u l=0.13u ; holds the bit's PMOS loads off
xmbit1p bit1_b bit1 vdd vdd sg13_lv_pmos w=10u l=0.13u ; as wide as the NMOS driver, for the same charge
xmb2n bit2 code2 vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmb2p bit2 code2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the bit off
xmbit2n bit2_b bit2 vss vss sg13_lv_nmos w=4u l=0.13u ; holds the bit's PMOS loads off
xmbit2p bit2_b bit2 vdd vdd sg13_lv_pmos w=10u l=0.13u ; as wide as the NMOS driver, for the same charge

* coarse select, one-hot
xmk1n coarse1_b coarse1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmk1p coarse1_b coarse1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmk0n coarse0_b coarse0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmk0p coarse0_b coarse0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xms0a pick0 coarse1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms0b pick0 coarse0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms0c s0x coarse1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; static decode, stacked
xms0d pick0 coarse0 s0x vdd sg13_lv_pmos w=1.2u l=0.13u ; static decode, stacked
xms0en pick0_b pick0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms0ep pick0_b pick0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xms1a pick1 coarse1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms1b pick1 coarse0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms1c s1x coarse1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; static decode, stacked
xms1d pick1 coarse0_b s1x vdd sg13_lv_pmos w=1.2u l=0.13u ; static decode, stacked
xms1en pick1_b pick1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms1ep pick1_b pick1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xms2a pick2 coarse1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms2b pick2 coarse0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms2c s2x coarse1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; static decode, stacked
xms2d pick2 coarse0 s2x vdd sg13_lv_pmos w=1.2u l=0.13u ; static decode, stacked
xms2en pick2_b pick2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms2ep pick2_b pick2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xms3a pick3 coarse1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms3b pick3 coarse0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms3c s3x coarse1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; static decode, stacked
xms3d pick3 coarse0_b s3x vdd sg13_lv_pmos w=1.2u l=0.13u ; static decode, stacked
xms3en pick3_b pick3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xms3ep pick3_b pick3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode

* coarse chain on the fine line's output, each step four loaded stages
xmc10n c10 fine vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc10p c10 fine vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc10l vss c10 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc10h vdd c10 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc11n c11 c10 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc11p c11 c10 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc11l vss c11 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc11h vdd c11 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc12n c12 c11 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc12p c12 c11 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc12l vss c12 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc12h vdd c12 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc13n tap1 c12 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc13p tap1 c12 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc13l vss tap1 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc13h vdd tap1 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc20n c20 tap1 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc20p c20 tap1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc20l vss c20 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc20h vdd c20 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc21n c21 c20 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc21p c21 c20 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc21l vss c21 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc21h vdd c21 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc22n c22 c21 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc22p c22 c21 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc22l vss c22 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc22h vdd c22 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc23n tap2 c22 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc23p tap2 c22 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc23l vss tap2 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc23h vdd tap2 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc30n c30 tap2 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc30p c30 tap2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc30l vss c30 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc30h vdd c30 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc31n c31 c30 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc31p c31 c30 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc31l vss c31 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc31h vdd c31 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc32n c32 c31 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc32p c32 c31 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc32l vss c32 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc32h vdd c32 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc33n tap3 c32 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc33p tap3 c32 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc33l vss tap3 vss vss sg13_lv_nmos w=0.83u l=0.8u m=2 ; always in, sets the step just under the fine range
xmc33h vdd tap3 vdd vdd sg13_lv_pmos w=0.83u l=0.8u m=2 ; PMOS half of the same load
xmc34n spare tap3 vss vss sg13_lv_nmos w=1u l=0.13u ; dummy next stage, gives tap3 the load of the other taps
xmc34p spare tap3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility

* tap mux, a pass gate for each tap onto one node and two inverters after it. Every tap
* takes the same gate and inverters, so its edges do not depend on its place in
* the mux (the earlier NAND4 slowed the lower taps' rising edges by 9 to 16 ps).
xmx0n fine pick0 mux vss sg13_lv_nmos w=1u l=0.13u ; pass gate
xmx0p fine pick0_b mux vdd sg13_lv_pmos w=2u l=0.13u ; pass gate
xmx1n tap1 pick1 mux vss sg13_lv_nmos w=1u l=0.13u ; pass gate
xmx1p tap1 pick1_b mux vdd sg13_lv_pmos w=2u l=0.13u ; pass gate
xmx2n tap2 pick2 mux vss sg13_lv_nmos w=1u l=0.13u ; pass gate
xmx2p tap2 pick2_b mux vdd sg13_lv_pmos w=2u l=0.13u ; pass gate
xmx3n tap3 pick3 mux vss sg13_lv_nmos w=1u l=0.13u ; pass gate
xmx3p tap3 pick3_b mux vdd sg13_lv_pmos w=2u l=0.13u ; pass gate
xmy0n mux_b mux vss vss sg13_lv_nmos w=1u l=0.13u ; same as the coarse chain
xmy0p mux_b mux vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmy1n dout mux_b vss vss sg13_lv_nmos w=2u l=0.13u ; drives clkbuf
xmy1p dout mux_b vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility

* fine line, ahead of the coarse chain so that the receiver drives a single
* stage and the line's loads see the same edge at every coarse setting. Every
* group is split evenly over four nodes, so the delay follows the total load
* and no group's worth depends on another's.
xmf1n f1 din vss vss sg13_lv_nmos w=2u l=0.13u ; drives a quarter of every group
xmf1p f1 din vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility
xmf1seg1 seg1 f1 seg1 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment, 1u a code on each node, 330 ps at fast with the slow step under 30 ps
xmf1seg1p seg1_b f1 seg1_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf1seg2 seg2 f1 seg2 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf1seg2p seg2_b f1 seg2_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf1seg3 seg3 f1 seg3 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf1seg3p seg3_b f1 seg3_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf1bit2 bit2 f1 bit2 vss sg13_lv_nmos w=1u l=0.8u m=1 ; quarter of a binary weight, same unit gate as the segments
xmf1bit2p bit2_b f1 bit2_b vdd sg13_lv_pmos w=1u l=0.8u m=1 ; PMOS half
xmf1bit1 bit1 f1 bit1 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; quarter of a binary weight
xmf1bit1p bit1_b f1 bit1_b vdd sg13_lv_pmos w=0.5u l=0.8u m=1 ; PMOS half
xmf1bit0 bit0 f1 bit0 vss sg13_lv_nmos w=0.25u l=0.8u m=1 ; quarter of a binary weight
xmf1bit0p bit0_b f1 bit0_b vdd sg13_lv_pmos w=0.25u l=0.8u m=1 ; PMOS half
xmf2n f2 f1 vss vss sg13_lv_nmos w=2u l=0.13u ; same as the first stage
xmf2p f2 f1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility
xmf2seg1 seg1 f2 seg1 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf2seg1p seg1_b f2 seg1_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf2seg2 seg2 f2 seg2 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf2seg2p seg2_b f2 seg2_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf2seg3 seg3 f2 seg3 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf2seg3p seg3_b f2 seg3_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf2bit2 bit2 f2 bit2 vss sg13_lv_nmos w=1u l=0.8u m=1 ; quarter of a binary weight
xmf2bit2p bit2_b f2 bit2_b vdd sg13_lv_pmos w=1u l=0.8u m=1 ; PMOS half
xmf2bit1 bit1 f2 bit1 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; quarter of a binary weight
xmf2bit1p bit1_b f2 bit1_b vdd sg13_lv_pmos w=0.5u l=0.8u m=1 ; PMOS half
xmf2bit0 bit0 f2 bit0 vss sg13_lv_nmos w=0.25u l=0.8u m=1 ; quarter of a binary weight
xmf2bit0p bit0_b f2 bit0_b vdd sg13_lv_pmos w=0.25u l=0.8u m=1 ; PMOS half
xmf3n f3 f2 vss vss sg13_lv_nmos w=2u l=0.13u ; same as the first stage
xmf3p f3 f2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility
xmf3seg1 seg1 f3 seg1 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf3seg1p seg1_b f3 seg1_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf3seg2 seg2 f3 seg2 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf3seg2p seg2_b f3 seg2_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf3seg3 seg3 f3 seg3 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf3seg3p seg3_b f3 seg3_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf3bit2 bit2 f3 bit2 vss sg13_lv_nmos w=1u l=0.8u m=1 ; quarter of a binary weight
xmf3bit2p bit2_b f3 bit2_b vdd sg13_lv_pmos w=1u l=0.8u m=1 ; PMOS half
xmf3bit1 bit1 f3 bit1 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; quarter of a binary weight
xmf3bit1p bit1_b f3 bit1_b vdd sg13_lv_pmos w=0.5u l=0.8u m=1 ; PMOS half
xmf3bit0 bit0 f3 bit0 vss sg13_lv_nmos w=0.25u l=0.8u m=1 ; quarter of a binary weight
xmf3bit0p bit0_b f3 bit0_b vdd sg13_lv_pmos w=0.25u l=0.8u m=1 ; PMOS half
xmf4n fine f3 vss vss sg13_lv_nmos w=2u l=0.13u ; same as the first stage
xmf4p fine f3 vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility
xmf4seg1 seg1 fine seg1 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf4seg1p seg1_b fine seg1_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf4seg2 seg2 fine seg2 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf4seg2p seg2_b fine seg2_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf4seg3 seg3 fine seg3 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a segment
xmf4seg3p seg3_b fine seg3_b vdd sg13_lv_pmos w=1u l=0.8u m=2 ; PMOS half
xmf4bit2 bit2 fine bit2 vss sg13_lv_nmos w=1u l=0.8u m=1 ; quarter of a binary weight
xmf4bit2p bit2_b fine bit2_b vdd sg13_lv_pmos w=1u l=0.8u m=1 ; PMOS half
xmf4bit1 bit1 fine bit1 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; quarter of a binary weight
xmf4bit1p bit1_b fine bit1_b vdd sg13_lv_pmos w=0.5u l=0.8u m=1 ; PMOS half
xmf4bit0 bit0 fine bit0 vss sg13_lv_nmos w=0.25u l=0.8u m=1 ; quarter of a binary weight
xmf4bit0p bit0_b fine bit0_b vdd sg13_lv_pmos w=0.25u l=0.8u m=1 ; PMOS half
.ends
