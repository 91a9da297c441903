* dqs_odt: strobe pad termination, four slice pull-ups
.subckt dqs_odt odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pad vddq vss
xslice0 odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss pad vddq vss drv_slice
xslice1 odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss pad vddq vss drv_slice
xslice2 odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss pad vddq vss drv_slice
xslice3 odt_en odt_enb pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss pad vddq vss drv_slice
.ends
