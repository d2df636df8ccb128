pair input offset with both drains held at one voltage, ABBA pair
* a 20 uA tail; ga sits at 1.65 V and a high-gain ideal loop moves gb until both drain currents are equal,
* so the offset is v(gb) - v(ga)
vsupply vdd 0 dc {vdd}

itail1 s1 0 dc 20u
xpair1 da1 db1 ga1 gb1 s1 0 jc_pair_n_w4l5_f4_abba
vda1 da1 0 dc 2.5
vdb1 db1 0 dc 2.5
vga1 ga1 0 dc 1.65
bgb1 gb1 0 v = 1.65 + 1e7*(i(vdb1) - i(vda1))

.control
set num_threads=1
op
let offset1 = 1000*(v(gb1) - v(ga1))
let left1 = 1e9*abs(i(vda1) - i(vdb1))
echo "* jc_pair_n_w4l5_f4_abba: drain currents $&i(vda1) A and $&i(vdb1) A, $&left1 nA apart"
echo "offset_mv = $&offset1"
.endc
.end
