* dqs_delay, one run a setting: din to dout delay, both edges, for each coarse and code setting
{preamble}
vdd vdd 0 {vdd}
vss vss 0 0
vsrc source 0 pulse(0 {vdd} 100p 30p 30p 803p 1667p)
xdriver din source vdd vss sg13g2_buf_4

vcoarse1 coarse1 0 0
vcoarse0 coarse0 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdelay din coarse1 coarse0 code4 code3 code2 code1 code0 dout vdd vss dqs_delay
xclock dout clk_r clk_f vdd vss clkbuf
* slicer clock pins, estimate until the slicer is in the library
cload_r clk_r 0 {clock_load}
cload_f clk_f 0 {clock_load}

.control
set numdgt=10
{settings}
let index = 0
while index < {count}
  let setting = settings[index]
{alters}
  tran 10p {stop}
  meas tran delay trig v(din) val={half} rise=2 targ v(dout) val={half} rise=2
  meas tran delay_fall trig v(din) val={half} fall=2 targ v(dout) val={half} fall=2
  echo "delay$&setting = $&delay"
  echo "delay_fall$&setting = $&delay_fall"
  destroy all
  let index = index + 1
end
.endc
.end
