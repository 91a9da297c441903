* transmit path at 1.2 Gb/s: txser on four bench phases, predrv and six slices into 50 ohm to VDDQ with 200 fF
{preamble}
vsupply vddq 0 'vddq'
vcore vdd 0 'vdd'
vhigh hi 0 'vdd'
vlow lo 0 0

* phases and data through standard-cell buffers for real edges
{sources}

xser d0 d1 d2 d3 ph0 ph90 ph180 ph270 dout vdd 0 txser
{driver}

rline pad vddq 50
cpad pad 0 200f

.tran 5p {stop}
.control
run
wrdata {output} v(pad) v(dout) v(ph0)
.endc
.end
