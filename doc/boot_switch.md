# Bootstrapped sample switch

The cell `boot_switch` is the sample top switch of one branch. It is an nfet_01v8_lvt of 16 um and L 0.15 um with a full bootstrap from `in`, and a bootstrapped half-size dummy on `out` that turns on as the switch turns off. Tolket draws it from the device table in `crates/tolket-layout/src/boot_switch.rs` and writes its schematic, GDS and LEF.

## Design

| Port | Direction | Meaning |
|---|---|---|
| in | input | sampled signal, 0.35 V to 0.85 V |
| out | inout | the held plate |
| phi | input | sampling phase, high while the switch tracks |
| vdd, vss | supply | 1.2 V and ground |

- The phase drives one minimum inverter (xi1, nfet 0.42 um, pfet 0.84 um). Four more inverters make `ck` and `ckb`. xi1n and xi5n are nfet_01v8_lvt. With a regular nfet at 0.42 um, the first stage pulled its output down too slowly at ss -40 C, and the 420 ps pulse died in the chain.
- Each bootstrap capacitor is a cap_mim_m3_1 over the routing channel, 17 um square for the switch and 6 um for the dummy. It is charged to vdd in hold through xmp1 and placed between the source and the gate while on, through xmn2 and xmp2.
- xmn4 pulls the bottom plate toward the source as soon as `ck` turns. Through xmn2 alone the plate followed only after the gate had come up through the pfets, about 2 ns late at 1.2 V.
- xmn3 pulls the gate down at turn-off and sets its fall time.
- The dummy's bootstrap is the same circuit on `out`, driven by the opposite clock.
- The pfets of each bootstrap sit in an n-well tied to the top plate of its capacitor. A p+ tap guard ring tied to vss surrounds the cell.

## Bench

`benches/boot_switch.sp` runs on the netlist that `signoff extract` writes, at tt 27 C, ss -40 C and ff 85 C, and `tools/boot_bench.py` judges it. The gate must stay below 1.95 V at every corner, the overdrive at tt must lie between 1.0 V and 1.15 V over the input range, and Ron at 0.6 V must lie within 25 % of 1.73 kOhm um over W. The fall time is printed, and the pedestal row will judge it. A test holds the fall time at tt against the discharge of the extracted gate capacitance through xmn3's saturation current.

The figures below are from `make test` on the reference build.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| gate peak at in = 0.85 V | 1.917 V | 1.928 V | 1.878 V |
| overdrive at in = 0.35 V | 1.059 V | 1.075 V | 1.032 V |
| overdrive at in = 0.85 V | 1.016 V | 1.033 V | 0.983 V |
| Ron at 0.6 V | 107.6 Ohm | 104.5 Ohm | 109.9 Ohm |
| gate fall, 90 % to 10 %, in = 0.6 V | 49.7 ps | 72.8 ps | 42.9 ps |
| gate rise, 10 % to 90 % | 426 ps | 659 ps | 335 ps |
| dummy gate rise | 100 ps | 187 ps | 72 ps |
| dummy gate 50 % after switch gate 50 % | 53 ps | 97 ps | 35 ps |
| phi to gate, turn-on | 1.00 ns | 1.70 ns | 0.75 ns |
| phi to gate, turn-off | 1.47 ns | 2.74 ns | 1.00 ns |

The hand value of Ron is 108.1 Ohm for 16 um.

## Open findings

These come from the bench runs above and from runs made while sizing the cell on its extracted netlist. None of them is judged yet.

- The gate fall time misses the 40 to 55 ps window at ss -40 C (66 to 81 ps over the input range) and just misses it at ff 85 C with in at 0.35 V (39.9 ps). The slow rise of `ckb` through the xi3 pfet limits ss.
- The turn-off delay is longer than the turn-on delay by 0.47 ns at tt and 1.04 ns at ss, so the switch stays on for about 0.9 ns at tt and 1.5 ns at ss where phi is high for 420 ps. Branch k+1 would then start before branch k has opened, which is the second review's case 2, and the slice must allow for it.
- In a run at tt with in at 0.6 V, out fell by about 0.2 V when the switch opened. With the dummy bootstrap's bottom-plate devices taken out the drop was about 50 mV, so most of it is the charge that the dummy bootstrap's bottom plate draws from `out`. The pedestal row and the sizer take this up.
- The overdrive at ff 85 C with in at 0.85 V is 0.983 V, below the plan's 1.0 V, and a larger capacitor would push the ss gate peak past 1.95 V.
