* jc_inv, extracted by Magic, with wiring and no device
.subckt jc_inv a y vdd vss
Cw0 a vdd 6.8071e-16
Cw1 a vss 1.1964e-15
.ends jc_inv
