* dq_read: ladder, both slicers and the deserialiser
* The supplies are not named vdd or vddq: ngspice-45 puts braces round an instance node past the
* hundredth when a parameter of that name exists, which leaves the slicers' supply pins floating.
.subckt dq_read din en tap_on_r63 tap_on_r62 tap_on_r61 tap_on_r60 tap_on_r59 tap_on_r58 tap_on_r57
+ tap_on_r56 tap_on_r55 tap_on_r54 tap_on_r53 tap_on_r52 tap_on_r51 tap_on_r50 tap_on_r49 tap_on_r48
+ tap_on_r47 tap_on_r46 tap_on_r45 tap_on_r44 tap_on_r43 tap_on_r42 tap_on_r41 tap_on_r40 tap_on_r39
+ tap_on_r38 tap_on_r37 tap_on_r36 tap_on_r35 tap_on_r34 tap_on_r33 tap_on_r32 tap_on_r31 tap_on_r30
+ tap_on_r29 tap_on_r28 tap_on_r27 tap_on_r26 tap_on_r25 tap_on_r24 tap_on_r23 tap_on_r22 tap_on_r21
+ tap_on_r20 tap_on_r19 tap_on_r18 tap_on_r17 tap_on_r16 tap_on_r15 tap_on_r14 tap_on_r13 tap_on_r12
+ tap_on_r11 tap_on_r10 tap_on_r9 tap_on_r8 tap_on_r7 tap_on_r6 tap_on_r5 tap_on_r4 tap_on_r3
+ tap_on_r2 tap_on_r1 tap_on_r0 tap_off_r63 tap_off_r62 tap_off_r61 tap_off_r60 tap_off_r59
+ tap_off_r58 tap_off_r57 tap_off_r56 tap_off_r55 tap_off_r54 tap_off_r53 tap_off_r52 tap_off_r51
+ tap_off_r50 tap_off_r49 tap_off_r48 tap_off_r47 tap_off_r46 tap_off_r45 tap_off_r44 tap_off_r43
+ tap_off_r42 tap_off_r41 tap_off_r40 tap_off_r39 tap_off_r38 tap_off_r37 tap_off_r36 tap_off_r35
+ tap_off_r34 tap_off_r33 tap_off_r32 tap_off_r31 tap_off_r30 tap_off_r29 tap_off_r28 tap_off_r27
+ tap_off_r26 tap_off_r25 tap_off_r24 tap_off_r23 tap_off_r22 tap_off_r21 tap_off_r20 tap_off_r19
+ tap_off_r18 tap_off_r17 tap_off_r16 tap_off_r15 tap_off_r14 tap_off_r13 tap_off_r12 tap_off_r11
+ tap_off_r10 tap_off_r9 tap_off_r8 tap_off_r7 tap_off_r6 tap_off_r5 tap_off_r4 tap_off_r3
+ tap_off_r2 tap_off_r1 tap_off_r0 bank_on_r7 bank_on_r6 bank_on_r5 bank_on_r4 bank_on_r3 bank_on_r2
+ bank_on_r1 bank_on_r0 bank_off_r7 bank_off_r6 bank_off_r5 bank_off_r4 bank_off_r3 bank_off_r2
+ bank_off_r1 bank_off_r0 tap_on_f63 tap_on_f62 tap_on_f61 tap_on_f60 tap_on_f59 tap_on_f58
+ tap_on_f57 tap_on_f56 tap_on_f55 tap_on_f54 tap_on_f53 tap_on_f52 tap_on_f51 tap_on_f50 tap_on_f49
+ tap_on_f48 tap_on_f47 tap_on_f46 tap_on_f45 tap_on_f44 tap_on_f43 tap_on_f42 tap_on_f41 tap_on_f40
+ tap_on_f39 tap_on_f38 tap_on_f37 tap_on_f36 tap_on_f35 tap_on_f34 tap_on_f33 tap_on_f32 tap_on_f31
+ tap_on_f30 tap_on_f29 tap_on_f28 tap_on_f27 tap_on_f26 tap_on_f25 tap_on_f24 tap_on_f23 tap_on_f22
+ tap_on_f21 tap_on_f20 tap_on_f19 tap_on_f18 tap_on_f17 tap_on_f16 tap_on_f15 tap_on_f14 tap_on_f13
+ tap_on_f12 tap_on_f11 tap_on_f10 tap_on_f9 tap_on_f8 tap_on_f7 tap_on_f6 tap_on_f5 tap_on_f4
+ tap_on_f3 tap_on_f2 tap_on_f1 tap_on_f0 tap_off_f63 tap_off_f62 tap_off_f61 tap_off_f60
+ tap_off_f59 tap_off_f58 tap_off_f57 tap_off_f56 tap_off_f55 tap_off_f54 tap_off_f53 tap_off_f52
+ tap_off_f51 tap_off_f50 tap_off_f49 tap_off_f48 tap_off_f47 tap_off_f46 tap_off_f45 tap_off_f44
+ tap_off_f43 tap_off_f42 tap_off_f41 tap_off_f40 tap_off_f39 tap_off_f38 tap_off_f37 tap_off_f36
+ tap_off_f35 tap_off_f34 tap_off_f33 tap_off_f32 tap_off_f31 tap_off_f30 tap_off_f29 tap_off_f28
+ tap_off_f27 tap_off_f26 tap_off_f25 tap_off_f24 tap_off_f23 tap_off_f22 tap_off_f21 tap_off_f20
+ tap_off_f19 tap_off_f18 tap_off_f17 tap_off_f16 tap_off_f15 tap_off_f14 tap_off_f13 tap_off_f12
+ tap_off_f11 tap_off_f10 tap_off_f9 tap_off_f8 tap_off_f7 tap_off_f6 tap_off_f5 tap_off_f4
+ tap_off_f3 tap_off_f2 tap_off_f1 tap_off_f0 bank_on_f7 bank_on_f6 bank_on_f5 bank_on_f4 bank_on_f3
+ bank_on_f2 bank_on_f1 bank_on_f0 bank_off_f7 bank_off_f6 bank_off_f5 bank_off_f4 bank_off_f3
+ bank_off_f2 bank_off_f1 bank_off_f0 clk_r clk_f div q3 q2 q1 q0 clkout vdd_read vddq_read vss
xladder en tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49
+ tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33
+ tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17
+ tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vddq_read
+ vss vref_ladder
xslicer_r din tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50
+ tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34
+ tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18
+ tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ tap_on_r63 tap_on_r62 tap_on_r61 tap_on_r60 tap_on_r59 tap_on_r58 tap_on_r57 tap_on_r56 tap_on_r55
+ tap_on_r54 tap_on_r53 tap_on_r52 tap_on_r51 tap_on_r50 tap_on_r49 tap_on_r48 tap_on_r47 tap_on_r46
+ tap_on_r45 tap_on_r44 tap_on_r43 tap_on_r42 tap_on_r41 tap_on_r40 tap_on_r39 tap_on_r38 tap_on_r37
+ tap_on_r36 tap_on_r35 tap_on_r34 tap_on_r33 tap_on_r32 tap_on_r31 tap_on_r30 tap_on_r29 tap_on_r28
+ tap_on_r27 tap_on_r26 tap_on_r25 tap_on_r24 tap_on_r23 tap_on_r22 tap_on_r21 tap_on_r20 tap_on_r19
+ tap_on_r18 tap_on_r17 tap_on_r16 tap_on_r15 tap_on_r14 tap_on_r13 tap_on_r12 tap_on_r11 tap_on_r10
+ tap_on_r9 tap_on_r8 tap_on_r7 tap_on_r6 tap_on_r5 tap_on_r4 tap_on_r3 tap_on_r2 tap_on_r1
+ tap_on_r0 tap_off_r63 tap_off_r62 tap_off_r61 tap_off_r60 tap_off_r59 tap_off_r58 tap_off_r57
+ tap_off_r56 tap_off_r55 tap_off_r54 tap_off_r53 tap_off_r52 tap_off_r51 tap_off_r50 tap_off_r49
+ tap_off_r48 tap_off_r47 tap_off_r46 tap_off_r45 tap_off_r44 tap_off_r43 tap_off_r42 tap_off_r41
+ tap_off_r40 tap_off_r39 tap_off_r38 tap_off_r37 tap_off_r36 tap_off_r35 tap_off_r34 tap_off_r33
+ tap_off_r32 tap_off_r31 tap_off_r30 tap_off_r29 tap_off_r28 tap_off_r27 tap_off_r26 tap_off_r25
+ tap_off_r24 tap_off_r23 tap_off_r22 tap_off_r21 tap_off_r20 tap_off_r19 tap_off_r18 tap_off_r17
+ tap_off_r16 tap_off_r15 tap_off_r14 tap_off_r13 tap_off_r12 tap_off_r11 tap_off_r10 tap_off_r9
+ tap_off_r8 tap_off_r7 tap_off_r6 tap_off_r5 tap_off_r4 tap_off_r3 tap_off_r2 tap_off_r1 tap_off_r0
+ bank_on_r7 bank_on_r6 bank_on_r5 bank_on_r4 bank_on_r3 bank_on_r2 bank_on_r1 bank_on_r0
+ bank_off_r7 bank_off_r6 bank_off_r5 bank_off_r4 bank_off_r3 bank_off_r2 bank_off_r1 bank_off_r0
+ clk_r d_r d_rb vdd_read vddq_read vss slicer
xslicer_f din tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50
+ tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34
+ tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18
+ tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ tap_on_f63 tap_on_f62 tap_on_f61 tap_on_f60 tap_on_f59 tap_on_f58 tap_on_f57 tap_on_f56 tap_on_f55
+ tap_on_f54 tap_on_f53 tap_on_f52 tap_on_f51 tap_on_f50 tap_on_f49 tap_on_f48 tap_on_f47 tap_on_f46
+ tap_on_f45 tap_on_f44 tap_on_f43 tap_on_f42 tap_on_f41 tap_on_f40 tap_on_f39 tap_on_f38 tap_on_f37
+ tap_on_f36 tap_on_f35 tap_on_f34 tap_on_f33 tap_on_f32 tap_on_f31 tap_on_f30 tap_on_f29 tap_on_f28
+ tap_on_f27 tap_on_f26 tap_on_f25 tap_on_f24 tap_on_f23 tap_on_f22 tap_on_f21 tap_on_f20 tap_on_f19
+ tap_on_f18 tap_on_f17 tap_on_f16 tap_on_f15 tap_on_f14 tap_on_f13 tap_on_f12 tap_on_f11 tap_on_f10
+ tap_on_f9 tap_on_f8 tap_on_f7 tap_on_f6 tap_on_f5 tap_on_f4 tap_on_f3 tap_on_f2 tap_on_f1
+ tap_on_f0 tap_off_f63 tap_off_f62 tap_off_f61 tap_off_f60 tap_off_f59 tap_off_f58 tap_off_f57
+ tap_off_f56 tap_off_f55 tap_off_f54 tap_off_f53 tap_off_f52 tap_off_f51 tap_off_f50 tap_off_f49
+ tap_off_f48 tap_off_f47 tap_off_f46 tap_off_f45 tap_off_f44 tap_off_f43 tap_off_f42 tap_off_f41
+ tap_off_f40 tap_off_f39 tap_off_f38 tap_off_f37 tap_off_f36 tap_off_f35 tap_off_f34 tap_off_f33
+ tap_off_f32 tap_off_f31 tap_off_f30 tap_off_f29 tap_off_f28 tap_off_f27 tap_off_f26 tap_off_f25
+ tap_off_f24 tap_off_f23 tap_off_f22 tap_off_f21 tap_off_f20 tap_off_f19 tap_off_f18 tap_off_f17
+ tap_off_f16 tap_off_f15 tap_off_f14 tap_off_f13 tap_off_f12 tap_off_f11 tap_off_f10 tap_off_f9
+ tap_off_f8 tap_off_f7 tap_off_f6 tap_off_f5 tap_off_f4 tap_off_f3 tap_off_f2 tap_off_f1 tap_off_f0
+ bank_on_f7 bank_on_f6 bank_on_f5 bank_on_f4 bank_on_f3 bank_on_f2 bank_on_f1 bank_on_f0
+ bank_off_f7 bank_off_f6 bank_off_f5 bank_off_f4 bank_off_f3 bank_off_f2 bank_off_f1 bank_off_f0
+ clk_f d_f d_fb vdd_read vddq_read vss slicer
xdeser d_r d_f clk_r div q3 q2 q1 q0 clkout vdd_read vss deser24
.ends
