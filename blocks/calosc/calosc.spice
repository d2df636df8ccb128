.subckt calosc vdd vss en sel_mim osc
* enable
XENI en enb vdd vss jc_inv

* bias sources
XBC en vdd vss nbc jc_bias
XBP en vdd vss nbp jc_bias

* charge pump
XPUMP en enb nbp hi lo pump vdd vss jc_pump

* capacitors
XCMIM cmim vss vss jc_mimarray_u9x9_r6c10_cc
XCMOS cmos vss jc_mosarray_n_w21l18p7_r3c3

* select, break before make
XSI sel_mim selb vdd vss jc_inv
XSA selb mosa ma vdd vss jc_nor2
XSB sel_mim ma mosa_ vdd vss jc_nor2
XSD1 ma mad1 vdd vss jc_inv
XSD2 mad1 mad vdd vss jc_inv
XSD3 mosa_ mosd1 vdd vss jc_inv
XSD4 mosd1 mosa vdd vss jc_inv
XSMB mad mab vdd vss jc_inv
XSOB mosa mosab vdd vss jc_inv
XTPM pump cmim mad mab vdd vss jc_tgate
XTPO pump cmos mosa mosab vdd vss jc_tgate
XTSM sense cmim mad mab vdd vss jc_tgate
XTSO sense cmos mosa mosab vdd vss jc_tgate
XTHM vhold cmim mosa mosab vdd vss jc_tgate
XTHO vhold cmos mad mab vdd vss jc_tgate

* thresholds
XTH vdd vss en v1 v2 vhold jc_thresholds

* comparator with switched reference
* the comparator and its reference switch form the latch: once hi rises the reference drops from v2
* to v1, so the decision holds. lo switches the reference one inverter before lob, and the charge
* that the switch's gates put on vref then pushes it away from sense at both thresholds, never back
XCMP sense vref hi en enb vdd vss nbc jc_comparator
XRH v2 vref lo lob vdd vss jc_tgate
XRL v1 vref lob lo vdd vss jc_tgate
XC1 hi lo vdd vss jc_inv
XC2 lo lob vdd vss jc_inv
XO1 lob osc vdd vss jc_inv
.ends calosc

.subckt jc_pump en enb nbias hi lo pump vdd vss

* charging mirror: the pump source's output diode is its input, and this leg sets both pump currents;
* both reference legs run at half a unit, each output unit twice their width
XCM0 pd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XPD pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1
XPC nd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1
XND nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1
XPEN pd en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1
XNEN nd enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
* up source and down sink, three units each
XU0 pu pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1
XU1 pu pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1
XU2 pu pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1
XD0 pl nd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
XD1 pl nd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
XD2 pl nd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
* steering
* the pump side follows the comparator output one inverter ahead of the dump side, which takes an
* inverter out of the loop delay
XSUP pump hi pu vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XSUD du lo pu vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XSDP pump hi pl vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XSDD dl lo pl vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
* dumped currents run through diodes that sit near the pump node's window, so pu and pl swing
* little when the steering turns and take little charge from the pump node
XDU du du vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.9 nf=1
XDL dl dl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=7 L=1 nf=1

.ends jc_pump

.subckt jc_thresholds vdd vss en v1 v2 vhold

* comparator ladder
* every pfet sits in its own well tied to its source, and the nfets are the enable switch:
* with en low they cut the ladder and every tap rises to vdd. XMPB2 runs near saturation and sets
* the current, so the pfets under v1 carry nearly all of the taps' mismatch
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

* hold ladder, the comparator ladder at three quarters of the width
* its fifth upper pfet keeps vhold within 2.4 mV of v1 over the corners. The lengths of both
* ladders come from blocks/calosc/study/threshold_trim.py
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

* decoupling on v1 and v2
XCV11 vss v1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=18 nf=1
XCV12 vss v1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=18 nf=1
XCV21 vss v2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=18 nf=1
XCV22 vss v2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=18 nf=1

.ends jc_thresholds

.subckt jc_comparator inp inn out en enb vdd vss nbias

* input pair with diode loads
XA a inn tail vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
XB b inp tail vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
XLA a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 nf=1
XLB b b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 nf=1

* tail, two I_REF units
XT0 tail nbias te vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XT1 tail nbias te vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XTE te en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1

* second stage, both load currents mirrored twofold onto y
XMA c a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XMB y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XNC c c vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1
XNY y c vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1

* off state
XAO a en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1
XBO b en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1
XYO y enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1

* output: the first inverter is held at its trip point by a long-channel gate to y, so y swings
* little and the chain restores the edge; four inversions keep the sense
XI1N z y vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.66 L=0.5 nf=1
XI1P z y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.32 L=0.5 nf=1
XFN y en z vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=6 nf=1
XFP y enb z vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=6 nf=1
XI2N z2 z vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1
XI2P z2 z vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.68 L=0.5 nf=1
XI3N z3 z2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.68 L=0.5 nf=1
XI3P z3 z2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.36 L=0.5 nf=1
XI4N out z3 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1
XI4P out z3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1

.ends jc_comparator

.subckt jc_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
.ends jc_inv

.subckt jc_nor2 a b y vdd vss
XNA y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XNB y b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XPA m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1
XPB y b m vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1
.ends jc_nor2

.subckt jc_tgate a b on onb vdd vss
XN a on b vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
XP a onb b vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1
.ends jc_tgate

.subckt jc_bias en vdd vss nbias

* enable inverter
XPI enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XNI enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1

* pmos mirror 1:1:5, self-cascoded units
* the wide drain-side half of each unit holds the long half's drain nearly fixed, so the ratio
* hardly moves with the supply
XP1A p1m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP1B pg pg p1m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP2A p2m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP2B na pg p2m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP3A p3m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP3B nbias pg p3m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP4A p4m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP4B nbias pg p4m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP5A p5m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP5B nbias pg p5m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP6A p6m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP6B nbias pg p6m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XP7A p7m pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1
XP7B nbias pg p7m vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1

* weak-inversion pair, 1 to 8
XN1 na na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2A c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2B c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2C c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2D c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2E c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2F c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2G c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XN2H c na x vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1
XNC pg nbias c vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1

* triode device in place of the resistor
* its gate sits on nbias, so the current follows mobility times the square of the thermal voltage
* and rises with temperature. It goes roughly as the cube of this width.
XNR x nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.65 L=8 nf=1

* output diode
XND nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1

* off state
XPE pg en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XNEA na enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XNEB nbias enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1

* start-up
* z is charged high while en is low, and also through XNU and XPU whenever the loop is off with en
* high. It pulls pg down until na, the slow node of the loop, reaches its running level. Running,
* XNZ holds z at 0 V and XPU is cut off, so no branch here carries more than leakage.
XPZ z en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1
XNU vdd pg q vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
XPU z na q vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1
XNZ z na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1
XNS pg z s vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1
XNSE s en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1

.ends jc_bias
