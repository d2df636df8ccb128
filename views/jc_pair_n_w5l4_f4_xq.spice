* jc_pair_n_w5l4_f4_xq, written by jelcal.spice from cells.toml
.subckt jc_pair_n_w5l4_f4_xq da db ga gb s b
XA0 da ga s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XA1 da ga s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XB0 db gb s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XB1 db gb s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD0 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD1 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD2 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD3 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD4 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD5 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD6 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD7 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD8 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD9 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD10 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
XD11 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=4
.ends jc_pair_n_w5l4_f4_xq
