* rppd reference ladder, 35 to 100 % of VDDQ
.subckt vref_ladder en
+ tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vddq vss

* enable
xm_en_n en_b en vss vss sg13_lv_nmos w=2u l=0.13u          ; drives the wide switch gate
xm_en_p en_b en vddq vddq sg13_lv_pmos w=4u l=0.13u        ; drives the wide switch gate
xm_top tap63 en_b vddq vddq sg13_lv_pmos w=120u l=0.13u ng=12 ; under 0.3 step drop at tap63

* string, one unit a step
xr_step63 tap63 tap62 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step62 tap62 tap61 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step61 tap61 tap60 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step60 tap60 tap59 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step59 tap59 tap58 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step58 tap58 tap57 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step57 tap57 tap56 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step56 tap56 tap55 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step55 tap55 tap54 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step54 tap54 tap53 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step53 tap53 tap52 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step52 tap52 tap51 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step51 tap51 tap50 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step50 tap50 tap49 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step49 tap49 tap48 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step48 tap48 tap47 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step47 tap47 tap46 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step46 tap46 tap45 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step45 tap45 tap44 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step44 tap44 tap43 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step43 tap43 tap42 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step42 tap42 tap41 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step41 tap41 tap40 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step40 tap40 tap39 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step39 tap39 tap38 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step38 tap38 tap37 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step37 tap37 tap36 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step36 tap36 tap35 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step35 tap35 tap34 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step34 tap34 tap33 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step33 tap33 tap32 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step32 tap32 tap31 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step31 tap31 tap30 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step30 tap30 tap29 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step29 tap29 tap28 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step28 tap28 tap27 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step27 tap27 tap26 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step26 tap26 tap25 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step25 tap25 tap24 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step24 tap24 tap23 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step23 tap23 tap22 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step22 tap22 tap21 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step21 tap21 tap20 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step20 tap20 tap19 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step19 tap19 tap18 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step18 tap18 tap17 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step17 tap17 tap16 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step16 tap16 tap15 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step15 tap15 tap14 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step14 tap14 tap13 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step13 tap13 tap12 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step12 tap12 tap11 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step11 tap11 tap10 vss rppd w=3.2u l=0.5u               ; minimum rppd length, 62 ohm a step
xr_step10 tap10 tap9 vss rppd w=3.2u l=0.5u                ; minimum rppd length, 62 ohm a step
xr_step9 tap9 tap8 vss rppd w=3.2u l=0.5u                  ; minimum rppd length, 62 ohm a step
xr_step8 tap8 tap7 vss rppd w=3.2u l=0.5u                  ; minimum rppd length, 62 ohm a step
xr_step7 tap7 tap6 vss rppd w=3.2u l=0.5u                  ; minimum rppd length, 62 ohm a step
xr_step6 tap6 tap5 vss rppd w=3.2u l=0.5u                  ; minimum rppd length, 62 ohm a step
xr_step5 tap5 tap4 vss rppd w=3.2u l=0.5u                  ; minimum rppd length, 62 ohm a step
xr_step4 tap4 tap3 vss rppd w=3.2u l=0.5u                  ; minimum rppd length, 62 ohm a step
xr_step3 tap3 tap2 vss rppd w=3.2u l=0.5u                  ; minimum rppd length, 62 ohm a step
xr_step2 tap2 tap1 vss rppd w=3.2u l=0.5u                  ; minimum rppd length, 62 ohm a step
xr_step1 tap1 tap0 vss rppd w=3.2u l=0.5u                  ; minimum rppd length, 62 ohm a step

* bottom leg, 34 units for 35 %
xr_bottom0 tap0 bottom1 vss rppd w=3.2u l=0.5u             ; same unit as the steps
xr_bottom1 bottom1 bottom2 vss rppd w=3.2u l=0.5u          ; same unit as the steps
xr_bottom2 bottom2 bottom3 vss rppd w=3.2u l=0.5u          ; same unit as the steps
xr_bottom3 bottom3 bottom4 vss rppd w=3.2u l=0.5u          ; same unit as the steps
xr_bottom4 bottom4 bottom5 vss rppd w=3.2u l=0.5u          ; same unit as the steps
xr_bottom5 bottom5 bottom6 vss rppd w=3.2u l=0.5u          ; same unit as the steps
xr_bottom6 bottom6 bottom7 vss rppd w=3.2u l=0.5u          ; same unit as the steps
xr_bottom7 bottom7 bottom8 vss rppd w=3.2u l=0.5u          ; same unit as the steps
xr_bottom8 bottom8 bottom9 vss rppd w=3.2u l=0.5u          ; same unit as the steps
xr_bottom9 bottom9 bottom10 vss rppd w=3.2u l=0.5u         ; same unit as the steps
xr_bottom10 bottom10 bottom11 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom11 bottom11 bottom12 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom12 bottom12 bottom13 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom13 bottom13 bottom14 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom14 bottom14 bottom15 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom15 bottom15 bottom16 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom16 bottom16 bottom17 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom17 bottom17 bottom18 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom18 bottom18 bottom19 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom19 bottom19 bottom20 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom20 bottom20 bottom21 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom21 bottom21 bottom22 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom22 bottom22 bottom23 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom23 bottom23 bottom24 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom24 bottom24 bottom25 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom25 bottom25 bottom26 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom26 bottom26 bottom27 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom27 bottom27 bottom28 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom28 bottom28 bottom29 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom29 bottom29 bottom30 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom30 bottom30 bottom31 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom31 bottom31 bottom32 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom32 bottom32 bottom33 vss rppd w=3.2u l=0.5u       ; same unit as the steps
xr_bottom33 bottom33 vss vss rppd w=3.2u l=0.5u            ; same unit as the steps

.ends vref_ladder
