bias source start-up from en rising at 1 us, every node at 0 V
{models}
.temp {temp}
.include {cells}
* trapezoidal integration rings on the consumer's gate and shows a false drift of a few percent
* in the mirrored current
.options method=gear

vsupply vdd 0 dc {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
xbias en vdd 0 nbias jc_bias
xload out nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
vout out 0 dc 1.5

.control
set num_threads=1
tran 2n 12u 0 5n uic
let iref = -1e6*i(vout)
set wr_vecnames
set wr_singlescale
wrdata startup.dat iref
.endc
.end
