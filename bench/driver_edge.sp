* whole driver edges into 50 ohm to VDDQ (stand-in for the terminated line) with 200 fF of pad and ESD
{preamble}
vsupply vddq 0 'vddq'
vcore vdd 0 'vdd'
vhigh hi 0 'vdd'
vlow lo 0 0

* data through a standard-cell buffer for a real edge
vdata data_source 0 pwl(0 0 {rise} 0 '{rise}+50p' 'vdd' {fall} 'vdd' '{fall}+50p' 0)
xdata din data_source vdd 0 sg13g2_buf_4

{driver}

rline pad vddq 50
cpad pad 0 200f

.tran 5p {stop}
.control
run
wrdata {output} v(pad)
.endc
.end
