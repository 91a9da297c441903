* slicer_noise: the slicer's tail and input pair at the start of a decision, for a .noise run
{preamble}
vvdd vdd_core 0 {vdd}
vvss vss 0 0

* clock high, both gates at the eye centre, drains still at the reset level
vclk clk 0 {vdd}
vdin din 0 dc {common_mode} ac 1
vref ref 0 {common_mode}
vsense_d vdd_core drain_d 0
vsense_r vdd_core drain_r 0
{pair}

* drain currents as voltages, 1 V per A, through noiseless controlled sources
hsense_d sense_d 0 vsense_d 1
hsense_r sense_r 0 vsense_r 1

.control
{control}
.endc
.end
