* jc_nor2, written by jelcal.spice from blocks/calosc/calosc.spice
.subckt jc_nor2 a b y vdd vss
XNA y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XNB y b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XPA m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1
XPB y b m vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1
.ends jc_nor2
