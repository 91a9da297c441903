* predrv: data and enable gating for the six driver slices
* pu_en is active high and pd_en is active low. The codes go straight to the slices and are not used here.
.subckt predrv din oe odt pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_en5 pu_en4 pu_en3 pu_en2 pu_en1 pu_en0 pd_en5 pd_en4 pd_en3 pd_en2 pd_en1 pd_en0 vdd vss

* mode inverters
xoe_p oe_b oe vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; drives the NOR and two pass gates
xoe_n oe_b oe vss vss sg13_lv_nmos w=0.3u l=0.13u ; static level
xodt_p odt_b odt vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static level
xodt_n odt_b odt vss vss sg13_lv_nmos w=0.15u l=0.13u ; static level

* write pull-up, active low
* Every gate turns its slices off faster than on, so the side that turns off leads by a few gate delays.
xup_pa up_b din vdd vdd sg13_lv_pmos w=1u l=0.13u ; fast turn-off
xup_pb up_b oe vdd vdd sg13_lv_pmos w=1u l=0.13u ; fast turn-off
xup_na up_b din up_mid vss sg13_lv_nmos w=0.6u l=0.13u ; series pair, slow turn-on
xup_nb up_mid oe vss vss sg13_lv_nmos w=0.6u l=0.13u ; series pair

* write pull-down
xdown_pa down_mid oe_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; series pair, slow turn-on
xdown_pb down din down_mid vdd sg13_lv_pmos w=1u l=0.13u ; series pair
xdown_na down din vss vss sg13_lv_nmos w=0.6u l=0.13u ; fast turn-off, six loads
xdown_nb down oe_b vss vss sg13_lv_nmos w=0.6u l=0.13u ; fast turn-off

* termination select for slices 0 to 3
* Pass gates pick up_b while writing and odt_b otherwise, which saves a complex gate.
xsel_wn term_b oe up_b vss sg13_lv_nmos w=1u l=0.13u ; passes up_b with little delay
xsel_wp term_b oe_b up_b vdd sg13_lv_pmos w=1u l=0.13u ; passes up_b with little delay
xsel_tn term_b oe_b odt_b vss sg13_lv_nmos w=0.3u l=0.13u ; static path
xsel_tp term_b oe odt_b vdd sg13_lv_pmos w=0.3u l=0.13u ; static path

* pull-up enables
xpu5_p pu_en5 up_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slice load of 6.3 um of gate
xpu5_n pu_en5 up_b vss vss sg13_lv_nmos w=1.2u l=0.13u ; fast turn-off
xpu4_p pu_en4 up_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slice load of 6.3 um of gate
xpu4_n pu_en4 up_b vss vss sg13_lv_nmos w=1.2u l=0.13u ; fast turn-off
xpu3_p pu_en3 term_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slice load of 6.3 um of gate
xpu3_n pu_en3 term_b vss vss sg13_lv_nmos w=1.2u l=0.13u ; fast turn-off
xpu2_p pu_en2 term_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slice load of 6.3 um of gate
xpu2_n pu_en2 term_b vss vss sg13_lv_nmos w=1.2u l=0.13u ; fast turn-off
xpu1_p pu_en1 term_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slice load of 6.3 um of gate
xpu1_n pu_en1 term_b vss vss sg13_lv_nmos w=1.2u l=0.13u ; fast turn-off
xpu0_p pu_en0 term_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slice load of 6.3 um of gate
xpu0_n pu_en0 term_b vss vss sg13_lv_nmos w=1.2u l=0.13u ; fast turn-off

* pull-down enables, active low
xpd5_p pd_en5 down vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; fast turn-off
xpd5_n pd_en5 down vss vss sg13_lv_nmos w=0.3u l=0.13u ; slow turn-on
xpd4_p pd_en4 down vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; fast turn-off
xpd4_n pd_en4 down vss vss sg13_lv_nmos w=0.3u l=0.13u ; slow turn-on
xpd3_p pd_en3 down vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; fast turn-off
xpd3_n pd_en3 down vss vss sg13_lv_nmos w=0.3u l=0.13u ; slow turn-on
xpd2_p pd_en2 down vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; fast turn-off
xpd2_n pd_en2 down vss vss sg13_lv_nmos w=0.3u l=0.13u ; slow turn-on
xpd1_p pd_en1 down vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; fast turn-off
xpd1_n pd_en1 down vss vss sg13_lv_nmos w=0.3u l=0.13u ; slow turn-on
xpd0_p pd_en0 down vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; fast turn-off
xpd0_n pd_en0 down vss vss sg13_lv_nmos w=0.3u l=0.13u ; slow turn-on
.ends predrv
