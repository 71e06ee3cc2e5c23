# Track bench

The track bench drives the extracted `corr_slice` through two normal frames and then lets each branch track alone. Its deck is `benches/track.sp` and its post script `benches/track.py`. From the second frame the script reads the edges of every switch gate and the margin of every timing rule of the Frame section of the architecture. From the track windows it reads the time constant and bandwidth of each branch. Signoff runs it as the bench `track` at the five corners of the locked set, and the row `track_bw` judges the seven values of `bw_ghz`.

## Bench

| Pin | Drive |
|---|---|
| in | a source through 50 Ohm at 0.6 V, stepped by 10 mV in each track window |
| phi1 to phi7, phi_s, phi_r | ideal pulses from 0 V to vdd, with 30 ps edges that start on the slot and window boundaries |
| out, outb | 10 fF each to vss, for the comparators |
| vcm, vdd, vss | 0.6 V, 1.2 V and 0 V |

| Time | What the pins do |
|---|---|
| 0 to 10 ns | a normal frame that warms the bootstrap capacitors up |
| 10 to 20 ns | the measured frame, phi_k high in slot k-1, phi_s in slots 8 to 17, phi_r in slots 16 to 18 |
| 20 ns + (k-1) x 5.5 ns | the track window of branch k, phi_k high for 3 ns with every other phase low |
| 2.8 ns into each window | the source steps from 0.6 V to 0.61 V |
| 3.5 ns into each window | the source returns to 0.6 V, 0.5 ns after phi_k falls and while the gates are still on |
| 56.56 ns | the run ends, just after the last return |

The first track window starts with phi1 at 20 ns, so its rising edges stand for those of the frame after the measured one. The plates t1 to t7 and b1 to b7 and the outputs start at vcm by `.ic`, as the reset of a previous frame leaves them. The operating point alone leaves them near 0.08 V. The deck takes vcm, slot, frame and the aperture from `build/reference/spice/params.spice` and writes the phases, the source, in, the sixteen gates and the seven held voltages v(t_k) - v(b_k) to `track.txt` in the run folder. The post script reads everything from that file.

We read the edges in the second frame because the first frame after the operating point is not typical. In a scratch deck of two normal frames on the same slice, run outside signoff, the share gate turned on 26 ps earlier at tt and 138 ps earlier at ss -40 C in the first frame than in the second, and the gates peaked up to 0.16 V higher.

Each phase of the track windows falls 2.5 ns before the next one rises. Each branch's top dummy bootstraps from in through its window switch until about 4.1 ns after its phase falls at ss -40 C. With abutting windows the dummy of branch 2 drew up to 0.1 mA from in while branch 3 tracked at ss -40 C, and the step moved v(t3) - v(b3) by 12.1 mV for 10 mV.

## Gate edges

Each gate is read on its own phase's pulse in the measured frame, up to that phase's next rise. Its points are fractions of its own peak in that stretch, as in the branch bench (`tools/branch_bench.py`).

| Point | Definition |
|---|---|
| peak | the highest voltage of the gate from its phase's rise to the phase's next rise |
| turn-on | the first rise through 50% of the peak after the phase rises through half of its own peak |
| rise end | the first rise through 90% of the peak after the phase rises |
| fall start | the first fall through 90% of the peak after both the phase's fall and the rise end |
| turn-off | the first fall through 50% of the peak after the fall start |
| fall end | the first fall through 10% of the peak after the turn-off |

The gates are top (gm) and bottom (gb) of each branch, share and reset. Each gate prints its `*_peak_v`, its turn-on and turn-off as delays after its phase's edges (`*_turnon_ps`, `*_turnoff_ps`), and its rise end, fall start and fall end as times after phi1's rise in the measured frame (`*_rise_end_ps`, `*_fall_start_ps`, `*_fall_end_ps`). Top and bottom figures come seven times each, in branch order.

A gate whose peak stays below 0.6 V did not switch. Its points would still read as edges at fractions of that small peak, so they are not read and the run is void.

Two more figures come from the frame.

- `next_frame_turnon_ps` is the earlier of the turn-ons of top1 and bottom1 after phi1 rises at 20 ns, each through half of its peak in the measured frame.
- `full_overdrive_ps` is the time that each top gate stays 1.0 V or more above in, in the last stretch before its fall start. It is zero where the gate never gets there.

## Frame rules

A gate rises at its turn-on, is up at its rise end, starts to fall at its fall start, falls at its turn-off and is down at its fall end. Every margin is in ps, and it is negative where the rule is broken.

| Figure | Values | Margin |
|---|---|---|
| top_aperture_margin_ps | one per branch | full_overdrive_ps less the aperture of 420 ps |
| aperture_tau_margin_ps | one per branch | the aperture less six of the branch's track time constants |
| bottom_lead_margin_ps | one per branch | top fall start less bottom fall start, less 20 ps |
| collision_margin_ps | one per pair, in the order (1, 2), (1, 3) to (6, 7) | the lesser over the two orders of how far the turn-on of one top gate keeps out of the other's window (below) |
| turn_off_margin_ps | one per branch | the lesser over the top and bottom gate of turn-on delay less turn-off delay |
| share_turn_off_margin_ps, reset_turn_off_margin_ps | one each | turn-on delay less turn-off delay of the share and the reset gate |
| share_after_top_margin_ps | one per branch | share turn-on less the top gate's fall end, less 100 ps |
| reset_order_margin_ps | two, rise then fall | reset turn-on less share rise end, then reset turn-off less share fall end |
| next_frame_margin_ps | two, share then reset | next_frame_turnon_ps less the gate's fall end, less 100 ps |

- The window of branch i runs from six of its time constants before its top fall start to its top fall end. For branch j starting while branch i falls, the margin is how long before the window's start, or after its end, the top gate of j turns on.
- A branch starts to charge through the source when its top switch closes, because t_k and the bottom plate's parasitic take charge from in before the bottom switch closes. We take the top gate's turn-on for it. At that point the gate is near 0.83 V against in at 0.6 V, still below the threshold, so the turn-on is early rather than late.
- The Frame section asks that each top gate stay at full overdrive for the aperture and that the aperture be at least six time constants. We read the second part as a rule on the aperture itself, so `aperture_tau_margin_ps` compares 420 ps with six time constants.
- `share_after_top_margin_ps` holds the share against every top gate, parked branch 4 included. The last top gate binds.

## Track time constant

In the window of branch k, the script finds the step as the source's last rise through half its step while phi_k is high, and the read as the point where the source starts to return. The time constant `tau_ps` runs from the step to where v(t_k) - v(b_k) passes 1 - 1/e of its change between the step and the read, and `bw_ghz` is 1 / (2 pi tau). It also prints each gate's voltage at the step (`top_tracking_v`, `bottom_tracking_v`) and the time from the later of the two rise ends to the step (`step_after_on_ps`).

The branch has no time constant, and the run is void, in each of these cases.

- Either gate peaks below 0.6 V in its window, reaches 90% of that peak only after the step, or sags below 90% between the step and the read.
- The change of v(t_k) - v(b_k) differs from the source's step by more than 20%.
- v(t_k) - v(b_k) moves by more than 1% of its change in the one time constant before the step or before the read.
- The source does not step, or does not return.

The step comes 2.8 ns after phi_k rises, because at ss -40 C the gates are fully on up to 1.93 ns in, and with the step at 2.3 ns the kicks of their rise had not settled. The read leaves 0.7 ns after the step, almost six time constants at ss 85 C.

## Failed measurements

The post script prints the figures as `name = number` only when it has read every one of them. Otherwise it prints each figure with its branch or pair and `not read` where it has none, then a `FAIL` line for each reason, and exits 1, and signoff has no value for the row at that corner. It never prints a default or a partial set of figures. The bench lists no `may_fail`, because the deck's only `meas` lines are those of the edge check below, and they must not fail.

## Checks of the bench

- The deck measures the turn-on delay of top3 in the measured frame with its own `meas` lines and prints `check_turnon_ps`. The script fails the run where its own reading differs by 1 ps or more, which catches a column written out of order.
- At tt the script compares the time constant of branch 3 with a hand estimate and fails the run outside 0.75 to 1.33 times. It copies the extracted nfets of the top and bottom switch into an operating point at the gate voltages of the step, with 1 mV across each, for their Ron. It adds each plate's wiring capacitors and the junction and overlap capacitance of every FET terminal on it from the same operating point, and takes the capacitor from the MIM devices and the wiring between t3 and b3. The estimate is the 1 - 1/e time of v(t3) - v(b3) in the lumped network of the source resistance, in's capacitance, the top switch, the top plate, the capacitor, the bottom plate and the bottom switch to vcm. A factor of two either way falls outside the band. The sum of the open-circuit time constants reads 17% high on this network, because the bottom plate's capacitance speeds the difference up at first, so we do not use it.
- `tests/test_track_bench.py` runs the script's code on waveforms written for it in `tests/cases/track_bench/base.pwl`, one line of points in ps and V for each column, with trapezoid gates and a held voltage that ramps in 100 ps. It checks every edge and margin of that case, a case just inside and just past each rule, both orders wherever a worst is picked, a warm-up frame that is not read, a gate just below and above 0.6 V, each track failure, the hand estimate's parts and band, and missing and garbled waveforms, logs and design values. Its 52 tests pass with `python3 -m unittest tests/test_track_bench.py`.

## Accuracy

We ran the tt deck of an earlier version (one frame, windows 2.5 ns apart, the step at 2.3 ns) outside signoff, as signoff writes it, with steps of at most 5, 10 and 20 ps. Against 5 ps, 20 ps moved the edges by up to 2.8 ps (the share's fall start) and the time constants by up to 0.2%, in 148 s against 448 s. The deck uses 20 ps.

The measured frame is not yet the steady state at every corner. In a scratch deck of three normal frames, run the same way, the third frame moved the edges of the second by at most 5.3 ps at tt, the share's turn-on. At ss -40 C it moved the share's turn-on by 43 ps and the bottom gates' peaks of branches 3 and 5 down by 60 mV. The share and reset figures at ss -40 C may therefore move by some tens of ps in a longer run.

## Results

The figures below are from `taskset -c 0,1 signoff run signoff/correlator.toml --only spec` at commit a760400, with the slice extracted from that commit. That slice had the drivers of the first branch cells, drawn in proportion to their switches. The figures of the slice with the mended drivers are in doc/slice.md. The verdict for `track_bw` was an error at all five corners, because every run was void. Each value below was read by the post script and printed in its report, but signoff took none of them.

| Reason the run is void | tt | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|
| gates that do not switch in the measured frame | 1, 4, 7 | 1, 4, 7, top 2 and 6 | 1, 2, 4, 6, 7 | 1, 4, 7 | 1, 4, 7 |
| branches without a time constant | 1, 2, 4, 7 | 1, 2, 4, 7 | 1, 2, 4, 6, 7 | 1, 4, 7 | 1, 4, 7 |

In the track windows the top gates of branches 1 and 7 reach 90% of their peak about 2.8 ns after their phase rises at tt, and branch 4's 3.3 ns after. Branch 2 is not settled before its step where it follows branch 1. At ff -40 C and ff 85 C branches 1 and 7 switch in their windows, but v(t1) - v(b1) moves by 6.1 mV and -2.7 mV for the 10 mV step, and at ff 85 C it sits 31 mV from in - vcm while tracking, with b1's gate at 1.09 V.

| bw_ghz | tt | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|
| branch 2 | not read | not read | not read | 2.629 | 2.059 |
| branch 3 | 1.869 | 1.514 | 1.319 | 2.636 | 2.174 |
| branch 5 | 1.862 | 1.591 | 1.360 | 2.602 | 2.068 |
| branch 6 | 1.900 | 1.523 | not read | 2.699 | 2.211 |

| tau_ps | tt | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|
| branch 2 | not read | not read | not read | 60.5 | 77.3 |
| branch 3 | 85.2 | 105.1 | 120.7 | 60.4 | 73.2 |
| branch 5 | 85.5 | 100.0 | 117.0 | 61.2 | 77.0 |
| branch 6 | 83.7 | 104.5 | not read | 59.0 | 72.0 |

The hand estimate of branch 3 at tt gives Ron of 96.4 Ohm on top and 138.0 Ohm at the bottom at gates of 1.617 V and 1.519 V, 158.9 fF between the plates, 103.0 fF on t3, 112.6 fF on b3 and 387.4 fF on in, and 81.80 ps against the measured 85.15 ps (1.041 times). In's capacitance holds 278 fF of wiring. We also called the script's hand estimate on the saved runs of three other corners with each corner's models, and the measured time constants were 1.023 (ss 85 C), 1.029 (ss -40 C) and 1.044 (ff -40 C) times the estimate. At ss 85 C the switches of branch 3 give 139 Ohm and 201 Ohm with 196 fF between the plates.

The margins that could be read, in ps, are below. Every other margin, and both `next_frame_margin_ps`, needs a gate or a time constant that was not read.

| Margin | tt | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|
| top_aperture, branches 3 and 5 | -339, -337 | -352, -348 | -420, -420 | -308, -306 | -370, -366 |
| top_aperture, branches 2 and 6 | -420, -420 | not read | not read | -362, -365 | -420, -420 |
| aperture_tau, branches 3, 5, 6 | -91, -93, -82 | -211, -180, -207 | -304, -282, not read | +58, +53, +66 | -19, -42, -12 |
| bottom_lead, branches 2, 3, 5, 6 | +28, +29, +29, +28 | not read, +54, +54, not read | not read, +11, +11, not read | +36, +18, +19, +36 | +17, +16, +16, +17 |
| turn_off, branches 2, 3, 5, 6 | +130, +45, +45, +131 | not read, +45, +45, not read | not read, +156, +155, not read | +72, +12, +12, +73 | +109, +51, +51, +109 |
| share_turn_off, reset_turn_off | +350, +337 | +548, +458 | +480, +458 | +264, +253 | +263, +263 |
| share_after_top, least read | +861 (branch 6) | +2122 (branch 5) | +1440 (branch 5) | +954 (branch 6) | +644 (branch 6) |
| reset_order, rise and fall | +3538, +436 | +3043, +414 | +3404, +427 | +3604, +443 | +3695, +439 |
| collision, branches 2 and 3 | not read | not read | not read | -53 | -20 |
| collision, branches 5 and 6 | +163 | not read | not read | +133 | +120 |

- Where they switch, the top gates hold full overdrive for 114 ps at most against 420 ps, and at ss 85 C not at all.
- The top gate of branch 3 turns on while that of branch 2 is still falling at ff -40 C and ff 85 C, 53 ps and 20 ps before it is down. At tt, where branch 2 has no time constant, it turns on 8 ps after branch 2's is down.
- The six time constants of 420 ps hold only at ff -40 C.

| Corner | ngspice run | post script |
|---|---|---|
| tt | 175 s | 1 s, with the hand estimate |
| ss -40 C | 180 s | below 1 s |
| ss 85 C | 189 s | below 1 s |
| ff -40 C | 191 s | 1 s |
| ff 85 C | 164 s | below 1 s |

Signoff ran two corners at a time on the two cores, and the whole spec check took 542 s with the extraction. The bench's `minutes` is 6, about twice the slowest corner.

## Open points

- On the slice of a760400 the gates of branches 1, 4 and 7 did not switch in a normal frame at any corner. With the drivers mended (doc/slice.md) the bench reads every gate as switched at tt, ss -40 C and the ff corners. At ss 85 C the top gates of branches 2 and 6 peak below 0.6 V, so that corner's run is still void. There the top gates of branches 1, 4 and 7 also stay too low to conduct at a 0.6 V input, and no branch settles its sample in a normal frame. The bench counts a gate as switched once it peaks at 0.6 V, so it does not see a gate that reaches the input level without conducting.
- The branches track below 2 GHz at tt for branches 1 to 3 and at both ss corners for every branch (doc/slice.md).
- The edges are read after one warm-up frame, which is not the steady state at ss -40 C.
- Branch k's window comes 9.5 + 5.5 (k - 1) ns after its slot in the measured frame. The bootstrap capacitors refill in about 5 ns, so the later branches start their windows with more charge and read high (doc/slice.md).
- In its track window a top gate has 3 ns to settle, where a normal frame gives it one slot. At ss 85 C top3 peaks at 1.41 V in the measured frame and sits at 1.61 V at the step, so a normal frame tracks slower there than `bw_ghz` says.
- The time step, the warm-up and the window timing were chosen on runs of this slice. The step at 2.8 ns and the 0.7 ns after it are tight at ss 85 C, and a slower driver or a slower corner voids the run rather than reading it.
