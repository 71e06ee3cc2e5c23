* other_cell cut to three branches, written here for the slice wiring tests
.subckt other_cell in phi1 phi2 phi3 phi_s phi_r out outb vcm vdd vss
X0 t1 g1 in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
C0 t1 vss 10f
C1 vss t1 2.5f
C2 b1 t2 1.5e-15
C3 t2 vss 4f
C4 b2 vss 3f
C5 t3 b3 0.5f
C6 in vss 100f
C7 out vss 7f
C8 outb vss 8f
C9 b1 vss 1f
C10 b3 vss 2f
.ends
