* txser: 4:1 serialiser on four 300 MHz phases, d0 first
* Window 0 opens on the rising edge of ph0 (with ph270 high), and dout follows it after about 120 ps at typical.
* The nibble is launched on the rise of ph270 (tx_clk), which opens window 3, and must settle before ph0 rises.
.subckt txser d0 d1 d2 d3 ph0 ph90 ph180 ph270 dout vdd vss

* d3 latch, open while ph90 is high
* The nibble changes during window 3, so d3 is held from the fall of ph90 until window 3 has closed.
xlat_in_p lat_in_mid d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; clocked inverter, data side
xlat_in_pc d3_b ph270 lat_in_mid vdd sg13_lv_pmos w=0.6u l=0.13u ; clocked inverter, clock side
xlat_in_nc d3_b ph90 lat_in_nid vss sg13_lv_nmos w=0.3u l=0.13u ; clocked inverter, clock side
xlat_in_n lat_in_nid d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; clocked inverter, data side
xlat_out_p d3_held d3_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; drives the window 3 gate
xlat_out_n d3_held d3_b vss vss sg13_lv_nmos w=0.6u l=0.13u ; drives the window 3 gate
xlat_fb_p lat_fb_mid d3_held vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak keeper
xlat_fb_pc d3_b ph90 lat_fb_mid vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper, off while open
xlat_fb_nc d3_b ph270 lat_fb_nid vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, off while open
xlat_fb_n lat_fb_nid d3_held vss vss sg13_lv_nmos w=0.15u l=0.13u ; weak keeper

* window gates
xw0_pd win0 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw0_pa win0 ph0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw0_pb win0 ph270 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw0_nb win0 ph0 w0_n1 vss sg13_lv_nmos w=0.9u l=0.13u ; phase next to the output for speed
xw0_na w0_n1 ph270 w0_n2 vss sg13_lv_nmos w=0.9u l=0.13u ; three in series
xw0_nd w0_n2 d0 vss vss sg13_lv_nmos w=0.9u l=0.13u ; data settles first, so it sits at the bottom
xw1_pd win1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw1_pa win1 ph90 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw1_pb win1 ph0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw1_nb win1 ph90 w1_n1 vss sg13_lv_nmos w=0.9u l=0.13u ; opening phase next to the output
xw1_na w1_n1 ph0 w1_n2 vss sg13_lv_nmos w=0.9u l=0.13u ; three in series
xw1_nd w1_n2 d1 vss vss sg13_lv_nmos w=0.9u l=0.13u ; data at the bottom
xw2_pd win2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw2_pa win2 ph180 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw2_pb win2 ph90 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw2_nb win2 ph180 w2_n1 vss sg13_lv_nmos w=0.9u l=0.13u ; opening phase next to the output
xw2_na w2_n1 ph90 w2_n2 vss sg13_lv_nmos w=0.9u l=0.13u ; three in series
xw2_nd w2_n2 d2 vss vss sg13_lv_nmos w=0.9u l=0.13u ; data at the bottom
xw3_pd win3 d3_held vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw3_pa win3 ph270 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw3_pb win3 ph180 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one of three in parallel
xw3_nb win3 ph270 w3_n1 vss sg13_lv_nmos w=0.9u l=0.13u ; opening phase next to the output
xw3_na w3_n1 ph180 w3_n2 vss sg13_lv_nmos w=0.9u l=0.13u ; three in series
xw3_nd w3_n2 d3_held vss vss sg13_lv_nmos w=0.9u l=0.13u ; data at the bottom

* output gate, dout is the OR of the four windows
xo_p0 dout win0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; one of four in parallel
xo_p1 dout win1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; one of four in parallel
xo_p2 dout win2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; one of four in parallel
xo_p3 dout win3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; one of four in parallel
xo_n0 dout win0 o_n1 vss sg13_lv_nmos w=1.6u l=0.13u ; four in series
xo_n1 o_n1 win1 o_n2 vss sg13_lv_nmos w=1.6u l=0.13u ; four in series
xo_n2 o_n2 win2 o_n3 vss sg13_lv_nmos w=1.6u l=0.13u ; four in series
xo_n3 o_n3 win3 vss vss sg13_lv_nmos w=1.6u l=0.13u ; four in series
.ends txser
