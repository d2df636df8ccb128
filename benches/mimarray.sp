mimarray group capacitance at 1 MHz
* each top plate is driven from half the supply, every bottom-plate group is held at ground
xsmall top1 a1 b1 0 jc_mimarray_u5x5_r4c4_cc_a4b12
xlarge top2 a2 b2 0 jc_mimarray_u4x4_r4c8_cc_a8b24
xosc top3 bot3 0 jc_mimarray_u9x9_r6c10_cc

vtop1 top1 0 dc {vdd/2} ac 1
va1 a1 0 dc 0
vb1 b1 0 dc 0
vtop2 top2 0 dc {vdd/2} ac 1
va2 a2 0 dc 0
vb2 b2 0 dc 0
vtop3 top3 0 dc {vdd/2} ac 1
vbot3 bot3 0 dc 0

.control
set num_threads=1
ac lin 1 1meg 1meg

* group capacitance from the current into each bottom plate
let omega = 2*pi*real(frequency)
let jc_mimarray_u5x5_r4c4_cc_a4b12_a = imag(i(va1))/omega
let jc_mimarray_u5x5_r4c4_cc_a4b12_b = imag(i(vb1))/omega
let jc_mimarray_u4x4_r4c8_cc_a8b24_a = imag(i(va2))/omega
let jc_mimarray_u4x4_r4c8_cc_a8b24_b = imag(i(vb2))/omega
let jc_mimarray_u9x9_r6c10_cc_bot = imag(i(vbot3))/omega

set wr_vecnames
set wr_singlescale
wrdata mimarray.dat jc_mimarray_u5x5_r4c4_cc_a4b12_a jc_mimarray_u5x5_r4c4_cc_a4b12_b jc_mimarray_u4x4_r4c8_cc_a8b24_a jc_mimarray_u4x4_r4c8_cc_a8b24_b jc_mimarray_u9x9_r6c10_cc_bot
.endc
.end
