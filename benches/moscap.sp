moscap gate capacitance over the MOS reference window
* small-signal gate capacitance at 1 MHz, at evenly spaced gate biases from 0.595 vdd to (0.595 + 0.2/3.3) vdd
xbig gate1 0 jc_mosarray_n_w10l10_r5c7
xsmall gate2 0 jc_mosarray_n_w5l4_r4c4

vsupply vdd 0 dc {vdd}
vgate1 gate1 0 dc 0 ac 1
vgate2 gate2 0 dc 0 ac 1

.control
set num_threads=1
op
let supply = v(vdd)
set operating = $curplot

* the odd point count keeps simpson's rule and a middle point
setplot new
set table = $curplot
let bias = vector(41)
let jc_mosarray_n_w10l10_r5c7 = vector(41)
let jc_mosarray_n_w5l4_r4c4 = vector(41)
let points = length(bias)
let v1 = 0.595*{$operating}.supply
let v2 = (0.595 + 0.2/3.3)*{$operating}.supply

let k = 0
while k < points
  let volts = v1 + (v2 - v1)*k/(points - 1)
  alter vgate1 dc = $&volts
  alter vgate2 dc = $&volts
  ac lin 1 1meg 1meg
  let omega = 2*pi*real(frequency)
  let cap1 = -imag(i(vgate1))/omega
  let cap2 = -imag(i(vgate2))/omega
  set sweep = $curplot
  setplot $table
  let bias[k] = volts
  let jc_mosarray_n_w10l10_r5c7[k] = {$sweep}.cap1
  let jc_mosarray_n_w5l4_r4c4[k] = {$sweep}.cap2
  destroy $sweep
  let k = k + 1
end

set wr_vecnames
set wr_singlescale
wrdata moscap.dat jc_mosarray_n_w10l10_r5c7 jc_mosarray_n_w5l4_r4c4
.endc
.end
