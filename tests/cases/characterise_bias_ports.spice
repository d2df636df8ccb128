* jc_bias with two ports in another order than the schematic's
.subckt jc_bias en vss vdd nbias
X0 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends
