# Capacitor bank

The bank `cap_bank` holds the template capacitors of one slice as square cap_mim_m3_1 units of one size. Tolket draws it from the unit counts of the template, so another specification gives another bank without hand edits.

## Design

Each capacitor k has its own top plate net t_k and bottom plate net b_k. The units sit on an odd-by-odd grid with the parked branch's single unit at the centre. Every other capacitor's units have their centroid exactly at the grid centre in both axes. A complete ring of dummy units surrounds the active units, and a p+ tap guard ring tied to vss surrounds the bank.

- The unit is 1.6 um square until the sizer sets it.
- The y pitch is the side plus 1.48 um, so that the bottom plates stay 1.2 um apart (capm.2b).
- The x pitch is the side plus 1.8 um. At the plan's side plus 1.48 um there is no room for a bottom-plate contact. A via2 must keep 0.1 um from the capm (capm.8) and any other met3 must keep 1.34 um from it (capm.11), so each plate carries a tab on its right that holds its via2, and the wider x pitch keeps that tab 1.34 um from the next capm.
- Each line of units carries two met4 tracks over the capm, one for each of at most two capacitors. A unit's top plate reaches its track through via3 on the capm. The tracks leave the line through the gaps above and below it and run to the top-plate buses at the right.
- Bottom plates go down through via2 in the tab and a short met2 jog to two met2 tracks under the line, which run to the bottom-plate buses.
- The buses are met3, the top-plate buses first and then the bottom-plate buses, so that no capacitor's two plates run side by side.
- Dummies tie their top plate to their own tab through via3 and their plate through via2 and via1 to met1 lines under the column gaps, which end on the guard ring.

| Port | Meaning |
|---|---|
| t1 .. t7 | top plate of capacitor k, met3 bus |
| b1 .. b7 | bottom plate of capacitor k, met3 bus |
| vss | guard ring and dummies, met1 |

## Placement

Only two top-plate tracks fit over a line of 1.6 um units, and met4 tracks cannot cross, so each line holds at most two capacitors. Tolket searches the grid sizes from the smallest up. For each size it splits every capacitor's units over a few lines so that the line-weighted sum is zero, then lays each line's contiguous segment so that every capacitor's column sum is zero. Spare places become dummies at the ends of the lines, where no track runs over them.

For the reference counts 3, 15, 25, 1, 25, 15, 3 the search gives 11 by 9 active places inside a 13 by 11 grid: 87 active units and 56 dummies. Both searches stop after a fixed number of nodes, and a template for which no grid is found is refused with its counts named, before any view is written. A capacitor may spread over at most three lines, so large counts are refused: the accepted 4.01 ns specification at 50 Mb/s, with counts 2, 18, 88, 144, 1, 144, 88, 18, 2, has no placement yet.

## Checks

`make check-layout` runs `tools/check_layout.py` on the built GDS. It finds the units and the capacitor of each by connectivity through via3, met3, via2 and the labels. It reports a capacitor whose centroid is off the centre, a gap in the dummy ring or an active unit on it, an open guard ring of the bank or of a switch cell, and a unit whose plates do not belong to one capacitor.

Three planted faults guard the bank, each a patch in `tests/faults/` that signoff applies to a copy.

| Fault | Patch | Fails |
|---|---|---|
| mim_spacing | moves one dummy so that its capm is 0.8 um from its neighbour | drc |
| drop_dummy | leaves out one dummy of the ring | `make check-layout`, says dummy |
| drop_guard_ring | leaves out the bank's guard ring | `make check-layout`, says guard ring |

## Extracted capacitance

`tools/bank_bench.py` runs one ngspice AC deck at tt 27 C on the netlist that `signoff extract` writes. For each capacitor it drives the top plate with the bottom plate at 0 V, then the bottom plate with the top plate at 0 V. The current out of the undriven plate gives the capacitor, and the rest of the driven plate's current gives that plate's parasitic to the rest of the bank. The hand value is N_k times the kit's unit, 2 fF/um2 on the drawn side plus the kit's 0.15 um edge term, which is 6.125 fF. A test holds the AC figures of C3 against the extracted netlist's own capacitors added up by net.

The figures below are from `make bench-bank` on the reference bank.

| Capacitor | Units | Extracted | Hand | Error | Top plate per unit | Bottom plate per unit |
|---|---|---|---|---|---|---|
| c1 | 3 | 19.13 fF | 18.38 fF | +4.09 % | 3.89 fF | 4.78 fF |
| c2 | 15 | 95.27 fF | 91.88 fF | +3.70 % | 1.20 fF | 1.95 fF |
| c3 | 25 | 158.93 fF | 153.12 fF | +3.79 % | 0.73 fF | 1.28 fF |
| c4 | 1 | 6.38 fF | 6.12 fF | +4.23 % | 5.08 fF | 6.14 fF |
| c5 | 25 | 158.79 fF | 153.12 fF | +3.70 % | 0.79 fF | 1.43 fF |
| c6 | 15 | 95.44 fF | 91.88 fF | +3.88 % | 1.35 fF | 2.04 fF |
| c7 | 3 | 19.16 fF | 18.38 fF | +4.27 % | 4.34 fF | 5.04 fF |

Every capacitor lies within 5 % of its hand value. About 0.24 fF of each unit's excess is the extraction's fringe between the top plate and the plate rim, which is the same in every unit and leaves the weight ratios alone.

The plate parasitics per unit are not alike. The tracks and buses of the small capacitors are about as long as those of the large ones, so c1 and c7 carry 3.9 to 5.0 fF per unit on each plate against 0.7 to 2.0 fF for c2, c3, c5 and c6. The second review's case 1 needs the extracted C_tk / C_k to match across the shared branches to 0.006, so this stays open on the pending list under the bank.

## Loading of the output pair

During the share, t1, t2, t3, b5, b6 and b7 join out, and b1, b2, b3, t5, t6 and t7 join outb. We added up the wiring capacitors of the extracted reference bank by the node that each plate joins. Out carries 41.8 fF to vss and outb 38.4 fF, and 61.0 fF of wiring runs between the two groups, of which about 20 fF is the fringe of the units themselves. The sizer's correlation budget counts these with the share switches' junctions and the 10 fF loads. With the 527 fF of shared units, a rough sum gives a gain near 88 %, short of the 92 % that the plan asks the sizer to predict, so the bank's wiring has to shrink before the budget can close. This was a sum over the netlist, not a simulation of the share.

## Share weights

`make bench-bank` also shares the extracted bank onto out and outb through ideal switches, as finding P3 of the design review asks, and prints the weight of every shared branch. The deck is `benches/bank_share.sp`. `tools/bank_bench.py` fills in the kit's corner, the extracted netlist and one include line with the branches of `design.toml`, so a bank with another number of branches runs unchanged.

- Every switch is an ngspice `sw` of 100 Ohm on and 1 TOhm off.
- Each plate carries the junctions of its sized switches as one capacitor to vss. The top plate has the sample top switch's drain, both sides of the top dummy, the share switch and both sides of the share dummy. The bottom plate has the sample bottom switch, both sides of the bottom dummy and the same share parts. The parked branch has no share switch.
- The junction per um of width comes from an operating point at each corner of an off 10 um nfet_01v8_lvt with the sizer's 0.3 um diffusion strips, drain and source at vcm.
- Out and outb carry 10 fF each. The reset switches' junctions are left out.
- Branch k samples in the k-th slot of 1 ns, t_k from its own input and b_k from vcm. The share closes one slot after the last branch, and the pair is read 1 ns later with the share still closed. The reset then returns the pair and every plate to vcm, the parked plates through reset switches that only the bench has.
- The frames are a warm-up, a reference with every input at vcm, one frame per branch with its input 100 mV above vcm, and the aligned frame with every input at vcm + s_k x 100 mV.

The weight error of branch k is 100 (r_k / r_3 - s_k N_k / N_3) / (N_k / N_3), where r_k is the step of out - outb in branch k's frame less the reference frame's. The leak of the parked branch is 100 r_4 / r_3, and the gain is the aligned frame's step over 100 mV. For another template the reference is the positive branch with the most units.

The branches sample in the slice's order, so that a step couples into the plates that the earlier branches hold. With every branch sampled at once no node moves in the share when only the parked plate carries a step, and the leak reads zero whatever the bank.

### Corners

We run tt and the two capacitance extremes of the corner set. The kit sets the MIM corner in its passive parameter files: `parameters_cap_high.spice` and `parameters_cap_low.spice` move sw_cap_mim_ca and sw_cap_mim_dw at corner_factor = 1. A 1.6 um unit is then 7.59 fF high and 4.88 fF low, against 6.125 fF nominal. The kit's ss and ff sections include the nominal file, so the bench swaps the high file in at ss and the low file at ff, as the sizer does. The junctions are largest at ss 85 C and smallest at ff -40 C, so these two corners hold every capacitance of the bench at its extremes. In one run of all five corners, ss -40 C and ff 85 C moved no figure by more than 0.1 point from them. The extracted wiring capacitors are the same at every corner.

### Checks

- At tt the bench solves the same frames by charge conservation in Python, over every capacitor of the extracted netlist, the MIM units at the kit's area and edge terms, the junctions at the tt figure and the loads. The two must agree within 0.05 points on every weight error and the leak and within 0.1 point on the gain, or the run fails.
- An ideal bank of N_k units per branch, with no parasitics, junctions or loads, goes through both calculations and must give no error, no leak and a gain of 100 % within 0.001 points.
- The deck integrates with gear. The trapezoidal rule rang on the femtofarad wiring capacitors behind 100 Ohm and left 13 uV on the pair, about 0.3 % of C1's response. The charge calculation found it.
- Every shared branch must lie within 0.3 % of N_k / N_3, the parked leak within 0.1 % and the gain at 95 % or more. A miss is printed and does not fail the run while no budget is held. An input that cannot be read, a missing figure or an ngspice error fails it.

### Figures of the reference bank

The figures below are from `make bench-bank` at commit b3ce207, on the bank that this tree extracts.

| Figure | tt | ss 85 C | ff -40 C | Budget |
|---|---|---|---|---|
| C1 | +11.32 % | +9.36 % | +13.83 % | within 0.3 % |
| C2 | +0.96 % | +0.80 % | +1.16 % | within 0.3 % |
| -C3 | +2.72 % | +2.23 % | +3.37 % | within 0.3 % |
| -C2 | -1.31 % | -1.10 % | -1.58 % | within 0.3 % |
| -C1 | -23.40 % | -19.34 % | -28.60 % | within 0.3 % |
| parked leak | +0.38 % | +0.31 % | +0.46 % | within 0.1 % |
| gain | 97.31 % | 97.81 % | 96.67 % | 95 % or more |
| junction per um | 0.431 fF | 0.503 fF | 0.352 fF | |

Every shared branch and the leak miss at every corner, and the gain meets its budget. The charge calculation agrees with ngspice at tt within 0.0006 points on every weight error and the leak, and on the gain to four decimals. The ideal bank departs by at most 0.00001 points in ngspice and not at all in the charge calculation. The whole bank bench took 2.9 s held to two cores with taskset, each share run 0.8 s.

With the junctions left out, the charge calculation gives +12.6, +1.3, +3.1, -1.4 and -25.2 % at tt, a leak of 0.38 % and a gain of 97.0 %, the figures of finding P3. The junctions of the scaled switches add to every branch in proportion to C_k and take 4 to 24 % off each error. The rest is coupling between plates that join opposite nodes in the share, which the routing groups and the trim must remove. The errors grow at ff because the MIM units shrink and the wiring does not.

The sizer's wiring rows in `sizing.md` count half of each top plate's whole parasitic and give C1 +23.7 %, twice the shared figure. Coupling to a plate that joins the same node adds nothing in the share, and coupling to the other node counts in full. The gain of 97.3 % at tt also lies well above the rough sum of 88 % in the section above.
