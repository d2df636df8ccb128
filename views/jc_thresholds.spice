* jc_thresholds, written by jelcal.spice from blocks/calosc/calosc.spice
.subckt jc_thresholds vdd vss en v1 v2 vhold
XMP1 m1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=9.62 nf=1
XMP2 m2 vss m1 m1 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=9.62 nf=1
XMP3 m3 vss m2 m2 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=9.62 nf=1
XMP4 v2 vss m3 m3 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=9.62 nf=1
XMPW v1 vss v2 v2 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4.555 nf=1
XMPB1 mb1 vss v1 v1 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4.455 nf=1
XMPB2 mb2 vss mb1 mb1 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4.455 nf=1
XMN1 mb2 en mn1 vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=18.02 nf=1
XMN2 mn1 en mn2 vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=18.02 nf=1
XMN3 mn2 en mn3 vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=18.02 nf=1
XMN4 mn3 en mn4 vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=18.02 nf=1
XMN5 mn4 en mn5 vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=18.02 nf=1
XMN6 mn5 en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=18.02 nf=1
XHP1 h1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=3 L=8.17 nf=1
XHP2 h2 vss h1 h1 sky130_fd_pr__pfet_g5v0d10v5 W=3 L=8.17 nf=1
XHP3 h3 vss h2 h2 sky130_fd_pr__pfet_g5v0d10v5 W=3 L=8.17 nf=1
XHP4 h4 vss h3 h3 sky130_fd_pr__pfet_g5v0d10v5 W=3 L=8.17 nf=1
XHP5 hw vss h4 h4 sky130_fd_pr__pfet_g5v0d10v5 W=3 L=8.17 nf=1
XHPW vhold vss hw hw sky130_fd_pr__pfet_g5v0d10v5 W=3 L=4.09 nf=1
XHPB1 hb1 vss vhold vhold sky130_fd_pr__pfet_g5v0d10v5 W=3 L=4.65 nf=1
XHPB2 hb2 vss hb1 hb1 sky130_fd_pr__pfet_g5v0d10v5 W=3 L=4.65 nf=1
XHN1 hb2 en hn1 vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=18.705 nf=1
XHN2 hn1 en hn2 vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=18.705 nf=1
XHN3 hn2 en hn3 vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=18.705 nf=1
XHN4 hn3 en hn4 vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=18.705 nf=1
XHN5 hn4 en hn5 vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=18.705 nf=1
XHN6 hn5 en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=18.705 nf=1
XCV11 vss v1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=18 nf=1
XCV12 vss v1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=18 nf=1
XCV21 vss v2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=18 nf=1
XCV22 vss v2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=18 nf=1
.ends jc_thresholds
