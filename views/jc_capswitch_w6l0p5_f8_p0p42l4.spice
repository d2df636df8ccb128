* jc_capswitch_w6l0p5_f8_p0p42l4, written by jelcal.spice from cells.toml
.subckt jc_capswitch_w6l0p5_f8_p0p42l4 d s ctl vdd vss
XN d ctl s vss sky130_fd_pr__nfet_g5v0d10v5 W=48 L=0.5 nf=8
XP d ctl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1
.ends jc_capswitch_w6l0p5_f8_p0p42l4
