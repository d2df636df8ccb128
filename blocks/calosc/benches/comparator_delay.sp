comparator delay on ramps through both thresholds, biased from jc_bias, out loaded as hi in calosc
{models}
.temp {temp}
.include {cells}

vsupply vdd 0 dc {vdd}
ven en 0 dc {vdd}
venb enb 0 dc 0
xbias en vdd 0 nbias jc_bias
xcmp inp inn out en enb vdd 0 nbias jc_comparator
vinp inp 0 pwl({inp})
vinn inn 0 pwl({inn})

* load of hi: XC1 and the gates of the steering switches XSUP and XSDP, their channels held at the
* middle of the window where the pump node sits
xc1 out lo vdd 0 jc_inv
xsup pump out pump vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
xsdp pump out pump 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
vpump pump 0 dc {middle}

* the bias source's running state, as in bias_dc
.nodeset v(xbias.pg)={vpg} v(xbias.na)=0.8 v(nbias)=1.2 v(xbias.x)=0.08 v(xbias.z)=0

.control
set num_threads=1
tran {step} {stop} 0 {step}
set wr_vecnames
set wr_singlescale
wrdata comparator.dat v(inp) v(inn) v(out)
.endc
.end
