* drv_slice: one 240 ohm slice of the DQ driver, pull-up and pull-down with 5-bit trims
* A pull-up leg is on when its pu_code bit is 0 and a pull-down leg when its pd_code bit is 1.
.subckt drv_slice pu_en pd_en pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vddq vss

* pull-up gate drive
* The switch turns off fast and on slowly, so it conducts together with the pull-down only briefly.
xpu_drv_p gpu pu_en vddq vddq sg13_lv_pmos w=6u l=0.13u ; strong, turns the wide switch off fast
xpu_drv_n gpu pu_en vss vss sg13_lv_nmos w=0.3u l=0.18u ; weak, slow turn-on

* pull-up switch and legs
* Base and legs set the trim's centre and span, so the trained codes keep five codes spare at each end.
xpu_data cpu gpu vddq vddq sg13_lv_pmos w=84u l=0.13u ng=42 ; about 35 ohm, wide to narrow the corner spread
xru_base cpu pad vss rppd w=2u l=2.1u ; 305 ohm, always on, centres the trim
xpu_leg4 dpu4 pu_code4 cpu vddq sg13_lv_pmos w=7.68u l=0.13u ng=3 ; 16 units, about 70 % of the leg
xpu_leg3 dpu3 pu_code3 cpu vddq sg13_lv_pmos w=3.84u l=0.13u ng=2 ; binary weight
xpu_leg2 dpu2 pu_code2 cpu vddq sg13_lv_pmos w=1.92u l=0.13u ng=1 ; binary weight
xpu_leg1 dpu1 pu_code1 cpu vddq sg13_lv_pmos w=0.96u l=0.13u ng=1 ; binary weight
xpu_leg0 dpu0 pu_code0 cpu vddq sg13_lv_pmos w=0.48u l=0.13u ng=1 ; unit, small for pad capacitance
xru_leg4 dpu4 pad vss rppd w=1.2u l=0.538u ; 175 ohm, narrow for pad capacitance
xru_leg3 dpu3 pad vss rppd w=0.6u l=0.538u ; 345 ohm
xru_leg2 dpu2 pad vss rppd w=0.6u l=1.21u ; 630 ohm
xru_leg1 dpu1 pad vss rppd w=0.6u l=2.56u ; 1.2 kohm
xru_leg0 dpu0 pad vss rppd w=0.6u l=5.25u ; 2.4 kohm

* pull-down gate drive
* The pull-down switch sets both pad edges, so its gate is slowed by a resistor, which varies far
* less over the corners than a weak inverter would.
xpd_drv_p gpd_drv pd_en vddq vddq sg13_lv_pmos w=2u l=0.13u ; wide, speeds the slow-corner fall
xpd_drv_n gpd_drv pd_en vss vss sg13_lv_nmos w=0.5u l=0.13u ; small against the resistor
xrd_gate gpd_drv gpd vss rppd w=0.5u l=6.98u ; 3.7 kohm, RC sets the pad edges

* pull-down switch and legs
xpd_data cpd gpd vss vss sg13_lv_nmos w=28u l=0.13u ng=14 ; about 35 ohm, wide to narrow the corner spread
xrd_base cpd pad vss rppd w=2u l=1.99u ; 290 ohm, always on, centres the trim
xpd_leg4 dpd4 pd_code4 cpd vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ; 16 units, about 70 % of the leg
xpd_leg3 dpd3 pd_code3 cpd vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ; binary weight
xpd_leg2 dpd2 pd_code2 cpd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; binary weight
xpd_leg1 dpd1 pd_code1 cpd vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; binary weight
xpd_leg0 dpd0 pd_code0 cpd vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ; unit, small for pad capacitance
xrd_leg4 dpd4 pad vss rppd w=1u l=0.5u ; 165 ohm, narrow for pad capacitance
xrd_leg3 dpd3 pad vss rppd w=0.5u l=0.5u ; 330 ohm, both at the shortest length
xrd_leg2 dpd2 pad vss rppd w=0.5u l=1.07u ; 625 ohm
xrd_leg1 dpd1 pad vss rppd w=0.5u l=2.27u ; 1.25 kohm
xrd_leg0 dpd0 pad vss rppd w=0.5u l=4.67u ; 2.5 kohm
.ends drv_slice
