relaxation loop of an ideal current into a capacitor, with a known delay at each threshold
* the state q is set below v1 and cleared above v2; the current follows q after the line's delay
.param cap=10p current=20u v1=1.8 v2=2.0 delay=10n
c1 node 0 {cap} ic=1.9
bstate q 0 v = v(node) > {v2} ? 0 : (v(node) < {v1} ? 1 : (v(late) > 0.25 ? 1 : 0))
rsend q send 50
tline send 0 late 0 z0=50 td={delay}
rend late 0 50
bpump 0 node i = v(late) > 0.25 ? {current} : -{current}
.control
set num_threads=1
tran 0.1n 3u uic
meas tran first when v(late)=0.25 rise=3
meas tran second when v(late)=0.25 rise=8
let period = (second - first)/5
echo "period = $&period"
.endc
.end
