* mim_unit capacitance seen from each plate, the other plate grounded
Vtop top 0 dc 0 ac 1
Xtop top 0 mim_unit
Vbot bot 0 dc 0 ac 1
Xbot 0 bot mim_unit

.control
ac lin 1 1meg 1meg
let c_top = -imag(i(vtop)) / (2 * pi * 1e6) * 1e15
let c_bot = -imag(i(vbot)) / (2 * pi * 1e6) * 1e15
echo "c_top_ff = $&c_top"
echo "c_bot_ff = $&c_bot"
rusage
.endc
.end
