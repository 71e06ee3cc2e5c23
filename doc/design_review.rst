Design review
=============

This note keeps the findings of "Design review of the correlator slice plan", the fix that each one put into "Tolket architecture", and the test or run in this project that covers it. A second section records three cases raised later by reading the plan, and the studies we ran for two of them.

The project now holds five parts that can cover a finding.

- The typed specification, with its tests and their inputs in ``tests/cases/``.
- The template, with its numpy test ``tests/test_weights_numpy.py``.
- The bootstrapped switch cell ``boot_switch`` and its bench ``benches/boot_switch.sp``, judged by ``tools/boot_bench.py``, which prints the gate fall time at tt, ss -40 C and ff 85 C.
- The capacitor bank ``cap_bank``, its layout check ``tools/check_layout.py`` and its extracted-capacitance bench ``tools/bank_bench.py`` (``doc/cap_bank.md``).
- The sizer ``tolket size``, its fits and rules with their tests, and its report ``design/reference/sizing.md`` (``doc/sizer.md``).

The slice and the benches for pedestal, weights, corr and droop come with later parts. Where a finding is covered by one of them, the table says so.

Findings of the design review
-----------------------------

The figures in this table are those of the review's single-branch runs, not ours. We include the second-pass rows S1 to S4, because S1 and S2 bear on the cases below and S2 is partly covered by this landing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pair was read after phi_s had opened. The share switches' charge on about 20 fF moved out by 300 mV or more, and corr_ratio read -119% and 370% at tt. Opening phi_r left out 100 mV low for the next frame.
     - high
     - Phi_s stays closed while the pair is read. The reset switches get dummies and reset both nodes together.
     - The corr bench, which reads out - outb with phi_s closed, with corr_ratio at every corner. Comes with the corr bench and the slice; not built yet.
   * - R2
     - Sampling on the bottom plate did not keep the top switch's charge out of the sample. About 70% of it landed across C3, giving -57 to -86 mV over the input range, and t_k fell as low as 0.01 V.
     - high
     - Bootstrapped half-size dummies on both plates, small and alike plate parasitics, tracking sized for 2.2 GHz and no more, and a sizer fit of the whole opening sequence at three corners and six input levels, with every plate above 0.2 V.
     - Partly. The sizer's pedestal fit of the whole opening sequence at every corner and six levels, with the plates above 0.2 V, is built and predicts -1.87 mV at worst with ideal gate edges (``sizing.md``). The pedestal bench comes with the slice; not built yet.
   * - R3
     - With a single-ended output, positive branches delivered t_k and negative ones b_k. They gave 14.3 fC and 13.4 fC per 100 mV, and weight_nc3 read -6.4% at tt without mismatch.
     - high
     - A floating output pair. Every branch is sampled alike and shared with its plates swapped by sign. The weights bench spaces the phases 1 ns apart and holds the step past both edges.
     - The weight rows at tt with 40 samples and at every corner, and the fault unswapped_nc3. They come with the weights bench and the slice; not built yet.
   * - R4
     - The parasitics of single-ended out were about 19% of the bank, and a 100 to 200 ps delay from the pins cost 2.4% to 9.3%. Corr_ratio came to 77% to 84%.
     - high
     - The pair puts the node parasitics in series. The sizer must predict 92% or more at tt and at ff 85 C with capacitors low. The corr bench aligns the pulse to branch 4's measured instant and prints delay and skew.
     - Partly. The sizer predicts the aligned gain at tt and ff 85 C in ``sizing.md``. It predicts 83.0% and 80.0%, below the 92% asked. The drawn slice misses the row at every corner, and the corr bench is not built yet.
   * - R5
     - The sampling instants at +-2.0 ns lie exactly on half the 4 ns width. Rounded constants gave K = 9, and 4.01 ns also gave 9, which does not fit a 20-slot frame.
     - medium
     - K is counted from W f_s with a 1e-9 margin. A specification whose slots do not fit one frame, or whose non-centre weight rounds to zero units, is refused with the value named.
     - Covered now by the specification tests in ``crates/tolket-spec/tests/spec.rs``. The 4.0 ns reference gives K = 7 (``reference_is_accepted``, ``phase_count_follows_the_width_edge``), and 4.01 ns at 100 Mb/s is refused with a message naming the width (``width_that_overfills_the_frame_is_refused``).
   * - R6
     - The droop row has only a maximum. A good design prints 0.0002 to 0.063 mV, which signoff reads as a wrong unit and fails.
     - medium
     - The droop bench's entry says ``as_printed = ["droop_mv"]``, and the printed droop is held against a hand leakage estimate at ff 85 C.
     - The droop row and the hand-estimate test. They come with the droop bench; not built yet.
   * - R7
     - The 60-minute CI limit was never shown. Each ngspice run loads the kit in about 6.5 s, and the benches add up to 20 to 85 minutes on two cores.
     - medium
     - A whole signoff run is timed on two cores and each bench's minutes are set from it. The weights frame uses 4 ns per branch and output noise uses .noise.
     - A recorded two-core run in ``doc/``, once the slice exists; not done yet.
   * - R8
     - A 1.5 um unit gives a 3-sigma C1/C3 error of 0.52%, above the margin of two, and a 40-sample sigma can read 1.2 times high.
     - low
     - The sizer's unit rule includes the kit's edge term and the 40-sample allowance, which gives about 1.6 um.
     - Covered now by ``reference_unit_is_the_smallest_side_within_half_the_limit`` and ``a_limit_just_tighter_raises_the_side`` in ``crates/tolket-sizer/tests/rules.rs``. The sizer chooses 1.6 um for the reference.
   * - S1
     - Branch k+1 closed at the edge where branch k's bottom switch opened, 40 ps before branch k's top switch. In jumped by 35 mV and the pedestal at 0.35 V moved from -1.5 to +7.8 mV at tt.
     - high
     - Each phase rises 80 ps after the previous one falls. The sizer's fit and the pedestal bench include the next branch and the plate state of the previous frame. Case 2 below moves the gap into the slice.
     - Partly. The sizer's pedestal fit includes the next branch 80 ps after the top gate is down and plates that start at vcm. The pedestal bench at 0.35 V at every corner is not built yet. Our study of case 2 shows the effect at tt.
   * - S2
     - Half-size dummies cancel only within a window of gate fall time, about 0.17 mV per ps outside it. The pedestal was -5.5 mV with 15 to 30 ps edges and +5.2 to +8.2 mV with 100 ps edges.
     - medium
     - The fall time of every sampling gate is sized from the real bootstrap pull-down and printed beside the pedestal. Where the window cannot be held at every corner, the dummy fraction is fitted across corners.
     - Covered now for the cell by the boot_switch bench, which prints the fall time at tt, ss -40 C and ff 85 C. The sizer fits the pedestal at two fall times and fits both dummy fractions across corners at each corner's fall time. The per-branch fall time beside the pedestal comes with the pedestal bench; not built yet.
   * - S3
     - Nothing fixed the common mode of the pair. It rose 82 to 163 mV when the share closed, and the plates fell up to 169 mV below vcm when phi_s opened.
     - medium
     - Phi_r overlaps the end of phi_s, so the reset returns every shared plate to vcm. The share switches get dummies. The corr bench prints the common mode and each node's extremes.
     - The corr bench's common-mode and extreme figures at every corner. They come with the corr bench; not built yet.
   * - S4
     - The pedestal bench read branch 7 when phi_s closes, and the corr bench's ramp frame had the same collision, so either figure could be up to 250 mV off.
     - medium
     - The pedestal frame and the ramp frame are read with phi_s and phi_r held off, after one normal frame.
     - The pedestal and corr benches. They come with the slice; not built yet.

Findings after the first cells
------------------------------

The review of the plan's revision after the first two cells adds P1 to P5, measured on those cells, and V1 to V5, worked from their figures ("Design review of the correlator slice plan", section Review of the revision after the first cells). The figures in the failing case are the review's. Where the sizer now covers a finding, its figures are in the sizing report ``design/reference/sizing.md``, written by ``make`` on the reference, and the method is in ``doc/sizer.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The dummy's bootstrap capacitor pulls its bottom plate from out as the switch opens, and out fell by about 0.2 V at tt.
     - high
     - No dummy or bootstrap circuit takes its gate charge from a held plate.
     - Partly. In the branch cells (``doc/branch.md``) no device of the drive connects to a held plate except the dummies' channels, and the sizer's pedestal fit drives its dummies from ideal sources. The cell bench prints the pedestal of the extracted C3 branch at three corners and six levels, but the drawn cell's top gate reaches only in + 0.27 to 1.02 V, so its figure, -58 to -250 mV at worst, measures that as much as the cancellation.
   * - P2
     - The gate rises 1.0 ns after phi rises and falls 1.47 ns after phi falls at tt (1.7 and 2.74 ns at ss -40 C), so an aperture set at the pins means nothing.
     - high
     - The timing rules hold at the gates, and the phases abut at the pins.
     - Partly. The sizer's driver fit gives the gate delays and edges at every corner on one-slot phases, and ``sizing.md`` prints the margin of each Frame rule at every corner. The boot_switch bench prints the delays on the extracted cell. The track and pedestal benches, which print the margins on the slice, are not built yet.
   * - P3
     - The extracted bank shared through ideal switches weighs C1 +12.6% and -C1 -25.2% at tt.
     - high
     - Switches scaled with N_k, plates routed in two share groups with vss between them, negatives mirrored, trim until every branch is within 0.3%.
     - Partly. The switches of ``design.toml`` scale with N_k. ``sizing.md`` predicts each weight's wiring error from the extracted bank's plate parasitics. The share groups, the trim and the bank bench's share deck come with the bank's next part; not built yet.
   * - P4
     - One 16 um boot_switch draws 0.58 pJ a frame at tt, and a slice of such cells 1.2 to 2.7 mW against 0.4 mW.
     - high
     - A power budget per driver, and the sizer predicts each driver's energy.
     - Partly. The sizer fits energy against the gate width moved and predicts each of the nine drivers and the slice in ``sizing.md``. The boot_switch bench prints the energy per frame at three corners and holds it at tt within 30% of the prediction (``energy_tt``). The hand C V2 sum and the power row are not built yet.
   * - P5
     - The sizer was to stop when its correlation budget missed, which would stop ``make`` and CI.
     - medium
     - The sizer writes a miss with its figure and goes on.
     - Covered now. Every prediction is written with its verdict and never stops the sizer, and a bootstrap capacitor that no ratio run can size is taken at the largest ratio run and marked as a miss (``a_floor_just_past_the_largest_ratio_takes_the_largest_as_a_miss`` in ``crates/tolket-sizer/tests/rules.rs``).
   * - V1
     - With the drawn delays the share gates rise 30 ps after the last top gate is down at tt, and 0.54 ns before it at ss -40 C. At ss the share gates also fall after branch 1 of the next frame has risen.
     - high
     - Turn-off no later than turn-on in every driver, share after the last top gate by 100 ps, reset and share down before the next frame.
     - Partly. ``sizing.md`` prints these three margins at every corner for the chosen driver. The branch cells' schematic turns off no later than it turns on at every corner (``doc/branch.md``); the drawn cell turns off before it turns on at tt, ss -40 C and ff 85 C. The track bench, which prints every gate edge of the slice, is not built yet.
   * - V2
     - Gates that stay on for 1.5 ns at ss -40 C make branch k+3 start charging as branch k samples, and the rule covered only k+1.
     - high
     - The collision rule covers every pair of branches.
     - Partly. The sizer's timing margin checks every pair (``timing_margins_against_a_hand_calculation`` in ``crates/tolket-sizer/tests/inputs.rs``). The pedestal bench at 0.35 V at every corner is not built yet.
   * - V3
     - An 8 um C3 switch pair gives 1.54 GHz at ss 85 C with 190 fF, and the plan gave two bandwidth targets.
     - high
     - About 12 um each, top and bottom in series, for one target of 2.2 GHz.
     - Partly. The sizer's width rule and its test ``switch_width_is_the_smallest_that_tracks_at_the_slowest_corner``. With the extracted plate parasitics, the overdrive floor of 1.0 V and six time constants within the aperture at the worst level, it chooses 19.25 um. The prediction against the track bench at tt comes with the slice; not built yet.
   * - V4
     - At 12 um and the drawn cell's 36 fJ per um, the branch drivers alone draw about 450 uW.
     - high
     - Each driver spends at most 16 fJ per um of gate it moves, chain included.
     - Partly. ``sizing.md`` predicts each driver's energy per um at ff 85 C beside the 16 fJ budget. The cell bench's energy per um at ff 85 C comes with the redrawn switch cells; not built yet.
   * - V5
     - A top dummy whose gate follows in moves the held sample by 15 to 16 mV when in swings, and one driven at a fixed 1.8 V spreads the pedestal over 14.8 mV.
     - high
     - The top dummy is bootstrapped from in while its gate rises, then isolated.
     - Partly. The branch cells' top dummy is bootstrapped from in and then isolated, and on the schematic the held sample moves by 0.2 to 0.3 mV at tt and ff 85 C as in swings (``doc/branch.md``). The cell bench prints the same figure on the extracted cell, 16 to 19 mV, which does not yet sample to its budgets. The droop bench comes with the slice; not built yet.

Cases from the second review
----------------------------

A second review read the plan and raised three cases without simulating them. We ran the shortest ngspice deck that shows each of the first two, at tt and 27 C only. Each deck runs with ``make -C study/<name>`` in its own folder under ``build/study/`` with one thread, and prints its figures as ``name = number``. The decks are studies, so they use ideal sources, ideal capacitors and, in case 1, ideal switches.

Case 1, wiring capacitance on t_k
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the weights frame t_k is left at vcm + 100 mV, so its capacitance to ground C_tk also carries signal charge. With equal capacitance to ground on out and outb, half of that charge reaches out - outb, and branch k weighs C_k + C_tk/2. The sharing equation in "Tolket architecture, section Branch" leaves this term out. It cancels in the weight ratio only when C_tk/C_k is the same in every branch. Junctions scale with C_k, but the wire from the bank to the switches does not.

We ran ``study/wiring_cap/wiring_cap.sp``. It has branches C1 (3 units of 6.1 fF), C3 (25 units), -C3 and -C1, sampled t_k from in and b_k from vcm and shared onto out and outb with 10 fF loads. The switches are ideal (1 Ohm on). We added -C1 so that out and outb carry the same wire capacitance, which is the case in the full template. After a reference frame with in at vcm, each frame steps in by 100 mV for one branch as in "Tolket architecture, section Benches and rows", and the weight error is taken as that section defines it. The hand figure is 100 ((1 + C_t1/(2 C1)) / (1 + C_t3/(2 C3)) - 1), printed by the same deck.

.. list-table::
   :header-rows: 1

   * - Wire on t_k
     - C1 error, simulated
     - C1 error, by hand
     - -C1 error, simulated
     - -C3 error, simulated
   * - none
     - 0.000%
     - 0.000%
     - 0.000%
     - 0.000%
   * - 1.5 fF on every t_k
     - +3.589%
     - +3.589%
     - -3.589%
     - 0.000%
   * - C_tk proportional to C_k (0.18 fF on t1 and t7, 1.5 fF on t3 and t5)
     - 0.000%
     - 0.000%
     - 0.000%
     - 0.000%
   * - as above, with 0.11 fF more on t1
     - +0.298%
     - +0.299%
     - -0.005%
     - -0.005%

The case held. A 1.5 fF wire on every t_k reads C1 3.6% high against the 1% limit, and simulation and hand figure agree within 0.002 percentage points. To stay within the 0.3% wiring budget of "Tolket architecture, section Budgets", C_tk/C_k must match to within 0.006 across branches. At C1 = 18.3 fF that is 0.11 fF on t1.

Case 2, gaps between phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches drive phi1 to phi7 from ideal sources, high for 420 ps with 80 ps gaps ("Tolket architecture, section Frame"). The second release's clock changes its phases on a 0.5 ns grid ("Tolket architecture, section Second release"), so phi_k falls as phi_k+1 rises and branch k+1 starts charging while branch k's top switch is still on.

We ran ``study/phase_gap/phase_gap.sp``. A 0.35 V source drives in through 50 Ohm. Branches k and k+1 each have a sample top and a sample bottom switch, nfet_01v8_lvt of 16 um and L 0.15 um with single-finger junctions, onto an ideal 153 fF capacitor. Each gate is an ideal source at 1.1 V above the switch's driving side (in or vcm), with a 45 ps fall, and the bottom gate falls 30 ps before the top gate. Every plate of both branches starts at 0.7 V, which is the share's state with a common mode 100 mV above vcm and no charge across the capacitor. Branch k+1 starts either 80 ps after phi_k falls or at the same edge, and a third copy has no branch k+1. These copies have no dummies. A second set adds bootstrapped half-size dummies on both plates of branch k, because the review's figure in the plan was taken with them. The pedestal is the held v(t_k) - v(b_k) less (in - vcm) at the source level, 0.5 ns after phi_k falls. The step on in is taken where branch k's top gate is halfway down, and at its peak.

.. list-table::
   :header-rows: 1

   * - Branch k+1 starts
     - Pedestal, no dummies
     - Pedestal, with dummies
     - Step on in as branch k's top opens
     - Peak step on in
   * - never
     - 34.33 mV
     - 3.73 mV
     - -11.3 mV
     - 0.0 mV
   * - 80 ps after phi_k falls
     - 34.33 mV
     - 3.73 mV
     - -11.3 mV
     - +124.6 mV
   * - at the falling edge of phi_k
     - 38.35 mV
     - 12.90 mV
     - +19.7 mV
     - +108.0 mV

The step figures are those of the copies without dummies. With dummies they differ by 1.5 mV at most.

The case held. With the 80 ps gap, branch k+1 leaves branch k's pedestal unchanged to 0.1 uV. Starting at the same edge raises in by 31 mV at the moment branch k's top switch opens, and adds 4.0 mV to the pedestal without dummies and 9.2 mV with them, against the 5 mV limit. This agrees with the plan's 35 mV and about 9 mV. Neither absolute pedestal is a sized figure, since the dummy edges here are not matched or fitted. We read the larger shift with dummies as the effect of the dummy on b_k, which raises b_k's capacitance to ground once the bottom switch has opened.

Case 3, one-unit shared capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The centre of the bank's odd-by-odd grid holds the parked branch's unit ("Tolket architecture, section Capacitor bank"). A shared capacitor of one unit has its centroid at its own position, so it cannot be placed on the grid centre, yet accepted specifications can round a weight to one unit. We ran no study for this case, because it follows from the grid alone. The unit-count search now gives every shared capacitor at least two units. The test ``one_unit_capacitor_is_raised_to_two`` in ``crates/tolket-template/tests/template.rs`` holds it with the specification ``tests/cases/width_4p01_50mbps.toml`` (4.01 ns at 50 Mb/s, K = 9). There the tolerance alone would give the outer branches one unit each, and the test checks that every shared capacitor gets at least two.

Case 1 in the drawn bank
~~~~~~~~~~~~~~~~~~~~~~~~

The drawn bank shows the case at full size. ``make bench-bank`` on the extracted reference bank gives about 3.9 fF of top-plate parasitic per unit on C1 and 4.3 fF on -C1, against 0.73 to 1.35 fF on the larger capacitors (``doc/cap_bank.md``). The tracks and buses of a small capacitor are about as long as those of a large one. The trim of C_tk/C_k is not built, so the case stays open under the bank on the pending list.

Rules that now stand
~~~~~~~~~~~~~~~~~~~~

All three cases held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Case
     - Rule
   * - 1
     - The extracted C_tk/C_k must match in every shared branch, by trim metal on t_k or otherwise. The sharing equation weighs each branch by C_k + C_tk/2, and the wiring budget carries the C_tk/2 term.
   * - 2
     - Branch k+1 turns on only after branch k's top gate has fallen. The slice makes this gap itself, and the benches drive abutting 0.5 ns phases.
   * - 3
     - Every shared capacitor has at least two units.
