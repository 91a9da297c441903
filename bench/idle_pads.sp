* birefdq pads and strobe path waking from idle: ODT and strobe receiver come on at one instant
{preamble}
.include {root}/cells/dq_pad.spice
.include {root}/cells/dqs_path.spice
.include {root}/cells/dqs_odt.spice
.include {root}/bench/channel.spice

* supplies, split as in the lane
vvdd_rd vdd_rd 0 {vdd}
vvddq_rd vddq_rd 0 {vddq}
vvdd_dqs vdd_dqs 0 {vdd}
vvddq_dqs vddq_dqs 0 {vddq}
vvddq_bench vddq_bench 0 {vddq}
vvdd_logic vdd_logic 0 {vdd}

* wake from the logic, one buffer a control
vwake wake_src 0 pwl({wake})
xbuf_odt odt wake_src vdd_logic 0 sg13g2_buf_2          ; one predrv input
xbuf_odt_dqs odt_dqs wake_src vdd_logic 0 sg13g2_buf_4  ; gate drivers of eight slices
xbuf_rx rx_en wake_src vdd_logic 0 sg13g2_buf_2         ; about 6 um of gate in dqs_rx

* held codes, div2 kept in reset until the wait is over
{codes}
vrst rst_n 0 0

* bench DRAM parked: drivers off, its 60 ohm termination on, so every line idles at VDDQ
rpark_r dram_r vddq_bench 60
rpark_r1 dram_r1 vddq_bench 60
rpark_r3 dram_r3 vddq_bench 60
rpark_t dram_dqs_t vddq_bench 60
rpark_c dram_dqs_c vddq_bench 60

* DQ and its neighbours, whose controller ends are bench terminations as in the lane
* Each IP pad draws its leakage from the line through an ammeter.
xchan_r near_r1 line_r near_r3 dram_r1 dram_r dram_r3 chan3 lumped=144f ; as in the read lane, with the slicers' 30 fF
rterm_r1 near_r1 vddq_bench 60
rterm_r3 near_r3 vddq_bench 60
vpin_r line_r pad_r 0
xpad_r 0 0 odt pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_r vdd_rd vddq_rd 0 dq_pad

* est. wire, pad to slicers, then the secondary clamp
* The slicers sit in the taps deck, so their input gates are lumped into the channel's
* near end. The whole read copy settled within 2 ps of this deck at slow.
rwire_din pad_r wire_din 2
cwire_din wire_din 0 20f
xclamp_din wire_din din vdd_rd 0 rx_clamp

* read strobe, pull-downs held off by odt_enb
xchan_t line_dqs_t dram_dqs_t chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx
xchan_c line_dqs_c dram_dqs_c chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx
vpin_dqs_t line_dqs_t pad_dqs_t 0
vpin_dqs_c line_dqs_c pad_dqs_c 0
xodt_t odt_dqs vdd_dqs pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_dqs_t vddq_dqs 0 dqs_odt
xodt_c odt_dqs vdd_dqs pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_dqs_c vddq_dqs 0 dqs_odt
xdqs pad_dqs_t pad_dqs_c rx_en rx_en rst_n coarse1 coarse0 code4 code3 code2 code1 code0
+ clk_r clk_f div divb vdd_dqs vdd_rd 0 dqs_path

* est. wire, clock to slicers and deserialiser
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f

.options method=gear reltol={reltol} abstol=1e-12 vntol=1e-5 chgtol=1e-15
.control
save {vectors}
tran {step} {stop} 0 {max_step}
wrdata idle_pads.dat {vectors}
rusage totiter traniter tranpoints
echo pads_done = 1
.endc
.end
