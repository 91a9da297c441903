* StrongARM data slicer with its own tap switch
.subckt slicer din
+ tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ tap_on63 tap_on62 tap_on61 tap_on60 tap_on59 tap_on58 tap_on57 tap_on56 tap_on55 tap_on54 tap_on53 tap_on52 tap_on51 tap_on50 tap_on49 tap_on48 tap_on47 tap_on46 tap_on45 tap_on44 tap_on43 tap_on42 tap_on41 tap_on40 tap_on39 tap_on38 tap_on37 tap_on36 tap_on35 tap_on34 tap_on33 tap_on32 tap_on31 tap_on30 tap_on29 tap_on28 tap_on27 tap_on26 tap_on25 tap_on24 tap_on23 tap_on22 tap_on21 tap_on20 tap_on19 tap_on18 tap_on17 tap_on16 tap_on15 tap_on14 tap_on13 tap_on12 tap_on11 tap_on10 tap_on9 tap_on8 tap_on7 tap_on6 tap_on5 tap_on4 tap_on3 tap_on2 tap_on1 tap_on0
+ tap_off63 tap_off62 tap_off61 tap_off60 tap_off59 tap_off58 tap_off57 tap_off56 tap_off55 tap_off54 tap_off53 tap_off52 tap_off51 tap_off50 tap_off49 tap_off48 tap_off47 tap_off46 tap_off45 tap_off44 tap_off43 tap_off42 tap_off41 tap_off40 tap_off39 tap_off38 tap_off37 tap_off36 tap_off35 tap_off34 tap_off33 tap_off32 tap_off31 tap_off30 tap_off29 tap_off28 tap_off27 tap_off26 tap_off25 tap_off24 tap_off23 tap_off22 tap_off21 tap_off20 tap_off19 tap_off18 tap_off17 tap_off16 tap_off15 tap_off14 tap_off13 tap_off12 tap_off11 tap_off10 tap_off9 tap_off8 tap_off7 tap_off6 tap_off5 tap_off4 tap_off3 tap_off2 tap_off1 tap_off0
+ bank_on7 bank_on6 bank_on5 bank_on4 bank_on3 bank_on2 bank_on1 bank_on0 bank_off7 bank_off6 bank_off5 bank_off4 bank_off3 bank_off2 bank_off1 bank_off0
+ clk q qb vdd vddq vss
* An instance must not tie vdd or a select to a net named vdd or vddq: ngspice-45 turns a node
* past the hundredth into an expression when a parameter of that name exists, and leaves it open.

* tap switches, tap k onto bank node k/8
* The selects arrive one-hot from the logic, so a bank node hangs on one ladder tap at most.
xm_tap0_n tap0 tap_on0 bank0 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap0_p tap0 tap_off0 bank0 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap1_n tap1 tap_on1 bank0 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap1_p tap1 tap_off1 bank0 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap2_n tap2 tap_on2 bank0 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap2_p tap2 tap_off2 bank0 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap3_n tap3 tap_on3 bank0 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap3_p tap3 tap_off3 bank0 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap4_n tap4 tap_on4 bank0 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap4_p tap4 tap_off4 bank0 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap5_n tap5 tap_on5 bank0 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap5_p tap5 tap_off5 bank0 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap6_n tap6 tap_on6 bank0 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap6_p tap6 tap_off6 bank0 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap7_n tap7 tap_on7 bank0 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap7_p tap7 tap_off7 bank0 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap8_n tap8 tap_on8 bank1 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap8_p tap8 tap_off8 bank1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap9_n tap9 tap_on9 bank1 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap9_p tap9 tap_off9 bank1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap10_n tap10 tap_on10 bank1 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap10_p tap10 tap_off10 bank1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap11_n tap11 tap_on11 bank1 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap11_p tap11 tap_off11 bank1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap12_n tap12 tap_on12 bank1 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap12_p tap12 tap_off12 bank1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap13_n tap13 tap_on13 bank1 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap13_p tap13 tap_off13 bank1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap14_n tap14 tap_on14 bank1 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap14_p tap14 tap_off14 bank1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap15_n tap15 tap_on15 bank1 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap15_p tap15 tap_off15 bank1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap16_n tap16 tap_on16 bank2 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap16_p tap16 tap_off16 bank2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap17_n tap17 tap_on17 bank2 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap17_p tap17 tap_off17 bank2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap18_n tap18 tap_on18 bank2 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap18_p tap18 tap_off18 bank2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap19_n tap19 tap_on19 bank2 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap19_p tap19 tap_off19 bank2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap20_n tap20 tap_on20 bank2 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap20_p tap20 tap_off20 bank2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap21_n tap21 tap_on21 bank2 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap21_p tap21 tap_off21 bank2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap22_n tap22 tap_on22 bank2 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap22_p tap22 tap_off22 bank2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap23_n tap23 tap_on23 bank2 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap23_p tap23 tap_off23 bank2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap24_n tap24 tap_on24 bank3 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap24_p tap24 tap_off24 bank3 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap25_n tap25 tap_on25 bank3 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap25_p tap25 tap_off25 bank3 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap26_n tap26 tap_on26 bank3 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap26_p tap26 tap_off26 bank3 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap27_n tap27 tap_on27 bank3 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap27_p tap27 tap_off27 bank3 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap28_n tap28 tap_on28 bank3 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap28_p tap28 tap_off28 bank3 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap29_n tap29 tap_on29 bank3 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap29_p tap29 tap_off29 bank3 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap30_n tap30 tap_on30 bank3 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap30_p tap30 tap_off30 bank3 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap31_n tap31 tap_on31 bank3 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap31_p tap31 tap_off31 bank3 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap32_n tap32 tap_on32 bank4 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap32_p tap32 tap_off32 bank4 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap33_n tap33 tap_on33 bank4 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap33_p tap33 tap_off33 bank4 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap34_n tap34 tap_on34 bank4 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap34_p tap34 tap_off34 bank4 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap35_n tap35 tap_on35 bank4 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap35_p tap35 tap_off35 bank4 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap36_n tap36 tap_on36 bank4 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap36_p tap36 tap_off36 bank4 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap37_n tap37 tap_on37 bank4 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap37_p tap37 tap_off37 bank4 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap38_n tap38 tap_on38 bank4 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap38_p tap38 tap_off38 bank4 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap39_n tap39 tap_on39 bank4 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap39_p tap39 tap_off39 bank4 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap40_n tap40 tap_on40 bank5 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap40_p tap40 tap_off40 bank5 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap41_n tap41 tap_on41 bank5 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap41_p tap41 tap_off41 bank5 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap42_n tap42 tap_on42 bank5 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap42_p tap42 tap_off42 bank5 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap43_n tap43 tap_on43 bank5 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap43_p tap43 tap_off43 bank5 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap44_n tap44 tap_on44 bank5 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap44_p tap44 tap_off44 bank5 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap45_n tap45 tap_on45 bank5 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap45_p tap45 tap_off45 bank5 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap46_n tap46 tap_on46 bank5 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap46_p tap46 tap_off46 bank5 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap47_n tap47 tap_on47 bank5 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap47_p tap47 tap_off47 bank5 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap48_n tap48 tap_on48 bank6 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap48_p tap48 tap_off48 bank6 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap49_n tap49 tap_on49 bank6 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap49_p tap49 tap_off49 bank6 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap50_n tap50 tap_on50 bank6 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap50_p tap50 tap_off50 bank6 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap51_n tap51 tap_on51 bank6 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap51_p tap51 tap_off51 bank6 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap52_n tap52 tap_on52 bank6 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap52_p tap52 tap_off52 bank6 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap53_n tap53 tap_on53 bank6 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap53_p tap53 tap_off53 bank6 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap54_n tap54 tap_on54 bank6 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap54_p tap54 tap_off54 bank6 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap55_n tap55 tap_on55 bank6 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap55_p tap55 tap_off55 bank6 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap56_n tap56 tap_on56 bank7 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap56_p tap56 tap_off56 bank7 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap57_n tap57 tap_on57 bank7 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap57_p tap57 tap_off57 bank7 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap58_n tap58 tap_on58 bank7 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap58_p tap58 tap_off58 bank7 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap59_n tap59 tap_on59 bank7 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap59_p tap59 tap_off59 bank7 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap60_n tap60 tap_on60 bank7 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap60_p tap60 tap_off60 bank7 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap61_n tap61 tap_on61 bank7 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap61_p tap61 tap_off61 bank7 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap62_n tap62 tap_on62 bank7 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap62_p tap62 tap_off62 bank7 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder
xm_tap63_n tap63 tap_on63 bank7 vss sg13_lv_nmos w=4u l=0.3u ; 0.3u carries three times the current of 0.13u at mid-ladder at slow and -40 C
xm_tap63_p tap63 tap_off63 bank7 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; high taps, light on the ladder

* bank switches, eight on the reference to keep its junction load down
xm_bank0_n bank0 bank_on0 ref vss sg13_lv_nmos w=8u l=0.3u ; twice the tap switch, same length, not on the ladder
xm_bank0_p bank0 bank_off0 ref vdd sg13_lv_pmos w=20u l=0.13u ng=3 ; twice the tap switch, fingers under 8u
xm_bank1_n bank1 bank_on1 ref vss sg13_lv_nmos w=8u l=0.3u ; twice the tap switch, same length, not on the ladder
xm_bank1_p bank1 bank_off1 ref vdd sg13_lv_pmos w=20u l=0.13u ng=3 ; twice the tap switch, fingers under 8u
xm_bank2_n bank2 bank_on2 ref vss sg13_lv_nmos w=8u l=0.3u ; twice the tap switch, same length, not on the ladder
xm_bank2_p bank2 bank_off2 ref vdd sg13_lv_pmos w=20u l=0.13u ng=3 ; twice the tap switch, fingers under 8u
xm_bank3_n bank3 bank_on3 ref vss sg13_lv_nmos w=8u l=0.3u ; twice the tap switch, same length, not on the ladder
xm_bank3_p bank3 bank_off3 ref vdd sg13_lv_pmos w=20u l=0.13u ng=3 ; twice the tap switch, fingers under 8u
xm_bank4_n bank4 bank_on4 ref vss sg13_lv_nmos w=8u l=0.3u ; twice the tap switch, same length, not on the ladder
xm_bank4_p bank4 bank_off4 ref vdd sg13_lv_pmos w=20u l=0.13u ng=3 ; twice the tap switch, fingers under 8u
xm_bank5_n bank5 bank_on5 ref vss sg13_lv_nmos w=8u l=0.3u ; twice the tap switch, same length, not on the ladder
xm_bank5_p bank5 bank_off5 ref vdd sg13_lv_pmos w=20u l=0.13u ng=3 ; twice the tap switch, fingers under 8u
xm_bank6_n bank6 bank_on6 ref vss sg13_lv_nmos w=8u l=0.3u ; twice the tap switch, same length, not on the ladder
xm_bank6_p bank6 bank_off6 ref vdd sg13_lv_pmos w=20u l=0.13u ng=3 ; twice the tap switch, fingers under 8u
xm_bank7_n bank7 bank_on7 ref vss sg13_lv_nmos w=8u l=0.3u ; twice the tap switch, same length, not on the ladder
xm_bank7_p bank7 bank_off7 ref vdd sg13_lv_pmos w=20u l=0.13u ng=3 ; twice the tap switch, fingers under 8u

* reference decoupling, 70 % to vddq
* The reference then takes 0.7 of any VDDQ ripple faster than the tap can follow, as
* the eye centre does. The total stays at what the tap time constant allows.
xc_ref_high ref vddq cap_cmim w=15u l=10.5u                ; 158 um2, 70 % of the total
xc_ref_low ref vss cap_cmim w=15u l=4.5u                   ; 68 um2, 30 % of the total
* No cancelling cap from clk: it kicked the reference during the very decision it
* served, adding about 17 mV of offset and 1.3 mV of bow at typical. The mid nodes'
* reset leaves a steady 2 to 6 mV on the reference instead, which training removes.

* tail current from a mirror, switched off with the ladder
* The input pair then runs at about the same overdrive from 0.55 V to VDDQ, so the
* latch pair's share of the offset stays nearly linear in common mode. The mirror
* draws from vdd only while tap63 is up, which adds nothing to the ladder current or to idle.
xr_bias vdd bias vss rppd w=0.5u l=35u                     ; about 35 uA into the mirror at typical
xm_bias bias bias bias_low vss sg13_lv_nmos w=2u l=0.3u    ; mirror input, same length as the tail
xm_bias_on bias_low tap63 vss vss sg13_lv_nmos w=2u l=0.13u ; a few mV drop, gate on the ladder's top tap
xc_bias bias vss cap_cmim w=10u l=10u                      ; holds the bias through the tail's clock edges
* The clock switch sits above the mirror, so the mirror's source stays on vss. Below
* it, the source swung by 0.35 V at each clock edge and pulled the bias 0.1 V down
* through the gate capacitance for the whole decision at slow.
xm_clock tail clk tail_low vss sg13_lv_nmos w=8u l=0.13u   ; switch above the mirror, little drop
xm_tail tail_low bias vss vss sg13_lv_nmos w=32u l=0.3u ng=4 ; 16 times the mirror input, short for headroom at 0.55 V

* StrongARM
* The input pair is 0.4u long because the kit's NMOS threshold falls with length up
* to about 0.4u. At 0.5 V of gate drive on slow devices at -40 C a 0.3u device already
* carries eight times the current of a 0.13u one of the same width.
xm_in_d mid_d din tail vss sg13_lv_nmos w=12u l=0.4u ng=2  ; 1 mV resolved in 0.62 ns at 0.49 V at slow and -40 C, 1.8 mV threshold sigma
xm_in_r mid_r ref tail vss sg13_lv_nmos w=12u l=0.4u ng=2  ; same as din side
xm_cross_nd out_d out_r mid_d vss sg13_lv_nmos w=3u l=0.3u ; 4.1 mV threshold sigma, half the minimum pair's
xm_cross_nr out_r out_d mid_r vss sg13_lv_nmos w=3u l=0.3u ; same as din side
xm_cross_pd out_d out_r vdd vdd sg13_lv_pmos w=3u l=0.2u   ; 2.8 mV threshold sigma, still fast at slow
xm_cross_pr out_r out_d vdd vdd sg13_lv_pmos w=3u l=0.2u   ; same as din side
xm_reset_od out_d clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; resets in half a period at slow
xm_reset_or out_r clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; resets in half a period at slow
xm_reset_md mid_d clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; within 11 mV of vdd at the next edge at slow, both sides alike
xm_reset_mr mid_r clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; within 11 mV of vdd at the next edge at slow, both sides alike

* output inverters, same load on both sides whatever the latch holds
xm_set_n set out_d vss vss sg13_lv_nmos w=0.5u l=0.13u     ; light load on out_d
xm_set_p set out_d vdd vdd sg13_lv_pmos w=1u l=0.13u       ; light load on out_d
xm_reset_n reset out_r vss vss sg13_lv_nmos w=0.5u l=0.13u ; light load on out_r
xm_reset_p reset out_r vdd vdd sg13_lv_pmos w=1u l=0.13u   ; light load on out_r

* NOR latch, holds the decision for a period
xm_q_na q reset vss vss sg13_lv_nmos w=1u l=0.13u          ; drives deser24 flop
xm_q_nb q qb vss vss sg13_lv_nmos w=1u l=0.13u             ; drives deser24 flop
xm_q_pa q_s reset vdd vdd sg13_lv_pmos w=2u l=0.13u        ; series pair, twice the width
xm_q_pb q qb q_s vdd sg13_lv_pmos w=2u l=0.13u             ; series pair, twice the width
xm_qb_na qb set vss vss sg13_lv_nmos w=1u l=0.13u          ; drives deser24 flop
xm_qb_nb qb q vss vss sg13_lv_nmos w=1u l=0.13u            ; drives deser24 flop
xm_qb_pa qb_s set vdd vdd sg13_lv_pmos w=2u l=0.13u        ; series pair, twice the width
xm_qb_pb qb q qb_s vdd sg13_lv_pmos w=2u l=0.13u           ; series pair, twice the width

.ends slicer
