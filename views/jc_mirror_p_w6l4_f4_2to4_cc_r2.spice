* jc_mirror_p_w6l4_f4_2to4_cc_r2, written by jelcal.spice from cells.toml
.subckt jc_mirror_p_w6l4_f4_2to4_cc_r2 in out s b
XR0 in in s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XR1 in in s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XO0 out in s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XO1 out in s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XO2 out in s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XO3 out in s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD0 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD1 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD2 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD3 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD4 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD5 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD6 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD7 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD8 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD9 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD10 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD11 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD12 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
XD13 s s s b sky130_fd_pr__pfet_g5v0d10v5 W=24 L=4 nf=4
.ends jc_mirror_p_w6l4_f4_2to4_cc_r2
