* input_pair offset: the inp that balances the drain currents at inn = vcm = 1.5 V
* 20 uA of tail, drains held at vdd - 1.5 V, near where the diode loads put them
Vinn inn 0 1.5
Vinp inp 0 1.5
Vdp dp 0 {vdd - 1.5}
Vdn dn 0 {vdd - 1.5}
Itail tail 0 20u
Xpair inp inn dp dn tail 0 input_pair

.control
dc vinp 1.485 1.515 0.00005
let unbalance = i(vdp) - i(vdn)
meas dc balance find v(inp) when unbalance=0
let offset = (balance - 1.5) * 1000
echo "offset_mv = $&offset"
* transconductance of either device at balance: the current difference moves by gm for every volt of inp
let slope = -deriv(unbalance) * 1e6
meas dc gm_us find slope when unbalance=0
rusage
.endc
.end
