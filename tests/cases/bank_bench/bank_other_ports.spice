* Five branches, with a floating fill net between t1 and b4
.subckt cap_bank t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 gnd
X0 t1 b1 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X1 t1 b1 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X2 t2 b2 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X3 t2 b2 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X4 t2 b2 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X5 t2 b2 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X6 t2 b2 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X7 t2 b2 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X8 t3 b3 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X9 t4 b4 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X10 t4 b4 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X11 t4 b4 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X12 t4 b4 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X13 t4 b4 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X14 t4 b4 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X15 t5 b5 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X16 t5 b5 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X17 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X18 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X19 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X20 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
Cw0 t1 t2 1.2e-15
Cw1 t1 b4 8e-16
Cw2 t1 t5 6e-16
Cw3 b1 b2 9e-16
Cw4 b1 vss 2.1e-15
Cw5 t1 vss 1.4e-15
Cw6 t2 t4 1.7e-15
Cw7 t2 vss 2.5e-15
Cw8 b2 vss 4e-15
Cw9 t3 t2 4e-16
Cw10 t3 t4 5e-16
Cw11 b3 b4 3e-16
Cw12 t3 vss 6e-16
Cw13 b3 vss 7e-16
Cw14 t4 vss 2.6e-15
Cw15 b4 vss 4.2e-15
Cw16 t5 b4 5e-16
Cw17 t5 vss 1.6e-15
Cw18 b5 vss 2.3e-15
Cw19 b5 t4 3.5e-16
Cw20 t1 fill 9e-16
Cw21 fill b4 7e-16
Cw22 fill vss 3e-16
.ends cap_bank
