# Bootstrapped sample switch

The cell `boot_switch` is the sample top switch of the largest branch. It is an nfet_01v8_lvt of L 0.15 um with a full bootstrap from `in`, and a bootstrapped half-size dummy on `out` that turns on as the switch turns off. Tolket draws it from the device table in `crates/tolket-layout/src/boot_switch.rs`, scaled to the switch width and bootstrap capacitor of `design.toml`, and writes its schematic, GDS and LEF. For the reference the sizer chooses a 19.25 um switch, the table scaled by 1.2031, and bootstrap capacitors of 19.82 um and 7.0 um (`doc/sizer.md`). The sizer still fits its driver on this cell. The branch cells of `doc/branch.md`, which hold the bottom switch too and are to turn off no later than they turn on, are drawn to take its place once they sample at every corner.

## Design

| Port | Direction | Meaning |
|---|---|---|
| in | input | sampled signal, 0.35 V to 0.85 V |
| out | inout | the held plate |
| phi | input | sampling phase, high while the switch tracks |
| vdd, vss | supply | 1.2 V and ground |

- The phase drives one minimum inverter (xi1, nfet 0.42 um, pfet 0.84 um). Four more inverters make `ck` and `ckb`. xi1n and xi5n are nfet_01v8_lvt. With a regular nfet at 0.42 um, the first stage pulled its output down too slowly at ss -40 C, and the 420 ps pulse died in the chain.
- Each bootstrap capacitor is a cap_mim_m3_1 over the routing channel, square, the dummy's side at 6/17 of the switch's. It is charged to vdd in hold through xmp1 and placed between the source and the gate while on, through xmn2 and xmp2.
- Every transistor of the table scales with the switch width, with the kit's 0.42 um as a floor and fingers of at most 4 um. At the scales of the smallest branches the capacitors' tracks do not fit beside their plates yet, and the generator refuses to draw them.
- xmn4 pulls the bottom plate toward the source as soon as `ck` turns. Through xmn2 alone the plate followed only after the gate had come up through the pfets, about 2 ns late at 1.2 V.
- xmn3 pulls the gate down at turn-off and sets its fall time.
- The dummy's bootstrap is the same circuit on `out`, driven by the opposite clock.
- The pfets of each bootstrap sit in an n-well tied to the top plate of its capacitor. A p+ tap guard ring tied to vss surrounds the cell.

## Bench

`benches/boot_switch.sp` runs on the netlist that `signoff extract` writes, at tt 27 C, ss -40 C and ff 85 C, and `tools/boot_bench.py` judges it. The gate must stay below 1.95 V at every corner, and the overdrive at tt must lie between 1.0 V and 1.15 V over the input range. At tt, Ron at 0.6 V must lie within 25 % and the energy per 10 ns frame from vdd within 30 % of the sizer's prediction in `design.toml`. The sizer predicts both from its driver fit on the schematic with the last extracted cell's wiring. So the energy check holds the extracted cell against a second simulation, and catches a factor of two, but does not check the wiring a second time. The fall time is printed, and the pedestal row will judge it. A test holds the fall time at tt against the discharge of the extracted gate capacitance through xmn3's saturation current.

The figures below are from `make test` on the reference build.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| gate peak at in = 0.85 V | 1.937 V | 1.943 V | 1.903 V |
| overdrive at in = 0.35 V | 1.073 V | 1.087 V | 1.050 V |
| overdrive at in = 0.85 V | 1.037 V | 1.051 V | 1.009 V |
| Ron at 0.6 V | 86.5 Ohm | 84.0 Ohm | 88.1 Ohm |
| gate fall, 90 % to 10 %, in = 0.6 V | 49.1 ps | 71.2 ps | 42.0 ps |
| gate rise, 10 % to 90 % | 402 ps | 615 ps | 321 ps |
| dummy gate rise | 96 ps | 179 ps | 68 ps |
| dummy gate 50 % after switch gate 50 % | 59 ps | 109 ps | 40 ps |
| phi to gate, turn-on | 0.94 ns | 1.54 ns | 0.71 ns |
| phi to gate, turn-off | 1.39 ns | 2.56 ns | 0.97 ns |
| energy per frame from vdd | 688 fJ | 629 fJ | 744 fJ |

The sizer predicted 92.5 Ohm and 688 fJ at tt. At tt the cell spends 24 fJ per um of the 28.9 um of gate that it moves (switch and dummy), against the 16 fJ per um that the power budget allows.

## Branch cells on the extracted layout

The branch cells of `doc/branch.md` hold this switch's successor, with the bottom switch and both dummies on one chain. `make bench-branch` runs `tools/branch_bench.py` on the extracted `branch_c3` at tt 27 C, ss -40 C and ff 85 C. The deck holds the C3 capacitor with the extracted bank's plate parasitics, and copies of the cell in the slots before and after on the same input through 50 Ohm. The figures below are from `make bench-branch` at commit c145af9, on the driver of attempt 8 in `doc/branch.md`.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| Ron, top and bottom in series | 103 Ohm | 122 Ohm | 96 Ohm |
| highest gm - in at 0.35 V and 0.85 V | 1.069 V and 0.984 V | 1.034 V and 0.919 V | 1.057 V and 0.979 V |
| gm at full overdrive, 0.35 V to 0.85 V | 156 to 0 ps | 90 to 0 ps | 171 to 0 ps |
| highest gb, at 0.35 V and 0.85 V | 1.546 V and 1.525 V | 1.492 V and 1.441 V | 1.537 V and 1.523 V |
| highest gate | 1.818 V | 1.756 V | 1.800 V |
| phi to gm, turn-on / turn-off | 1247 to 1261 / 1172 to 1179 ps | 1467 to 1478 / 1366 to 1370 ps | 1090 to 1104 / 1034 to 1048 ps |
| phi to gb, turn-on / turn-off | 1186 to 1187 / 1138 to 1140 ps | 1354 to 1357 / 1303 to 1307 ps | 1068 to 1069 / 1017 to 1018 ps |
| gm / gb fall, 90 % to 10 % | 90 to 98 / 130 to 132 ps | 91 to 98 / 127 to 132 ps | 89 to 102 / 134 to 136 ps |
| gd / gbd rise | 345 to 381 / 511 to 610 ps | 626 to 688 / 5693 to 6106 ps | 265 to 330 / 284 to 310 ps |
| gb starts to fall before gm | 47 to 51 ps | 73 to 78 ps | 34 to 39 ps |
| pedestal at 0.35, 0.45, 0.55, 0.65, 0.75, 0.85 V | +14.2, +7.3, -1.6, -13.1, -27.1, -44.1 mV | +46.6, +45.0, +12.6, -38.8, -100.9, -169.2 mV | +3.3, -3.1, -9.4, -15.8, -22.7, -30.2 mV |
| held change as in falls / rises | -4.8 / +10.1 mV | -3.1 / +9.6 mV | -6.4 / +5.6 mV |
| energy a frame from vdd / vcm | 1764 / 132 fJ | 1574 / 113 fJ | 2126 / 145 fJ |
| energy per um of gate moved | 34.3 fJ | 30.5 fJ | 41.1 fJ |

The cells' areas by their LEFs are 6150, 7180, 7870 and 5309 um2 for `branch_c1` to `branch_c4`.

| Budget | Result | Margin |
|---|---|---|
| every gate below 1.95 V | 1.818 V at tt | +0.133 V |
| turn-off no later than turn-on | gm at ff 85 C, 0.85 V | +44.4 ps |
| gb falls 20 ps or more before gm | 33.5 ps at ff 85 C | +13.5 ps |
| gm at full overdrive for 420 ps | 0 ps at 0.85 V | -420 ps |
| pedestal within 2.5 mV | -169.2 mV at ss -40 C, 0.85 V | -166.7 mV |
| held change below 1 mV | +10.1 mV at tt | -9.1 mV |
| 16 fJ per um at ff 85 C | 41.1 fJ per um | -25.1 fJ per um |
| C3 cell in 500 um2 | 7870 um2 | -7370 um2 |

Both hand checks pass at tt. The energy from vdd is 0.916 times the C V2 sum of the switched nodes. The gm fall of 93.1 ps is 0.678 times the integral of C dV / I over the same edge, with the pull-down's current at the gate voltages that the run reads at each end. With its gates at vdd the pull-down would take 61.5 ps.

At ss -40 C the pedestal follows the step from vcm, from +46.6 mV at 0.35 V to -169.2 mV at 0.85 V, so the sample has not settled there. At tt and ff 85 C the pedestal lies within 45 mV. The bottom dummy's gate takes about 6 ns to rise again at ss -40 C. `doc/branch.md` gives the attempts at the driver and what limits it.

### With the doubled bottom capacitor

For the slice, the bottom gate's bootstrap capacitor was doubled (doc/slice.md). `make bench-branch` on the extracted `branch_c3` of 2533593 gives the figures below where they moved. The other budgets keep their verdicts.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| highest gb, at 0.35 V and 0.85 V | 1.646 V and 1.586 V | 1.614 V and 1.497 V | |
| pedestal at 0.35, 0.45, 0.55, 0.65, 0.75, 0.85 V | +6.6, +0.9, -4.9, -11.5, -19.2, -28.5 mV | +21.1, +18.8, +5.7, -26.5, -74.3, -133.4 mV | -1.3, -6.8, -12.3, -17.4, -22.5, -27.8 mV |
| energy per um of gate moved | 34.8 fJ | | 41.8 fJ |

The held change as in rises is +11.7 mV at tt, and both hand checks still pass, the energy at 0.912 times the C V2 sum and the gm fall at 0.676 times C dV / I.

## Open findings

These come from the bench runs above and from the sizer's runs of the cell. None of them is judged yet.

- The gate fall time misses the 40 to 55 ps window at ss -40 C (71 ps at 0.6 V) and is near its low end at ff 85 C. The slow rise of `ckb` through the xi3 pfet limits ss.
- The turn-off delay is longer than the turn-on delay by 0.45 ns at tt and 1.02 ns at ss, so the switch stays on for about 0.9 ns at tt and 1.5 ns at ss where phi is high for 420 ps. The sizer's timing margins show the same at every corner.
- In a run at tt with in at 0.6 V on the first drawn cell, out fell by about 0.2 V when the switch opened. With the dummy bootstrap's bottom-plate devices taken out the drop was about 50 mV, so most of it is the charge that the dummy bootstrap's bottom plate draws from `out`.
- The energy per um of gate moved is about 1.5 times the budget, and about 30 % of the energy charges the cell's wiring (475 fJ on the schematic without wiring at the first pass of the sizer, 679 fJ extracted).
