* comparator decision after a saturated trial: 0.75 V of overdrive, then 5.9 mV of the other sign a stated wait before clk
.param vcm=1.5 over=0.75 small=5.9m wait=14 release=10 high=10 change={20 + high}

Vdd vdd 0 {vdd}
Vinn inn 0 {vcm}

* the saturated trial's clock rises at 20 ns and stays high for high; the code changes at change as clk falls and
* prst rises; prst falls release before clk rises again, wait after the code change
Vclk clk 0 pwl(0 0 19.9n 0 20.1n {vdd} {(change - 0.1) * 1n} {vdd} {(change + 0.1) * 1n} 0
+ {(change - 0.1 + wait) * 1n} 0 {(change + 0.1 + wait) * 1n} {vdd})
Vprst prst 0 pwl(0 {vdd} 1.9n {vdd} 2.1n 0 {(change - 0.1) * 1n} 0 {(change + 0.1) * 1n} {vdd}
+ {(change - 0.1 + wait - release) * 1n} {vdd} {(change + 0.1 + wait - release) * 1n} 0)

* from above vcm to below it, and the other way
Vinpa inpa 0 pwl(0 {vcm + over} {(change - 0.1) * 1n} {vcm + over} {(change + 0.1) * 1n} {vcm - small})
Xfall inpa inn clk prst outpa outna ibiasa vdd 0 comparator
Ibiasa vdd ibiasa 10u
Vinpb inpb 0 pwl(0 {vcm - over} {(change - 0.1) * 1n} {vcm - over} {(change + 0.1) * 1n} {vcm + small})
Xrise inpb inn clk prst outpb outnb ibiasb vdd 0 comparator
Ibiasb vdd ibiasb 10u

* as in the offset bench, the gear method and the KLU solver keep the latch's edges from stopping on a timestep too small
.option method=gear klu

.control
set wr_singlescale
* change + wait + high
tran 0.01n 54n
linearize
wrdata decision.txt v(clk) v(inpa) v(outpa) v(outna) v(inpb) v(outpb) v(outnb)
rusage
.endc
.end
