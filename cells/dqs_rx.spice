.subckt dqs_rx dqs_t dqs_c en gate out vdd vss
* enable and strobe gate, the output runs only while both are high
xmst1 stop en stx vss sg13_lv_nmos w=0.6u l=0.13u ; static control, stacked
xmst2 stx gate vss vss sg13_lv_nmos w=0.6u l=0.13u ; static control, stacked
xmst3 stop en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static control
xmst4 stop gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static control

* input pair with mirror load
xmin1 mir dqs_t tail vss sg13_lv_nmos w=6u l=0.13u ; short for speed, about 10 fF per pad
xmin2 amp dqs_c tail vss sg13_lv_nmos w=6u l=0.13u ; matches the dqs_t side
xmld1 mir mir vdd vdd sg13_lv_pmos w=6u l=0.13u ; mirror diode
xmld2 amp mir vdd vdd sg13_lv_pmos w=6u l=0.13u ; one-to-one copy
xmtail tail en vss vss sg13_lv_nmos w=8u l=0.13u ; about 0.6 mA average, off in idle

* In idle both mirror nodes are pulled high, so the pair has no path to vss
* whatever the pads do, and the output gate holds out low.
xmshut1 mir en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; idle only
xmshut2 amp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; idle only

* The low level of amp sits at the tail node, about 0.2 V, and amp rises through
* the mirror more slowly than it falls, so the first inverter is skewed to a low
* threshold. These sizes also trim the duty cycle of the whole strobe path, and
* 2.4u/1.2u in place of 2u/1.5u brings clk_f 22 ps later against clk_r at typical.
xmb1n amp_b amp vss vss sg13_lv_nmos w=2.4u l=0.13u ; wide n for a low threshold
xmb1p amp_b amp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; narrow p for a low threshold

* output gate, out = amp while enabled and not gated
xmb2n1 out amp_b vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives the first fine stage
xmb2n2 out stop vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds out low while stopped
xmb2p1 pull amp_b vdd vdd sg13_lv_pmos w=5u l=0.13u ; stacked, wide for the rising edge
xmb2p2 out stop pull vdd sg13_lv_pmos w=5u l=0.13u ; stacked, wide for the rising edge
.ends
