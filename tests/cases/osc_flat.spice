* a flat calosc as extraction gives it, with one array left in a subcircuit
.subckt half_array top vss
X0 top vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
X1 vss vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends half_array

.subckt calosc vdd vss en sel_mim osc
X0 cmim vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
X1 vss vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
X2 vss cmos vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
X4 pump cmos vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
X5 cmim vss half_array
X6 xtop vss half_array
C0 cmim vss 2.1f
.ends calosc
