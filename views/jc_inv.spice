* jc_inv, written by jelcal.spice from blocks/calosc/calosc.spice
.subckt jc_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
.ends jc_inv
