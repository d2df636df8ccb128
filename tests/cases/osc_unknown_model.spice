* calosc whose pump device names a model the kit does not have, so ngspice must fail
.include ../../views/jc_mimarray_u9x9_r6c10_cc.spice
.include ../../views/jc_mosarray_n_w10l10_r5c7.spice

.subckt calosc vdd vss en sel_mim osc
xmim cmim vss vss jc_mimarray_u9x9_r6c10_cc
xmos cmos vss jc_mosarray_n_w10l10_r5c7
xpump pump en vdd vdd sky130_fd_pr__pfet_g5v0d10v5_unknown W=2 L=0.5 nf=1
rmim pump cmim 1k
rmos pump cmos 1k
rsense cmim sense 1k
rv1 vdd v1 1meg
rv2 v1 v2 1meg
rvss v2 vss 1meg
rhi hi vss 1meg
rlo lo vss 1meg
rosc osc sel_mim 1meg
.ends calosc
