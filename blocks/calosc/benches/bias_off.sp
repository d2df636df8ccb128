bias source with en low
{models}
.temp {temp}
.include {cells}

vsupply vdd 0 dc {vdd}
ven en 0 dc 0
xbias en vdd 0 nbias jc_bias
xload out nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
vout out 0 dc 1.5

.control
set num_threads=1
op
let isupply = -1e9*i(vsupply)
let iload = -1e9*i(vout)
echo "isupply_na = $&isupply"
echo "iload_na = $&iload"
.endc
.end
