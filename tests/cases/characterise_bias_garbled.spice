* jc_bias whose device lines lost their model names
.subckt jc_bias en vdd vss nbias
X0 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X1 enb en
X2 pg pg
.ends
