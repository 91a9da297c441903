* whole driver (predrv and six slices) at pad = VDDQ/2: pull-up, pull-down and termination
{preamble}
vsupply vddq 0 'vddq'
vcore vdd 0 'vdd'
vhalf half 0 'vddq/2'
vhigh hi 0 'vdd'
vlow lo 0 0

{instances}

.control
op
let vddq_v = v(vddq)
let half_v = v(half)
print vddq_v half_v
{prints}
.endc
.end
