# Branch cells

The cells `branch_c1` to `branch_c4` hold everything of one correlator branch except its capacitor: the bootstrapped top switch and its dummy, the bottom switch and its dummy, and one clock chain from the branch's phase that serves all four gates. Tolket draws one cell for each branch size up to the parked branch, and the mirrored branches share them. The switch and dummy widths come from `design.toml`, and every other device follows the switch width by the rule in `crates/tolket-layout/src/branch.rs`, with the kit's 0.42 um as a floor.

## Design

| Port | Direction | Meaning |
|---|---|---|
| in | input | sampled signal through the source's 50 Ohm, 0.35 V to 0.85 V |
| t | inout | top plate of the branch capacitor |
| b | inout | bottom plate |
| vcm | supply | 0.6 V reference |
| phi | input | the branch's phase, one 0.5 ns slot a frame |
| vdd, vss | supply | 1.2 V and ground |

| Cell | Branches | Switch W | Top dummy W | Bottom dummy W |
|---|---|---|---|---|
| branch_c1 | 1 and 7 | 2.31 um | 1.14 um | 0.83 um |
| branch_c2 | 2 and 6 | 11.55 um | 5.72 um | 4.16 um |
| branch_c3 | 3 and 5 | 19.25 um | 9.53 um | 6.93 um |
| branch_c4 | 4, parked | 0.77 um | 0.42 um | 0.42 um |

The driver is built from the booster's classic bootstrap (doc/booster.md). Each gate is an inverter whose pass pfet and pull-down share one drive signal and whose supply is a MOS capacitor. The capacitor is charged to vdd while the gate is low, and while the gate is high it sits between the gate and the gate's source side, so no gate can pass that side plus vdd.

- Phi drives the minimum inverter and five further stages, `buffer`, `bufferb`, `drive`, `driveb` and `ck`. Two parallel inverters on `ck` give `bottom_off` and `top_off`, and a branch on `driveb` gives `kick` and `kickb`.
- The pfets of the chain, of `kick` and of the window logic are pfet_01v8_lvt at L 0.35 um. Their rises then track the falls of the lvt nfets from corner to corner. The second stage leans on its nfet, and this sets the gates' turn-off ahead of their turn-on at every corner.
- The bottom gate `gb` is the booster's g from vcm on `bottom_off`. Its capacitor's bottom plate is kicked to vcm on `kick`, one stage before the pass pfet opens, and held there by a plate nfet on gb.
- The top gate `gm` is the same bootstrap from `in` on `top_off`. Its bottom plate is kicked to in by an nfet on `kick` and an lvt pfet on `kickb`, which covers the top of the input range, and held by a plate nfet on gm.
- `bottom_off` has the stronger pfet, so gb starts to fall before gm. The nfet of `top_off` is weak, so that gm turns on late after phi rises. The pass pfet of gb is lvt at L 0.35 um, so that gb reaches its level within the on-time at ss -40 C.
- The bottom dummy's gate `gbd` is an inverter on gb itself, bootstrapped from vcm. It rises only as gb falls, which gives it the complementary edge of the booster's gd without a clock of its own.
- The top dummy's gate `gd` is an inverter on `dummy_off`, which falls one stage after `top_off` rises. Its capacitor's bottom plate reaches in through a transmission gate on `window`, a pulse of three stages from the same edge. When the window closes, gd, its capacitor and the bottom plate float together, so the dummy keeps the charge set at opening and ignores in.
- Both dummy capacitors refill from vdd while their gate is low, which is about one slot, so their refill pfets are wide. The bottom plates of the main capacitors go to vss only in the hold, through stacks on `delay1` and `driveb`, so that no plate is pulled down while its gate still holds it on its source.
- No device of the drive connects to t or b except the two dummies' channels, and every gate takes its charge from its own capacitor.

| Device | Role | branch_c3 |
|---|---|---|
| xs1 | phi's minimum inverter | 0.42 / 0.84 um |
| xs2 to xs6 | buffer, bufferb, drive, driveb, ck | 1.04 / 2.39 to 5.78 / 23.1 um |
| xk1, xk2 | kick, kickb | 2.89 / 14.44, 1.16 / 3.85 um |
| xs7, xs8 | bottom_off, top_off | 1.93 / 17.35, 1.93 / 10.59 um |
| xw1 to xw5 | dummy_off, the window's delay line, windowb, window | 0.58 to 4.82 um |
| xt_gate_p, xt_gate_n | pass pfet and pull-down of gm | 15.4, 7.22 um |
| xt_plate_n, xt_kick_n, xt_kick_p | cn to in | 11.55, 9.63, 5.78 um (lvt, L 0.35 um) |
| xb_gate_p, xb_gate_n | pass pfet and pull-down of gb | 12.52 (lvt, L 0.35 um), 3.0 um |
| xb_plate_n, xb_kick_n | cnb to vcm | 3.85, 2.89 um |
| xe_gate_p, xe_gate_n, xe_plate_n, xe_charge_p | gbd's inverter on gb, its plate and refill | 6.74, 1.54, 2.89, 7.7 um |
| xd_gate_p, xd_gate_n, xd_window_n, xd_window_p, xd_charge_p | gd's inverter, its window and refill | 5.78, 1.93, 3.85, 3.85 (lvt, L 0.35 um), 7.7 um |
| xc_top, xc_bottom, xc_top_dummy, xc_bottom_dummy | bootstrap capacitors, pfet_01v8_lvt of L 1 um | 115.4, 77.0, 38.5, 38.5 um2 |

The pfets of xs1 to xs8, xk1 and xw1 to xw5 are lvt at L 0.35 um, and the table gives nfet / pfet widths. The capacitors have the gate on the bottom plate and drain, source and well on the top plate, about 7.5 fF/um2. The layout is seven rows stacked by `cell::rows_cell`: the bottom capacitors, the bottom switch and its dummy with their drives, the chain, the window logic, the top switch and its dummy with the top drive, the top dummy's drive and capacitor, and the top capacitor.

## Schematic

We designed the topology on the schematic with the C3 load (159 fF, 18 fF on t and 32 fF on b), in through 50 Ohm and the next branch one slot later, in a 40 ns deck of three sampled levels. The figures below are from that deck on the design point of commit 56125f0, with the diffusion areas of the drawn strips. They are those of attempt 7, and we have not run the deck on attempt 8.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| gm over in at 0.35 V and 0.85 V | 1.108 / 1.050 V | 1.098 / 1.026 V | 1.095 / 1.040 V |
| gm at full overdrive, 0.85 V to 0.35 V | 24 to 311 ps | 113 to 197 ps | 46 to 326 ps |
| turn-off minus turn-on of gm, latest | -33 ps | -77 ps | -30 ps |
| gb starts to fall before gm, least | 45 ps | 98 ps | 27 ps |
| gb high | 1.652 V | 1.537 V | 1.638 V |
| gd and gbd high, least | 1.76 / 1.61 V | 1.56 / 1.54 V | 1.75 / 1.66 V |
| highest gm | 1.895 V | 1.869 V | 1.882 V |
| energy per um of gate moved | 11.3 fJ | 10.0 fJ | 12.2 fJ |
| pedestal at 0.35, 0.85 and 0.6 V | +20.7, +10.9, +15.5 mV | +59.7, -18.8, +30.4 mV | +13.7, +3.1, +7.6 mV |

- Turn-off comes before turn-on, gb leads gm and every gate stays below 1.95 V at all three corners, at about 11 fJ per um.
- Full overdrive is short at the top of the input range. The boost is about 1.1 V at 0.35 V and 1.03 to 1.05 V at 0.85 V, so gm must settle to within 50 mV of its level before it counts. The capacitor's well junction on cp sets this level, and a larger capacitor does not raise it.
- The pedestal is -19 to +60 mV, mostly the bottom switch's charge. Driving the bottom dummy from gb in place of the chain took about 30 mV off it at tt, and slowing the fall of gb about 7 mV more.
- The dummy capacitors refill only while their gate is low. With a refill pfet of the booster's size the bottom dummy's capacitor held only 0.7 V, and gbd stayed at 1.2 to 1.3 V.

## Extracted cell

`make test` extracts `branch_c3` with `signoff extract` and runs `tools/branch_bench.py` on it at tt 27 C, ss -40 C and ff 85 C, with the C3 capacitor and plate parasitics of the extracted bank and the next branch on the same input one slot later. The bench prints every figure and judges each budget with its margin. No budget is held yet, so a miss is printed and does not fail the run. A top or bottom gate that stays below 0.6 V at any corner or level fails the run, because its edge points, taken at fractions of its own peak, would still read as a turn-on and a turn-off. Each corner takes 146 to 169 s on the extracted cell of attempt 8.

| Attempt | Change | Result |
|---|---|---|
| 1 | the design's rule | ck high 0.74 V and on 0.01 V at tt |
| 2 | second stage at 0.15 W and 0.30 W in place of 1.6 um and 3.2 um | ck 0.98 V, on 0.61 V at tt |
| 3 | as 2, with the third and fourth stages half as wide again | ck 0.89 V, on 0.75 V at tt |
| 4 | two buffer stages after phi's inverter, the chain and delay line resized with pfets about 2.5 times the nfets, the stages that drive the switches moved next to them, and a wider bottom pull-down | ck 1.23 V, on 1.29 V at tt; the chain does not pass the phase at ss -40 C |
| 5 | as 4, with the chain's pfets wider again for ss -40 C and a wider top pull-down | ck 1.23 V, on 1.30 V at tt; switches at all three corners |
| 6 | attempt 5's devices in seven stacked rows with met3 spines | gm at in + 0.96 V (0.35 V) and in + 0.66 V (0.85 V) at tt, gb about 1.28 V, pedestal +76 to -221 mV at tt and +248 to -250 mV at ss -40 C, turn-off 10 ps before turn-on at worst, 51 fJ per um at ff 85 C |
| 6b | as 6, with refill paths four times as wide, a pfet kick on the top bootstrap and a top capacitor of 11 um2 per um | gm at in + 1.05 V (0.35 V) and in + 0.83 V (0.85 V) at tt, gb about 1.30 V, pedestal +66 to -201 mV at tt, gates below 0.04 V at ss -40 C, turn-off 2.3 ps after turn-on at ff 85 C, 53 fJ per um |
| 7 | the booster's bootstrap for every gate, the bottom dummy on gb, the top dummy windowed from in, the chain lengthened to seven stages for the drawn wiring | the first table below |
| 8 | as 7, with the pfets of the chain and the window lvt at L 0.35 um, the second stage weighted to its nfet, a wider kick pfet, an lvt pass pfet for gb and a wider gb pull-down | the second table below |

The attempt 6 figures are those of `make bench-branch` at commit 1ad58fa, and those of attempt 6b of the bench on commit 8521e9e. The stacked rows shortened the chain's wiring several times and the cell sampled no better, so the wiring was not what limited the first driver. Probes of attempt 6b at tt showed that its gates were high for only about 300 ps of the 500 ps phase, because gm and gb rose two stages after `on` while turn-off started one stage after ckb. Its bottom bootstrap's lower plate reached only 0.44 to 0.5 V before turn-off, so gb peaked near vcm + 0.7 V and b rose by up to 0.15 V while the capacitor charged. This led us to the booster's bootstrap.

We drew attempt 7 twice. With the chain sized on the schematic (56125f0) the extracted cell did not switch at tt or ss -40 C: the wiring put 10 to 85 fF on every chain net, 2 to 4 times the schematic's load, and `buffer` and `ck` did not pass the phase. Commit 307cb81 has two more stages after phi's inverter, chain pfets 3 to 5 times the nfets, and larger main capacitors against the 57 fF of wiring on cp. The figures below are from `tools/branch_bench.py` on that cell.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| gm over in at 0.35 V and 0.85 V | 1.082 / 1.002 V | 1.076 / 0.952 V | 1.076 / 1.006 V |
| gm at full overdrive, 0.35 V to 0.85 V | 397 to 26 ps | 679 to 0 ps | 340 to 27 ps |
| gm turn-on / turn-off at 0.35 V | 1074 / 1208 ps | 1678 / 2203 ps | 801 / 841 ps |
| turn-off minus turn-on, latest, gm / gb | +146 / +101 ps | +527 / +298 ps | +59 / +42 ps |
| gb starts to fall before gm, least | 85.8 ps | 198.1 ps | 48.0 ps |
| gb high | 1.571 to 1.589 V | 1.453 to 1.536 V | 1.588 to 1.597 V |
| gd and gbd high | 1.42 to 1.61 / 1.57 to 1.65 V | 1.42 to 1.55 / 1.58 to 1.63 V | 1.41 to 1.63 / 1.56 to 1.65 V |
| highest gate | 1.836 V | 1.792 V | 1.836 V |
| gm fall at 0.6 V | 98 ps | 148 ps | 83 ps |
| Ron at 0.6 V | 100 Ohm | 128 Ohm | 93 Ohm |
| energy a frame from vdd | 1490 fJ, 27.1 fJ per um | 1406 fJ | 1564 fJ, 28.4 fJ per um |
| pedestal, 0.35 V to 0.85 V | +10.7 to -17.3 mV | +22.6 to -89.5 mV | +6.2 to -12.7 mV |
| held change as in swings down / up | -1.4 / +10.9 mV | -5.8 / +18.1 mV | -7.6 / +4.6 mV |

- Every gate stays below 1.95 V with 0.11 V to spare, and gb starts to fall 48 ps or more before gm.
- Against attempt 6b the top gate holds about 0.17 V more overdrive at 0.85 V, gb is 0.15 to 0.29 V higher, the pedestal at tt is within 18 mV instead of 201 mV, and the energy is about half.
- The gates turn off later than they turn on at every corner, by up to 527 ps at ss -40 C, where attempt 6b missed by 2.3 ps at ff 85 C only and attempt 6 met the rule. In our short deck on the extracted cell, phi's minimum inverter rises 265 ps slower than it falls at ss -40 C, and the later stages add to it. The full-overdrive figures at 0.35 V owe part of their length to this late turn-off.
- The held sample moves by up to 18 mV as in swings. The extracted cell has 4.8 fF of wiring between the tracks of in and t, and by our estimate 0.5 V on it moves the sample by about 9 mV, before any device. The schematic has no such path.
- The energy is 28 fJ per um against 16. The hand check puts 135 fF on `driveb`, 92 fF on `top_off` and 72 fF on `ck`, each switched through the full supply every frame, much of it the tracks and spines of the stacked rows.
- The area is 7342 um2 by its LEF, against 500 um2.

Attempt 7 samples better than attempt 6 on the extracted cell in every figure but the turn-off rule, and its misses are in the chain and the wiring, not in the drive.

For attempt 8 we worked on the extracted netlist of attempt 7 with the chain's devices resized in place, in a short deck of three phi pulses 10 ns apart at each corner, since the late turn-off appears only with the wiring. With standard pfets the chain's rises lagged its falls at ss -40 C, by 266 ps at phi's inverter and by up to 112 ps at the later stages. Wider standard pfets or a slower turn-on path moved the three corners by different amounts, and at ss -40 C the narrowed pulse no longer lifted `kick`, `ck` or gm fully. With lvt pfets in the chain and the window the turn-off margin of each gate varied by 45 ps or less between the corners, and the second stage's ratio set it. We drew the cell at commit 9e01a67. On it gb reached only 1.34 to 1.42 V at ss -40 C, and the pedestal there was +79 to -191 mV. Commit 1f647e6 makes the pass pfet of gb lvt at L 0.35 um and returns the nfet of `bottom_off` to its attempt 7 width, and the figures below are from `tools/branch_bench.py` of that commit on that cell, which does not yet model the previous branch. `doc/boot_switch.md` gives the figures of the bench with both neighbours.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| gm over in at 0.35 V and 0.85 V | 1.069 / 0.982 V | 1.034 / 0.916 V | 1.055 / 0.975 V |
| gm at full overdrive, 0.35 V to 0.85 V | 155 to 0 ps | 91 to 0 ps | 164 to 0 ps |
| gm turn-on / turn-off at 0.35 V | 1261 / 1173 ps | 1477 / 1369 ps | 1104 / 1035 ps |
| turn-off minus turn-on, latest, gm / gb | -71.1 / -45.5 ps | -96.0 / -46.1 ps | -43.6 / -50.8 ps |
| gb starts to fall before gm, least | 47.5 ps | 73.6 ps | 33.7 ps |
| gb high | 1.525 to 1.547 V | 1.430 to 1.495 V | 1.523 to 1.539 V |
| gd and gbd high | 1.38 to 1.50 / 1.49 to 1.60 V | 1.25 to 1.36 / 1.36 to 1.51 V | 1.40 to 1.61 / 1.51 to 1.60 V |
| highest gate | 1.819 V | 1.754 V | 1.810 V |
| gm fall at 0.6 V | 92 ps | 93 ps | 93 ps |
| Ron at 0.6 V | 104 Ohm | 123 Ohm | 97 Ohm |
| energy a frame from vdd | 1756 fJ, 31.9 fJ per um | 1567 fJ | 2118 fJ, 38.5 fJ per um |
| pedestal, 0.35 V to 0.85 V | +16.3 to -42.3 mV | +48.3 to -171.0 mV | +10.6 to -19.9 mV |
| held change as in swings down / up | -5.0 / +9.8 mV | -3.4 / +9.0 mV | -6.4 / +5.6 mV |

- Every gate turns off before it turns on at all three corners, by 43.6 ps or more (gm at ff 85 C). gb still leads gm by 34 ps or more, and every gate stays below 1.95 V.
- The gates now close 44 to 112 ps sooner after phi falls than they open after phi rises, where attempt 7 held them up to 527 ps longer. Full overdrive at 0.35 V falls from 340 to 679 ps to 91 to 164 ps, and no level above 0.65 V reaches it, none above 0.55 V at ss -40 C. The boost itself is 0.01 to 0.04 V lower at 0.35 V and up to 0.04 V lower at 0.85 V.
- gb is 0.02 to 0.07 V lower than in attempt 7, 1.43 V at the least, at ss -40 C.
- The bottom lead is 34 to 74 ps, against 48 to 198 ps in attempt 7.
- At ss -40 C the pedestal grows with the step from vcm, +48 mV at 0.35 V and -171 mV at 0.85 V, which we read as a sample that has not settled in the shorter on-time. We have not separated the shares of the two switches in it. At tt the pedestal reaches -42 mV at 0.85 V, against -17 mV in attempt 7.
- The energy is 18 % higher at tt and 35 % higher at ff 85 C than in attempt 7, and the area of branch_c3 grows from 7342 to 7846 um2. An lvt pfet at L 0.35 um has 2.3 times the gate area of a standard one of the same width.
- The hand check of the gm fall now misses by a little, 1.66 times C dV / I against a band up to 1.6.

`branch.rs` holds attempt 8. It meets the turn-off rule on the extracted cell, but the shorter on-time costs full overdrive, gb level, bottom lead and the settling at ss -40 C.

| Check | Result |
|---|---|
| drc, lvs | pass for all eight cells in `signoff run --only drc,lvs` at commits 9e01a67 and 1f647e6 |
| pex, lef | pass for all four cells in `signoff run` of the merged tree |
| fault `shorted_branch_cap` | fails lvs on attempt 8, in `signoff run` of the merged tree |
| `cargo test -p tolket-layout` | the sizing rule, the kit limits at the smallest and largest branch, the lvt pfets of the chain and the window, the dummy drives, the placement of every device and the refusal of a switch below the kit's minimum |
| the cell bench | runs at three corners on attempt 8; gate peak, turn-off, bottom lead and the energy hand check pass, the full-overdrive, pedestal, droop, energy, area and fall hand-check budgets miss |
