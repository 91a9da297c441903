.subckt dqs_delay din coarse1 coarse0 code4 code3 code2 code1 code0 dout vdd vss
* A load is in while its control net is low. The control drivers carry the channel
* charge of their loads on every edge, so they are wide to keep the nets quiet.

* thermometer decode of code4 code3
xmt1a or_b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmt1b or_b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmt1c t1x code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt1d or_b code3 t1x vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt1en or or_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmt1ep or or_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt1fn seg1 or vss vss sg13_lv_nmos w=4u l=0.13u ; sinks the channel charge of a segment
xmt1fp seg1 or vdd vdd sg13_lv_pmos w=2u l=0.13u ; holds the segment off
xmt2n seg2 code4 vss vss sg13_lv_nmos w=4u l=0.13u ; sinks the channel charge of a segment
xmt2p seg2 code4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; holds the segment off
xmt3a and_b code4 t3x vss sg13_lv_nmos w=0.6u l=0.13u ; static decode
xmt3b t3x code3 vss vss sg13_lv_nmos w=0.6u l=0.13u ; static decode
xmt3c and_b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt3d and_b code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt3en and and_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; static decode
xmt3ep and and_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static decode
xmt3fn seg3 and vss vss sg13_lv_nmos w=4u l=0.13u ; sinks the channel charge of a segment
xmt3fp seg3 and vdd vdd sg13_lv_pmos w=2u l=0.13u ; holds the segment off

* binary controls
xmb0n bit0 code0 vss vss sg13_lv_nmos w=4u l=0.13u ; same drive as the segments
xmb0p bit0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; holds the bit off
xmb1n bit1 code1 vss vss sg13_lv_nmos w=4u l=0.13u ; same drive as the segments
xmb1p bit1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; holds the bit off
xmb2n bit2 code2 vss vss sg13_lv_nmos w=4u l=0.13u ; same drive as the segments
xmb2p bit2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; holds the bit off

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

* coarse chain, each step four loaded stages
xmc10n c10 din vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc10p c10 din vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc10l vss c10 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc11n c11 c10 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc11p c11 c10 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc11l vss c11 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc12n c12 c11 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc12p c12 c11 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc12l vss c12 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc13n tap1 c12 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc13p tap1 c12 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc13l vss tap1 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc20n c20 tap1 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc20p c20 tap1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc20l vss c20 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc21n c21 c20 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc21p c21 c20 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc21l vss c21 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc22n c22 c21 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc22p c22 c21 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc22l vss c22 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc23n tap2 c22 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc23p tap2 c22 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc23l vss tap2 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc30n c30 tap2 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc30p c30 tap2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc30l vss c30 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc31n c31 c30 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc31p c31 c30 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc31l vss c31 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc32n c32 c31 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc32p c32 c31 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc32l vss c32 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc33n tap3 c32 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the fine line
xmc33p tap3 c32 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmc33l vss tap3 vss vss sg13_lv_nmos w=0.95u l=0.8u m=4 ; always in, sets the step just under the fine range
xmc34n spare tap3 vss vss sg13_lv_nmos w=1u l=0.13u ; dummy next stage, gives tap3 the load of the other taps
xmc34p spare tap3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility

* tap mux
xmx0a mux din x0n vss sg13_lv_nmos w=1.5u l=0.13u ; stacked, 1.5x the line
xmx0b x0n pick0 vss vss sg13_lv_nmos w=1.5u l=0.13u ; stacked, 1.5x the line
xmx0c mux din x0p vdd sg13_lv_pmos w=3u l=0.13u ; stacked, 1.5x the line
xmx0d x0p pick0_b vdd vdd sg13_lv_pmos w=3u l=0.13u ; stacked, 1.5x the line
xmx1a mux tap1 x1n vss sg13_lv_nmos w=1.5u l=0.13u ; stacked, 1.5x the line
xmx1b x1n pick1 vss vss sg13_lv_nmos w=1.5u l=0.13u ; stacked, 1.5x the line
xmx1c mux tap1 x1p vdd sg13_lv_pmos w=3u l=0.13u ; stacked, 1.5x the line
xmx1d x1p pick1_b vdd vdd sg13_lv_pmos w=3u l=0.13u ; stacked, 1.5x the line
xmx2a mux tap2 x2n vss sg13_lv_nmos w=1.5u l=0.13u ; stacked, 1.5x the line
xmx2b x2n pick2 vss vss sg13_lv_nmos w=1.5u l=0.13u ; stacked, 1.5x the line
xmx2c mux tap2 x2p vdd sg13_lv_pmos w=3u l=0.13u ; stacked, 1.5x the line
xmx2d x2p pick2_b vdd vdd sg13_lv_pmos w=3u l=0.13u ; stacked, 1.5x the line
xmx3a mux tap3 x3n vss sg13_lv_nmos w=1.5u l=0.13u ; stacked, 1.5x the line
xmx3b x3n pick3 vss vss sg13_lv_nmos w=1.5u l=0.13u ; stacked, 1.5x the line
xmx3c mux tap3 x3p vdd sg13_lv_pmos w=3u l=0.13u ; stacked, 1.5x the line
xmx3d x3p pick3_b vdd vdd sg13_lv_pmos w=3u l=0.13u ; stacked, 1.5x the line

* fine line, each group loads both nodes of a stage pair so that both strobe
* edges see one rising and one falling loaded node
xmf1n f1 mux vss vss sg13_lv_nmos w=1u l=0.13u ; drives the loads
xmf1p f1 mux vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmf1seg1 seg1 f1 seg1 vss sg13_lv_nmos w=0.485u l=0.8u m=8 ; half a segment, 3 % down so each segment lands one step above code 7
xmf2n f2 f1 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the loads
xmf2p f2 f1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmf2seg1 seg1 f2 seg1 vss sg13_lv_nmos w=0.485u l=0.8u m=8 ; half a segment, 3 % down so each segment lands one step above code 7
xmf3n f3 f2 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the loads
xmf3p f3 f2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmf3seg2 seg2 f3 seg2 vss sg13_lv_nmos w=0.485u l=0.8u m=8 ; half a segment, 3 % down so each segment lands one step above code 7
xmf4n f4 f3 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the loads
xmf4p f4 f3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmf4seg2 seg2 f4 seg2 vss sg13_lv_nmos w=0.485u l=0.8u m=8 ; half a segment, 3 % down so each segment lands one step above code 7
xmf5n f5 f4 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the loads
xmf5p f5 f4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmf5seg3 seg3 f5 seg3 vss sg13_lv_nmos w=0.485u l=0.8u m=8 ; half a segment, 3 % down so each segment lands one step above code 7
xmf6n f6 f5 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the loads
xmf6p f6 f5 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmf6seg3 seg3 f6 seg3 vss sg13_lv_nmos w=0.485u l=0.8u m=8 ; half a segment, 3 % down so each segment lands one step above code 7
xmf7n f7 f6 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the loads
xmf7p f7 f6 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmf7bit2 bit2 f7 bit2 vss sg13_lv_nmos w=0.5u l=0.8u m=4 ; half a binary weight, half-width unit gate
xmf7bit1 bit1 f7 bit1 vss sg13_lv_nmos w=0.5u l=0.8u m=2 ; half a binary weight, half-width unit gate
xmf7bit0 bit0 f7 bit0 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; half a binary weight, half-width unit gate
xmf8n f8 f7 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the loads
xmf8p f8 f7 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmf8bit2 bit2 f8 bit2 vss sg13_lv_nmos w=0.5u l=0.8u m=4 ; half a binary weight, half-width unit gate
xmf8bit1 bit1 f8 bit1 vss sg13_lv_nmos w=0.5u l=0.8u m=2 ; half a binary weight, half-width unit gate
xmf8bit0 bit0 f8 bit0 vss sg13_lv_nmos w=0.5u l=0.8u m=1 ; half a binary weight, half-width unit gate
xmoutn dout f8 vss vss sg13_lv_nmos w=1u l=0.13u ; same as a line stage so the binary group sees a plain load
xmoutp dout f8 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
.ends
