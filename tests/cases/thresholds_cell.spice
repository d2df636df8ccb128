.subckt other a b
R1 a b 1k
.ends other

.subckt jc_thresholds vdd vss en v1 v2 vhold
XP1 v2 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=10 nf=1
XP2 v1 vss v2 v2 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4.6 nf=1
XP3 vhold vss v1 v1 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=10 nf=1
XN1 vhold en n1 vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=18.36 nf=1
XN2 n1 en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=18.36 nf=1
.ends jc_thresholds
