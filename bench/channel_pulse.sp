* chan3 victim pulse between 50 ohm ports
.include {channel}

vsource source 0 pwl(0 0 {rise_start} 0 {rise_end} 1 {fall_start} 1 {fall_end} 0)
rsource source near2 50
rnear1 near1 0 50
rnear3 near3 0 50
x1 near1 near2 near3 far1 far2 far3 chan3
rfar1 far1 0 50
rfar2 far2 0 50
rfar3 far3 0 50

* KLU runs this linear deck about 40 % faster than the default solver
.option klu

.control
tran {step_time} {stop} 0 {step_time}
wrdata {output} v(source) v(far2)
.endc
.end
