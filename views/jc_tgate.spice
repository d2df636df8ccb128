* jc_tgate, written by jelcal.spice from blocks/calosc/calosc.spice
.subckt jc_tgate a b on onb vdd vss
XN a on b vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
XP a onb b vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1
.ends jc_tgate
