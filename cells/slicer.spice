* StrongARM data slicer with its own tap switch
.subckt slicer din
+ tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sel5 sel4 sel3 sel2 sel1 sel0 clk q qb vdd vss

* select complements
xm_sel0_n sel_b0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static select
xm_sel0_p sel_b0 sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; static select
xm_sel1_n sel_b1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static select
xm_sel1_p sel_b1 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; static select
xm_sel2_n sel_b2 sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static select
xm_sel2_p sel_b2 sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; static select
xm_sel3_n sel_b3 sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static select
xm_sel3_p sel_b3 sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; static select
xm_sel4_n sel_b4 sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static select
xm_sel4_p sel_b4 sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; static select
xm_sel5_n sel_b5 sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static select
xm_sel5_p sel_b5 sel5 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; static select

* tap decoder, sel2 to sel0
xm_tap_dec0_n1 tap_off0 sel_b0 tap_dec0_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec0_n2 tap_dec0_s1 sel_b1 tap_dec0_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec0_n3 tap_dec0_s2 sel_b2 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec0_p1 tap_off0 sel_b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec0_p2 tap_off0 sel_b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec0_p3 tap_off0 sel_b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_on0_n tap_on0 tap_off0 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_tap_on0_p tap_on0 tap_off0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_tap_dec1_n1 tap_off1 sel0 tap_dec1_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec1_n2 tap_dec1_s1 sel_b1 tap_dec1_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec1_n3 tap_dec1_s2 sel_b2 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec1_p1 tap_off1 sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec1_p2 tap_off1 sel_b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec1_p3 tap_off1 sel_b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_on1_n tap_on1 tap_off1 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_tap_on1_p tap_on1 tap_off1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_tap_dec2_n1 tap_off2 sel_b0 tap_dec2_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec2_n2 tap_dec2_s1 sel1 tap_dec2_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec2_n3 tap_dec2_s2 sel_b2 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec2_p1 tap_off2 sel_b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec2_p2 tap_off2 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec2_p3 tap_off2 sel_b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_on2_n tap_on2 tap_off2 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_tap_on2_p tap_on2 tap_off2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_tap_dec3_n1 tap_off3 sel0 tap_dec3_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec3_n2 tap_dec3_s1 sel1 tap_dec3_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec3_n3 tap_dec3_s2 sel_b2 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec3_p1 tap_off3 sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec3_p2 tap_off3 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec3_p3 tap_off3 sel_b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_on3_n tap_on3 tap_off3 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_tap_on3_p tap_on3 tap_off3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_tap_dec4_n1 tap_off4 sel_b0 tap_dec4_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec4_n2 tap_dec4_s1 sel_b1 tap_dec4_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec4_n3 tap_dec4_s2 sel2 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec4_p1 tap_off4 sel_b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec4_p2 tap_off4 sel_b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec4_p3 tap_off4 sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_on4_n tap_on4 tap_off4 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_tap_on4_p tap_on4 tap_off4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_tap_dec5_n1 tap_off5 sel0 tap_dec5_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec5_n2 tap_dec5_s1 sel_b1 tap_dec5_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec5_n3 tap_dec5_s2 sel2 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec5_p1 tap_off5 sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec5_p2 tap_off5 sel_b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec5_p3 tap_off5 sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_on5_n tap_on5 tap_off5 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_tap_on5_p tap_on5 tap_off5 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_tap_dec6_n1 tap_off6 sel_b0 tap_dec6_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec6_n2 tap_dec6_s1 sel1 tap_dec6_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec6_n3 tap_dec6_s2 sel2 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec6_p1 tap_off6 sel_b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec6_p2 tap_off6 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec6_p3 tap_off6 sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_on6_n tap_on6 tap_off6 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_tap_on6_p tap_on6 tap_off6 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_tap_dec7_n1 tap_off7 sel0 tap_dec7_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec7_n2 tap_dec7_s1 sel1 tap_dec7_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec7_n3 tap_dec7_s2 sel2 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_tap_dec7_p1 tap_off7 sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec7_p2 tap_off7 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_dec7_p3 tap_off7 sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_tap_on7_n tap_on7 tap_off7 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_tap_on7_p tap_on7 tap_off7 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates

* bank decoder, sel5 to sel3
xm_bank_dec0_n1 bank_off0 sel_b3 bank_dec0_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec0_n2 bank_dec0_s1 sel_b4 bank_dec0_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec0_n3 bank_dec0_s2 sel_b5 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec0_p1 bank_off0 sel_b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec0_p2 bank_off0 sel_b4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec0_p3 bank_off0 sel_b5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_on0_n bank_on0 bank_off0 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_bank_on0_p bank_on0 bank_off0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_bank_dec1_n1 bank_off1 sel3 bank_dec1_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec1_n2 bank_dec1_s1 sel_b4 bank_dec1_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec1_n3 bank_dec1_s2 sel_b5 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec1_p1 bank_off1 sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec1_p2 bank_off1 sel_b4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec1_p3 bank_off1 sel_b5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_on1_n bank_on1 bank_off1 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_bank_on1_p bank_on1 bank_off1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_bank_dec2_n1 bank_off2 sel_b3 bank_dec2_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec2_n2 bank_dec2_s1 sel4 bank_dec2_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec2_n3 bank_dec2_s2 sel_b5 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec2_p1 bank_off2 sel_b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec2_p2 bank_off2 sel4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec2_p3 bank_off2 sel_b5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_on2_n bank_on2 bank_off2 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_bank_on2_p bank_on2 bank_off2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_bank_dec3_n1 bank_off3 sel3 bank_dec3_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec3_n2 bank_dec3_s1 sel4 bank_dec3_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec3_n3 bank_dec3_s2 sel_b5 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec3_p1 bank_off3 sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec3_p2 bank_off3 sel4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec3_p3 bank_off3 sel_b5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_on3_n bank_on3 bank_off3 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_bank_on3_p bank_on3 bank_off3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_bank_dec4_n1 bank_off4 sel_b3 bank_dec4_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec4_n2 bank_dec4_s1 sel_b4 bank_dec4_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec4_n3 bank_dec4_s2 sel5 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec4_p1 bank_off4 sel_b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec4_p2 bank_off4 sel_b4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec4_p3 bank_off4 sel5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_on4_n bank_on4 bank_off4 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_bank_on4_p bank_on4 bank_off4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_bank_dec5_n1 bank_off5 sel3 bank_dec5_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec5_n2 bank_dec5_s1 sel_b4 bank_dec5_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec5_n3 bank_dec5_s2 sel5 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec5_p1 bank_off5 sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec5_p2 bank_off5 sel_b4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec5_p3 bank_off5 sel5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_on5_n bank_on5 bank_off5 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_bank_on5_p bank_on5 bank_off5 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_bank_dec6_n1 bank_off6 sel_b3 bank_dec6_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec6_n2 bank_dec6_s1 sel4 bank_dec6_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec6_n3 bank_dec6_s2 sel5 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec6_p1 bank_off6 sel_b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec6_p2 bank_off6 sel4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec6_p3 bank_off6 sel5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_on6_n bank_on6 bank_off6 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_bank_on6_p bank_on6 bank_off6 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates
xm_bank_dec7_n1 bank_off7 sel3 bank_dec7_s1 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec7_n2 bank_dec7_s1 sel4 bank_dec7_s2 vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec7_n3 bank_dec7_s2 sel5 vss vss sg13_lv_nmos w=1u l=0.13u ; static select
xm_bank_dec7_p1 bank_off7 sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec7_p2 bank_off7 sel4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_dec7_p3 bank_off7 sel5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static select
xm_bank_on7_n bank_on7 bank_off7 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gates
xm_bank_on7_p bank_on7 bank_off7 vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the switch gates

* tap switches, a bank connects only when selected, so the ladder sees one tap
xm_tap0_n tap0 tap_on0 link0 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap0_p tap0 tap_off0 link0 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link0_n link0 bank_on0 bank0 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link0_p link0 bank_off0 bank0 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap1_n tap1 tap_on1 link1 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap1_p tap1 tap_off1 link1 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link1_n link1 bank_on0 bank0 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link1_p link1 bank_off0 bank0 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap2_n tap2 tap_on2 link2 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap2_p tap2 tap_off2 link2 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link2_n link2 bank_on0 bank0 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link2_p link2 bank_off0 bank0 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap3_n tap3 tap_on3 link3 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap3_p tap3 tap_off3 link3 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link3_n link3 bank_on0 bank0 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link3_p link3 bank_off0 bank0 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap4_n tap4 tap_on4 link4 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap4_p tap4 tap_off4 link4 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link4_n link4 bank_on0 bank0 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link4_p link4 bank_off0 bank0 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap5_n tap5 tap_on5 link5 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap5_p tap5 tap_off5 link5 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link5_n link5 bank_on0 bank0 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link5_p link5 bank_off0 bank0 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap6_n tap6 tap_on6 link6 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap6_p tap6 tap_off6 link6 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link6_n link6 bank_on0 bank0 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link6_p link6 bank_off0 bank0 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap7_n tap7 tap_on7 link7 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap7_p tap7 tap_off7 link7 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link7_n link7 bank_on0 bank0 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link7_p link7 bank_off0 bank0 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap8_n tap8 tap_on0 link8 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap8_p tap8 tap_off0 link8 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link8_n link8 bank_on1 bank1 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link8_p link8 bank_off1 bank1 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap9_n tap9 tap_on1 link9 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap9_p tap9 tap_off1 link9 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link9_n link9 bank_on1 bank1 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link9_p link9 bank_off1 bank1 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap10_n tap10 tap_on2 link10 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap10_p tap10 tap_off2 link10 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link10_n link10 bank_on1 bank1 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link10_p link10 bank_off1 bank1 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap11_n tap11 tap_on3 link11 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap11_p tap11 tap_off3 link11 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link11_n link11 bank_on1 bank1 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link11_p link11 bank_off1 bank1 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap12_n tap12 tap_on4 link12 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap12_p tap12 tap_off4 link12 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link12_n link12 bank_on1 bank1 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link12_p link12 bank_off1 bank1 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap13_n tap13 tap_on5 link13 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap13_p tap13 tap_off5 link13 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link13_n link13 bank_on1 bank1 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link13_p link13 bank_off1 bank1 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap14_n tap14 tap_on6 link14 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap14_p tap14 tap_off6 link14 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link14_n link14 bank_on1 bank1 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link14_p link14 bank_off1 bank1 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap15_n tap15 tap_on7 link15 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap15_p tap15 tap_off7 link15 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link15_n link15 bank_on1 bank1 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link15_p link15 bank_off1 bank1 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap16_n tap16 tap_on0 link16 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap16_p tap16 tap_off0 link16 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link16_n link16 bank_on2 bank2 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link16_p link16 bank_off2 bank2 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap17_n tap17 tap_on1 link17 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap17_p tap17 tap_off1 link17 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link17_n link17 bank_on2 bank2 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link17_p link17 bank_off2 bank2 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap18_n tap18 tap_on2 link18 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap18_p tap18 tap_off2 link18 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link18_n link18 bank_on2 bank2 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link18_p link18 bank_off2 bank2 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap19_n tap19 tap_on3 link19 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap19_p tap19 tap_off3 link19 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link19_n link19 bank_on2 bank2 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link19_p link19 bank_off2 bank2 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap20_n tap20 tap_on4 link20 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap20_p tap20 tap_off4 link20 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link20_n link20 bank_on2 bank2 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link20_p link20 bank_off2 bank2 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap21_n tap21 tap_on5 link21 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap21_p tap21 tap_off5 link21 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link21_n link21 bank_on2 bank2 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link21_p link21 bank_off2 bank2 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap22_n tap22 tap_on6 link22 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap22_p tap22 tap_off6 link22 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link22_n link22 bank_on2 bank2 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link22_p link22 bank_off2 bank2 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap23_n tap23 tap_on7 link23 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap23_p tap23 tap_off7 link23 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link23_n link23 bank_on2 bank2 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link23_p link23 bank_off2 bank2 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap24_n tap24 tap_on0 link24 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap24_p tap24 tap_off0 link24 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link24_n link24 bank_on3 bank3 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link24_p link24 bank_off3 bank3 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap25_n tap25 tap_on1 link25 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap25_p tap25 tap_off1 link25 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link25_n link25 bank_on3 bank3 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link25_p link25 bank_off3 bank3 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap26_n tap26 tap_on2 link26 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap26_p tap26 tap_off2 link26 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link26_n link26 bank_on3 bank3 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link26_p link26 bank_off3 bank3 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap27_n tap27 tap_on3 link27 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap27_p tap27 tap_off3 link27 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link27_n link27 bank_on3 bank3 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link27_p link27 bank_off3 bank3 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap28_n tap28 tap_on4 link28 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap28_p tap28 tap_off4 link28 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link28_n link28 bank_on3 bank3 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link28_p link28 bank_off3 bank3 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap29_n tap29 tap_on5 link29 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap29_p tap29 tap_off5 link29 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link29_n link29 bank_on3 bank3 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link29_p link29 bank_off3 bank3 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap30_n tap30 tap_on6 link30 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap30_p tap30 tap_off6 link30 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link30_n link30 bank_on3 bank3 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link30_p link30 bank_off3 bank3 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap31_n tap31 tap_on7 link31 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap31_p tap31 tap_off7 link31 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link31_n link31 bank_on3 bank3 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link31_p link31 bank_off3 bank3 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap32_n tap32 tap_on0 link32 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap32_p tap32 tap_off0 link32 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link32_n link32 bank_on4 bank4 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link32_p link32 bank_off4 bank4 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap33_n tap33 tap_on1 link33 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap33_p tap33 tap_off1 link33 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link33_n link33 bank_on4 bank4 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link33_p link33 bank_off4 bank4 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap34_n tap34 tap_on2 link34 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap34_p tap34 tap_off2 link34 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link34_n link34 bank_on4 bank4 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link34_p link34 bank_off4 bank4 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap35_n tap35 tap_on3 link35 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap35_p tap35 tap_off3 link35 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link35_n link35 bank_on4 bank4 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link35_p link35 bank_off4 bank4 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap36_n tap36 tap_on4 link36 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap36_p tap36 tap_off4 link36 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link36_n link36 bank_on4 bank4 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link36_p link36 bank_off4 bank4 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap37_n tap37 tap_on5 link37 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap37_p tap37 tap_off5 link37 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link37_n link37 bank_on4 bank4 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link37_p link37 bank_off4 bank4 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap38_n tap38 tap_on6 link38 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap38_p tap38 tap_off6 link38 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link38_n link38 bank_on4 bank4 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link38_p link38 bank_off4 bank4 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap39_n tap39 tap_on7 link39 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap39_p tap39 tap_off7 link39 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link39_n link39 bank_on4 bank4 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link39_p link39 bank_off4 bank4 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap40_n tap40 tap_on0 link40 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap40_p tap40 tap_off0 link40 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link40_n link40 bank_on5 bank5 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link40_p link40 bank_off5 bank5 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap41_n tap41 tap_on1 link41 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap41_p tap41 tap_off1 link41 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link41_n link41 bank_on5 bank5 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link41_p link41 bank_off5 bank5 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap42_n tap42 tap_on2 link42 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap42_p tap42 tap_off2 link42 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link42_n link42 bank_on5 bank5 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link42_p link42 bank_off5 bank5 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap43_n tap43 tap_on3 link43 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap43_p tap43 tap_off3 link43 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link43_n link43 bank_on5 bank5 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link43_p link43 bank_off5 bank5 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap44_n tap44 tap_on4 link44 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap44_p tap44 tap_off4 link44 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link44_n link44 bank_on5 bank5 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link44_p link44 bank_off5 bank5 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap45_n tap45 tap_on5 link45 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap45_p tap45 tap_off5 link45 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link45_n link45 bank_on5 bank5 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link45_p link45 bank_off5 bank5 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap46_n tap46 tap_on6 link46 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap46_p tap46 tap_off6 link46 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link46_n link46 bank_on5 bank5 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link46_p link46 bank_off5 bank5 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap47_n tap47 tap_on7 link47 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap47_p tap47 tap_off7 link47 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link47_n link47 bank_on5 bank5 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link47_p link47 bank_off5 bank5 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap48_n tap48 tap_on0 link48 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap48_p tap48 tap_off0 link48 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link48_n link48 bank_on6 bank6 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link48_p link48 bank_off6 bank6 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap49_n tap49 tap_on1 link49 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap49_p tap49 tap_off1 link49 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link49_n link49 bank_on6 bank6 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link49_p link49 bank_off6 bank6 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap50_n tap50 tap_on2 link50 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap50_p tap50 tap_off2 link50 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link50_n link50 bank_on6 bank6 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link50_p link50 bank_off6 bank6 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap51_n tap51 tap_on3 link51 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap51_p tap51 tap_off3 link51 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link51_n link51 bank_on6 bank6 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link51_p link51 bank_off6 bank6 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap52_n tap52 tap_on4 link52 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap52_p tap52 tap_off4 link52 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link52_n link52 bank_on6 bank6 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link52_p link52 bank_off6 bank6 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap53_n tap53 tap_on5 link53 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap53_p tap53 tap_off5 link53 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link53_n link53 bank_on6 bank6 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link53_p link53 bank_off6 bank6 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap54_n tap54 tap_on6 link54 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap54_p tap54 tap_off6 link54 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link54_n link54 bank_on6 bank6 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link54_p link54 bank_off6 bank6 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap55_n tap55 tap_on7 link55 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap55_p tap55 tap_off7 link55 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link55_n link55 bank_on6 bank6 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link55_p link55 bank_off6 bank6 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap56_n tap56 tap_on0 link56 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap56_p tap56 tap_off0 link56 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link56_n link56 bank_on7 bank7 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link56_p link56 bank_off7 bank7 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap57_n tap57 tap_on1 link57 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap57_p tap57 tap_off1 link57 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link57_n link57 bank_on7 bank7 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link57_p link57 bank_off7 bank7 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap58_n tap58 tap_on2 link58 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap58_p tap58 tap_off2 link58 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link58_n link58 bank_on7 bank7 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link58_p link58 bank_off7 bank7 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap59_n tap59 tap_on3 link59 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap59_p tap59 tap_off3 link59 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link59_n link59 bank_on7 bank7 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link59_p link59 bank_off7 bank7 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap60_n tap60 tap_on4 link60 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap60_p tap60 tap_off4 link60 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link60_n link60 bank_on7 bank7 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link60_p link60 bank_off7 bank7 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap61_n tap61 tap_on5 link61 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap61_p tap61 tap_off5 link61 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link61_n link61 bank_on7 bank7 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link61_p link61 bank_off7 bank7 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap62_n tap62 tap_on6 link62 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap62_p tap62 tap_off6 link62 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link62_n link62 bank_on7 bank7 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link62_p link62 bank_off7 bank7 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_tap63_n tap63 tap_on7 link63 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_tap63_p tap63 tap_off7 link63 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant
xm_link63_n link63 bank_on7 bank7 vss sg13_lv_nmos w=3u l=0.13u ; low taps
xm_link63_p link63 bank_off7 bank7 vdd sg13_lv_pmos w=8u l=0.13u ; tap time constant

* bank switches, eight on the reference to keep its junction load down
xm_bank0_n bank0 bank_on0 ref vss sg13_lv_nmos w=6u l=0.13u ; low taps
xm_bank0_p bank0 bank_off0 ref vdd sg13_lv_pmos w=16u l=0.13u ; tap time constant
xm_bank1_n bank1 bank_on1 ref vss sg13_lv_nmos w=6u l=0.13u ; low taps
xm_bank1_p bank1 bank_off1 ref vdd sg13_lv_pmos w=16u l=0.13u ; tap time constant
xm_bank2_n bank2 bank_on2 ref vss sg13_lv_nmos w=6u l=0.13u ; low taps
xm_bank2_p bank2 bank_off2 ref vdd sg13_lv_pmos w=16u l=0.13u ; tap time constant
xm_bank3_n bank3 bank_on3 ref vss sg13_lv_nmos w=6u l=0.13u ; low taps
xm_bank3_p bank3 bank_off3 ref vdd sg13_lv_pmos w=16u l=0.13u ; tap time constant
xm_bank4_n bank4 bank_on4 ref vss sg13_lv_nmos w=6u l=0.13u ; low taps
xm_bank4_p bank4 bank_off4 ref vdd sg13_lv_pmos w=16u l=0.13u ; tap time constant
xm_bank5_n bank5 bank_on5 ref vss sg13_lv_nmos w=6u l=0.13u ; low taps
xm_bank5_p bank5 bank_off5 ref vdd sg13_lv_pmos w=16u l=0.13u ; tap time constant
xm_bank6_n bank6 bank_on6 ref vss sg13_lv_nmos w=6u l=0.13u ; low taps
xm_bank6_p bank6 bank_off6 ref vdd sg13_lv_pmos w=16u l=0.13u ; tap time constant
xm_bank7_n bank7 bank_on7 ref vss sg13_lv_nmos w=6u l=0.13u ; low taps
xm_bank7_p bank7 bank_off7 ref vdd sg13_lv_pmos w=16u l=0.13u ; tap time constant

* reference decoupling
xc_ref ref vss cap_cmim w=18u l=18u                        ; kickback against tap time constant
xc_cancel clk ref cap_cmim w=2u l=2u                       ; cancels input pair kickback

* StrongARM
xm_tail tail clk vss vss sg13_lv_nmos w=4u l=0.13u         ; never limits the input pair
xm_in_d mid_d din tail vss sg13_lv_nmos w=6u l=0.13u       ; resolves mV at 0.55 V common mode
xm_in_r mid_r ref tail vss sg13_lv_nmos w=6u l=0.13u       ; same as din side
xm_cross_nd out_d out_r mid_d vss sg13_lv_nmos w=2u l=0.13u ; regeneration
xm_cross_nr out_r out_d mid_r vss sg13_lv_nmos w=2u l=0.13u ; regeneration
xm_cross_pd out_d out_r vdd vdd sg13_lv_pmos w=2u l=0.13u  ; regeneration
xm_cross_pr out_r out_d vdd vdd sg13_lv_pmos w=2u l=0.13u  ; regeneration
xm_reset_od out_d clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; resets in half a period
xm_reset_or out_r clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; resets in half a period
xm_reset_md mid_d clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; clears memory of last bit
xm_reset_mr mid_r clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; clears memory of last bit

* output inverters, same load on both sides whatever the latch holds
xm_set_n set out_d vss vss sg13_lv_nmos w=0.5u l=0.13u     ; light load on out_d
xm_set_p set out_d vdd vdd sg13_lv_pmos w=1u l=0.13u       ; light load on out_d
xm_reset_n reset out_r vss vss sg13_lv_nmos w=0.5u l=0.13u ; light load on out_r
xm_reset_p reset out_r vdd vdd sg13_lv_pmos w=1u l=0.13u   ; light load on out_r

* NOR latch, holds the decision for a period
xm_q_na q reset vss vss sg13_lv_nmos w=1u l=0.13u          ; drives deser24 flop
xm_q_nb q qb vss vss sg13_lv_nmos w=1u l=0.13u             ; drives deser24 flop
xm_q_pa q_s reset vdd vdd sg13_lv_pmos w=2u l=0.13u        ; series pair, twice the width
xm_q_pb q qb q_s vdd sg13_lv_pmos w=2u l=0.13u             ; series pair, twice the width
xm_qb_na qb set vss vss sg13_lv_nmos w=1u l=0.13u          ; drives deser24 flop
xm_qb_nb qb q vss vss sg13_lv_nmos w=1u l=0.13u            ; drives deser24 flop
xm_qb_pa qb_s set vdd vdd sg13_lv_pmos w=2u l=0.13u        ; series pair, twice the width
xm_qb_pb qb q qb_s vdd sg13_lv_pmos w=2u l=0.13u           ; series pair, twice the width

.ends slicer
