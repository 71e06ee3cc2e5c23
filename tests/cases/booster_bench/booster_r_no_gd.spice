* booster_r, a short stand-in for the extracted cell
.subckt booster_r phi vcm vdd vss g
X0 phib phi vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
