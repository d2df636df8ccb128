* jc_comparator, written by jelcal.spice from blocks/calosc/calosc.spice
.subckt jc_comparator inp inn out en enb vdd vss nbias
XA a inn tail vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
XB b inp tail vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
XLA a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 nf=1
XLB b b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 nf=1
XT0 tail nbias te vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XT1 tail nbias te vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XTE te en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1
XMA c a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XMB y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XNC c c vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1
XNY y c vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1
XAO a en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1
XBO b en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1
XYO y enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
XI1N z y vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.66 L=0.5 nf=1
XI1P z y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.32 L=0.5 nf=1
XFN y en z vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=6 nf=1
XFP y enb z vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=6 nf=1
XI2N z2 z vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1
XI2P z2 z vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1
XI3N z3 z2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5 nf=1
XI3P z3 z2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.36 L=0.5 nf=1
XI4N out z3 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1
XI4P out z3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1
.ends jc_comparator
