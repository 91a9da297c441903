* dqs_delay, one run a setting: receiver output to delay-line output, both edges, for each setting
{preamble}
.include {root}/cells/dqs_path.spice
vcore vdd_core 0 {vdd}
vddq vddq 0 {vddq}
vstrobe vdd_strobe 0 {vdd}
ven en 0 {vdd}
vreset rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
* bench DRAM against the 60 ohm termination, as its Thevenin equivalent
vdrive_t drive_t 0 pulse({low} {vddq} 100p 100p 100p 733p 1667p)
vdrive_c drive_c 0 pulse({vddq} {low} 100p 100p 100p 733p 1667p)
rdrive_t drive_t pad_t 24
rdrive_c drive_c pad_c 24
cpad_t pad_t 0 183f ; pad metal and dqs_odt's diodes, dqs_path holds the rest
cpad_c pad_c 0 183f

vcoarse1 coarse1 0 0
vcoarse0 coarse0 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xpath pad_t pad_c en en rst_n coarse1 coarse0 code4 code3 code2 code1 code0 clk_r clk_f div divb vdd_strobe vdd_core 0 dqs_path
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f

.options klu
.control
set numdgt=10
{settings}
let index = 0
while index < {count}
  let setting = settings[index]
{alters}
  tran 10p {stop} 0 10p
  meas tran delay trig v(xpath.strobe) val={half} rise=3 targ v(xpath.delayed) val={half} rise=3
  meas tran delay_fall trig v(xpath.strobe) val={half} fall=3 targ v(xpath.delayed) val={half} fall=3
  echo "delay$&setting = $&delay"
  echo "delay_fall$&setting = $&delay_fall"
  destroy all
  let index = index + 1
end
.endc
.end
