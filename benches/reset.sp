* top_reset sampling vrst = 1.5 V onto the full array, from either rail
.param vref=3.0 vcm=1.5 edge=1n

Vdd vdd 0 {vdd}
Vrst vrst 0 {vcm}
Vrst_on rst 0 pulse(0 {vdd} {edge} 100p 100p 1 2)
Vrst_off rst_n 0 pulse({vdd} 0 {edge} 100p 100p 1 2)

* the 256 units of the array at the corner's capacitance
Xlow toplow vrst rst rst_n vdd 0 top_reset
Xcaplow toplow 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=256
Xhigh tophigh vrst rst rst_n vdd 0 top_reset
Xcaphigh tophigh 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=256
.ic v(toplow)=0 v(tophigh)={vref}

.control
tran 0.1n 400n uic
* 1.5 V less and more half an LSB of 3.0 V / 256, from the 50 % point of rst
meas tran rise_last when v(toplow)=1.494140625 cross=last
meas tran fall_last when v(tophigh)=1.505859375 cross=last
let settle = rise_last
if fall_last > rise_last
  let settle = fall_last
end
let settle_ns = (settle - 1.05e-9) * 1e9
echo "reset_ns = $&settle_ns"
.endc
.end
