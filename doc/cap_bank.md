# Capacitor bank

The bank `cap_bank` holds the template capacitors of one slice as square cap_mim_m3_1 units of one size. Tolket draws it from the unit counts of the template, so another specification gives another bank without hand edits.

## Design

Each capacitor k has its own top plate net t_k and bottom plate net b_k. The units sit on an odd-by-odd grid with the parked branch's single unit at the centre. Every other capacitor's units have their centroid exactly at the grid centre in both axes. A complete ring of dummy units surrounds the active units, and a p+ tap guard ring tied to vss surrounds the bank.

In the share, t1, t2, t3, b5, b6 and b7 join out, and b1, b2, b3, t5, t6 and t7 join outb. Coupling between two plates that join the same node adds nothing to the weight error, so we wire the bank in these two groups.

- Every line of units holds positive branches only or negative branches only, and line -y holds the other group of line y. Line 0 holds the parked unit and dummies.
- The positive half is drawn with its top-plate tracks running east to buses at the east, and its bottom-plate tracks running west to buses at the west. The negative half is drawn the same way and turned half a turn about the centre unit. Branch n+1-k's units, tracks, buses and trim are then the image of branch k's in both axes, and every plate that joins out is wired at the east and every plate that joins outb at the west.
- A met2 line tied to vss runs in every gap between lines of different groups, and in the gaps beside line 0, with a via1 to each vss line it crosses.
- Two vss met3 buses stand on each side between the group's buses and the parked buses.
- The parked unit is wired from the positive half alone, its top plate east along line 0 and its bottom plate west.
- The unit side comes from design.toml (1.6 um in the reference, as the sizer writes unit_side_um).
- The y pitch is the side plus 1.48 um, so that the bottom plates stay 1.2 um apart (capm.2b).
- The x pitch is the side plus 1.8 um. A via2 must keep 0.1 um from the capm (capm.8) and any other met3 must keep 1.34 um from it (capm.11), so each plate carries a tab on one side that holds its via2, and the wider x pitch keeps that tab 1.34 um from the next capm. Turned units carry the tab on their west side.
- Each line carries two met4 tracks over the capm, one for each of at most two capacitors, and two met2 tracks under it. A unit's top plate reaches its track through via3 on the capm.
- Dummies tie their top plate to their own tab through via3 and their plate through via2 and via1 to met1 lines in the middle of the column gaps, which end on the guard ring. The lines sit in the middle so that turned units share them.

| Port | Meaning |
|---|---|
| t1 .. t7 | top plate of capacitor k, met3 bus, east for the positive branches and the parked one, west for the negative ones |
| b1 .. b7 | bottom plate of capacitor k, met3 bus, west for the positive branches and the parked one, east for the negative ones |
| vss | guard ring, dummies, shields and trim lines, met1 |

## Placement

Only two top-plate tracks fit over a line of 1.6 um units, so each line holds at most two capacitors. Tolket searches the grid sizes from the smallest up, and for each size the sides of the positive lines, with the fewest changes of side first, because each change is a boundary between the groups. It gives each positive capacitor a set of lines whose line-weighted sum is zero, the smallest capacitors first so that they take as few lines as their counts allow, and then lays each line's contiguous segment so that every capacitor's column sum is zero. The negative capacitors take the image of this placement through the centre. A template whose counts are not odd-symmetric has its negative half searched on the opposite lines without the image.

The whole search stops after 4,000,000 nodes, and each grid size and side pattern gets at most 200,000 of them. A template for which no grid is found is refused with its counts named, before any view is written. A shared capacitor needs at least three units, because two units centred on the grid sit at (x, y) and (-x, -y), which are lines of opposite groups.

For the reference counts 3, 15, 25, 1, 25, 15, 3 the search gives 9 by 13 active places inside an 11 by 15 grid, 87 active units and 78 dummies. The grouped bank is larger than the 13 by 11 grid of the ungrouped one, because line 0 now holds only the parked unit.

`cargo run --release -p tolket-layout --example bank_placement` prints the placement time of three banks, and `--example show_bank COUNTS` prints a placement by branch number. These are its figures at commit 0e7cbb7 on this machine.

| Bank | Branches | Units | Outcome | Time |
|---|---|---|---|---|
| reference | 7 | 87 | placed on 11 by 15 after 80,462 nodes | 0.012 s |
| 4.01 ns at 50 Mb/s | 9 | 505 | refused, branch 1 has 2 units | below 1 ms |
| 3, 8, 16, 28, 40, 52, 58, 1, ... | 15 | 411 | refused after 4,000,036 nodes | 1.1 s |

The accepted 4.01 ns specification (tests/cases/width_4p01_50mbps.toml) stands as a miss. Its counts 2, 18, 88, 144, 1, 144, 88, 18, 2 give its outer capacitors two units, which this arrangement cannot place, and the placement test `two_unit_branch_is_refused_with_its_reason` records the refusal. The fifteen-branch bank is refused within the node limit; its test accepts a placement or that refusal.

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

The figures below are from `make bench-bank` on the grouped and trimmed reference bank at commit 4eff1d0, beside those of the ungrouped bank at commit 3f56a6a.

| Capacitor | Units | Extracted | Error | Top plate per unit | Bottom plate per unit | Ungrouped top | Ungrouped bottom |
|---|---|---|---|---|---|---|---|
| c1 | 3 | 19.03 fF | +3.59 % | 4.55 fF | 6.02 fF | 3.89 fF | 4.78 fF |
| c2 | 15 | 95.25 fF | +3.67 % | 0.83 fF | 1.54 fF | 1.20 fF | 1.95 fF |
| c3 | 25 | 158.82 fF | +3.72 % | 0.75 fF | 1.39 fF | 0.73 fF | 1.28 fF |
| c4 | 1 | 6.33 fF | +3.35 % | 4.56 fF | 5.75 fF | 5.08 fF | 6.14 fF |
| c5 | 25 | 158.82 fF | +3.72 % | 0.75 fF | 1.40 fF | 0.79 fF | 1.43 fF |
| c6 | 15 | 95.25 fF | +3.67 % | 0.83 fF | 1.54 fF | 1.35 fF | 2.04 fF |
| c7 | 3 | 19.03 fF | +3.59 % | 4.55 fF | 6.03 fF | 4.34 fF | 5.04 fF |

Every capacitor lies within 5 % of its hand value, and each negative capacitor now matches its positive image to 0.02 fF a unit. The plate parasitics still do not scale with the count. C1 and C7 carry 4.5 to 6.0 fF a unit on each plate, because their three units lie in two lines and their tracks and buses are about as long as those of C3.

We first drew the parked unit with a top-plate track and tab in each half, which balances its leak exactly. Its tracks then ran over both tabs and beside the bottom-plate track, and the bench read C4 6.5 to 6.6 fF, 6 to 7 % over its hand value, so we wire it from the positive half alone.

## Loading of the output pair

`tools/bank_trim.py` adds up the wiring capacitors of the extracted bank by the node that each plate joins in the share. A top plate's capacitance to a plate of the other node counts in full in its weight, and its capacitance to vss or the parked plates in half. It prints each shared branch's weight against N_k / N_3, the load of each node, the wiring between the nodes, the parked leak (the parked top plate's coupling to out less that to outb, over the weight of C3) and the aligned gain of the bank alone through ideal switches. At the capacitance extremes it scales the MIM units by the kit's corner values and keeps the wiring. These are sums over the netlist, not a simulation of the share. The trim loop uses them, and the share deck below judges the result.

| Figure at tt | Ungrouped, 3f56a6a | Grouped and trimmed, 4eff1d0 |
|---|---|---|
| c1 error | +13.41 % | +17.55 % |
| c2 error | +0.51 % | -0.05 % |
| c5 error | -0.31 % | -0.00 % |
| c6 error | +1.83 % | -0.06 % |
| c7 error | +17.48 % | +17.50 % |
| c1 top plate per unit to vss, to the other node | 0.65 fF, 1.25 fF | 1.43 fF, 0.90 fF |
| c3 top plate per unit to vss, to the other node | 0.15 fF, 0.59 fF | 0.38 fF, 0.27 fF |
| out, outb to vss and the parked plates | 47.4 fF, 41.8 fF | 60.9 fF, 60.7 fF |
| wiring between out and outb | 61.0 fF | 27.2 fF |
| parked leak | 0.34 % of C3 | 0.29 % of C3 |
| aligned gain, bank alone | 97.0 % | 98.1 % |

On the ungrouped bank these sums give +13.4 % for C1 where the ideal-switch share gave +12.6 %, a leak of 0.34 % against 0.38 % and a gain of 97.0 % against 97 %. They do not reproduce the -25.2 % of -C1, which the sum over the netlist reads as +17.5 %.

The groups halve the wiring between the nodes and bring C2, -C3 and -C2 within 0.07 % of N_k / N_3 at tt and at both capacitance extremes. C1 and -C1 stay 15.8 % (capacitance high) to 19.5 % (low) heavy, against the 0.3 % budget. Trim only adds weight, so it cannot bring them down, and raising the other branches to them would take about 80 fF of grounded metal on C3. The parked leak of 0.29 % misses its 0.1 % budget, since the parked top plate is wired on the out side of the bank only. The gain meets its 95 % budget. The sizer's own wiring row, which counts half of every top-plate parasitic, reads C1 +28.1 % and C2 +0.58 % from the same extraction (sizing.md).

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

The figures below are from `make bench-bank` at commit b93275d, on the bank in share groups with its trim, and at commit b3ce207 on the ungrouped bank before it.

| Figure | tt | ss 85 C | ff -40 C | tt, ungrouped | Budget |
|---|---|---|---|---|---|
| C1 | +13.88 % | +11.46 % | +16.98 % | +11.32 % | within 0.3 % |
| C2 | -0.84 % | -0.68 % | -1.04 % | +0.96 % | within 0.3 % |
| -C3 | +1.95 % | +1.60 % | +2.41 % | +2.72 % | within 0.3 % |
| -C2 | +0.57 % | +0.48 % | +0.71 % | -1.31 % | within 0.3 % |
| -C1 | -26.25 % | -21.60 % | -32.23 % | -23.40 % | within 0.3 % |
| parked leak | +0.17 % | +0.14 % | +0.21 % | +0.38 % | within 0.1 % |
| gain | 99.14 % | 99.35 % | 98.85 % | 97.31 % | 95 % or more |
| junction per um | 0.431 fF | 0.503 fF | 0.352 fF | 0.431 fF | |

Every shared branch and the leak still miss at every corner, and the gain meets its budget. On the grouped bank the charge calculation agrees with ngspice at tt within 0.009 points on every weight error and the leak, and on the gain within 0.0001 points. The ideal bank departs by at most 0.00001 points. The whole bank bench took 2.9 s held to two cores with taskset, each share run under 1 s.

- The groups halve the wiring between out and outb, which lifts the gain to 99 % and halves the leak.
- C2, -C3 and -C2 come within 2 % but not within 0.3 %. The by-node sums of the section above put them within 0.07 %, so those sums are not a good enough model for the trim.
- C1 and -C1 are not mirror images in the share, although their plates are. The branches sample in turn, and a later branch's step couples into the plates that earlier branches hold, so the first and last branches see different neighbours. The sums over the netlist read -C1 as +17.5 % where the share reads -26.3 %.
- The trim gives mirrored branches one length, so it cannot correct a difference between C1 and -C1, and trim only adds weight, so it cannot bring C1 down.

With the junctions left out, the charge calculation on the ungrouped bank gives +12.6, +1.3, +3.1, -1.4 and -25.2 % at tt, a leak of 0.38 % and a gain of 97.0 %, the figures of finding P3. The junctions of the scaled switches add to every branch in proportion to C_k and take 4 to 24 % off each error. The errors grow at ff because the MIM units shrink and the wiring does not.

The sizer's wiring rows in `sizing.md` now take these share errors at tt from the figures that `make bench-bank` writes. Its earlier estimate, half of each top plate's whole parasitic, gave C1 +23.7 % on the ungrouped bank, twice the shared figure, because coupling to a plate that joins the same node adds nothing in the share.

## Trim

Each top-plate bus at the east of its half has room beside it for a grounded met3 trim line, which hangs from the gap above the branch's highest line and reaches down beside the bus. A met1 line under it ties it to the guard ring. The lengths come from `design/reference/bank_trim.toml`, which `tolket views --trim` reads and `make trim-bank` writes. The passes are a fixed count (`TRIM_PASSES`, two by default), each one drawing and extracting the bank, sharing it with the bank bench and writing the next lengths with `tools/bank_trim.py`.

- Each branch takes its own length, because in the share a branch and its mirror image need not weigh the same.
- A branch can reach any weight per unit between its weight without trim and its weight with 60 um of line. The target is the end of such a range that the most branches reach, the least on a tie.
- A branch above the target whose trim cannot come off far enough, or below it by more than 60 um of line gives, is left as a miss.

The committed lengths come from the first form of the loop, which trimmed mirrored branches alike by the by-node sums of the section on the output pair. Three passes of it gave these lengths at commit f8d1271.

| Branch | Trim line |
|---|---|
| c2, c6 | 10.9 um |
| c3, c5 | 17.7 um |

We then ran three passes of the loop on the share weights, from these lengths, at commit c6a8020 with the loop of this note. The weight errors at tt after each pass were as follows.

| After pass | C1 | C2 | -C3 | -C2 | -C1 |
|---|---|---|---|---|---|
| 0, the committed lengths | +13.88 % | -0.84 % | +1.95 % | +0.57 % | -26.25 % |
| 1 | +13.33 % | -0.33 % | +2.25 % | -0.65 % | -28.70 % |
| 2 | +14.42 % | +0.03 % | +2.09 % | -0.95 % | -29.25 % |

The loop does not settle. Pass 1 added 34 um of line to C3 and took the 17.7 um off -C3, and -C3 still came out heavier against C3 than before. A trim line changes the coupling of its bus to the neighbouring wiring as well as its capacitance to ground, so its effect on the shared weight is not the 0.06 fF per um that the loop assumes, nor of one sign for every branch. We kept the committed lengths. The trim cannot close the 0.3 % budget on this bank, and C1 and -C1 need a placement that keeps their wiring short and alike in the share.
