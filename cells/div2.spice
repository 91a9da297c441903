.subckt div2 clk rst_n q qb vdd vss
* local clocks
xmc1n ck_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; single load on clk
xmc1p ck_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmc2n ck ck_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives four pass gates
xmc2p ck ck_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility

* reset release, taken on a falling clk edge so that the first toggle comes a
* whole half period after it, whatever the phase of rst_n
xmy1 ma ck ya vss sg13_lv_nmos w=1u l=0.13u ; loads a one while clk is high, stacked
xmy2 ya rst_n vss vss sg13_lv_nmos w=1u l=0.13u ; loads a one while clk is high, stacked
xmy3 ma rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; clears at once
xmy4 ma_b ma vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
xmy5 ma_b ma vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice n for mobility
xmy6 ma ma_b vss vss sg13_lv_nmos w=0.3u l=0.5u ; weak keeper
xmy7 ma ma_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; weak keeper
xmy8 sa ck_b yb vss sg13_lv_nmos w=1u l=0.13u ; passes on while clk is low, stacked
xmy9 yb ma_b vss vss sg13_lv_nmos w=1u l=0.13u ; passes on while clk is low, stacked
xmy10 sa rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; clears at once
xmy11 run sa vss vss sg13_lv_nmos w=1u l=0.13u ; drives four reset gates
xmy12 run sa vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice n for mobility
xmy13 sa run vss vss sg13_lv_nmos w=0.3u l=0.5u ; weak keeper
xmy14 sa run vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; weak keeper

* master, open while clk is low
xmmn d ck_b a vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmmp d ck a vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmmaa b a max vss sg13_lv_nmos w=1u l=0.13u ; forces b high in reset, stacked
xmmab max run vss vss sg13_lv_nmos w=1u l=0.13u ; forces b high in reset, stacked
xmmac b a vdd vdd sg13_lv_pmos w=1u l=0.13u ; forces b high in reset
xmmad b run vdd vdd sg13_lv_pmos w=1u l=0.13u ; forces b high in reset
xmmfn a_fb b vss vss sg13_lv_nmos w=0.3u l=0.13u ; feedback
xmmfp a_fb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twice n for mobility
xmmkn a_fb ck a vss sg13_lv_nmos w=0.5u l=0.13u ; feedback pass gate
xmmkp a_fb ck_b a vdd sg13_lv_pmos w=0.5u l=0.13u ; feedback pass gate

* slave, open while clk is high
xmsn b ck c vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate
xmsp b ck_b c vdd sg13_lv_pmos w=0.5u l=0.13u ; pass gate
xmsaa e c sax vss sg13_lv_nmos w=1u l=0.13u ; forces e high in reset, stacked
xmsab sax run vss vss sg13_lv_nmos w=1u l=0.13u ; forces e high in reset, stacked
xmsac e c vdd vdd sg13_lv_pmos w=1u l=0.13u ; forces e high in reset
xmsad e run vdd vdd sg13_lv_pmos w=1u l=0.13u ; forces e high in reset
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
