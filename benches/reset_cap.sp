* top_reset capacitance on the top plate with the gate off, at the two reset levels
Vdd vdd 0 {vdd}

Vzero levelzero 0 0
Xzero topzero levelzero 0 vdd vdd 0 top_reset
Vtopzero topzero 0 dc 0 ac 1

Vmid levelmid 0 1.5
Xmid topmid levelmid 0 vdd vdd 0 top_reset
Vtopmid topmid 0 dc 1.5 ac 1

.control
ac lin 1 1meg 1meg
let c_zero = -imag(i(vtopzero)) / (2 * pi * 1e6) * 1e15
let c_mid = -imag(i(vtopmid)) / (2 * pi * 1e6) * 1e15
let c_off = c_zero
if c_mid > c_zero
  let c_off = c_mid
end
echo "c_zero_ff = $&c_zero"
echo "c_mid_ff = $&c_mid"
echo "c_off_ff = $&c_off"
rusage
.endc
.end
