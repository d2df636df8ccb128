bias source reference current and supply current, en high, one nfet W=4 L=4 consumer into 1.5 V
{models}
.temp {temp}
.include {cells}

vsupply vdd 0 dc {vdd}
ven en 0 dc {vdd}
xbias en vdd 0 nbias jc_bias
xload out nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
vout out 0 dc 1.5

* the state with no current also solves the dc equations, so the running state is pointed out;
* the start-up transient reaches the same state
.nodeset v(xbias.pg)={vpg} v(xbias.na)=0.8 v(nbias)=1.2 v(xbias.x)=0.08 v(xbias.z)=0

.control
set num_threads=1
op
let iref = -1e6*i(vout)
let isupply = -1e6*i(vsupply)
let istart = 1e9*abs(@m.xbias.xns.msky130_fd_pr__nfet_g5v0d10v5[id])
echo "iref_ua = $&iref"
echo "isupply_ua = $&isupply"
echo "istart_na = $&istart"
.endc
.end
