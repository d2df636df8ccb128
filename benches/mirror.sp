mirror current ratio with the output held at the reference's drain voltage
* each mirror takes 20 uA (nfet) or 10 uA (pfet) for each reference unit; an ideal source copies
* v(in) onto out, and the ratio error is taken against the ratio of unit counts
vsupply vdd 0 dc {vdd}

iref1 vdd in1 dc 20u
xn1 in1 out1 0 0 jc_mirror_n_w4l4_f4_1to4_id
eout1 out1 0 in1 0 1

iref2 vdd in2 dc 40u
xn2 in2 out2 0 0 jc_mirror_n_w4l4_f4_2to2_cc_r2
eout2 out2 0 in2 0 1

iref3 in3 0 dc 10u
xp3 in3 out3 vdd vdd jc_mirror_p_w6l4_f4_1to2_id
eout3 out3 0 in3 0 1

iref4 in4 0 dc 20u
xp4 in4 out4 vdd vdd jc_mirror_p_w6l4_f4_2to4_cc_r2
eout4 out4 0 in4 0 1

.control
set num_threads=1
op
* the copy source delivers an nfet's output current and takes a pfet's
let error1 = 100*abs((-i(eout1)/20u)/(4/1) - 1)
let error2 = 100*abs((-i(eout2)/40u)/(2/2) - 1)
let error3 = 100*abs((i(eout3)/10u)/(2/1) - 1)
let error4 = 100*abs((i(eout4)/20u)/(4/2) - 1)
echo "* jc_mirror_n_w4l4_f4_1to4_id: in at $&v(in1) V, out current $&i(eout1) A"
echo "ratio_error_pct = $&error1"
echo "* jc_mirror_n_w4l4_f4_2to2_cc_r2: in at $&v(in2) V, out current $&i(eout2) A"
echo "ratio_error_pct = $&error2"
echo "* jc_mirror_p_w6l4_f4_1to2_id: in at $&v(in3) V, out current $&i(eout3) A"
echo "ratio_error_pct = $&error3"
echo "* jc_mirror_p_w6l4_f4_2to4_cc_r2: in at $&v(in4) V, out current $&i(eout4) A"
echo "ratio_error_pct = $&error4"
.endc
.end
