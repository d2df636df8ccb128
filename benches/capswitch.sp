capswitch bank of three switches at 4.8 GHz, every switch on and every switch off
* the bank of the reference paper's eq. (1) to (3) on the filter's largest shunt capacitor (1.7848 pF):
* a fixed base and three binary steps, each through its own switch. With every switch on the capacitors sit
* at k_min = 0.85, and with every switch off at k_max = 1.15, where each case is worst
.param cnom=1.7848p
vsupply vdd 0 dc {vdd}
vhigh high 0 dc {vdd}

vnodeon nodeon 0 dc 0 ac 1
cbaseon nodeon 0 {0.85*0.88696*cnom}
c1on nodeon d1on {0.85*0.03620*cnom}
c2on nodeon d2on {0.85*0.07388*cnom}
c3on nodeon d3on {0.85*0.15078*cnom}
xs1on d1on 0 high vdd 0 jc_capswitch_w6l0p5_f8_p0p42l4
xs2on d2on 0 high vdd 0 jc_capswitch_w6l0p5_f16_p0p42l4
xs3on d3on 0 high vdd 0 jc_capswitch_w6l0p5_f32_p0p42l4

vnodeoff nodeoff 0 dc 0 ac 1
cbaseoff nodeoff 0 {1.15*0.88696*cnom}
c1off nodeoff d1off {1.15*0.03620*cnom}
c2off nodeoff d2off {1.15*0.07388*cnom}
c3off nodeoff d3off {1.15*0.15078*cnom}
xs1off d1off 0 0 vdd 0 jc_capswitch_w6l0p5_f8_p0p42l4
xs2off d2off 0 0 vdd 0 jc_capswitch_w6l0p5_f16_p0p42l4
xs3off d3off 0 0 vdd 0 jc_capswitch_w6l0p5_f32_p0p42l4

.control
set num_threads=1
op
echo "* off drains at $&v(d1off) V, $&v(d2off) V, $&v(d3off) V"
ac lin 1 4.8g 4.8g
let omega = 2*pi*real(frequency)
let yon = -i(vnodeon)
let yoff = -i(vnodeoff)
let reactive = imag(yon)
let resistive = real(yon)
let qon = reactive/resistive
let ceff = imag(yoff)/omega
let error = 100*(ceff - 1.15*0.88696*1.7848e-12)/1.7848e-12
echo "* on: $&reactive S reactive, $&resistive S resistive"
echo "q_on = $&qon"
echo "* off: $&ceff F in all"
echo "off_error_pct = $&error"
.endc
.end
