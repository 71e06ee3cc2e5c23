# Boosters

The cells `booster_s` and `booster_r` drive the gates of the share switches on phi_s and of the reset switches on phi_r. Each gives its switches a boosted clock that rises toward vcm + vdd while its phase is high and is at 0 V in hold. It also gives their dummies the complementary edge, a gate that rises as the switches' gate falls, from the same buffer chain. Tolket draws both from one device table in `crates/tolket-layout/src/booster.rs`, scaled to the gate width that each moves in `design.toml`.

## Design

| Port | Direction | Meaning |
|---|---|---|
| phi | input | the phase, phi_s or phi_r, into one minimum inverter |
| vcm | inout | 0.6 V reference, the bottom plate of both bootstrap capacitors while their gate is on |
| vdd, vss | supply | 1.2 V and ground |
| g | output | gate line of the switches, vcm + vdd less the capacitor's share while phi is high, 0 V in hold |
| gd | output | gate line of the dummies, high in hold, 0 V while phi is high |

| Cell | g moves | gd moves |
|---|---|---|
| booster_s | 62.24 um, two share switches of each unparked branch (1.09, 5.43 and 9.04 um) | 31.12 um, one half-size dummy per share switch |
| booster_r | 62.2 um, two reset switches of 31.1 um | 31.1 um, two dummies of 15.55 um |

All loads are nfet_01v8_lvt of L 0.15 um with their channels near vcm.

- Each gate line is a classic bootstrap from vcm. Its capacitor is charged to vdd while the line is low, then placed between vcm and the line by a pass pfet, so the line rises toward vcm + vdd and can never pass it. This keeps every gate below 1.95 V by construction.
- Phi drives a minimum inverter and three further stages, `phib`, `buffer`, `ckb` and `ck`. g is on while ck is high and gd while ckb is high, so gd starts to rise on the same edge of ckb that pulls g down.
- The pull-down of g acts on ckb, one stage before ck starts the bootstrap, so g turns off sooner after phi falls than it turns on after phi rises. The pfet that drives ckb is about six times its nfet, because at ss -40 C a pfet gives a fraction of an lvt nfet's current and the rise of ckb is on the turn-off path.
- The pass pfet's gate `pg` is released through a stack on `buffer`, two stages early, so that the capacitor is cut from g before its pull-down starts.
- The dummy's capacitor refills while phi is high, which lasts only 1.5 ns for phi_r. Its refill pfet is therefore wide, and its capacitor is 2.0 um2 per um of gate against 1.6 um2 for the switches' one, because gd also carries the longer track.
- The capacitors are pfet_01v8_lvt devices of L 1 um with the gate on the bottom plate, as in the branch cells, in the same well as the pfets of their line.

Every device follows the gate width that it moves: the pfets and nfets of g as a fraction of the switches' width, those of gd of the dummies' width, and the chain of both together, with the kit's 0.42 um as a floor. For the reference the two cells are the same but for the dummy capacitor, which differs by less than 0.1%.

| Device | Role | booster_s |
|---|---|---|
| xi1 | phi's minimum inverter | 0.42 / 0.84 um |
| xi2, xi3, xi4 | buffer, ckb and ck | 1.87 / 4.2, 2.24 / 14, 2.99 / 7 um |
| xm_gate_p, xm_gate_n | pass pfet and pull-down of g | 12.44 um, 9.96 um |
| xm_pgate_n, xm_pgate_e, xm_pgate_v | pg stack and its release | 3.11, 3.11, 4.98 um |
| xm_plate_n, xm_kick_n, xm_charge_n, xm_charge_p | bottom plate to vcm, bottom plate to vss, top plate refill | 6.22, 3.73, 3.11, 2.49 um |
| xc_main | bootstrap capacitor of g | 99.6 um2 |
| xd_gate_p, xd_gate_n | pass pfet and pull-down of gd | 10.89 um, 2.49 um |
| xd_pgate_n, xd_pgate_v | pgd inverter on ckb | 1.87, 2.49 um |
| xd_plate_n, xd_kick_n, xd_charge_n, xd_charge_p | as for g | 3.11, 1.87, 3.11, 9.33 um |
| xc_dummy | bootstrap capacitor of gd | 62.2 um2 |

## Layout

Both cells are one row drawn by `cell::row_cell`, 148.89 um by 13.895 um. The chain sits between the nfets of the two lines, and each line's pfets sit next to its nfets with the capacitor at the outer end of the same well. This keeps `phib`, the minimum inverter's output, at 17 fF and keeps every clock track off the capacitors. The first placement, with the chain at one end, had `phib` at 39 fF and turned g on 1.7 ns after phi at tt.

## Bench

`make bench-booster` runs `benches/booster.sp` through `tools/booster_bench.py` on both extracted cells at tt 27 C, ss -40 C and ff 85 C, one ngspice run a corner and two short operating points for the hand check. Each cell has its own supplies and its loads as nfet_01v8_lvt devices of the design's widths, whose channels sit on a source at vcm for each gate line. A run covers three frames of 10 ns, reads the edges in frame 1 and the energy over frames 1 and 2. Edge points are fractions of the line's peak in the frame, and the high level is the line's mean between its 90% points.

The figures below are from `make bench-booster` at commit 0fac833.

| Figure | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| g high, booster_s / booster_r | 1.525 / 1.537 V | 1.497 / 1.515 V | 1.531 / 1.539 V |
| gd high, booster_s / booster_r | 1.507 / 1.460 V | 1.501 / 1.402 V | 1.507 / 1.477 V |
| highest gate | 1.591 V | 1.589 V | 1.589 V |
| g rise / fall, booster_s | 354 / 107 ps | 709 / 156 ps | 271 / 95 ps |
| gd rise / fall, booster_s | 484 / 318 ps | 796 / 376 ps | 357 / 287 ps |
| g turn-on / turn-off, booster_s | 1099 / 838 ps | 1906 / 1575 ps | 795 / 580 ps |
| g turn-on / turn-off, booster_r | 1094 / 840 ps | 1877 / 1579 ps | 792 / 581 ps |
| turn-off minus turn-on, latest | -254 ps | -299 ps | -211 ps |
| gd 50% after g 50%, booster_s / booster_r | 211 / 221 ps | 372 / 438 ps | 138 / 140 ps |
| charge left per side, booster_s / booster_r | 5.2 / 10.6 % | 1.6 / 16.3 % | 4.5 / 7.2 % |
| energy a frame from vdd, booster_s / booster_r | 704 / 737 fJ | 649 / 696 fJ | 744 / 763 fJ |
| energy a frame from vcm, booster_s / booster_r | 220 / 214 fJ | 204 / 186 fJ | 231 / 228 fJ |
| both boosters, vdd and vcm | 1875 fJ | 1734 fJ | 1965 fJ |
| energy per um of gate moved, booster_s / booster_r | 9.9 / 10.2 fJ | 9.1 / 9.5 fJ | 10.4 / 10.6 fJ |

- Every gate stays below 1.95 V with 0.36 V to spare, and g turns off 211 ps or more before it would by its turn-on delay.
- The charge left per side is half of the switches' charge at the opening edge plus the dummies' charge, as a fraction of that half. The share dummies leave 5% or less. The reset dummy's line reaches only 1.40 to 1.48 V, because its capacitor has less than 2 ns to refill, and leaves 7 to 16%. That charge is common to out and outb.
- The hand check holds the energy at tt against C V2 over the extracted nets, with each net's capacitance from its wiring and an operating point of its devices. booster_s draws 924 fJ against 1086 fJ by hand (0.85 times), within 30%.

We also ran the bench at the other six corners with `python3 tools/booster_bench.py --corner tt_cold --corner tt_hot --corner ss_room --corner ss_hot --corner ff_cold --corner ff_room` at commit ed1e072. The highest gate there is 1.594 V at ff -40 C, and turn-off comes 168 ps or more before turn-on, least at ff -40 C.

## Budgets

| Budget | Limit | Result | Margin |
|---|---|---|---|
| highest gate, every corner | below 1.95 V | 1.594 V | +0.356 V |
| turn-off no later than turn-on, every corner | 0 ps or earlier | 168 ps earlier | +168 ps |
| energy a frame, both boosters, vdd and vcm | 0.4 pJ | 1.965 pJ at ff 85 C | -1.565 pJ |
| area of both boosters | 150 um2 | 4138 um2 by their LEF | -3988 um2 |
| hand energy check at tt | within 30% | 0.85 times | +0.15 |

- The energy budget cannot be met at these loads. The gates of the switches and dummies alone, at the levels reached, take 372 fJ a booster at tt from vdd and vcm, 744 fJ for both. The rest is the chain (about 360 fJ a booster by hand), the wiring and pass devices on g and gd (about 260 fJ), and the capacitors' plates. The sizer predicts 2386 fJ a booster at ff 85 C from its driver fit on boot_switch (sizing.md).
- The area budget cannot be met in one row either. The two bootstrap capacitors take 162 um2 of gate in each cell, against 75 um2 for the whole cell. The 25 transistors each carry about 2.5 um of gate contact, source riser and gap in the row, and the channel above the row takes one met2 track a net. The sizer predicts 4725 um2 a booster from boot_switch.
- The lines turn on 0.79 to 1.91 ns after their phase. The reset line is at its 50% point 1.58 ns after phi_r falls at ss -40 C. The branch schematic turned its top gate on 1.12 ns after its phase there, which would leave the reset down only about 40 ps before branch 1 turns on, against the 100 ps of the frame rules. The extracted branch cell turns its top gate on 2.21 ns after its phase at ss -40 C (doc/boot_switch.md), which leaves more. The slice bench will judge it.

## Checks

| Check | Result |
|---|---|
| drc, lvs, pex, lef | pass for both cells in `signoff run` |
| rebuilt | the committed views in `design/reference/` equal a fresh build |
| `cargo test` | the sizing rule, the placement of every device and the refusal of a load below the kit's minimum |
| `tests/test_booster_bench.py` | each budget just inside and outside its limit, worst picks in both orders, and missing or garbled logs, LEF, netlists and designs |
