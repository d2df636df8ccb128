* calosc with the drain and gate of XPC in jc_pump swapped, its other cells taken from the copy before jc_pump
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

* charging mirror: the pump source's output diode is its input, and this leg sets both pump currents
XCM0 pd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XPD pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1
XPC pd nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1
XND nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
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
XSUD vss lo pu vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XSDP pump hi pl vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XSDD vdd lo pl vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1

.ends jc_pump

.include calosc_before_pump.spice
