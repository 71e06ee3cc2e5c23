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

The slice covers 128,350 um2 (`corr_slice.area_um2`, drc run at 105ab75), against the stretch limit of 5,000 um2. The branch cells alone cover 6,841 to 7,870 um2 each.

## Wiring that the slice adds

`make slice-wiring` extracts the slice and writes `design/reference/slice_parasitics.toml` with `tools/slice_wiring.py`. Each figure is every extracted capacitor on the net, the bank's and the cells' own wiring included. The sizer reads the file.

| Net | Bank alone (fF) | Slice (fF) |
|---|---|---|
| t1 | 13.7 | 43.6 |
| b1 | 18.1 | 43.0 |
| t3 | 18.7 | 66.6 |
| b3 | 34.8 | 79.1 |
| t4 | 4.8 | 26.2 |
| in | | 293.2 |
| out | | 44.4 |
| outb | | 52.0 |

The figures are from the extraction of the slice at 105ab75. The first floorplan, extracted at 7ee81d6, put every out switch above the bank and every outb switch below it. Plates then ran past the bank to their switches, and t1 carried 47.1 fF, with 11.4 fF of coupling to t2. The bank's tracks and the plate trunks at the signal pitch added another 5 fF to each plate.

## Sizing against the slice

The sizer reads the slice's wiring through `--slice` and uses it in two places.

- Every branch other than branch 3 is widened where its own plates need it to track as fast as branch 3 does at its slowest corner. In proportion to their units, branches 1 and 7 would get 2.33 um and branch 4 0.78 um beside plates of 26 to 44 fF, and they would track slowest. They are drawn at 4.17, 4.16 and 1.97 um.
- The predicted track bandwidth at tt adds the in node's time constant, 50 Ohm times its wiring and the junctions of every top switch.

sizing.md also reports the widths that the same rule would need to reach 2.2 GHz at the slowest corner with the slice's wiring. They are not drawn.

The driver of a small branch drives tracks about as long as those of branch 3. In proportion to its switch, branch 1's chain took 2.3 ns to raise its clock at ss 85 C, and its bottom gate rose only to 1.0 V. Every branch's chain, bootstrap devices and capacitors are therefore drawn for at least an 8 um switch. The bottom gate's bootstrap capacitor is twice its former size, which lifts gb from 1.52 V to 1.65 V at ss 85 C.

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
