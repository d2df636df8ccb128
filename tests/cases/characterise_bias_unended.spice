* jc_bias cut off before its .ends
.subckt jc_bias en vdd vss nbias
X0 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X1 enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
