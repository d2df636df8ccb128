* jc_pump, written by jelcal.spice from blocks/calosc/calosc.spice
.subckt jc_pump en enb nbias hi lo pump vdd vss
XCM0 pd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XPD pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1
XPC nd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1
XND nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1
XPEN pd en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1
XNEN nd enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
XU0 pu pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1
XU1 pu pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1
XU2 pu pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1
XD0 pl nd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
XD1 pl nd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
XD2 pl nd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
XSUP pump hi pu vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XSUD du lo pu vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XSDP pump hi pl vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XSDD dl lo pl vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XDU du du vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.9 nf=1
XDL dl dl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=7 L=1 nf=1
.ends jc_pump
