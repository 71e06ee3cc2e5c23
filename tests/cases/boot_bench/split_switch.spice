* boot_switch, extracted by Magic
.subckt boot_switch in out phi vdd vss
X0 out gm in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
X1 in gm out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
X2 out gm in vss sky130_fd_pr__nfet_01v8_lvt
+ w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
X3 out gd out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
X4 gm ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
X5 cnm gm in vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw0 gm vss 2.5e-15
.ends boot_switch
