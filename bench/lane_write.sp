* birefdq lane, write copy: IP drives PRBS7 through its pad and channel into the bench DRAM
* The run folder supplies preamble.spice (models and cells), stimulus.spice and codes.spice.

.include preamble.spice
.include {root}/cells/dq_pad.spice
.include {root}/cells/dq_tx.spice
.include {root}/bench/channel.spice
.include stimulus.spice
.include codes.spice

* supplies
vvdd_w vdd_w 0 {{vdd}}
vvddq_w vddq_w 0 {{vddq}}
vvdd_bench vdd_bench 0 {{vdd}}
vvddq_bench vddq_bench 0 {{vddq}}

* IP drives, DRAM terminates 60 ohm and samples
xtx d0 d1 d2 d3 ph0 ph90 ph180 ph270 vdd_w 0 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_w vdd_w vddq_w 0 dq_tx
xchan_w agg_w1 pad_w agg_w3 dram_w1 dram_w dram_w3 chan3 lumped=148f ; pad metal, 200 fF less dq_pad's diodes
ragg_w1 agg_w1_src agg_w1 40
ragg_w3 agg_w3_src agg_w3 40
rterm_w dram_w vddq_bench 60
rterm_w1 dram_w1 vddq_bench 60
rterm_w3 dram_w3 vddq_bench 60

.options {options}
.control
save v(pad_w) v(dram_w) i(vvdd_w) i(vvddq_w){probes}
tran {step} {stop} 0 {max_step}
wrdata write.dat v(pad_w) v(dram_w) i(vvdd_w) i(vvddq_w){probes}
rusage totiter traniter tranpoints
echo write_done = 1
.endc
.end
