* leaf cells for the row builder's tests

.subckt leaf_good a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
.ends leaf_good

.subckt leaf_unknown_device a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
.ends leaf_unknown_device

.subckt leaf_hierarchy a y vdd vss
XI a y vdd vss leaf_good
.ends leaf_hierarchy

.subckt leaf_resistor a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
R1 a y 1k
.ends leaf_resistor

.subckt leaf_narrow a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.41 L=0.5 nf=1
.ends leaf_narrow

.subckt leaf_fingers a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2
.ends leaf_fingers

.subckt leaf_garbled a y vdd vss
XN y a vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
.ends leaf_garbled

.subckt leaf_garbled_value a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1u L=0.5 nf=1
.ends leaf_garbled_value

.subckt leaf_multiplier a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 m=2
.ends leaf_multiplier

.subckt leaf_off_grid a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4.553 nf=1
.ends leaf_off_grid

.subckt leaf_nfet_bulk a y vdd vss
XN y a vss vdd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
.ends leaf_nfet_bulk

.subckt leaf_unused_port a y z vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
.ends leaf_unused_port

.subckt leaf_no_ring a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
.ends leaf_no_ring

* two pfets that share no net, in both orders
.subckt leaf_apart_ab a b c d e f vss
XA a b c c sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XB d e f f sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
.ends leaf_apart_ab

.subckt leaf_apart_ba a b c d e f vss
XB d e f f sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XA a b c c sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
.ends leaf_apart_ba

* a length on the 5 nm grid only, which Magic's generator draws 5 nm long
.subckt leaf_odd_length g d s vss
XN d g s vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4.555 nf=1
.ends leaf_odd_length

* three inverters in a chain, the last one wide, for the column builder
.subckt leaf_chain a y vdd vss
XN1 m a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1
XP1 m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1
XN2 n m vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1
XP2 n m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1
XN3 y n vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1
XP3 y n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1
.ends leaf_chain
