* behavioural stand-in for calosc, for the oscillator bench tests
* the capacitors are the real MIM array and MOS reference, everything else is ideal
.include ../../views/jc_mimarray_u9x9_r6c10_cc.spice
.include ../../views/jc_mosarray_n_w10l10_r5c7.spice

.subckt calosc vdd vss en sel_mim osc
xmim cmim vss vss jc_mimarray_u9x9_r6c10_cc
xmos cmos vss jc_mosarray_n_w10l10_r5c7

* logic levels as 0 to 1
benable enable vss v=0.5*(1+tanh((v(en,vss)-v(vdd,vss)/2)/0.05))
bselect select vss v=0.5*(1+tanh((v(sel_mim,vss)-v(vdd,vss)/2)/0.05))
bup up vss v=0.5*(1+tanh((v(state,vss)-0.5)/0.05))

* bias settles with a 1 us time constant after en rises
bbias target vss v=v(enable,vss)
rbias target bias 1meg
cbias bias vss 1p

* thresholds and hold tap
bv1 v1 vss v=0.595*v(vdd,vss)
bv2 v2 vss v=0.6556*v(vdd,vss)
bhold hold vss v=0.595*v(vdd,vss)

* 40 uA pump and 60 uA of bias from vdd
bcharge vdd pump i=40u*v(bias,vss)*v(up,vss)
bdischarge pump vss i=40u*v(bias,vss)*(1-v(up,vss))
bstatic vdd vss i=60u*v(bias,vss)
rleak pump vss 1g

* select, Kelvin sense and hold switches
bpumpmim pump cmim i=1m*v(pump,cmim)*v(select,vss)
bpumpmos pump cmos i=1m*v(pump,cmos)*(1-v(select,vss))
bsensemim cmim sense i=1m*v(cmim,sense)*v(select,vss)
bsensemos cmos sense i=1m*v(cmos,sense)*(1-v(select,vss))
bholdmim cmim hold i=1m*v(cmim,hold)*(1-v(select,vss))
bholdmos cmos hold i=1m*v(cmos,hold)*v(select,vss)
csense sense vss 10f

* comparators
bhi hi vss v=v(vdd,vss)*0.5*(1+tanh((v(sense,vss)-v(v2,vss))/2m))
blo lo vss v=v(vdd,vss)*0.5*(1+tanh((v(v1,vss)-v(sense,vss))/2m))

* reset-dominant latch with about 1 ns of delay
bnext next vss v=(1-v(reset,vss))*(v(set,vss)+(1-v(set,vss))*v(up,vss))
bset set vss v=0.5*(1+tanh((v(lo,vss)-v(vdd,vss)/2)/0.1))
breset reset vss v=1-(1-0.5*(1+tanh((v(hi,vss)-v(vdd,vss)/2)/0.1)))*v(enable,vss)
rstate next state 1k
cstate state vss 1p

bosc osc vss v=v(vdd,vss)*v(up,vss)
.ends calosc
