* drv_slice pull-up and pull-down at pad = VDDQ/2, every code side by side
{preamble}
vsupply vddq 0 'vddq'
vhalf half 0 'vddq/2'
* codes and enables at VDD, as the logic and predrv drive them
vhigh hi 0 'vdd'

{instances}

.control
op
let vddq_v = v(vddq)
let half_v = v(half)
print vddq_v half_v
{prints}
.endc
.end
