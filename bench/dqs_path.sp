* dqs_path: DQS pads to the clk pin of each slicer, for each coarse and code setting
{preamble}
.include {root}/cells/dqs_path.spice
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vstrobe vdd_strobe 0 {vdd}
ven en 0 {vdd}
vreset rst_n 0 {vdd}

* bench DRAM, pseudo-open-drain through 40 ohm
vdrive_t drive_t 0 pulse(0 {vddq} 200p 200p 200p {width} {period})
vdrive_c drive_c 0 pulse({vddq} 0 200p 200p 200p {width} {period})
rdrive_t drive_t pad_t 40
rdrive_c drive_c pad_c 40

* termination at each pad
{termination}

vcoarse1 coarse1 0 0
vcoarse0 coarse0 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xpath pad_t pad_c en rst_n coarse1 coarse0 code4 code3 code2 code1 code0 clk_r clk_f div divb vdd_strobe vdd 0 dqs_path

* slicers and deser24 as the clock loads, deciding on a fixed level
vref vref 0 {vref}
vdin din 0 {din}
xslicer_r din {taps} 0 0 0 0 0 0 clk_r q_r qb_r vdd 0 slicer
xslicer_f din {taps} 0 0 0 0 0 0 clk_f q_f qb_f vdd 0 slicer
xdeser q_r q_f clk_r div q3 q2 q1 q0 clkout vdd 0 deser24

.control
set numdgt=10
{settings}
let index = 0
while index < {count}
  let setting = settings[index]
{alters}
  tran 10p {stop}
  let pads = v(pad_t) - v(pad_c)
  meas tran rise trig pads val=0 rise=2 targ v(clk_r) val={half} rise=2
  meas tran fall trig pads val=0 fall=2 targ v(clk_f) val={half} rise=2
  echo "rise$&setting = $&rise"
  echo "fall$&setting = $&fall"
  destroy all
  let index = index + 1
end
.endc
.end
