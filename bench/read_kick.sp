* read-end kick: both slicers behind the clamp, clocked through the strobe path, with the line holding the pad at a one and at a zero
{preamble}
.include {root}/cells/dq_pad.spice
.include {root}/cells/dqs_path.spice
.include {root}/cells/dqs_odt.spice
.include {root}/bench/channel.spice

vcore vdd_core 0 {vdd}
vio vddq_io 0 {vddq}
ven en 0 {vdd}
vreset rst_n 0 pulse(0 {vdd} 1n 50p 50p 1 2)
{code_sources}
{setting_sources}

* bench DRAM drives the strobe pair as in the path deck, from near the running strobe's mean level
vdrive_t drive_t lead_t pulse(0 {vddq} {first_edge} 100p 100p {width} {period})
vdrive_c drive_c lead_c pulse({vddq} 0 {first_edge} 100p 100p {width} {period})
vlead_t lead_t 0 pulse({lead} 0 {first_edge} 100p 100p 1 2)
vlead_c lead_c 0 pulse(-{lead} 0 {first_edge} 100p 100p 1 2)

* Each end has a strobe path of its own, so that every clock net carries exactly the lane's load.
.subckt kick_end hold din clk_r clk_f drive_t drive_c vdd_core vddq_io en rst_n
+ pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ coarse1 coarse0 code4 code3 code2 code1 code0

* DRAM holds the victim and both neighbours at one level, the neighbours terminated as in the lane
rdram hold dram 40
rdram1 hold dram1 40
rdram3 hold dram3 40
xchan near1 pad near3 dram1 dram dram3 chan3 lumped=114f ; pad metal, 200 fF less dq_pad's diodes, rx_clamp and the slicers
rterm1 near1 vddq_io 60
rterm3 near3 vddq_io 60
xpad 0 0 vdd_core pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd_core vddq_io 0 dq_pad

* est. wire, pad to slicers, then the secondary clamp
rwire_din pad wire_din 2
cwire_din wire_din 0 20f
xclamp_din wire_din din vdd_core 0 rx_clamp

* ladder, slicers and deserialiser
xladder en {taps} vddq_io 0 vref_ladder
xslicer_r din {taps} {selects} clk_r q_r qb_r vdd_core vddq_io 0 slicer
xslicer_f din {taps} {selects} clk_f q_f qb_f vdd_core vddq_io 0 slicer
xdeser q_r q_f clk_r div q3 q2 q1 q0 clkout vdd_core 0 deser24

* strobe pair and its path, termination on
rdrive_t drive_t dram_t 40
rdrive_c drive_c dram_c 40
xchan_t pad_t dram_t chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx
xchan_c pad_c dram_c chan1 lumped=131f ; pad metal, 200 fF less dqs_odt's diodes, rx_clamp and dqs_rx
xodt_t vdd_core vdd_core pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_t vddq_io 0 dqs_odt
xodt_c vdd_core vdd_core pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad_c vddq_io 0 dqs_odt
xpath pad_t pad_c en en rst_n coarse1 coarse0 code4 code3 code2 code1 code0 clk_r clk_f div divb
+ vdd_core vdd_core 0 dqs_path

* est. wire, clock to slicers and deserialiser
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f
.ends

vone hold_one 0 {emf_one}
xone hold_one din_one clk_r_one clk_f_one drive_t drive_c vdd_core vddq_io en rst_n
+ pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ coarse1 coarse0 code4 code3 code2 code1 code0 kick_end
vzero hold_zero 0 {emf_zero}
xzero hold_zero din_zero clk_r_zero clk_f_zero drive_t drive_c vdd_core vddq_io en rst_n
+ pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ coarse1 coarse0 code4 code3 code2 code1 code0 kick_end

.options klu
.control
* run until clk_f has risen {count} times, then one UI more
let rises = 0
stop when v(clk_f_one) < {half}
tran {step} {bound} 0 {max_step}
while rises lt {count}
  delete all
  stop when v(clk_f_one) > {half}
  resume
  let rises = rises + 1
  if rises lt {count}
    delete all
    stop when v(clk_f_one) < {half}
    resume
  end
end
let stop_at = time[length(time) - 1] + {ui}
delete all
stop when time > stop_at
resume
wrdata kick.txt v(din_one) v(din_zero) v(clk_r_one) v(clk_f_one) v(clk_r_zero) v(clk_f_zero)
echo read_kick_done = 1
.endc
.end
