.subckt cap_bank t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vss
xc1 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 m=2
xc2 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 m=6
xc3 t3 b3 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 m=1
xc4 t4 b4 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 m=6
xc5 t5 b5 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 m=2
.ends
