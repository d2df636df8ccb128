* jc_bias of blocks/calosc/calosc.spice rewritten in the form that a flat extraction gives: devices
* renamed and reordered, some drains and sources swapped, wiring capacitance added

.subckt jc_bias en vdd vss nbias
X0 vdd pg p1m vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X1 pg pg p1m vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X2 p2m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X3 p2m pg na vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X4 p3m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X5 nbias pg p3m vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X6 vdd pg p4m vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X7 nbias pg p4m vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X8 p5m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X9 p5m pg nbias vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X10 p6m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X11 nbias pg p6m vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X12 p7m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X13 nbias pg p7m vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X14 s z pg vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X15 vss en s vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X16 na na vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=2
X17 c na x vss sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=2
X18 x na c vss sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=2
X19 c na x vss sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=2
X20 x na c vss sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=2
X21 c na x vss sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=2
X22 x na c vss sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=2
X23 c na x vss sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=2
X24 x na c vss sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=2
X25 c nbias pg vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X26 vss nbias x vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.3485 pd=9.88 as=1.3485 ps=9.88 w=4.65 l=8
X27 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X28 enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X29 vss en enb vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X30 vdd en pg vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X31 na enb vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X32 vss enb nbias vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X33 z en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X34 q pg vdd vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X35 q na z vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X36 vss na z vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 pg vdd 21.4f
C1 na vss 35.2f
C2 nbias vss 12.8f
C3 x vss 8.1f
C4 z vss 0.9f
C5 c vss 6.3f
.ends
