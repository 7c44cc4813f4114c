* load_pair current mismatch: 10 uA through the dp load as a diode, the dn load at the same gate
* and drain voltage, its current read through a 0 V source
Vdd vdd 0 {vdd}
Iload dp 0 10u
Edn held 0 dp 0 1
Vsense dn held 0
Xloads dp dp dp dn vdd load_pair

.control
op
let mismatch = (i(vsense) / 10e-6 - 1) * 100
echo "mismatch_pct = $&mismatch"
rusage
.endc
.end
