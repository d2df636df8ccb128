* jc_mosarray_n_w21l18p7_r3c3, written by jelcal.spice from cells.toml
.subckt jc_mosarray_n_w21l18p7_r3c3 gate bot
XM0 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XM1 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XM2 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XM3 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XM4 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XM5 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XM6 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XM7 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XM8 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD0 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD1 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD2 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD3 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD4 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD5 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD6 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD7 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD8 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD9 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD10 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD11 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD12 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD13 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD14 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
XD15 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=21 L=18.7 nf=1
.ends jc_mosarray_n_w21l18p7_r3c3
