* dq_tx: serialiser into the pad
.subckt dq_tx d0 d1 d2 d3 ph0 ph90 ph180 ph270 oe odt pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd vddq vss
xtxser d0 d1 d2 d3 ph0 ph90 ph180 ph270 serial vdd vss txser
xpad serial oe odt pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd vddq vss dq_pad
.ends
