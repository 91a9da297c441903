.subckt div2 clk rst_n q qb vdd vss
* local clocks
xmc1n ck_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; single load on clk
xmc1p ck_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmc2n ck ck_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives four pass gates
xmc2p ck ck_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility

* master, open while clk is low
xmmn d ck_b a vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmmp d ck a vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmmaa b a max vss sg13_lv_nmos w=1u l=0.13u ; forces b high in reset, stacked
xmmab max rst_n vss vss sg13_lv_nmos w=1u l=0.13u ; forces b high in reset, stacked
xmmac b a vdd vdd sg13_lv_pmos w=1u l=0.13u ; forces b high in reset
xmmad b rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; forces b high in reset
xmmfn a_fb b vss vss sg13_lv_nmos w=0.3u l=0.13u ; feedback
xmmfp a_fb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twice n for mobility
xmmkn a_fb ck a vss sg13_lv_nmos w=0.5u l=0.13u ; feedback pass gate
xmmkp a_fb ck_b a vdd sg13_lv_pmos w=0.5u l=0.13u ; feedback pass gate

* slave, open while clk is high
xmsn b ck c vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmsp b ck_b c vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmsaa e c sax vss sg13_lv_nmos w=1u l=0.13u ; forces e high in reset, stacked
xmsab sax rst_n vss vss sg13_lv_nmos w=1u l=0.13u ; forces e high in reset, stacked
xmsac e c vdd vdd sg13_lv_pmos w=1u l=0.13u ; forces e high in reset
xmsad e rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; forces e high in reset
xmsfn c_fb e vss vss sg13_lv_nmos w=0.3u l=0.13u ; feedback
xmsfp c_fb e vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twice n for mobility
xmskn c_fb ck_b c vss sg13_lv_nmos w=0.5u l=0.13u ; feedback pass gate
xmskp c_fb ck c vdd sg13_lv_pmos w=0.5u l=0.13u ; feedback pass gate

* toggle and outputs
xmtn d e vss vss sg13_lv_nmos w=0.5u l=0.13u ; next state
xmtp d e vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq1n q_b e vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmq1p q_b e vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmq2n q q_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives deser24 div
xmq2p q q_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmr1n qb_b d vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmr1p qb_b d vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmr2n qb qb_b vss vss sg13_lv_nmos w=1u l=0.13u ; same as q
xmr2p qb qb_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
.ends
