* tail_mirror ratio at the comparator's operating point: 10 uA into ibias, the output feeding the
* input pair at vcm = 1.5 V with both drains held at vdd - 1.5 V
Iref 0 ibias 10u
Vcm cm 0 1.5
Vdp dp 0 {vdd - 1.5}
Vdn dn 0 {vdd - 1.5}
Xpair cm cm dp dn tail 0 input_pair
Xmirror ibias tail 0 tail_mirror

.control
op
let ratio = -(i(vdp) + i(vdn)) / 10e-6
let tail = v(tail)
echo "ratio = $&ratio"
echo "tail_v = $&tail"
rusage
.endc
.end
