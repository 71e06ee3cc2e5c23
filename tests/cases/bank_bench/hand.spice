* Three branches of 1 fF, t1 coupled to the parked t2, b1 loaded to vss
.subckt cap_bank t1 t2 t3 b1 b2 b3 vss
Cc1 t1 b1 1f
Cc2 t2 b2 1f
Cc3 t3 b3 1f
Cx t1 t2 1f
Cg b1 vss 1f
.ends cap_bank
