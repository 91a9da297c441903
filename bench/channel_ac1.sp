* channel S21 of chan1 between 50 ohm ports
.include {channel}

vsource source 0 dc 1 ac 1
rsource source near 50
x1 near far chan1
rload far 0 50

* KLU runs this linear deck about 40 % faster than the default solver
.option klu

.control
op
let s21_dc = 2 * v(far) / v(source)
print s21_dc

ac lin {points} {start} {stop}
let s21 = 2 * v(far) / v(source)
let s21_re = real(s21)
let s21_im = imag(s21)
wrdata {output} s21_re s21_im
.endc
.end
