* booster_s, a short stand-in for the extracted cell
.subckt booster_s gd g vss vdd vcm phi
X0 phib phi vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 phib phi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 g pg cp cp sky130_fd_pr__pfet_01v8 w=2 l=0.15
X3 cp cn cp cp sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X4 vcm g cn vss sky130_fd_pr__nfet_01v8_lvt w=1
+ l=0.15
Cw0 g vss 2e-15
Cw1 phib g 1.5f
.ends
