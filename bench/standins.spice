* behavioural stand-ins for closing the lane deck before the transistor cells
* Never part of a signed-off run: the lane bench refuses them under signoff.

.model sw_on sw vt=0.6 vh=0.1 ron=1 roff=1e6

* 4:1 mux on the four phases, window k while ph(k) high and ph(k+1) low
.subckt txser d0 d1 d2 d3 ph0 ph90 ph180 ph270 dout vdd vss
bsel sel vss v = (v(ph0)>0.6 && v(ph90)<0.6) ? v(d0) : (v(ph90)>0.6 && v(ph180)<0.6) ? v(d1) : (v(ph180)>0.6 && v(ph270)<0.6) ? v(d2) : v(d3)
rout sel dout 1k
cout dout vss 40f
.ends

* pu_en and pd_en active high; odt holds slices 0 to 3 pulled up
.subckt predrv din oe odt pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_en5 pu_en4 pu_en3 pu_en2 pu_en1 pu_en0 pd_en5 pd_en4 pd_en3 pd_en2 pd_en1 pd_en0 vdd vss
bup up vss v = (v(oe)>0.6 && v(din)>0.6) ? 1.2 : 0
bdn dn vss v = (v(oe)>0.6 && v(din)<0.6) ? 1.2 : 0
bodt uo vss v = (v(oe)>0.6 && v(din)>0.6) || (v(odt)>0.6) ? 1.2 : 0
rup up upf 1k
cup upf vss 50f
rdn dn dnf 1k
cdn dnf vss 50f
ruo uo uof 1k
cuo uof vss 50f
eu5 pu_en5 vss upf vss 1
eu4 pu_en4 vss upf vss 1
eu3 pu_en3 vss uof vss 1
eu2 pu_en2 vss uof vss 1
eu1 pu_en1 vss uof vss 1
eu0 pu_en0 vss uof vss 1
ed5 pd_en5 vss dnf vss 1
ed4 pd_en4 vss dnf vss 1
ed3 pd_en3 vss dnf vss 1
ed2 pd_en2 vss dnf vss 1
ed1 pd_en1 vss dnf vss 1
ed0 pd_en0 vss dnf vss 1
.ends

.subckt drv_slice pu_en pd_en pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vddq vss
sup vddq nu pu_en vss sw_on
rup nu pad 240
sdn nd vss pd_en vss sw_on
rdn pad nd 240
cpad pad vss 100f
.ends

.subckt zq_cmp zq pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 sel_pu strobe en cmp vdd vddq vss
rcmp cmp vss 1meg
.ends

.subckt vref_ladder en tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48
+ tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vddq vss
rbot tap0 vss 5.385k
r0 tap1 tap0 158.7
r1 tap2 tap1 158.7
r2 tap3 tap2 158.7
r3 tap4 tap3 158.7
r4 tap5 tap4 158.7
r5 tap6 tap5 158.7
r6 tap7 tap6 158.7
r7 tap8 tap7 158.7
r8 tap9 tap8 158.7
r9 tap10 tap9 158.7
r10 tap11 tap10 158.7
r11 tap12 tap11 158.7
r12 tap13 tap12 158.7
r13 tap14 tap13 158.7
r14 tap15 tap14 158.7
r15 tap16 tap15 158.7
r16 tap17 tap16 158.7
r17 tap18 tap17 158.7
r18 tap19 tap18 158.7
r19 tap20 tap19 158.7
r20 tap21 tap20 158.7
r21 tap22 tap21 158.7
r22 tap23 tap22 158.7
r23 tap24 tap23 158.7
r24 tap25 tap24 158.7
r25 tap26 tap25 158.7
r26 tap27 tap26 158.7
r27 tap28 tap27 158.7
r28 tap29 tap28 158.7
r29 tap30 tap29 158.7
r30 tap31 tap30 158.7
r31 tap32 tap31 158.7
r32 tap33 tap32 158.7
r33 tap34 tap33 158.7
r34 tap35 tap34 158.7
r35 tap36 tap35 158.7
r36 tap37 tap36 158.7
r37 tap38 tap37 158.7
r38 tap39 tap38 158.7
r39 tap40 tap39 158.7
r40 tap41 tap40 158.7
r41 tap42 tap41 158.7
r42 tap43 tap42 158.7
r43 tap44 tap43 158.7
r44 tap45 tap44 158.7
r45 tap46 tap45 158.7
r46 tap47 tap46 158.7
r47 tap48 tap47 158.7
r48 tap49 tap48 158.7
r49 tap50 tap49 158.7
r50 tap51 tap50 158.7
r51 tap52 tap51 158.7
r52 tap53 tap52 158.7
r53 tap54 tap53 158.7
r54 tap55 tap54 158.7
r55 tap56 tap55 158.7
r56 tap57 tap56 158.7
r57 tap58 tap57 158.7
r58 tap59 tap58 158.7
r59 tap60 tap59 158.7
r60 tap61 tap60 158.7
r61 tap62 tap61 158.7
r62 tap63 tap62 158.7
stop vddq tap63 en vss sw_on
.ends

* samples din against the selected tap on clk rising, holds for a period
.subckt slicer din tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48
+ tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sel5 sel4 sel3 sel2 sel1 sel0 clk q qb vdd vss
bref ref vss v = 0.35*1.2 + 0.65*1.2/63*((v(sel5)>0.6)*32 + (v(sel4)>0.6)*16 + (v(sel3)>0.6)*8 + (v(sel2)>0.6)*4 + (v(sel1)>0.6)*2 + (v(sel0)>0.6))
bdiff diff vss v = v(din) > v(ref) ? 1.2 : 0
aadc [diff clk] [ddiff dclk] adc
.model adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
asamp ddiff dclk null null qd qbd flop
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
abr [qd qbd] [q qb] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends

.subckt dqs_rx dqs_t dqs_c en out vdd vss
bout o vss v = v(dqs_t) > v(dqs_c) ? 1.2 : 0
rout o out 1k
cout out vss 50f
.ends

.subckt dqs_delay din coarse1 coarse0 code4 code3 code2 code1 code0 dout vdd vss
bset set vss v = 32*((v(coarse1)>0.6)*2 + (v(coarse0)>0.6)) + (v(code4)>0.6)*16 + (v(code3)>0.6)*8 + (v(code2)>0.6)*4 + (v(code1)>0.6)*2 + (v(code0)>0.6)
adl [din] [dl] adc
.model adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
abuf dl dd buf
.model buf d_buffer(rise_delay=150p fall_delay=150p)
abr [dd] [dout] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends

.subckt clkbuf din clk_r clk_f vdd vss
br o vss v = v(din) > 0.6 ? 1.2 : 0
bf f vss v = v(din) > 0.6 ? 0 : 1.2
rr o clk_r 1k
cr clk_r vss 40f
rf f clk_f 1k
cf clk_f vss 40f
.ends

.subckt div2 clk rst_n q qb vdd vss
adig [clk rst_n] [dclk drst] adc
.model adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
ainv drst drstb inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
aff dqb dclk null drstb dq dqb flop
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
abr [dq dqb] [q qb] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends

.subckt deser24 d_r d_f clk div q3 q2 q1 q0 clkout vdd vss
adig [d_r d_f clk div] [dr df dclk ddiv] adc
.model adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
ainv dclk dclkb inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
agate [ddiv dclkb] dout and
.model and d_and(rise_delay=1p fall_delay=1p)
affa dr dclk null null fa fab flop
affb df dclk null null fb fbb flop
affc fa dclk null null fc fcb flop
affd fb dclk null null fd fdb flop
aq0 fc dout null null o0 o0b flop
aq1 fd dout null null o1 o1b flop
aq2 fa dout null null o2 o2b flop
aq3 fb dout null null o3 o3b flop
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0)
abr [o3 o2 o1 o0 dout] [q3 q2 q1 q0 clkout] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends
