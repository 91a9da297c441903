* zq_cmp decisions for every code of one training step, side by side
{preamble}
vsupply vddq 0 'vddq'
vcore vdd 0 'vdd'
* codes and step select at VDD, as the logic drives them
vhigh hi 0 'vdd'
vselect sel_pu 0 {select}
venable en 0 'vdd'

* strobe once every four word clocks through a standard-cell buffer
vstrobe strobe_source 0 pulse(0 'vdd' {delay} 50p 50p {width} {period})
xstrobe strobe strobe_source vdd 0 sg13g2_buf_4

{instances}

.option reltol=1e-4 abstol=1e-13 klu
.tran 50p {stop}
.control
run
{measures}
.endc
.end
