* comparator kickback onto inp, held by 256 kit MIM units at cap low and 95 fF of top-plate wiring
.param vcm=1.5 small=5.9m

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vinn inn 0 {vcm}

* the top plate floats: its level is set through 1 TOhm, which holds it for seconds
Vlevel level 0 {vcm + small}
Rlevel level inp 1e12
* each unit sized so that the corner's MIM parameters give the unit's cap-low value (4.055 um square at 1.78 fF/um2)
.param unit_low = {sqrt(1.78e-15 / sw_cap_mim_ca) * 4.055 - sw_cap_mim_dw * 1e6}
XCarray inp 0 sky130_fd_pr__cap_mim_m3_1 w={unit_low} l={unit_low} m=256
Cwiring inp 0 95f

* prst falls at 1 ns, 10 ns before clk rises at 11 ns; clk falls at 21 ns as prst rises again
Vprst prst 0 pwl(0 {vdd} 0.9n {vdd} 1.1n 0 20.9n 0 21.1n {vdd})
Vclk clk 0 pwl(0 0 10.9n 0 11.1n {vdd} 20.9n {vdd} 21.1n 0)

Xdut inp inn clk prst outp outn ibias vdd 0 comparator

* as in the offset bench, the gear method and the KLU solver keep the latch's edges from stopping on a timestep too small
.option method=gear klu

.control
set wr_singlescale
tran 0.01n 26n
linearize
wrdata kickback.txt v(inp) v(clk)
rusage
.endc
.end
