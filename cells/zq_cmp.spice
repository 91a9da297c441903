* zq_cmp: ZQ comparator with pull-down and pull-up replicas of the driver slice
* cmp=1 means the replica under trim is above its target resistance. The pull-down code must then count up
* and the pull-up code down, because a pull-up leg is on when its code bit is 0.
.subckt zq_cmp zq pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ sel_pu strobe en cmp vdd vddq vss

* step select
xsel_p sel_b sel_pu vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xsel_n sel_b sel_pu vss vss sg13_lv_nmos w=0.15u l=0.13u ; small, static level
xen_p en_b en vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xen_n en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u ; small, static level
xzqon_pa zq_on_b en vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xzqon_pb zq_on_b sel_b vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xzqon_na zq_on_b en zqon_mid vss sg13_lv_nmos w=0.3u l=0.13u ; small, static level
xzqon_nb zqon_mid sel_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; small, static level
xinton_pa int_on_b en vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xinton_pb int_on_b sel_pu vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xinton_na int_on_b en inton_mid vss sg13_lv_nmos w=0.3u l=0.13u ; small, static level
xinton_nb inton_mid sel_pu vss vss sg13_lv_nmos w=0.3u l=0.13u ; small, static level
xinton_inv_p int_on int_on_b vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xinton_inv_n int_on int_on_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; small, static level

* pull-down replica on zq
xzqr_gate_p zqr_gpd zq_on_b vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xzqr_gate_n zqr_gpd zq_on_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; small, static level
xpd_data_zqr zqr_cpd zqr_gpd vss vss sg13_lv_nmos w=28u l=0.13u ng=14 ; same as the slice
xrd_base_zqr zqr_cpd zq vss rppd w=2u l=1.99u ; same as the slice
xpd_leg4_zqr zqr_dpd4 pd_code4 zqr_cpd vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ; same as the slice
xpd_leg3_zqr zqr_dpd3 pd_code3 zqr_cpd vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ; same as the slice
xpd_leg2_zqr zqr_dpd2 pd_code2 zqr_cpd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; same as the slice
xpd_leg1_zqr zqr_dpd1 pd_code1 zqr_cpd vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; same as the slice
xpd_leg0_zqr zqr_dpd0 pd_code0 zqr_cpd vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ; same as the slice
xrd_leg4_zqr zqr_dpd4 zq vss rppd w=1u l=0.5u ; same as the slice
xrd_leg3_zqr zqr_dpd3 zq vss rppd w=0.5u l=0.5u ; same as the slice
xrd_leg2_zqr zqr_dpd2 zq vss rppd w=0.5u l=1.07u ; same as the slice
xrd_leg1_zqr zqr_dpd1 zq vss rppd w=0.5u l=2.27u ; same as the slice
xrd_leg0_zqr zqr_dpd0 zq vss rppd w=0.5u l=4.67u ; same as the slice

* pull-down replica on mid
xmdr_gate_p mdr_gpd int_on_b vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xmdr_gate_n mdr_gpd int_on_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; small, static level
xpd_data_mdr mdr_cpd mdr_gpd vss vss sg13_lv_nmos w=28u l=0.13u ng=14 ; same as the slice
xrd_base_mdr mdr_cpd mid vss rppd w=2u l=1.99u ; same as the slice
xpd_leg4_mdr mdr_dpd4 pd_code4 mdr_cpd vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ; same as the slice
xpd_leg3_mdr mdr_dpd3 pd_code3 mdr_cpd vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ; same as the slice
xpd_leg2_mdr mdr_dpd2 pd_code2 mdr_cpd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; same as the slice
xpd_leg1_mdr mdr_dpd1 pd_code1 mdr_cpd vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; same as the slice
xpd_leg0_mdr mdr_dpd0 pd_code0 mdr_cpd vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ; same as the slice
xrd_leg4_mdr mdr_dpd4 mid vss rppd w=1u l=0.5u ; same as the slice
xrd_leg3_mdr mdr_dpd3 mid vss rppd w=0.5u l=0.5u ; same as the slice
xrd_leg2_mdr mdr_dpd2 mid vss rppd w=0.5u l=1.07u ; same as the slice
xrd_leg1_mdr mdr_dpd1 mid vss rppd w=0.5u l=2.27u ; same as the slice
xrd_leg0_mdr mdr_dpd0 mid vss rppd w=0.5u l=4.67u ; same as the slice

* pull-up replica on mid
xpur_gate_p pur_gpu int_on vddq vddq sg13_lv_pmos w=0.3u l=0.13u ; small, static level
xpur_gate_n pur_gpu int_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; small, static level
xpu_data_pur pur_cpu pur_gpu vddq vddq sg13_lv_pmos w=84u l=0.13u ng=42 ; same as the slice
xru_base_pur pur_cpu mid vss rppd w=2u l=2.1u ; same as the slice
xpu_leg4_pur pur_dpu4 pu_code4 pur_cpu vddq sg13_lv_pmos w=7.68u l=0.13u ng=3 ; same as the slice
xpu_leg3_pur pur_dpu3 pu_code3 pur_cpu vddq sg13_lv_pmos w=3.84u l=0.13u ng=2 ; same as the slice
xpu_leg2_pur pur_dpu2 pu_code2 pur_cpu vddq sg13_lv_pmos w=1.92u l=0.13u ng=1 ; same as the slice
xpu_leg1_pur pur_dpu1 pu_code1 pur_cpu vddq sg13_lv_pmos w=0.96u l=0.13u ng=1 ; same as the slice
xpu_leg0_pur pur_dpu0 pu_code0 pur_cpu vddq sg13_lv_pmos w=0.48u l=0.13u ng=1 ; same as the slice
xru_leg4_pur pur_dpu4 mid vss rppd w=1.2u l=0.538u ; same as the slice
xru_leg3_pur pur_dpu3 mid vss rppd w=0.6u l=0.538u ; same as the slice
xru_leg2_pur pur_dpu2 mid vss rppd w=0.6u l=1.21u ; same as the slice
xru_leg1_pur pur_dpu1 mid vss rppd w=0.6u l=2.56u ; same as the slice
xru_leg0_pur pur_dpu0 mid vss rppd w=0.6u l=5.25u ; same as the slice

* reference at VDDQ/2
xref_sw_p ref_top en_b vddq vddq sg13_lv_pmos w=20u l=0.13u ; width balances the lower switch to 0.4 mV at every corner
xref_top ref_top ref vss rppd w=0.5u l=46.45u ; 24 kohm, 25 uA through the divider
xref_bot ref ref_bot vss rppd w=0.5u l=46.45u ; same as the upper half
xref_sw_n ref_bot en vss vss sg13_lv_nmos w=5u l=0.13u ; width balances the upper switch

* input select
* The inputs swap for the pull-up step, so cmp keeps the same sense in both steps. zq and mid
* reach the switches through 11.9 kohm so that both inputs see 12 kohm, as the reference does,
* and the kickback lands alike on both sides.
xser_zq zq zq_in vss rppd w=0.5u l=22.87u ; 11.9 kohm, plus 120 ohm of source matches the divider
xser_mid mid mid_in vss rppd w=0.5u l=22.87u ; same as on zq
xtg_pzq_n in_p sel_b zq_in vss sg13_lv_nmos w=1u l=0.13u ; passes the mid-rail level
xtg_pzq_p in_p sel_pu zq_in vddq sg13_lv_pmos w=2u l=0.13u ; passes the mid-rail level
xtg_pref_n in_p sel_pu ref vss sg13_lv_nmos w=1u l=0.13u ; passes the mid-rail level
xtg_pref_p in_p sel_b ref vddq sg13_lv_pmos w=2u l=0.13u ; passes the mid-rail level
xtg_nref_n in_n sel_b ref vss sg13_lv_nmos w=1u l=0.13u ; passes the mid-rail level
xtg_nref_p in_n sel_pu ref vddq sg13_lv_pmos w=2u l=0.13u ; passes the mid-rail level
xtg_nmid_n in_n sel_pu mid_in vss sg13_lv_nmos w=1u l=0.13u ; passes the mid-rail level
xtg_nmid_p in_n sel_b mid_in vddq sg13_lv_pmos w=2u l=0.13u ; passes the mid-rail level
xcin_p in_p vss cap_cmim w=12u l=12u ; about 200 fF, slows the kickback alike on both inputs
xcin_n in_n vss cap_cmim w=12u l=12u ; same as on in_p

* strobe gating
xclkg_pa clk_b strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small load
xclkg_pb clk_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small load
xclkg_na clk_b strobe clkg_mid vss sg13_lv_nmos w=0.3u l=0.13u ; small load
xclkg_nb clkg_mid en vss vss sg13_lv_nmos w=0.3u l=0.13u ; small load
xclk_p clk clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives the tail and four resets
xclk_n clk clk_b vss vss sg13_lv_nmos w=2u l=0.13u ; drives the tail and four resets

* StrongARM
xsa_tail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ; headroom at 0.57 V common mode
xsa_in_p x_p in_p tail vss sg13_lv_nmos w=8u l=1u ; 8 um2, 2 mV sigma for the pair
xsa_in_n x_n in_n tail vss sg13_lv_nmos w=8u l=1u ; 8 um2, 2 mV sigma for the pair
xsa_cn_p o_p o_n x_p vss sg13_lv_nmos w=2u l=0.5u ; regeneration, long for offset
xsa_cn_n o_n o_p x_n vss sg13_lv_nmos w=2u l=0.5u ; regeneration, long for offset
xsa_cp_p o_p o_n vdd vdd sg13_lv_pmos w=2u l=0.5u ; regeneration, long for offset
xsa_cp_n o_n o_p vdd vdd sg13_lv_pmos w=2u l=0.5u ; regeneration, long for offset
xsa_rx_p x_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; reset
xsa_rx_n x_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; reset
xsa_ro_p o_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; reset
xsa_ro_n o_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; reset

* result latch
* The StrongARM outputs see only an inverter each, because a latch gate on them loads them
* by its state and gives the comparator hysteresis.
xiso_p_p set o_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; isolates the latch state
xiso_p_n set o_p vss vss sg13_lv_nmos w=0.3u l=0.13u ; isolates the latch state
xiso_n_p reset o_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; isolates the latch state
xiso_n_n reset o_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; isolates the latch state
xsr_q_pa sr_q_mid reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; NOR latch
xsr_q_pb q q_b sr_q_mid vdd sg13_lv_pmos w=0.6u l=0.13u ; NOR latch
xsr_q_na q reset vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR latch
xsr_q_nb q q_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR latch
xsr_qb_pa sr_qb_mid set vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; NOR latch
xsr_qb_pb q_b q sr_qb_mid vdd sg13_lv_pmos w=0.6u l=0.13u ; NOR latch
xsr_qb_na q_b set vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR latch
xsr_qb_nb q_b q vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR latch
xout_p cmp q_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; drives the logic input
xout_n cmp q_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; drives the logic input
.ends zq_cmp
