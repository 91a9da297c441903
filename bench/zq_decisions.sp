* zq_cmp decisions at every code of one training step, one strobe per code
{preamble}
vsupply vddq 0 'vddq'
vcore vdd 0 'vdd'
* codes and step select at VDD, as the logic drives them
vhigh hi 0 'vdd'
vselect sel_pu 0 {select}
venable en 0 'vdd'
{codes}

* strobe once every four word clocks through a standard-cell buffer
vstrobe strobe_source 0 pulse(0 'vdd' {delay} 50p 50p {width} {period})
xstrobe strobe strobe_source vdd 0 sg13g2_buf_4

xcmp zq {pd} {pu} sel_pu strobe en cmp vdd vddq 0 zq_cmp
rzq zq vddq {resistor}
czq zq 0 {pin}

.option {options}
.tran {step} {stop} 0 {max_step}
.control
run
let difference = v(xcmp.in_p) - v(xcmp.in_n)
{measures}
rusage totiter traniter tranpoints
.endc
.end
