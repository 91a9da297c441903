* dqs_delay: receiver output to delay-line output, both edges, the table's settings in one transient
{preamble}
.include {root}/cells/dqs_path.spice
vddq vddq 0 {vddq}
{supply_sources}
ven en 0 {vdd}
vreset rst_n 0 pulse(0 {vdd} 1n 50p 50p 1 2)
vgate gate 0 pulse({vdd} {vdd} 0 50p 50p 1 2)

* The strobe runs through the whole table, as it does in use, and the
* control loop steps the code pins once the measured pulse of a setting has
* left the line. An edge still in the line then changes delay, so only a
* pulse that begins after the step is measured.
* The pads see the bench DRAM (40 ohm from 0 V or VDDQ) against the 60 ohm
* termination as its Thevenin equivalent, to keep dqs_odt's devices out of
* this long run. The path deck has the termination itself.
vdrive_t drive_t 0 pulse({low} {vddq} {first_edge} 100p 100p {width} {period})
vdrive_c drive_c 0 pulse({vddq} {low} {first_edge} 100p 100p {width} {period})
rdrive_t drive_t pad_t 24
rdrive_c drive_c pad_c 24
cpad_t pad_t 0 183f ; pad metal and dqs_odt's diodes, dqs_path holds the rest
cpad_c pad_c 0 183f

{code_sources}
xpath pad_t pad_c en gate rst_n coarse1 coarse0 code4 code3 code2 code1 code0 clk_r clk_f div divb vdd_strobe vdd_core 0 dqs_path

* est. wire, clock to slicers and deserialiser
cwire_clk_r clk_r 0 15f
cwire_clk_f clk_f 0 15f

.options {options}
.control
set numdgt=10
{control}
.endc
.end
