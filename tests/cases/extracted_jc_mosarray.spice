* jc_mosarray_n_w21l18p7_r3c3, extracted by Magic, cut to two units
.subckt jc_mosarray_n_w21l18p7_r3c3 gate bot
X0 bot bot bot bot sky130_fd_pr__nfet_g5v0d10v5 ad=6.09 pd=42.58 as=304.5 ps=2.129k w=21 l=18.7
X1 bot gate bot bot sky130_fd_pr__nfet_g5v0d10v5 ad=6.09 pd=42.58 as=0 ps=0 w=21 l=18.7
Cw0 bot gate 1.1941e-13
.ends jc_mosarray_n_w21l18p7_r3c3
