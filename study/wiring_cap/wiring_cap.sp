* Wiring capacitance on t_k in the weights frame, ideal switches

.param unit = 6.1f
.param c1 = {3 * unit}
.param c3 = {25 * unit}
.param cload = 10f

* SOURCES
vvcm vcm 0 0.6
vin in 0 pwl(0 0.6
+ 6.49n 0.6 6.5n 0.7 7.2n 0.7 7.21n 0.6
+ 13.49n 0.6 13.5n 0.7 14.2n 0.7 14.21n 0.6
+ 20.49n 0.6 20.5n 0.7 21.2n 0.7 21.21n 0.6
+ 27.49n 0.6 27.5n 0.7 28.2n 0.7 28.21n 0.6)

* PHASES
* Each 6 ns frame resets the pair, samples one branch every 1 ns and then shares.
* Frame 0 is the reference, and frames 1 to 4 step branches 1, 3, 5 and 7 in turn.
vreset reset 0 pulse(0 1 0.05n 10p 10p 0.3n 6n)
vbottom1 bottom1 0 pulse(0 1 0.5n 10p 10p 0.41n 6n)
vtop1 top1 0 pulse(0 1 0.5n 10p 10p 0.44n 6n)
vbottom3 bottom3 0 pulse(0 1 1.5n 10p 10p 0.41n 6n)
vtop3 top3 0 pulse(0 1 1.5n 10p 10p 0.44n 6n)
vbottom5 bottom5 0 pulse(0 1 2.5n 10p 10p 0.41n 6n)
vtop5 top5 0 pulse(0 1 2.5n 10p 10p 0.44n 6n)
vbottom7 bottom7 0 pulse(0 1 3.5n 10p 10p 0.41n 6n)
vtop7 top7 0 pulse(0 1 3.5n 10p 10p 0.44n 6n)
vshare share 0 pulse(0 1 4.5n 10p 10p 1.3n 6n)

.model switch sw vt = 0.5 vh = 0 ron = 1 roff = 1e13

* Tolerances are tightened because the weights differ by microvolts on a 0.6 V common mode.
.options reltol = 1e-6 vntol = 1e-10 abstol = 1e-16 chgtol = 1e-20

* OUTPUT PAIR
cout out 0 {cload}
coutb outb 0 {cload}
sresetout out vcm reset 0 switch
sresetoutb outb vcm reset 0 switch

* BRANCH 1, +C1
c1 t1 b1 {c1}
cwire1 t1 0 1e-21
stop1 in t1 top1 0 switch
sbottom1 b1 vcm bottom1 0 switch
sshare1t t1 out share 0 switch
sshare1b b1 outb share 0 switch

* BRANCH 3, +C3
c3 t3 b3 {c3}
cwire3 t3 0 1e-21
stop3 in t3 top3 0 switch
sbottom3 b3 vcm bottom3 0 switch
sshare3t t3 out share 0 switch
sshare3b b3 outb share 0 switch

* BRANCH 5, -C3
c5 t5 b5 {c3}
cwire5 t5 0 1e-21
stop5 in t5 top5 0 switch
sbottom5 b5 vcm bottom5 0 switch
sshare5t t5 outb share 0 switch
sshare5b b5 out share 0 switch

* BRANCH 7, -C1
c7 t7 b7 {c1}
cwire7 t7 0 1e-21
stop7 in t7 top7 0 switch
sbottom7 b7 vcm bottom7 0 switch
sshare7t t7 outb share 0 switch
sshare7b b7 out share 0 switch

.control
set num_threads=1

* WIRE CASES
* 0 none, 1 1.5 fF on every t_k, 2 C_tk proportional to C_k, 3 as 2 plus 0.11 fF on t1
* Case 0 uses 1 zF, because a t_k with no capacitance to ground stops the solver at the first switch edge.
let wire1 = vector(4)
let wire3 = vector(4)
let wire7 = vector(4)
let wire1[0] = 1e-21
let wire3[0] = 1e-21
let wire7[0] = 1e-21
let wire1[1] = 1.5e-15
let wire3[1] = 1.5e-15
let wire7[1] = 1.5e-15
let wire1[2] = 1.5e-15 * 3 / 25
let wire3[2] = 1.5e-15
let wire7[2] = 1.5e-15 * 3 / 25
let wire1[3] = 1.5e-15 * 3 / 25 + 0.11e-15
let wire3[3] = 1.5e-15
let wire7[3] = 1.5e-15 * 3 / 25
let c1value = 3 * 6.1e-15
let c3value = 25 * 6.1e-15

let case = 0
while case < 4
  let w1 = wire1[case]
  let w3 = wire3[case]
  let w7 = wire7[case]
  alter cwire1 = $&w1
  alter cwire3 = $&w3
  alter cwire5 = $&w3
  alter cwire7 = $&w7
  tran 1p 30n 0 5p
  let pair = v(out) - v(outb)

  meas tran diff0 find pair at=5.7n
  meas tran diff1 find pair at=11.7n
  meas tran diff3 find pair at=17.7n
  meas tran diff5 find pair at=23.7n
  meas tran diff7 find pair at=29.7n

  let weight1 = diff1 - diff0
  let weight3 = diff3 - diff0
  let weight5 = diff5 - diff0
  let weight7 = diff7 - diff0
  let error1 = 100 * (weight1 / weight3 - 3 / 25) / (3 / 25)
  let error5 = 100 * (weight5 / weight3 + 1)
  let error7 = 100 * (weight7 / weight3 + 3 / 25) / (3 / 25)
  let hand1 = 100 * ((1 + w1 / (2 * c1value)) / (1 + w3 / (2 * c3value)) - 1)
  let hand7 = -100 * ((1 + w7 / (2 * c1value)) / (1 + w3 / (2 * c3value)) - 1)
  let w1ff = w1 * 1e15
  let w3ff = w3 * 1e15
  let w7ff = w7 * 1e15
  let weight3mv = weight3 * 1000

  echo case = $&case
  echo wire_t1_ff = $&w1ff
  echo wire_t3_ff = $&w3ff
  echo wire_t7_ff = $&w7ff
  echo weight3_mv = $&weight3mv
  echo error1_pct = $&error1
  echo error5_pct = $&error5
  echo error7_pct = $&error7
  echo hand_error1_pct = $&hand1
  echo hand_error7_pct = $&hand7
  let case = case + 1
end
quit
.endc

.end
