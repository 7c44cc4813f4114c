* gradient_array4: extracted-style netlist of the checker's clean 4-bit array, written by tests/cases/gradient_array4.py
.subckt array4 b0 b1 b2 b3 top vdd vss
X0 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 top b3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 top b2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X9 top b2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X10 top b2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X49 b0 d0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X11 top b2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X12 top b1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X13 top b1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X14 top b0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X15 top vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X16 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X17 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X18 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X19 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X20 vss vss sky130_fd_pr__cap_mim_m3_1
+ l=4 w=4
X21 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X22 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X23 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X24 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X25 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X26 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X27 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X28 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X29 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X30 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X31 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X32 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X33 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X34 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X35 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X36 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X37 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X38 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X39 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X40 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X41 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X42 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X43 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X44 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X45 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X46 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X47 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X48 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 b0 b1 2e-15
Cw1 b0 top 1.5e-15
Cw2 top b1 3e-15
Cw3 b2 top 6e-15
Cw4 b3 top 8e-15
Cw5 top b3 4e-15
Cw6 b3 vss 1e-14
Cw7 top vdd 0.4f
Cw8 top vss 5e-15
.ends array4
