* boot_switch, extracted by Magic
.subckt boot_switch in out phi vdd vss
X0 out gd out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
X1 gm ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends boot_switch
