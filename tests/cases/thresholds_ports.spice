.subckt jc_thresholds vdd vss v1 v2 vhold
XP1 v2 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=10 nf=1
.ends jc_thresholds
