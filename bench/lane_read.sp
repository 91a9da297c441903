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
xchan_r near_r1 pad_r near_r3 dram_r1 dram_r dram_r3 chan3 lumped=114f ; pad metal, 200 fF less dq_pad's diodes, rx_clamp and the slicers
rterm_r1 near_r1 vddq_bench 60
rterm_r3 near_r3 vddq_bench 60
xpad_r 0 0 vdd_rd pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_r vdd_rd vddq_rd 0 dq_pad

* est. wire, pad to slicers, then the secondary clamp
rwire_din pad_r wire_din 2
cwire_din wire_din 0 20f
xclamp_din wire_din din vdd_rd 0 rx_clamp
xread din vdd_rd tap_on_r63 tap_on_r62 tap_on_r61 tap_on_r60 tap_on_r59 tap_on_r58 tap_on_r57
+ tap_on_r56 tap_on_r55 tap_on_r54 tap_on_r53 tap_on_r52 tap_on_r51 tap_on_r50 tap_on_r49 tap_on_r48
+ tap_on_r47 tap_on_r46 tap_on_r45 tap_on_r44 tap_on_r43 tap_on_r42 tap_on_r41 tap_on_r40 tap_on_r39
+ tap_on_r38 tap_on_r37 tap_on_r36 tap_on_r35 tap_on_r34 tap_on_r33 tap_on_r32 tap_on_r31 tap_on_r30
+ tap_on_r29 tap_on_r28 tap_on_r27 tap_on_r26 tap_on_r25 tap_on_r24 tap_on_r23 tap_on_r22 tap_on_r21
+ tap_on_r20 tap_on_r19 tap_on_r18 tap_on_r17 tap_on_r16 tap_on_r15 tap_on_r14 tap_on_r13 tap_on_r12
+ tap_on_r11 tap_on_r10 tap_on_r9 tap_on_r8 tap_on_r7 tap_on_r6 tap_on_r5 tap_on_r4 tap_on_r3
+ tap_on_r2 tap_on_r1 tap_on_r0 tap_off_r63 tap_off_r62 tap_off_r61 tap_off_r60 tap_off_r59
+ tap_off_r58 tap_off_r57 tap_off_r56 tap_off_r55 tap_off_r54 tap_off_r53 tap_off_r52 tap_off_r51
+ tap_off_r50 tap_off_r49 tap_off_r48 tap_off_r47 tap_off_r46 tap_off_r45 tap_off_r44 tap_off_r43
+ tap_off_r42 tap_off_r41 tap_off_r40 tap_off_r39 tap_off_r38 tap_off_r37 tap_off_r36 tap_off_r35
+ tap_off_r34 tap_off_r33 tap_off_r32 tap_off_r31 tap_off_r30 tap_off_r29 tap_off_r28 tap_off_r27
+ tap_off_r26 tap_off_r25 tap_off_r24 tap_off_r23 tap_off_r22 tap_off_r21 tap_off_r20 tap_off_r19
+ tap_off_r18 tap_off_r17 tap_off_r16 tap_off_r15 tap_off_r14 tap_off_r13 tap_off_r12 tap_off_r11
+ tap_off_r10 tap_off_r9 tap_off_r8 tap_off_r7 tap_off_r6 tap_off_r5 tap_off_r4 tap_off_r3
+ tap_off_r2 tap_off_r1 tap_off_r0 bank_on_r7 bank_on_r6 bank_on_r5 bank_on_r4 bank_on_r3 bank_on_r2
+ bank_on_r1 bank_on_r0 bank_off_r7 bank_off_r6 bank_off_r5 bank_off_r4 bank_off_r3 bank_off_r2
+ bank_off_r1 bank_off_r0 tap_on_f63 tap_on_f62 tap_on_f61 tap_on_f60 tap_on_f59 tap_on_f58
+ tap_on_f57 tap_on_f56 tap_on_f55 tap_on_f54 tap_on_f53 tap_on_f52 tap_on_f51 tap_on_f50 tap_on_f49
+ tap_on_f48 tap_on_f47 tap_on_f46 tap_on_f45 tap_on_f44 tap_on_f43 tap_on_f42 tap_on_f41 tap_on_f40
+ tap_on_f39 tap_on_f38 tap_on_f37 tap_on_f36 tap_on_f35 tap_on_f34 tap_on_f33 tap_on_f32 tap_on_f31
+ tap_on_f30 tap_on_f29 tap_on_f28 tap_on_f27 tap_on_f26 tap_on_f25 tap_on_f24 tap_on_f23 tap_on_f22
+ tap_on_f21 tap_on_f20 tap_on_f19 tap_on_f18 tap_on_f17 tap_on_f16 tap_on_f15 tap_on_f14 tap_on_f13
+ tap_on_f12 tap_on_f11 tap_on_f10 tap_on_f9 tap_on_f8 tap_on_f7 tap_on_f6 tap_on_f5 tap_on_f4
+ tap_on_f3 tap_on_f2 tap_on_f1 tap_on_f0 tap_off_f63 tap_off_f62 tap_off_f61 tap_off_f60
+ tap_off_f59 tap_off_f58 tap_off_f57 tap_off_f56 tap_off_f55 tap_off_f54 tap_off_f53 tap_off_f52
+ tap_off_f51 tap_off_f50 tap_off_f49 tap_off_f48 tap_off_f47 tap_off_f46 tap_off_f45 tap_off_f44
+ tap_off_f43 tap_off_f42 tap_off_f41 tap_off_f40 tap_off_f39 tap_off_f38 tap_off_f37 tap_off_f36
+ tap_off_f35 tap_off_f34 tap_off_f33 tap_off_f32 tap_off_f31 tap_off_f30 tap_off_f29 tap_off_f28
+ tap_off_f27 tap_off_f26 tap_off_f25 tap_off_f24 tap_off_f23 tap_off_f22 tap_off_f21 tap_off_f20
+ tap_off_f19 tap_off_f18 tap_off_f17 tap_off_f16 tap_off_f15 tap_off_f14 tap_off_f13 tap_off_f12
+ tap_off_f11 tap_off_f10 tap_off_f9 tap_off_f8 tap_off_f7 tap_off_f6 tap_off_f5 tap_off_f4
+ tap_off_f3 tap_off_f2 tap_off_f1 tap_off_f0 bank_on_f7 bank_on_f6 bank_on_f5 bank_on_f4 bank_on_f3
+ bank_on_f2 bank_on_f1 bank_on_f0 bank_off_f7 bank_off_f6 bank_off_f5 bank_off_f4 bank_off_f3
+ bank_off_f2 bank_off_f1 bank_off_f0 clk_r clk_f div q3 q2 q1 q0 clkout vdd_rd vddq_rd 0 dq_read

* read strobe, pd_en is active low so both enables high hold the pull-ups on
rdqs_t dqs_t_src dram_dqs_t 40
rdqs_c dqs_c_src dram_dqs_c 40
xchan_t pad_dqs_t dram_dqs_t chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx
xchan_c pad_dqs_c dram_dqs_c chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx
xodt_t vdd_dqs vdd_dqs pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_dqs_t vddq_dqs 0 dqs_odt
xodt_c vdd_dqs vdd_dqs pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_dqs_c vddq_dqs 0 dqs_odt
xdqs pad_dqs_t pad_dqs_c vdd_dqs vdd_dqs rst_n coarse1 coarse0 code4 code3 code2 code1 code0
+ clk_r clk_f div divb vdd_dqs vdd_rd 0 dqs_path

* est. wire, clock to slicers and deserialiser
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f

.options {options}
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
