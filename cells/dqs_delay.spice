.subckt dqs_delay din coarse1 coarse0 code4 code3 code2 code1 code0 dout vdd vss
* A load is in while its control net is low. The control drivers carry the channel
* charge of their loads on every edge, so they are wide to keep the nets quiet and
* to settle a code change within a strobe period.

* thermometer decode of code4 code3
xmt1a or_b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmt1b or_b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmt1c t1x code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt1d or_b code3 t1x vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt1en or or_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives the wide segment driver
xmt1ep or or_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the wide segment driver
xmt1fn seg1 or vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmt1fp seg1 or vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the segment off
xmt2n seg2 code4 vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmt2p seg2 code4 vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the segment off
xmt3a and_b code4 t3x vss sg13_lv_nmos w=0.6u l=0.13u ; static decode
xmt3b t3x code3 vss vss sg13_lv_nmos w=0.6u l=0.13u ; static decode
xmt3c and_b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt3d and_b code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt3en and and_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives the wide segment driver
xmt3ep and and_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the wide segment driver
xmt3fn seg3 and vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmt3fp seg3 and vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the segment off

* binary controls
xmb0n bit0 code0 vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmb0p bit0 code0 vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the bit off
xmb1n bit1 code1 vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmb1p bit1 code1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the bit off
xmb2n bit2 code2 vss vss sg13_lv_nmos w=10u l=0.13u ; settles the channel charge of its loads within a strobe period
xmb2p bit2 code2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; holds the bit off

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
xmc10l vss c10 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc11n c11 c10 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc11p c11 c10 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc11l vss c11 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc12n c12 c11 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc12p c12 c11 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc12l vss c12 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc13n tap1 c12 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc13p tap1 c12 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc13l vss tap1 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc20n c20 tap1 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc20p c20 tap1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc20l vss c20 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc21n c21 c20 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc21p c21 c20 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc21l vss c21 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc22n c22 c21 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc22p c22 c21 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc22l vss c22 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc23n tap2 c22 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc23p tap2 c22 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc23l vss tap2 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc30n c30 tap2 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc30p c30 tap2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc30l vss c30 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc31n c31 c30 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc31p c31 c30 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc31l vss c31 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc32n c32 c31 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc32p c32 c31 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc32l vss c32 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc33n tap3 c32 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc33p tap3 c32 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc33l vss tap3 vss vss sg13_lv_nmos w=0.83u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc34n spare tap3 vss vss sg13_lv_nmos w=1u l=0.13u ; dummy next stage, gives tap3 the load of the other taps
xmc34p spare tap3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility

* tap mux, a NAND a tap and a NAND4 after them. An unselected tap's NAND
* holds its output high, so the taps that still toggle do not reach dout.
xmx0a sel0 fine x0n vss sg13_lv_nmos w=2u l=0.13u ; stacked, twice the inverter's n
xmx0b x0n pick0 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked, twice the inverter's n
xmx0c sel0 fine vdd vdd sg13_lv_pmos w=2u l=0.13u ; single, as wide as the line's p
xmx0d sel0 pick0 vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds an unselected tap high
xmx1a sel1 tap1 x1n vss sg13_lv_nmos w=2u l=0.13u ; stacked, twice the inverter's n
xmx1b x1n pick1 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked, twice the inverter's n
xmx1c sel1 tap1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; single, as wide as the line's p
xmx1d sel1 pick1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds an unselected tap high
xmx2a sel2 tap2 x2n vss sg13_lv_nmos w=2u l=0.13u ; stacked, twice the inverter's n
xmx2b x2n pick2 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked, twice the inverter's n
xmx2c sel2 tap2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; single, as wide as the line's p
xmx2d sel2 pick2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds an unselected tap high
xmx3a sel3 tap3 x3n vss sg13_lv_nmos w=2u l=0.13u ; stacked, twice the inverter's n
xmx3b x3n pick3 vss vss sg13_lv_nmos w=2u l=0.13u ; stacked, twice the inverter's n
xmx3c sel3 tap3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; single, as wide as the line's p
xmx3d sel3 pick3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds an unselected tap high
xmy0 dout sel0 y1 vss sg13_lv_nmos w=4u l=0.13u ; four high, four times the unit n
xmy1 y1 sel1 y2 vss sg13_lv_nmos w=4u l=0.13u ; four high, four times the unit n
xmy2 y2 sel2 y3 vss sg13_lv_nmos w=4u l=0.13u ; four high, four times the unit n
xmy3 y3 sel3 vss vss sg13_lv_nmos w=4u l=0.13u ; four high, four times the unit n
xmy4 dout sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; one of four parallel pull-ups
xmy5 dout sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; one of four parallel pull-ups
xmy6 dout sel2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; one of four parallel pull-ups
xmy7 dout sel3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; one of four parallel pull-ups

* fine line, ahead of the coarse chain so that the receiver drives a single
* stage and the line's loads see the same edge at every coarse setting. Every
* group is split evenly over four nodes, so the delay follows the total load
* and no group's worth depends on another's.
xmf1n f1 din vss vss sg13_lv_nmos w=2u l=0.13u ; drives a quarter of every group
xmf1p f1 din vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility
xmf1seg1 seg1 f1 seg1 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment, 1u a code on each node, 330 ps at fast with the slow step under 30 ps
xmf1seg2 seg2 f1 seg2 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf1seg3 seg3 f1 seg3 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf1bit2 bit2 f1 bit2 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a binary weight, same unit gate as the segments
xmf1bit1 bit1 f1 bit1 vss sg13_lv_nmos w=1u l=0.8u m=1 ; quarter of a binary weight
xmf1bit0 bit0 f1 bit0 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; quarter of a binary weight
xmf2n f2 f1 vss vss sg13_lv_nmos w=2u l=0.13u ; same as the first stage
xmf2p f2 f1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility
xmf2seg1 seg1 f2 seg1 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf2seg2 seg2 f2 seg2 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf2seg3 seg3 f2 seg3 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf2bit2 bit2 f2 bit2 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a binary weight
xmf2bit1 bit1 f2 bit1 vss sg13_lv_nmos w=1u l=0.8u m=1 ; quarter of a binary weight
xmf2bit0 bit0 f2 bit0 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; quarter of a binary weight
xmf3n f3 f2 vss vss sg13_lv_nmos w=2u l=0.13u ; same as the first stage
xmf3p f3 f2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility
xmf3seg1 seg1 f3 seg1 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf3seg2 seg2 f3 seg2 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf3seg3 seg3 f3 seg3 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf3bit2 bit2 f3 bit2 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a binary weight
xmf3bit1 bit1 f3 bit1 vss sg13_lv_nmos w=1u l=0.8u m=1 ; quarter of a binary weight
xmf3bit0 bit0 f3 bit0 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; quarter of a binary weight
xmf4n fine f3 vss vss sg13_lv_nmos w=2u l=0.13u ; same as the first stage
xmf4p fine f3 vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility
xmf4seg1 seg1 fine seg1 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf4seg2 seg2 fine seg2 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf4seg3 seg3 fine seg3 vss sg13_lv_nmos w=1u l=0.8u m=4 ; quarter of a segment
xmf4bit2 bit2 fine bit2 vss sg13_lv_nmos w=1u l=0.8u m=2 ; quarter of a binary weight
xmf4bit1 bit1 fine bit1 vss sg13_lv_nmos w=1u l=0.8u m=1 ; quarter of a binary weight
xmf4bit0 bit0 fine bit0 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; quarter of a binary weight
.ends
