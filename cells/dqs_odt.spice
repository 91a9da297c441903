* dqs_odt: strobe pad, four slice pull-ups for termination and the kit's ESD diodes
.subckt dqs_odt odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad vddq vss
xslice0 odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss pad vddq vss drv_slice
xslice1 odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss pad vddq vss drv_slice
xslice2 odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss pad vddq vss drv_slice
xslice3 odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss pad vddq vss drv_slice

* primary ESD, about 52 fF at the pad's mid level
xesd_up vddq pad vss diodevdd_2kv
xesd_down vddq pad vss diodevss_2kv
.ends
