* jc_inv, extracted by Magic
.subckt jc_inv a y vdd vss
X0 y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 y a vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 a vdd 6.8071e-16
Cw1 a vss 1.1964e-15
Cw2 a y 7.6613e-16
.ends jc_inv
