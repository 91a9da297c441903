* Vref ladder taps and current, both slicers' tap switches on it
{preamble}
vvddq vddq_read 0 {vddq}
vvdd vdd_core 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}

xladder en {taps} vddq_read vss vref_ladder
xslicer_r din {taps} {sel_r} clk_r q_r qb_r vdd_core vddq_read vss slicer
xslicer_f din {taps} {sel_f} clk_f q_f qb_f vdd_core vddq_read vss slicer

* slicers reset, data at the eye centre
vdin din 0 {din}
vclk_r clk_r 0 0
vclk_f clk_f 0 0

.control
op
let current_ua = -1e6 * i(vvddq)
print current_ua
{prints}
.endc
.end
