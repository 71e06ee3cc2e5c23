# Branch cells

The cells `branch_c1` to `branch_c4` hold everything of one correlator branch except its capacitor: the bootstrapped top switch and its dummy, the bottom switch and its dummy, and one clock chain from the branch's phase that serves both. Tolket draws one cell for each branch size up to the parked branch, and the mirrored branches share them. The switch and dummy widths come from `design.toml`, and every other device follows the switch width by the rule in `crates/tolket-layout/src/branch.rs`.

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

- Phi drives one minimum inverter and two buffer stages. The chain gives `ck`, `ckb`, `on` and `onx`, and from `onx` the two pull-down signals `pd_top` and `pd_bottom`. Turn-on and turn-off of every gate pass through the same edges of the chain.
- Each gate's pull-down is a stack of one nfet on its own pull-down signal and one on `ckb`, so that it lets go one stage before its bootstrap starts. This is what makes turn-off no later than turn-on, which the first boot_switch missed by 0.45 ns at tt.
- The top gate `gm` is bootstrapped from `in`. The bottom gate `gb` is bootstrapped from `vcm`, and its pull-down signal comes one stage earlier, so it falls before `gm`.
- The top dummy has its own bootstrap capacitor, refilled from the top switch's capacitor during tracking, with its bottom plate held at `in` through `gw` while its gate rises. When the window closes its gate floats, so it absorbs a charge set at opening and then ignores `in`. No device of the drive connects to `t` or `b` except the dummies' own channels.
- The bootstrap capacitors are pfet_01v8_lvt devices of L 1 um with the gate on the bottom plate and drain, source and well on the top plate, about 7.5 fF/um2. An nfet capacitor put 30 % of its value from the bottom plate to vss in this kit.
- The layout is seven rows stacked upward: the bottom switch's capacitors, the bottom switch and its drive, the chain in two rows, the top switch and its drive, the top dummy's drive with its capacitor, and the top switch's capacitors. In each row each run of nfets is a group and each run of pfets on one body is its own n-well, with a tap at least every 12 um. A met2 channel above each row carries one track a net, a net that several rows use joins its tracks through a met3 spine, and a p+ tap strip tied to vss lies between each channel and the next row. A p+ guard ring tied to vss surrounds the cell. Each capacitor is split into devices of at most eight fingers, so that a tap sits within 15 um of every p+ diffusion.

## Schematic

The topology and its sizing rule were designed on the schematic, with the drawn diffusions, ideal C3 load (153 fF with 18 fF and 32 fF on the plates) and one-slot phases. The figures below are from that design's bench runs at W = 19.25 um, before the cell was drawn.

| Corner | gm on / off | gb before gm | gm at full overdrive, 0.35 to 0.85 V | Highest gate | Energy a frame | Held change as in swings | Pedestal, 0.35 to 0.85 V |
|---|---|---|---|---|---|---|---|
| tt | 637 / 627 ps | 24 ps | 338 to 272 ps | 1.905 V | 931 fJ | +0.22 / +0.23 mV | +25.5 to +14.4 mV |
| ss -40 C | 1123 / 1025 ps | 40 ps | 101 to 29 ps | 1.823 V | 729 fJ | -2.0 / +1.9 mV | +24.8 to -21.9 mV |
| ss 85 C | 718 / 693 ps | 22 ps | 288 to 67 ps | 1.893 V | 922 fJ | +0.21 / +0.28 mV | +23.5 to +4.8 mV |
| ff -40 C | 596 / 576 ps | 27 ps | 355 to 316 ps | 1.903 V | 931 fJ | +0.25 / +0.24 mV | +27.9 to +19.2 mV |
| ff 85 C | 483 / 455 ps | 16 ps | 342 to 296 ps | 1.901 V | 1004 fJ | +0.25 / +0.28 mV | +21.0 to +9.6 mV |

- Turn-off is no later than turn-on at every corner, every gate stays below 1.95 V, and the held sample moves by less than 1 mV at tt and ff 85 C.
- The top gate reaches full overdrive for at most 355 ps of its 500 ps slot, against the 420 ps asked. Three attempts at it are recorded in the design's notes: a larger pull-up pfet with stronger kick and plate switches gave 0 to 44 ps, and a wider precharge path with a larger capacitor gave 366 to 427 ps but only with turn-off 75 to 100 ps after turn-on. At 1.2 V the pfets give about 60 uA per um, and moving 45 to 55 fF by 1.9 V within 80 ps needs devices several times the switch width.
- The energy is 18.3 fJ per um of gate moved at ff 85 C, against 16. The pedestal was taken with the sizer's fractions, which were fitted for 35 to 51 ps gate falls, and the drawn topology falls in 66 to 132 ps, so the fractions must be fitted again for it.

## Extracted cell

`make test` extracts `branch_c3` with `signoff extract` and runs `tools/branch_bench.py` on it at tt 27 C, ss -40 C and ff 85 C. The bench prints every figure and judges each budget with its margin. No budget is held yet, so a miss is printed and does not fail the run.

The deck `benches/branch_cell.sp` holds one C3 branch. It is the cell with the bank's C3 of 25 units between its plates and the bank's extracted plate parasitics from each plate to vss. Two more copies of the cell stand for the branches in the slots before and after it, on the same input behind the source's 50 Ohm, each with its own load and supplies. We give both the C3 load, which kicks the input harder than the C2 and parked branches that are C3's neighbours in the slice. The previous branch moves the pedestal by up to 3.6 mV at tt and 4.3 mV at ff 85 C against the next branch alone, and by less than 0.2 mV at ss -40 C. With today's delays a top gate stays on for about 1.5 slots, so the branches two and three slots away also overlap the sample. They are left out, because the third copy of the cell alone doubled the run time at the former 5 ps step limit. An ideal conductance returns the plates to vcm in slots 16 to 18, as the share and reset switches do.

The bench finds the switches and the top gate's pull-down in the netlist by their connections, so it runs on any extraction of the cell with the same pins. It prints these figures at every corner.

| Figure | Printed for |
|---|---|
| Ron of the top switch at 0.6 V, and its settled overdrive | the corner |
| peak of gm, gd, gb and gbd, highest gm - in, time at full overdrive | each level |
| rise, fall, turn-on and turn-off delay from phi, of gm, gd, gb and gbd | each level |
| lead of gb's fall before gm's | each level |
| held pedestal, in a table with the falls of gm and gb beside it | each level |
| change of the held sample as in swings from 0.85 V to 0.35 V and back | the corner |
| energy per frame from vdd and from vcm, each and together per um of gate moved | the corner |
| area of branch_c1 to branch_c4 by their LEFs | once |

- The levels are 0.35, 0.45, 0.55, 0.65, 0.75 and 0.85 V, one frame each.
- Edges run between 10 % and 90 % of the gate's peak, and delays from phi's 50 % point to the gate's.
- The dummy gates are high in the hold. Each falls after phi rises and rises after phi falls, so its turn-off runs from phi's rise and its turn-on from phi's fall. Their edges are taken in fractions of the level that they hold, because a held dummy gate sags.
- The pedestal is read 0.5 ns after gm is down, and the energy is the mean over the six level frames at 100 Mb/s.

The budgets are those of the Frame, Pedestal and Switches sections of the architecture. Turn-off against turn-on is judged on gm and gb, and the area on branch_c3. The energy per um counts vdd and vcm together, because the cell's vcm carries the bottom gates' bootstrap charge. It carries no plate charge, since the plates are reset from a source of their own and the levels are even about vcm.

Two hand checks run at tt.

- The energy from vdd is held against the sum of C vdd dV over the switched nets of the cell, within 30 %. Both sides count vdd only. A bootstrapped gate takes its charge once from vdd, when its capacitor refills, and once from in or vcm, which the sum leaves out with the plates and the pins.
- The 90 % to 10 % fall of gm at 0.6 V is held against the integral of C dV / I over the same part of the same edge, within 0.6 to 1.6 times. C is gm's wiring and device capacitance at an operating point. I is the current of a copy of both devices of the pull-down stack at each voltage of a DC sweep, with the stack's gates at the voltages that the run gives at the two ends of the edge. The estimate with the gates at vdd is printed beside it.

The fall check used to miss by 2.0 times, because it took the stack's current at 1.0 V with both gates at vdd for the whole edge. At tt the stack's upper gate `pd_top`, on a regular-threshold nfet, is at 0.92 V when gm starts to fall and at 1.11 V at the end, and the stack's current halves at the foot of the edge. The estimate that follows both is 91.4 ps against 94.5 ps measured (1.03 times). With its gates at vdd the same stack would take 52.4 ps, so the slow drive of `pd_top` adds about 40 ps to the top gate's fall.

The runs take steps of at most 9.7 ps, which pays for the third copy of the cell. Against 5 ps at tt this moves the pedestal by at most 0.17 mV of 175 mV, the held change by 0.003 mV and the fall of gm by 0.2 ps. A limit of 10 ps stopped ngspice at 37.5 ns with a time step too small, at tt and ss -40 C.

Held to two cores with taskset, as CI is, and two corners at a time, tt took 240 s, ss -40 C 257 s and ff 85 C 257 s on the extracted attempt 5. The whole bench took 8.4 min, against 9.6 min for the bench with the next branch alone and 5 ps steps, run just after on the same cores. On this machine's shared cores without taskset the two took 8.6 and 7.0 min, so the bench takes up to a quarter longer than before.

The drawn cell does not sample to its budgets yet. Its row is about 470 um long, and the tracks of the chain's signals run along most of it, so the chain that the schematic sized drives several times the load it was sized for. We tried the chain on the extracted cell five times. Attempts 1 to 3 are runs of a 4 ns deck at tt with the cell drawn and extracted again each time.

| Attempt | Change | ck high at tt | on high at tt |
|---|---|---|---|
| 1 | the design's rule | 0.74 V | 0.01 V |
| 2 | second stage at 0.15 W and 0.30 W in place of 1.6 um and 3.2 um | 0.98 V | 0.61 V |
| 3 | as 2, with the third and fourth stages half as wide again | 0.89 V | 0.75 V |
| 4 | two buffer stages after phi's inverter, the chain and delay line resized with pfets about 2.5 times the nfets, the stages that drive the switches moved next to them, and a wider bottom pull-down | 1.23 V | 1.29 V |
| 5 | as 4, with the chain's pfets wider again for ss -40 C, where a pfet gives 25 uA per um against 185 uA for an lvt nfet, and a wider top pull-down | 1.23 V | 1.30 V |

Attempt 4 switched at tt and ff 85 C, but at ss -40 C its chain did not pass the 500 ps phase. Attempt 5 was drawn in one row about 470 um long. The figures below are from the cell bench on it, one run a corner.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| the chain switches | yes | yes | yes |
| highest gm - in at 0.35 V and 0.85 V | 1.00 V and 0.74 V | 0.69 V and 0.27 V | 1.02 V and 0.86 V |
| gm at full overdrive, at 0.35 V | 0 ps | 0 ps | 39.5 ps |
| turn-off no later than turn-on, least margin | 51.8 ps | 98.4 ps | 34.3 ps |
| gb before gm, least | 11.6 ps | 22.0 ps | 7.3 ps |
| highest gate | 1.554 V | 1.291 V | 1.668 V |
| energy a frame from vdd | 2328 fJ, 42.3 fJ per um moved | 1974 fJ | 2522 fJ, 45.9 fJ per um moved |
| pedestal, worst | -174 mV | -250 mV | -58 mV |

- The chain swings fully within the slot at every corner and both gates rise and fall. Turn-off comes before turn-on for both, and every gate stays below 1.95 V.
- The top gate reaches only about in + 1.0 V at 0.35 V and in + 0.7 V at 0.85 V at tt.
- At ss -40 C the delay line resets slowly, so the bootstrap capacitors are still partly empty when the next frame starts (cp at 1.03 V where it should be 1.2 V), and the gates rise only a little above their inputs.
- The energy is 42 to 46 fJ per um against 16. The area is 9011 um2 by its LEF, against 500 um2 for the largest branch.

We took the long wires of the row to be the cause and drew the cell again in stacked rows (attempt 6, the cell as committed), with the same devices. Its LEF is 103.0 um by 83.3 um, 8582 um2. In the extracted cell ckb carries 91 fF of wiring and junctions, on 89 fF and ck 42 fF. The cell samples no better, so the wiring is not what limits it. A variant, attempt 6b, also widened the capacitors' refill paths four times, added a pfet beside the top kick nfet and made the top capacitor 11 um2 per um of switch. At tt it held gm at full overdrive for 237 ps at 0.35 V, but at ss -40 C neither gate rose above 0.04 V, and at ff 85 C turn-off came 2.3 ps after turn-on. We went back to attempt 6. The figures below are from the cell bench on attempt 6 (tt and ff 85 C in one run, ss -40 C in another), and on attempt 6b at all three corners.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| highest gm - in at 0.35 V and 0.85 V | 0.96 V and 0.66 V | 0.66 V and 0.29 V | 0.97 V and 0.77 V |
| highest gb | 1.28 V | 0.62 V | 1.39 V |
| gm at full overdrive | 0 ps | 0 ps | 0 ps |
| pedestal, 0.35 V to 0.85 V | +75.9 to -220.8 mV | +248.4 to -250.3 mV | +6.6 to -81.3 mV |
| energy a frame from vdd | 2451 fJ | not read | 2655 fJ, 48.3 fJ per um moved |
| attempt 6b, highest gm - in at 0.35 V and 0.85 V | 1.05 V and 0.83 V | gm below 0.04 V | 1.05 V and 0.86 V |
| attempt 6b, pedestal worst | -201.2 mV | -250.5 mV | -77.2 mV |
| attempt 6b, energy a frame from vdd | 2713 fJ | 1628 fJ | 2911 fJ, 52.9 fJ per um moved |

Probes of attempt 6b at tt show what limits the driver.

- Each stage of the chain takes about 150 ps at 1.2 V. gm and gb rise two stages after `on`, through the fall of their pass pfets' gates, while turn-off starts one stage after ckb. The gates are therefore high for about 300 ps of the 500 ps phase.
- The bottom bootstrap's lower plate reaches only 0.44 to 0.5 V, not vcm, before turn-off starts, so gb peaks near 1.3 V. Three times the kick width did not raise it. With vcm + 0.7 V on its gate the bottom switch does not hold b at vcm while the capacitor charges, and b rises by up to 0.15 V. This is most of the pedestal, which follows the input level.
- The top dummy's capacitor is refilled from the top switch's capacitor while the switch tracks, and takes charge from the boost.

The driver itself must change. The boosters of `doc/booster.md`, a plain bootstrap whose pull-down acts one stage before the boost starts, reach vcm + 0.93 V and turn off more than 200 ps before they turn on, at about 10 fJ per um.

| Check | Result |
|---|---|
| drc, lvs, pex, lef | pass for all four cells in `signoff run` |
| fault `shorted_branch_cap` | a met1 strap joins the plates of branch_c3's main bootstrap capacitor in the layout only, and lvs fails |
| the cell bench | runs at three corners; the full-overdrive, pedestal, droop, energy and area budgets miss, and both hand checks pass |
