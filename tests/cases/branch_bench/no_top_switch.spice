* branch_c3, extracted by Magic
.subckt branch_c3 vss vdd phi in vcm b t
X0 t gd in vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.15
X1 in gd t vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X2 t gd in vss sky130_fd_pr__nfet_01v8_lvt
+ w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
X3 t gd t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
X4 b gb vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.5 as=1.5 pd=10.6 ps=10.6
X5 b gbd b vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.75 as=0.75 pd=5.6 ps=5.6
X6 gm ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
X7 vss ckb gm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
X8 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.9 as=0.9 pd=6.6 ps=6.6
X9 cpm cnm sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X10 cnb cpb cnb vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.8 as=1.8 pd=12.6 ps=12.6
X11 cnm gm in vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw0 gm vss 2.5e-15
Cw1 ck ckb 1.5e-15
Cw2 cpm vss 4e-15
.ends
