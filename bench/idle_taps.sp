* birefdq ladder, both slicers and deser24 waking from idle
{preamble}
.include {root}/cells/dq_read.spice

* supplies, split as in the lane
vvdd_rd vdd_rd 0 {vdd}
vvddq_rd vddq_rd 0 {vddq}
vvddq_bench vddq_bench 0 {vddq}
vvdd_logic vdd_logic 0 {vdd}

* ladder enable from the logic
vwake wake_src 0 pwl({wake})
xbuf_en en wake_src vdd_logic 0 sg13g2_buf_2  ; one inverter in vref_ladder

* Clocks stay where clkbuf parks them while dqs_rx is off (clk_r low, clk_f high).
* With both strobe pads parked at VDDQ the enabled receiver keeps its output low,
* so they stay there after the wake too. div2 is held in reset with div high.
vclk_src_r clk_src_r 0 0
vclk_src_f clk_src_f 0 {vdd}
xbuf_clk_r clk_r clk_src_r vdd_logic 0 sg13g2_buf_2
xbuf_clk_f clk_f clk_src_f vdd_logic 0 sg13g2_buf_2
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f
vdiv_src div_src 0 {vdd}
xbuf_div div div_src vdd_logic 0 sg13g2_buf_2

* pad at VDDQ as the parked DRAM holds it, with pad, wire and the secondary clamp
rpad vddq_bench pad_r 30                      ; both 60 ohm terminations
cpad pad_r 0 173f                             ; pad metal and dq_pad's diodes
rwire_din pad_r wire_din 2
cwire_din wire_din 0 20f
xclamp_din wire_din din vdd_rd 0 rx_clamp

xread din en {selects} clk_r clk_f div q3 q2 q1 q0 clkout vdd_rd vddq_rd 0 dq_read

* idle state of every latch
* The operating point is found with each latch that holds through idle set to a
* state, because it can otherwise land on a balance point and draw tens of uA
* (deser24's q3 slave at fast and slicer_f's StrongARM at slow, 26 and 29 uA).
* slicer_r holds its last decision. slicer_f keeps evaluating under the parked
* high clk_f with din at VDDQ and the ladder off, so it holds a 1. deser24's clk
* is low, so its falling-edge master and its rising-edge slaves hold.
.ic v(xread.d_r)=0 v(xread.d_rb)={vdd} v(xread.d_f)={vdd} v(xread.d_fb)=0
.ic v(xread.xslicer_f.out_d)=0 v(xread.xslicer_f.out_r)={vdd}
.ic v(xread.xdeser.fa_m)=0 v(xread.xdeser.pr_s)=0 v(xread.xdeser.pf_s)=0
.ic v(xread.xdeser.q0_s)=0 v(xread.xdeser.q1_s)=0 v(xread.xdeser.q2_s)=0 v(xread.xdeser.q3_s)=0

.options method=gear reltol={reltol} abstol=1e-12 vntol=1e-5 chgtol=1e-15
.control
save {vectors}
tran {step} {stop} 0 {max_step}
wrdata idle_taps.dat {vectors}
rusage totiter traniter tranpoints
echo taps_done = 1
.endc
.end
