* q0 to q3 hold bits n to n+3 in time (n from the rise slicer), sampled on the clkout rise 3 periods (5.0 ns) plus about 0.3 ns after the clk_r edge of bit n
.subckt deser24 d_r d_f clk div q3 q2 q1 q0 clkout vdd vss
* local clocks
xmc1n ck_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; single load on clk
xmc1p ck_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmc2n ck ck_b vss vss sg13_lv_nmos w=2u l=0.13u ; drives seven flops
xmc2p ck ck_b vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice n for mobility
xmw1n div_b div vss vss sg13_lv_nmos w=0.5u l=0.13u ; light load on div
xmw1p div_b div vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmw2n load div_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives four load muxes
xmw2p load div_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmo1n clkout_b div vss vss sg13_lv_nmos w=0.5u l=0.13u ; second load on div
xmo1p clkout_b div vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmo2n clkout clkout_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives the logic
xmo2p clkout clkout_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility

* d_r is taken on the falling edge, mid-way through its hold
xmfamn d_r ck fa_m vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmfamp d_r ck_b fa_m vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmfain fa_mb fa_m vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmfaip fa_mb fa_m vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmfakn fa_m fa_mb fakn_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmfakm fakn_x ck_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmfakp fa_m fa_mb fakp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmfakq fakp_x ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmfasn fa_mb ck_b fa_s vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmfasp fa_mb ck fa_s vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmfaon rise_new fa_s vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmfaop rise_new fa_s vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmfaln fa_s rise_new faln_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmfalm faln_x ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmfalp fa_s rise_new falp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmfalq falp_x ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper

* previous pair
xmprmn rise_new ck_b pr_m vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmprmp rise_new ck pr_m vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmprin pr_mb pr_m vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmprip pr_mb pr_m vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmprkn pr_m pr_mb prkn_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmprkm prkn_x ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmprkp pr_m pr_mb prkp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmprkq prkp_x ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmprsn pr_mb ck pr_s vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmprsp pr_mb ck_b pr_s vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmpron rise_old pr_s vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmprop rise_old pr_s vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmprln pr_s rise_old prln_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmprlm prln_x ck_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmprlp pr_s rise_old prlp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmprlq prlp_x ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmpfmn d_f ck_b pf_m vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmpfmp d_f ck pf_m vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmpfin pf_mb pf_m vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmpfip pf_mb pf_m vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmpfkn pf_m pf_mb pfkn_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmpfkm pfkn_x ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmpfkp pf_m pf_mb pfkp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmpfkq pfkp_x ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmpfsn pf_mb ck pf_s vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmpfsp pf_mb ck_b pf_s vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmpfon fall_old pf_s vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmpfop fall_old pf_s vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmpfln pf_s fall_old pfln_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmpflm pfln_x ck_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmpflp pf_s fall_old pflp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmpflq pflp_x ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper

* word register, loaded on the clk edge that ends a high div
xmn0n rise_old load next0 vss sg13_lv_nmos w=0.5u l=0.13u ; load mux
xmn0p rise_old div_b next0 vdd sg13_lv_pmos w=0.5u l=0.13u ; load mux
xmh0n q0 div_b next0 vss sg13_lv_nmos w=0.5u l=0.13u ; hold mux
xmh0p q0 load next0 vdd sg13_lv_pmos w=0.5u l=0.13u ; hold mux
xmq0mn next0 ck_b q0_m vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmq0mp next0 ck q0_m vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmq0in q0_mb q0_m vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmq0ip q0_mb q0_m vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq0kn q0_m q0_mb q0kn_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq0km q0kn_x ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq0kp q0_m q0_mb q0kp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq0kq q0kp_x ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq0sn q0_mb ck q0_s vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmq0sp q0_mb ck_b q0_s vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmq0on q0 q0_s vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmq0op q0 q0_s vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq0ln q0_s q0 q0ln_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq0lm q0ln_x ck_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq0lp q0_s q0 q0lp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq0lq q0lp_x ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmn1n fall_old load next1 vss sg13_lv_nmos w=0.5u l=0.13u ; load mux
xmn1p fall_old div_b next1 vdd sg13_lv_pmos w=0.5u l=0.13u ; load mux
xmh1n q1 div_b next1 vss sg13_lv_nmos w=0.5u l=0.13u ; hold mux
xmh1p q1 load next1 vdd sg13_lv_pmos w=0.5u l=0.13u ; hold mux
xmq1mn next1 ck_b q1_m vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmq1mp next1 ck q1_m vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmq1in q1_mb q1_m vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmq1ip q1_mb q1_m vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq1kn q1_m q1_mb q1kn_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq1km q1kn_x ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq1kp q1_m q1_mb q1kp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq1kq q1kp_x ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq1sn q1_mb ck q1_s vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmq1sp q1_mb ck_b q1_s vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmq1on q1 q1_s vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmq1op q1 q1_s vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq1ln q1_s q1 q1ln_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq1lm q1ln_x ck_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq1lp q1_s q1 q1lp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq1lq q1lp_x ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmn2n rise_new load next2 vss sg13_lv_nmos w=0.5u l=0.13u ; load mux
xmn2p rise_new div_b next2 vdd sg13_lv_pmos w=0.5u l=0.13u ; load mux
xmh2n q2 div_b next2 vss sg13_lv_nmos w=0.5u l=0.13u ; hold mux
xmh2p q2 load next2 vdd sg13_lv_pmos w=0.5u l=0.13u ; hold mux
xmq2mn next2 ck_b q2_m vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmq2mp next2 ck q2_m vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmq2in q2_mb q2_m vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmq2ip q2_mb q2_m vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq2kn q2_m q2_mb q2kn_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq2km q2kn_x ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq2kp q2_m q2_mb q2kp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq2kq q2kp_x ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq2sn q2_mb ck q2_s vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmq2sp q2_mb ck_b q2_s vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmq2on q2 q2_s vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmq2op q2 q2_s vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq2ln q2_s q2 q2ln_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq2lm q2ln_x ck_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq2lp q2_s q2 q2lp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq2lq q2lp_x ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmn3n d_f load next3 vss sg13_lv_nmos w=0.5u l=0.13u ; load mux
xmn3p d_f div_b next3 vdd sg13_lv_pmos w=0.5u l=0.13u ; load mux
xmh3n q3 div_b next3 vss sg13_lv_nmos w=0.5u l=0.13u ; hold mux
xmh3p q3 load next3 vdd sg13_lv_pmos w=0.5u l=0.13u ; hold mux
xmq3mn next3 ck_b q3_m vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmq3mp next3 ck q3_m vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmq3in q3_mb q3_m vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmq3ip q3_mb q3_m vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq3kn q3_m q3_mb q3kn_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq3km q3kn_x ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq3kp q3_m q3_mb q3kp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq3kq q3kp_x ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq3sn q3_mb ck q3_s vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmq3sp q3_mb ck_b q3_s vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmq3on q3 q3_s vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmq3op q3 q3_s vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq3ln q3_s q3 q3ln_x vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq3lm q3ln_x ck_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; keeper
xmq3lp q3_s q3 q3lp_x vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
xmq3lq q3lp_x ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper
.ends
