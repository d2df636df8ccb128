* calosc, as signoff sim writes it, with the schematic's jc_inv
.subckt jc_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
.ends jc_inv
.subckt jc_mosarray_n_w21l18p7_r3c3 gate bot
X0 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 w=21 l=18.7
X1 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 w=21 l=18.7
Cw0 bot gate 1.1941e-13
.ends jc_mosarray_n_w21l18p7_r3c3
.subckt calosc vdd vss en sel_mim osc
XENI en enb vdd vss jc_inv
XCMOS osc vss jc_mosarray_n_w21l18p7_r3c3
.ends calosc
