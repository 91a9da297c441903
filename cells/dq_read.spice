* dq_read: ladder, both slicers and the deserialiser
.subckt dq_read din en sel_r5 sel_r4 sel_r3 sel_r2 sel_r1 sel_r0 sel_f5 sel_f4 sel_f3 sel_f2 sel_f1
+ sel_f0 clk_r clk_f div q3 q2 q1 q0 clkout vdd vddq vss
xladder en tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49
+ tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33
+ tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17
+ tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vddq
+ vss vref_ladder
xslicer_r din tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50
+ tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34
+ tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18
+ tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sel_r5 sel_r4 sel_r3 sel_r2 sel_r1 sel_r0 clk_r d_r d_rb vdd vss slicer
xslicer_f din tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50
+ tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34
+ tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18
+ tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sel_f5 sel_f4 sel_f3 sel_f2 sel_f1 sel_f0 clk_f d_f d_fb vdd vss slicer
xdeser d_r d_f clk_r div q3 q2 q1 q0 clkout vdd vss deser24
.ends
