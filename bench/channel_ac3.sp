* channel S21, NEXT and FEXT of the chan3 victim between 50 ohm ports
.include {channel}

vsource source 0 dc 1 ac 1

* victim driven
rv2s source v_near2 50
rv1n v_near1 0 50
rv3n v_near3 0 50
xv v_near1 v_near2 v_near3 v_far1 v_far2 v_far3 chan3
rv1f v_far1 0 50
rv2f v_far2 0 50
rv3f v_far3 0 50

* neighbour 1 driven
ra1s source a_near1 50
ra2n a_near2 0 50
ra3n a_near3 0 50
xa a_near1 a_near2 a_near3 a_far1 a_far2 a_far3 chan3
ra1f a_far1 0 50
ra2f a_far2 0 50
ra3f a_far3 0 50

* neighbour 3 driven
rb3s source b_near3 50
rb1n b_near1 0 50
rb2n b_near2 0 50
xb b_near1 b_near2 b_near3 b_far1 b_far2 b_far3 chan3
rb1f b_far1 0 50
rb2f b_far2 0 50
rb3f b_far3 0 50

* KLU runs this linear deck about 40 % faster than the default solver
.option klu

.control
op
let s21_dc = 2 * v(v_far2) / v(source)
let next1_dc = 2 * v(a_near2) / v(source)
let fext1_dc = 2 * v(a_far2) / v(source)
let next3_dc = 2 * v(b_near2) / v(source)
let fext3_dc = 2 * v(b_far2) / v(source)
print s21_dc next1_dc fext1_dc next3_dc fext3_dc

ac lin {points} {start} {stop}
let s21 = 2 * v(v_far2) / v(source)
let next1 = 2 * v(a_near2) / v(source)
let fext1 = 2 * v(a_far2) / v(source)
let next3 = 2 * v(b_near2) / v(source)
let fext3 = 2 * v(b_far2) / v(source)
let s21_re = real(s21)
let s21_im = imag(s21)
let next1_re = real(next1)
let next1_im = imag(next1)
let fext1_re = real(fext1)
let fext1_im = imag(fext1)
let next3_re = real(next3)
let next3_im = imag(next3)
let fext3_re = real(fext3)
let fext3_im = imag(fext3)
wrdata {output} s21_re s21_im next1_re next1_im fext1_re fext1_im next3_re next3_im fext3_re fext3_im
.endc
.end
