.subckt clkbuf din clk_r clk_f vdd vss
* in-phase branch, two inverters
xm1n a din vss vss sg13_lv_nmos w=1u l=0.13u ; light load on the tap mux output
xm1p a din vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xm2n p a vss vss sg13_lv_nmos w=2u l=0.13u ; fan-out of about three
xm2p p a vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility

* inverted branch, pass gate stands in for one inverter delay
xm3n din vdd b vss sg13_lv_nmos w=1u l=0.13u ; always on, matches first inverter
xm3p din vss b vdd sg13_lv_pmos w=2u l=0.13u ; always on, matches first inverter
xm4n q b vss vss sg13_lv_nmos w=2u l=0.13u ; fan-out of about three
xm4p q b vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility

* weak cross-coupling aligns the two crossings
xm5n q p vss vss sg13_lv_nmos w=0.5u l=0.13u ; a quarter of the branch drive
xm5p q p vdd vdd sg13_lv_pmos w=1u l=0.13u ; a quarter of the branch drive
xm6n p q vss vss sg13_lv_nmos w=0.5u l=0.13u ; a quarter of the branch drive
xm6p p q vdd vdd sg13_lv_pmos w=1u l=0.13u ; a quarter of the branch drive

* output drivers
xm7n clk_r q vss vss sg13_lv_nmos w=5u l=0.13u ; slicer clock, deser24, div2 and wire, about 50 fF
xm7p clk_r q vdd vdd sg13_lv_pmos w=10u l=0.13u ; twice n for mobility
xm8n clk_f p vss vss sg13_lv_nmos w=5u l=0.13u ; same as clk_r for matched delay
xm8p clk_f p vdd vdd sg13_lv_pmos w=10u l=0.13u ; twice n for mobility

* dummy clock inputs on clk_f for those of deser24 and div2 on clk_r
xm9n spare clk_f vss vss sg13_lv_nmos w=1u l=0.13u ; two 0.5u inputs
xm9p spare clk_f vdd vdd sg13_lv_pmos w=2u l=0.13u ; two 1u inputs
.ends
