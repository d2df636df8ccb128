* jc_bias, written by jelcal.spice from blocks/calosc/calosc.spice
.subckt jc_bias en vdd vss nbias
XPI enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XNI enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XP1A p1m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP1B pg pg p1m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP2A p2m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP2B na pg p2m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP3A p3m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP3B nbias pg p3m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP4A p4m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP4B nbias pg p4m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP5A p5m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP5B nbias pg p5m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP6A p6m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP6B nbias pg p6m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP7A p7m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP7B nbias pg p7m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XN1 na na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2A c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2B c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2C c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2D c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2E c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2F c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2G c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2H c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XNC pg nbias c vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1
XNR x nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.65 L=8 nf=1
XND nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XPE pg en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XNEA na enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XNEB nbias enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XPZ z en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1
XNU vdd pg q vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
XPU z na q vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1
XNZ z na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1
XNS pg z s vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1
XNSE s en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
.ends jc_bias
