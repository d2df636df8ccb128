* jc_mosarray_n_w10l9p925_r5c7, written by jelcal.spice from cells.toml
.subckt jc_mosarray_n_w10l9p925_r5c7 gate bot
XM0 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM1 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM2 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM3 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM4 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM5 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM6 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM7 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM8 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM9 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM10 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM11 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM12 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM13 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM14 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM15 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM16 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM17 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM18 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM19 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM20 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM21 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM22 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM23 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM24 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM25 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM26 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM27 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM28 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM29 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM30 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM31 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM32 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM33 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XM34 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD0 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD1 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD2 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD3 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD4 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD5 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD6 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD7 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD8 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD9 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD10 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD11 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD12 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD13 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD14 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD15 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD16 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD17 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD18 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD19 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD20 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD21 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD22 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD23 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD24 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD25 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD26 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
XD27 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 W=10 L=9.925 nf=1
.ends jc_mosarray_n_w10l9p925_r5c7
