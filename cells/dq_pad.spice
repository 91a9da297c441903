* dq_pad: predriver, six slices and the kit's ESD diodes on one pad
.subckt dq_pad din oe odt pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd vddq vss
xpredrv din oe odt pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1
+ pd_code0 pu_en5 pu_en4 pu_en3 pu_en2 pu_en1 pu_en0 pd_en5 pd_en4 pd_en3 pd_en2 pd_en1 pd_en0 vdd
+ vss predrv
xslice0 pu_en0 pd_en0 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vddq vss drv_slice
xslice1 pu_en1 pd_en1 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vddq vss drv_slice
xslice2 pu_en2 pd_en2 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vddq vss drv_slice
xslice3 pu_en3 pd_en3 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vddq vss drv_slice
xslice4 pu_en4 pd_en4 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vddq vss drv_slice
xslice5 pu_en5 pd_en5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vddq vss drv_slice

* primary ESD, about 52 fF at the pad's mid level
xesd_up vddq pad vss diodevdd_2kv
xesd_down vddq pad vss diodevss_2kv
.ends
