* tail_mirror current ratio: 10 uA into ibias, the output held at 0.5 V, near the tail node at tt
Iref 0 ibias 10u
Vtail tail 0 0.5
Xmirror ibias tail 0 tail_mirror

.control
op
let ratio = -i(vtail) / 10e-6
echo "ratio = $&ratio"
rusage
.endc
.end
