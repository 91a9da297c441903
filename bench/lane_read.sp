* birefdq lane, read copy: bench DRAM drives PRBS7 and its strobe, the IP terminates and samples
* The run folder supplies preamble.spice (models and cells), stimulus.spice and codes.spice.

.include preamble.spice
.include {root}/cells/dq_pad.spice
.include {root}/cells/dq_read.spice
.include {root}/cells/dqs_path.spice
.include {root}/cells/dqs_odt.spice
.include {root}/bench/channel.spice
.include stimulus.spice
.include codes.spice

* supplies, one source a path
vvdd_rd vdd_rd 0 {{vdd}}
vvddq_rd vddq_rd 0 {{vddq}}
vvdd_dqs vdd_dqs 0 {{vdd}}
vvddq_dqs vddq_dqs 0 {{vddq}}
vvddq_bench vddq_bench 0 {{vddq}}

* DRAM drives, IP terminates
rdram_r dram_r_src dram_r 40
ragg_r1 agg_r1_src dram_r1 40
ragg_r3 agg_r3_src dram_r3 40
xchan_r near_r1 pad_r near_r3 dram_r1 dram_r dram_r3 chan3
rterm_r1 near_r1 vddq_bench 60
rterm_r3 near_r3 vddq_bench 60
xpad_r 0 0 vdd_rd pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_r vdd_rd vddq_rd 0 dq_pad

* est. wire, pad to slicers
rwire_din pad_r din 2
cwire_din din 0 20f
xread din vdd_rd sel_r5 sel_r4 sel_r3 sel_r2 sel_r1 sel_r0 sel_f5 sel_f4 sel_f3 sel_f2 sel_f1 sel_f0
+ clk_r clk_f div q3 q2 q1 q0 clkout vdd_rd vddq_rd 0 dq_read

* read strobe, pd_en is active low so both enables high hold the pull-ups on
rdqs_t dqs_t_src dram_dqs_t 40
rdqs_c dqs_c_src dram_dqs_c 40
xchan_t pad_dqs_t dram_dqs_t chan1
xchan_c pad_dqs_c dram_dqs_c chan1
xodt_t vdd_dqs vdd_dqs pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_dqs_t vddq_dqs 0 dqs_odt
xodt_c vdd_dqs vdd_dqs pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_dqs_c vddq_dqs 0 dqs_odt
xdqs pad_dqs_t pad_dqs_c vdd_dqs rst_n coarse1 coarse0 code4 code3 code2 code1 code0
+ clk_r clk_f div divb vdd_dqs vdd_rd 0 dqs_path

* est. wire, clock to slicers and deserialiser
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f

.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5 chgtol=1e-15
.control
save v(pad_r) v(din) v(clk_r) v(clk_f) v(q0) v(q1) v(q2) v(q3) v(clkout) v(pad_dqs_t) v(pad_dqs_c)
+ i(vvdd_rd) i(vvddq_rd) i(vvdd_dqs) i(vvddq_dqs)
tran {step} {stop} 0 {max_step}
wrdata read.dat v(pad_r) v(din) v(clk_r) v(clk_f) v(q0) v(q1) v(q2) v(q3) v(clkout) v(pad_dqs_t) v(pad_dqs_c)
+ i(vvdd_rd) i(vvddq_rd) i(vvdd_dqs) i(vvddq_dqs)
rusage totiter traniter tranpoints
echo read_done = 1
.endc
.end
