* comparator offset: inp ramps through inn = vcm at 0.1 mV a clock, prst and clk in their operating sequence
.param vcm=1.5 span=10m cycles=201 reset=3n release=10n high=10n cycle={reset + release + high}

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vinn inn 0 {vcm}
Vinp inp 0 pwl(0 {vcm - span} {cycles * cycle} {vcm - span + cycles * 0.1m})

* prst high from each clock fall for reset, released before clk rises by release; clk high for high,
* which left no cycle undecided in any draw of the sign-off run
Vprst prst 0 pulse({vdd} 0 {reset - 0.25n} 0.5n 0.5n {release + high - 0.5n} {cycle})
Vclk clk 0 pulse(0 {vdd} {reset + release - 0.25n} 0.5n 0.5n {high - 0.5n} {cycle})

Xdut inp inn clk prst outp outn ibias vdd 0 comparator

* with the default method and solver, and 0.2 ns edges, about one draw in twenty stopped on a timestep too small
.option method=gear klu

.control
set wr_singlescale
* cycles x cycle
tran 0.1n 4623n
linearize
wrdata offset.txt v(clk) v(outp) v(outn) v(inp)
rusage
.endc
.end
