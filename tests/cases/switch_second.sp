switch constants of nfet_g5v0d10v5 by a second method: DC on-resistance and a drain ramp when off
.include KIT_HEADER
xon drain_on gate_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 GEOMETRY
xoff drain_off 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 GEOMETRY
vgate gate_on 0 dc 3.3
von drain_on 0 dc 1m
* 0.1 V/us ramp through 3.3 V
voff drain_off 0 pwl(0 3.25 1u 3.35)
.control
set num_threads=1
op
let ron = 1m/(-i(von))
echo "ron = $&ron"
tran 1n 1u
meas tran current find i(voff) at=0.5u
let coff = -current/0.1e6
echo "coff = $&coff"
.endc
.end
