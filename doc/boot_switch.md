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

## Open findings

These come from the bench runs above and from the sizer's runs of the cell. None of them is judged yet.

- The gate fall time misses the 40 to 55 ps window at ss -40 C (71 ps at 0.6 V) and is near its low end at ff 85 C. The slow rise of `ckb` through the xi3 pfet limits ss.
- The turn-off delay is longer than the turn-on delay by 0.45 ns at tt and 1.02 ns at ss, so the switch stays on for about 0.9 ns at tt and 1.5 ns at ss where phi is high for 420 ps. The sizer's timing margins show the same at every corner.
- In a run at tt with in at 0.6 V on the first drawn cell, out fell by about 0.2 V when the switch opened. With the dummy bootstrap's bottom-plate devices taken out the drop was about 50 mV, so most of it is the charge that the dummy bootstrap's bottom plate draws from `out`.
- The energy per um of gate moved is about 1.5 times the budget, and about 30 % of the energy charges the cell's wiring (475 fJ on the schematic without wiring at the first pass of the sizer, 679 fJ extracted).
