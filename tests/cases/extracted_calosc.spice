* top level and leaf cell for the extracted study's tests

.subckt calosc vdd vss en sel_mim osc
* enable
XENI en enb vdd vss jc_inv
XCMOS osc vss jc_mosarray_n_w21l18p7_r3c3
.ends calosc

.subckt jc_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
.ends jc_inv
