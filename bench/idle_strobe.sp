* birefdq strobe receiver enabled on a running read strobe
{preamble}
.include {root}/cells/dqs_path.spice
.include {root}/cells/dqs_odt.spice
.include {root}/bench/channel.spice

* supplies, split as in the lane
vvdd_rd vdd_rd 0 {vdd}
vvdd_dqs vdd_dqs 0 {vdd}
vvddq_dqs vddq_dqs 0 {vddq}
vvdd_logic vdd_logic 0 {vdd}

* receiver enable from the logic
vwake wake_src 0 pwl({wake})
xbuf_rx rx_en wake_src vdd_logic 0 sg13g2_buf_2  ; about 6 um of gate in dqs_rx

{codes}
vrst rst_n 0 0

* bench DRAM drives the strobe through 40 ohm with 100 ps edges
vdqs_t dqs_t_src 0 pwl({strobe_t})
vdqs_c dqs_c_src 0 pwl({strobe_c})
rdqs_t dqs_t_src dram_dqs_t 40
rdqs_c dqs_c_src dram_dqs_c 40
xchan_t pad_dqs_t dram_dqs_t chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx
xchan_c pad_dqs_c dram_dqs_c chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx

* termination already on, so the pads carry their running levels when the receiver wakes
xodt_t vdd_dqs vdd_dqs pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_dqs_t vddq_dqs 0 dqs_odt
xodt_c vdd_dqs vdd_dqs pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_dqs_c vddq_dqs 0 dqs_odt
xdqs pad_dqs_t pad_dqs_c rx_en rx_en rst_n coarse1 coarse0 code4 code3 code2 code1 code0
+ clk_r clk_f div divb vdd_dqs vdd_rd 0 dqs_path

* est. wire, clock to slicers and deserialiser
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f

.options method=gear reltol={reltol} abstol=1e-12 vntol=1e-5 chgtol=1e-15
.control
save {vectors}
tran {step} {stop} 0 {max_step}
wrdata idle_strobe.dat {vectors}
rusage totiter traniter tranpoints
echo strobe_done = 1
.endc
.end
