* comparator input capacitance at inp, amplifying (prst and clk low), at five levels from 0 to 3.0 V
.param vcm=1.5

Vdd vdd 0 {vdd}
Vinn inn 0 {vcm}
Vclk clk 0 0
Vprst prst 0 0

Vinp0 inp0 0 dc 0 ac 1
X0 inp0 inn clk prst outp0 outn0 ibias0 vdd 0 comparator
Ib0 vdd ibias0 10u
Vinp1 inp1 0 dc 0.75 ac 1
X1 inp1 inn clk prst outp1 outn1 ibias1 vdd 0 comparator
Ib1 vdd ibias1 10u
Vinp2 inp2 0 dc 1.5 ac 1
X2 inp2 inn clk prst outp2 outn2 ibias2 vdd 0 comparator
Ib2 vdd ibias2 10u
Vinp3 inp3 0 dc 2.25 ac 1
X3 inp3 inn clk prst outp3 outn3 ibias3 vdd 0 comparator
Ib3 vdd ibias3 10u
Vinp4 inp4 0 dc 3.0 ac 1
X4 inp4 inn clk prst outp4 outn4 ibias4 vdd 0 comparator
Ib4 vdd ibias4 10u

.control
ac lin 1 1meg 1meg
let c0 = -imag(i(vinp0)) / (2 * pi * 1e6) * 1e15
let c1 = -imag(i(vinp1)) / (2 * pi * 1e6) * 1e15
let c2 = -imag(i(vinp2)) / (2 * pi * 1e6) * 1e15
let c3 = -imag(i(vinp3)) / (2 * pi * 1e6) * 1e15
let c4 = -imag(i(vinp4)) / (2 * pi * 1e6) * 1e15
echo "cin_0v_ff = $&c0"
echo "cin_0p75v_ff = $&c1"
echo "cin_1p5v_ff = $&c2"
echo "cin_2p25v_ff = $&c3"
echo "cin_3v_ff = $&c4"
rusage
.endc
.end
