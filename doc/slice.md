# Correlator slice

`corr_slice` is the seven-branch slice, assembled from the cells that `tolket views` draws at the sizes of `design.toml`. Its schematic instantiates the other cells by name, and its layout is drawn whole, as one flat cell. It is listed in `signoff/correlator.toml` and passes drc, lvs, pex and lef.

## Schematic

| Instance | Cell | Connections |
|---|---|---|
| `xbranch1` .. `xbranch7` | `branch_c1`, `branch_c2`, `branch_c3`, `branch_c4`, `branch_c3`, `branch_c2`, `branch_c1` | in, t_k, b_k, vcm, phi_k, vdd, vss |
| `xbank` | `cap_bank` | t1 .. t7, b1 .. b7, vss |
| `xshare_booster` | `booster_s` | phi_s, share_gate, share_dummy_gate |
| `xreset_booster` | `booster_r` | phi_r, reset_gate, reset_dummy_gate |
| `xshare_<plate>` | nfet_01v8_lvt | plate to out or outb, gate share_gate |
| `xshare_<plate>_dummy` | nfet_01v8_lvt | drain and source on the node, gate share_dummy_gate |
| `xreset_out`, `xreset_outb` | nfet_01v8_lvt | node to vcm, gate reset_gate, each with a dummy on the node |

The negative branches use the cells of their positive images. Each plate that joins out in the share (t1, t2, t3, b5, b6, b7) has its share switch to out, and each plate that joins outb (b1, b2, b3, t5, t6, t7) its switch to outb. The parked branch has none. Every share and reset switch has a half-size dummy on the node side, as the sizer's node model has it.

| Pin | Direction | Layer |
|---|---|---|
| in | input | met3 trunk |
| phi1 .. phi7, phi_s, phi_r | input, clock | met3 trunk |
| out, outb | output | met3 trunk |
| vcm | inout | met3 trunk |
| vdd, vss | power, ground | met3 trunk |

The top cell also labels t1 .. t7 and b1 .. b7 on their trunks, so that benches probe them by name.

## Layout

The cells stand in two columns on either side of a vertical channel of met3 trunks, one trunk a net. Every cell faces the channel with the met2 tracks of its ports, and each track runs on in met2 to its trunk through a via2. Cells of the left column are drawn reflected, so that their ports face the channel too.

- The right column holds the bank, with two switch groups above it for the positive half and two below it for the negative half. Beyond them stand branch 1 and branch 3 above, and their images, branches 7 and 5, below.
- The left column holds the parked branch beside the bank, the share booster above it and the reset booster below it, and branch 2 and branch 6 beyond them.
- The positive branches are placed smallest first, alternately right and left, so that the smallest capacitors have the shortest plates. Every negative branch is the image of its positive one across the bank's centre line.
- The bank's plate buses run straight out of the bank in met3, the positive half and the parked branch upward and the negative half downward. Each meets a met2 track that runs to the channel. The tracks are ordered by bus, so that no bus crosses another's track.
- The switch groups are split by half and by node. No plate then runs past the bank to its switch, and out and outb plates never share a group. Each group is a row of transistors with its own met2 channel and p+ guard ring.
- Plate trunks stand 1.6 um apart and the bank's plate tracks 1.2 um apart. The other trunks stand 0.8 um apart. The plates that join outb lie on one side of the vss trunk and those that join out on the other.
- Every cell keeps its own guard ring and taps, so the slice needs none of its own.

A cell of the left column is moved up in steps of 0.23 um until none of its met2 runs comes within 0.14 um of a run from the right column. The layout fails with the cell's name where 40 steps are not enough.

The slice covers 129,490 um2 (`corr_slice.area_um2`, signoff run at 63082eb), against the stretch limit of 5,000 um2. The branch cells alone cover 7,554 to 7,870 um2 each.

## Wiring that the slice adds

`make slice-wiring` extracts the slice and writes `design/reference/slice_parasitics.toml` with `tools/slice_wiring.py`. Each figure is every extracted capacitor on the net, the bank's and the cells' own wiring included. The sizer reads the file.

| Net | Bank alone (fF) | Slice (fF) |
|---|---|---|
| t1 | 13.7 | 43.8 |
| b1 | 18.1 | 43.0 |
| t3 | 18.7 | 66.8 |
| b3 | 34.8 | 79.2 |
| t4 | 4.6 | 26.2 |
| in | | 296.9 |
| out | | 44.4 |
| outb | | 52.0 |

The figures are from the extraction of the slice at 6dc78ea, as committed in `slice_parasitics.toml`. The first floorplan, extracted at 7ee81d6, put every out switch above the bank and every outb switch below it. Plates then ran past the bank to their switches, and t1 carried 47.1 fF, with 11.4 fF of coupling to t2. The bank's tracks and the plate trunks at the signal pitch added another 5 fF to each plate.

## Sizing against the slice

The sizer reads the slice's wiring through `--slice` and uses it in two places.

- Every branch other than branch 3 is widened where its own plates need it to track as fast as branch 3 does at its slowest corner. In proportion to their units, branches 1 and 7 would get 2.33 um and branch 4 0.78 um beside plates of 26 to 44 fF, and they would track slowest. They are drawn at 4.18, 4.16 and 1.96 um.
- The predicted track bandwidth at tt adds the in node's time constant, 50 Ohm times its wiring, the diffusion of every device on in and the gate of the branch that tracks.

The widening costs weight. The bank bench shares the extracted bank through ideal switches with the sized switches' junctions on the plates. With branches 1 and 7 at 4.2 um it gives C1 +17.6 % and -C1 -29.9 % at tt (`make bench-bank` at 2533593), where the proportional 2.33 um gave +13.9 % and -26.3 % (doc/cap_bank.md). The other weights moved by less than 0.01 points.

sizing.md also reports the widths that the same rule would need to reach 2.2 GHz at the slowest corner with the slice's wiring. They are not drawn.

The driver of a small branch drives tracks about as long as those of branch 3. In proportion to its switch, branch 1's chain took 2.3 ns to raise its clock at ss 85 C, and its bottom gate rose only to 1.0 V. Every branch's bootstrap devices and capacitors are therefore drawn for at least an 8 um switch, and its clock chain for at least a 16 um switch. With the chain of an 11.63 um switch, branch 2's top gate did not pass 0.28 V in a 0.5 ns phase at ss -40 C. The capacitors stay at the lower floor, because a larger one lifts the top gate of a small switch towards in + vdd. The bottom gate's bootstrap capacitor is twice its former size, which lifts gb from 1.52 V to 1.65 V at ss 85 C in the study below.

| Branch | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Switch width (um) | 4.18 | 11.63 | 19.38 | 1.96 | 19.38 | 11.63 | 4.16 |
| Driver drawn for (um) | 8 | 11.63 | 19.38 | 8 | 19.38 | 11.63 | 8 |
| Clock chain drawn for (um) | 16 | 16 | 19.38 | 16 | 19.38 | 16 | 16 |

## Track bench

The track bench (`benches/track.sp`, doc/track.md) runs at every corner on the extracted slice. The figures below are from `signoff run signoff/correlator.toml` at 63082eb, whose slice differs from the final one only by the merged trunk vias.

| Corner | Branch 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| tt | 1.925 | 1.959 | 1.994 | 2.199 | 2.038 | 2.090 | 2.189 |
| ss -40 C | 1.374 | 1.580 | 1.700 | 1.945 | 1.783 | 1.811 | 1.937 |
| ss 85 C, void run | 1.475 | 1.428 | 1.439 | 1.638 | 1.484 | 1.503 | 1.609 |
| ff -40 C | 2.740 | 2.762 | 2.713 | 2.939 | 2.751 | 2.865 | 2.935 |
| ff 85 C | 2.254 | 2.275 | 2.263 | 2.425 | 2.302 | 2.380 | 2.434 |

All figures are bw_ghz. At ss 85 C the run is void, and signoff takes no value from it. In the normal frame there the top gates of branches 2 and 6 peak below 0.6 V, those of branches 1, 4 and 7 stay too low to conduct at a 0.6 V input, and no branch settles its sample. The row's figures there are those that the post script printed from the track windows. `track_bw` passes at the ff corners only and stands in `signoff/pending`.

The positive branches track slower than their images. At the step of its window, branch 1's gates stood at 1.548 V and 1.534 V, against 1.605 V and 1.608 V for branch 7 (tt, `signoff sim` at 63082eb). In the normal frame both top gates peak at 1.59 V. The bootstrap capacitors refill slowly, through two stacked nfets of 0.04 um per um of switch, about 5 ns for C3's. Branch 1's window comes 9.5 ns after its slot in the measured frame and branch 7's 39.5 ns after, so the later windows read high. A real frame gives every branch about 9.5 ns, as branch 1 had.

We tried refill devices four times wider and a top refill pfet three times wider (`signoff sim` on a build of 2533593 so changed). The windows then read 1.97 to 2.10 GHz at tt, evenly, but at ss 85 C five top gates no longer switched in the normal frame, because the wider refill pfet hangs its gate on gm. We kept the narrower devices.

The gate edges of the normal frame miss the Frame rules at every corner.

| Margin, ps | tt | ss -40 C | ff -40 C | ff 85 C |
|---|---|---|---|---|
| top gate at full overdrive, less 420 | -420 to -332 | -420 to -345 | -367 to -297 | -420 to -361 |
| aperture less six time constants | -76 to -14 | -275 to -71 | +68 to +95 | -4 to +28 |
| bottom lead less 20 | +25 to +46 | +49 to +75 | +16 to +30 | +14 to +27 |
| collision | +1 or more | +26 or more | -18 or more | -11 or more |
| turn-off against turn-on | +40 to +66 | +37 to +72 | +8 to +31 | +47 to +68 |
| share after the last top gate, less 100 | +405 or more | +1193 or more | +540 or more | +184 or more |
| next frame | +690 or more | +145 or more | +466 or more | +830 or more |

The top gates rise about 1.2 ns after their phases at tt and fall as soon after their phases fall, so in a 0.5 ns slot a gate holds in + 1.0 V for 123 ps at most.

## Prediction against the bench

`make check-track` holds the sizer's predicted bandwidth of every branch at tt against the bench's. The sizer counts on in the slice's extracted wiring, the diffusion of the top switches and of the bootstrap devices beside them, and the gate of the branch that tracks, which its bootstrap capacitor carries along with in.

| Branch | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Predicted (GHz) | 2.633 | 2.422 | 2.303 | 2.679 | 2.316 | 2.443 | 2.624 |
| Bench at 63082eb (GHz) | 1.925 | 1.959 | 1.994 | 2.199 | 2.038 | 2.090 | 2.189 |
| Ratio | 0.731 | 0.809 | 0.866 | 0.821 | 0.880 | 0.855 | 0.834 |

Every ratio is within the 30 % that the check allows, and the check is held. Before the bootstrap devices and the tracking gate were counted, branch 1 read 0.66 of its prediction. The prediction still takes the bottom gate at vcm + vdd, 1.8 V, where the bench's bottom gates stand at 1.53 to 1.63 V at the step.

## Track bandwidth of one branch alone

`study/track_alone/track_alone.py NETLIST CORNER BRANCHES` runs one branch of the extracted slice from rest, its phase high from 0.1 ns, with the 10 mV step at 3.0 ns, and reads the time to 63 % of v(t_k) - v(b_k). We used it to choose the sizes above, on slices built at the sizes shown. Where the widths differ from the sizer's, we edited `build/reference/design.toml` by hand and ran `tolket views` on it.

| Slice | Branch 3 switch | gb capacitor | Branch | Corner | Time constant | Bandwidth |
|---|---|---|---|---|---|---|
| sizer's widths at 4aa64ec | 19.38 um | 4 um2 per um | 3 | ss 85 C | 112.0 ps | 1.42 GHz |
| 8 um drivers, branch 1 at 8 um, branch 4 at 4 um | 19.38 um | 4 | 1 | ss 85 C | 76.3 ps | 2.09 GHz |
| same | 19.38 um | 4 | 4 | ss 85 C | 68.1 ps | 2.34 GHz |
| widths for 2.2 GHz with the slice's wiring | 44.0 um | 4 | 3 | tt | 71.7 ps | 2.22 GHz |
| same | 44.0 um | 4 | 3 | ss 85 C | 89.2 ps | 1.78 GHz |
| branch 3 and 5 at 28 um, 2 and 6 at 16.8 um | 28.0 um | 4 | 3 | ss 85 C | 100.3 ps | 1.59 GHz |
| same | 28.0 um | 8 | 3 | ss 85 C | 92.1 ps | 1.73 GHz |
| same | 28.0 um | 8 | 3 | ss -40 C | 77.6 ps | 2.05 GHz |
| same | 28.0 um | 8 | 3 | tt | 70.7 ps | 2.25 GHz |
| branch 3 and 5 at 40 um, 2 and 6 at 24 um | 40.0 um | 12 | 3 | ss 85 C | 84.3 ps | 1.89 GHz |
| same | 40.0 um | 12 | 2 | ss 85 C | 78.3 ps | 2.03 GHz |
| drawn at 105ab75 | 19.38 um | 8 | 3 | ss 85 C | 106.0 ps | 1.50 GHz |
| same | 19.38 um | 8 | 1 | ss 85 C | 94.9 ps | 1.68 GHz |
| same | 19.38 um | 8 | 3 | tt | 77.5 ps | 2.06 GHz |
| same | 19.38 um | 8 | 4 | tt | 71.1 ps | 2.24 GHz |

Widening the switches does not reach 2 GHz at ss 85 C. The in node limits it. At 40 um it carries 335 fF of extracted wiring and the diffusions of 422 um of devices, the top switches and the bootstrap devices that sit on in, and while a branch tracks its bootstrap capacitor hangs its gate's load on in as well. Through 50 Ohm that is about 35 ps of the 80 ps that 2 GHz allows. Each wider switch adds to it, so the bandwidth gains less with every step. The branch cells carry 25 to 50 fF of in wiring each, because in runs through several rows of cells that are 15 times their area budget.

We keep the sizer's widths for branch 3. The wider slices gain 0.2 to 0.4 GHz at ss 85 C for 45 to 65 % more extracted devices, and every slice bench runs that much longer.
