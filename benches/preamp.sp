* preamplifier gain at vcm: dp - dn over inp - inn, prst and clk low
.param vcm=1.5

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vdiff diff 0 0
Einp inp 0 vol = '{vcm} + v(diff) / 2'
Einn inn 0 vol = '{vcm} - v(diff) / 2'
Vclk clk 0 0
Vprst prst 0 0
Xdut inp inn clk prst outp outn ibias vdd 0 comparator

.control
dc vdiff -1m 1m 1m
let out = v(xdut.dp) - v(xdut.dn)
let gain = -(out[2] - out[0]) / 2m
let common = (v(xdut.dp)[1] + v(xdut.dn)[1]) / 2
echo "gain = $&gain"
echo "out_cm_v = $&common"
rusage
.endc
.end
