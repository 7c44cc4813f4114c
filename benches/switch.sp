* bp_switch output resistance, both devices on, 50 mV across each
.param vref=3.0

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhigh dhigh 0 {vdd}

* d high: pmos pulls out up to vref
Xup dhigh outup vref vdd 0 bp_switch
Vup outup 0 {vref - 0.05}

* d low: nmos pulls out down to vss
Xdown 0 outdown vref vdd 0 bp_switch
Vdown outdown 0 0.05

.control
op
let r_pmos = 0.05 / i(vup)
let r_nmos = 0.05 / (-i(vdown))
echo "r_pmos_ohm = $&r_pmos"
echo "r_nmos_ohm = $&r_nmos"
rusage
.endc
.end
