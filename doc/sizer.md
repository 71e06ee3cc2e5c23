# Sizer

`tolket size` turns a specification into the sizes that the generator draws. It fits the kit's devices with ngspice, makes its choices in a fixed order, predicts the slice's budgets from the fits, and writes `design.toml` for the generator and `sizing.md` for the designer. The committed copies for the reference are in `design/reference/`, and `signoff` holds them equal to a fresh build.

## Design

The sizer reads four inputs.

| Input | What it gives |
|---|---|
| the specification | rates, aperture, template, input range, corners |
| `signoff/correlator.limits.toml` | the limits of the rows that the sizer sizes against |
| `design/reference/bank_parasitics.toml` | each capacitor and its plate parasitics in the extracted bank, written by `make bench-bank` |
| `design/reference/boot_switch_wiring.toml` | the wiring capacitors of the extracted boot_switch, written by `make bench-boot` |
| `design/reference/slice_parasitics.toml` | the extracted wiring of every plate and of in, out and outb in the assembled slice, written by `make slice-wiring` |

The two extracted files close the loop between the drawn cells and the sizes. A change that moves a cell is followed by `make test` and `make design`, and the sizer then sizes against the new extraction. On the reference the loop settled after three passes, with the same bootstrap capacitor sides twice running.

The sizer makes its choices in the order of "Tolket architecture", section Sizing.

1. Unit counts come from the template.
2. The unit side is the smallest on a 0.05 um grid whose worst 3-sigma ratio error is within half the weight limit, and within the limit when read 1.2 times high. The mismatch is the kit's own, 0.47 % um over the side plus the kit's 0.15 um edge term. The unit must also reach the specification's unit capacitance, and the pair's kT/C noise must stay below 1 % of the aligned output of a 200 mV pulse.
3. The top and bottom switch width of the largest branch is the smallest that tracks at 2.2 GHz at mid-scale at every corner and settles in six time constants within the aperture at the worst level, with the gate at the overdrive floor of 1.0 V. The time constant is the open-circuit sum of the track path, which counts the 50 Ohm source, both switches, the capacitor at the corner, the extracted plate parasitics and the junctions of the switch and a half-size dummy. Other branches scale with their units.
4. The dummy fractions on the two plates are the pair whose worst pedestal over every corner and level is least, on planes fitted through three fraction pairs at each corner's fall time.
5. The bootstrap capacitor is the smallest, as a ratio to the switch's gate capacitance, that keeps the least overdrive at 1.0 V or more at every corner.
6. The share switches settle out - outb to 0.1 % within their time, and the reset switches return the bank to vcm within the overlap of phi_s and phi_r.

The drawn boot_switch cell is the top cell of the largest branch: the default cell scaled to the chosen switch width, with the chosen bootstrap capacitor. `tolket views` draws it, and the bank with the chosen unit side, from `design.toml`.

## Fits

Each fit is a deck in `crates/tolket-sizer/decks/`, filled by the sizer and run once per corner of the specification.

| Deck | What it gives | Sweep |
|---|---|---|
| ron.sp | Ron times W of the top switch, the bottom switch at vcm, gate and drain capacitance per um | six levels, four overdrives |
| leakage.sp | off current per um with the gate at 0 V | two widths, five drain-source voltages |
| driver.sp | overdrive and gate peak at six levels, energy per frame, gate edges and delays | bootstrap ratio 10 to 30, then the cell at half and twice the chosen size |
| pedestal.sp | held pedestal and lowest plate of one branch's opening sequence at six levels | two fall times, three fraction pairs, then the chosen pair |
| noise_transient.sp | kT/C noise from a trrandom source of 4kT Ron in series with the switch | seed 1, 4000 samples, tt only |
| noise_ac.sp | kT/C noise from .noise of the switch and capacitor | tt only |

The driver deck runs the boot_switch schematic with its drawn diffusions and the extracted cell's wiring, scaled with the cell. Without the wiring, the schematic drew 475 fJ a frame at tt against 679 fJ on the extracted cell, and the overdrive came out 0.04 V high. The pedestal deck drives the gates with ideal ramps, so its fall time is taken from the driver deck of each corner.

The transient noise source is trrandom, because trnoise gave a different sequence on every run under each of the seeding methods we tried (setseed, rndseed in .spiceinit, .options seed). trrandom repeats under setseed.

## Running

- Every run has its own folder under `build/reference/fits/`, with one ngspice thread, and at most two run at once unless `WORKERS` asks for more.
- Each folder keeps the figures of its run with a key of the deck text. A run whose deck has not changed is read back, so `make` after a change outside the decks runs nothing again. A kept file that cannot be read fails the sizer, which names it.
- The decks load a subset of the kit: its parameter, global and capacitor files and the four FET models that Tolket draws, filtered into a folder outside the repository. The whole library takes about 12 s a run to load and the subset about 0.1 s. A test holds the subset against the full library at ss 85 C.
- On a clean clone, `.ci/run` held to two cores with taskset took 15 min 22 s, of which the sizer's 76 runs took 2.3 minutes with two workers.
- An ngspice error, a missing figure, an unparsed figure line, a placeholder left in the deck or an expected figure printed twice fails the run with the path of its log.

## Predictions

`sizing.md` lists each prediction beside its budget and margin, and names the term that breaks it where it misses. A miss never stops the sizer or `make`. A figure that the sizer cannot predict yet is listed as not predicted, with the reason.

- Track bandwidth of every branch at every corner with the overdrive floor, whose slowest is the row's figure, and of every branch at tt with the chosen driver's overdrive, which `design.toml` carries in `[track_prediction]` for `make check-track`. Both are read from the step response of the track path, as below.
- The pedestal of the largest branch at the chosen fractions, and its lowest plate.
- The least overdrive and the highest gate of the chosen driver.
- Each weight's mismatch error, and its wiring error from the extracted bank shared through ideal switches with the sized switches' junctions at tt, as `make bench-bank` writes it beside the plate parasitics. An earlier estimate, C_k plus half its top plate's parasitic, gave +23.7 % for C1 where the share gives +11.3 %, because coupling to a plate that joins the same node of the pair adds nothing.
- The aligned gain at tt and ff 85 C, as the pair gain with the extracted plates, the share and reset junctions and the 10 fF loads on each node, times the tracking loss of first-order branches aligned on the parked branch. The plate parasitics of the bank bench are each plate's capacitance to the rest of the bank, so the coupling between two plates is counted on both.
- The energy of each of the nine drivers at ff 85 C from a straight-line fit of energy against the gate width moved, and the slice's power.
- Droop of the largest branch from the leakage fit over the hold.
- The area of each switch cell drawn at its scale, of the bank, and their sum.
- The noise figures against each other and against kT/C.
- The gate timing rules of "Tolket architecture", section Frame, at every corner, for phases that all drive their gates through the chosen driver.

### Track bandwidth

The track path of a branch has the 50 Ohm source and the top switch in series to the top plate, the capacitor between the plates, and the bottom switch from the bottom plate to vcm. Each plate carries its extracted parasitic from the bank and the junctions of the switch, both sides of its dummy and the share switch. The sizer solves the two plate equations for a step at the source, finds the time t63 at which the voltage across the capacitor reaches 63 % of the step, and predicts 1 / (2 pi t63). This is what the track bench measures.

- At tt the top gate has the chosen driver's overdrive at 0.6 V, interpolated between its levels, and the bottom gate is at vcm + vdd, as the design asks of the bottom switch's boosted clock.
- For the row's figure, every corner takes the width rule's overdrive floor of 1.0 V on the top gate.

The width rule keeps the open-circuit sum (R_top + R_bottom) C_k + R_top C_top + R_bottom C_bottom. It is longer than t63 because the plate loads do not lie across the capacitor. At tt, t63 is 9 to 11 % shorter for branches 2, 3, 5 and 6 and 23 % shorter for branches 1, 4 and 7, whose plate loads are as large as their capacitors. Held against the bench within 30 %, the open-circuit sum would spend most of that tolerance on the method alone, so the predictions use t63. We left the rule as it was, so the widths and the drawn cells did not change. On t63 the slowest branch at its worst corner is branch 1 at ss_hot and meets the sized 2.2 GHz, where the open-circuit sum had given 1.930 GHz for branch 7.

We hold one point against a hand R x C in `crates/tolket-sizer/tests/track.rs`, branch 3 at tt. The tt fit gives Ron x W of 1705 Ohm um at 0.6 V and the chosen driver's 1.049 V overdrive, and 1253 Ohm um for the bottom switch. The top plate carries 18.7 fF from the bank and 0.681 fF per um of junction on 19.38 + 2 x 9.59 + 9.04 um, the bottom plate 34.8 fF and the same on 19.38 + 2 x 6.88 + 9.04 um.

| Term | Hand value |
|---|---|
| top path, 50 + 1705 / 19.38 | 138.0 Ohm |
| bottom switch, 1253 / 19.38 | 64.6 Ohm |
| C3, 25 units of 6.125 fF | 153.1 fF |
| top load, bottom load | 51.2 fF, 63.5 fF |
| 202.6 Ohm x 153.1 fF + 138.0 Ohm x 51.2 fF + 64.6 Ohm x 63.5 fF | 31.0 + 7.1 + 4.1 = 42.2 ps |

The sizer's open-circuit sum agrees within 1 %. Its t63 for the same path is 38.2 ps (4.165 GHz), and the test holds it within 1 % of an ngspice transient of the same network for branch 3 and for branch 7, where t63 is furthest from the open-circuit sum. A lost 1 / W, a dummy counted once or the two dummies swapped between the plates moves a term by more than the test allows.

The prediction leaves out what the assembled slice adds to the path. We extracted the bank and the slice with `signoff extract signoff/correlator.toml cap_bank corr_slice` at commit 7ee81d6, whose layout this change leaves as it was, and added up the wiring capacitors on each net.

- The slice's trunk and stub wiring adds 15 to 55 fF to every plate, against the 5 to 41 fF of the bank alone. In proportion the smallest branches gain most. Branch 1's top plate goes from 14.3 to 47.1 fF and its bottom plate from 18.7 to 48.6 fF, beside an 18.4 fF capacitor.
- The input node carries 278 fF of wiring and the diffusions of 190 um of devices, the top switches, the bootstrap plate and kick devices and the window gates of all seven branches. While a branch tracks, its plate nfet also hangs the top bootstrap capacitor, in series with its gate's capacitance to ground, on the input. Through the 50 Ohm source this makes a third node ahead of the top switch.
- The drawn branch cell's bottom gate reaches 1.525 to 1.547 V at tt (doc/branch.md), an overdrive of about 0.94 V where the prediction takes vdd. At the tt fit that is about 2400 Ohm um in place of 1253.

Each of these slows the measured step, so we expect the bench to read below the prediction.

The sizer now reads the slice's wiring from `slice_parasitics.toml` and takes the first two terms in. Each plate carries its extracted wiring in the slice, the bank's and the cells' own included. The in node carries its extracted wiring, the diffusion of every top switch and of the 1.8 um per um of bootstrap devices beside it (drawn for at least 8 um), and the gate of the branch that tracks. The bottom gate's level is still left out. The figures against the bench are in doc/slice.md, and every branch is within the 30 %.

The same wiring sets the widths of the small branches. Each branch other than branch 3 is drawn no narrower than it must be to track as fast as branch 3 at its slowest corner on its own plates. The width rule counts only the top switches' diffusion on in, which all branches share.

### Checking the prediction

`make check-track` runs `tools/track_check.py`. It reads `[track_prediction]` of the built `design.toml` and the `bw_ghz` values that the track bench printed at tt in `build/signoff/correlator/spec/track/tt/post.log`, in branch order. Signoff keeps no value of a row in `spec/values.csv` when the run of any corner is void, as the ss 85 C run is, so the check reads the tt run's own log. A log with a FAIL line, a value not read or no value fails the check. Each branch passes where the measured bandwidth is within 0.7 to 1.3 times the prediction, and the check prints both figures and the ratio on one line per branch, PASS or MISS, and the branch furthest from 1.

- A miss is printed and does not fail the check, until `--held` is given. Once every branch has passed on the real bench, the Makefile should pass `--held`, so that a later miss fails CI.
- A missing file, table or corner, a prediction for another corner, a count of values other than one per branch, a value that is not a positive number in GHz from the extracted netlist, or a garbled line fails the check at once, held or not.

`make test` runs it after `signoff run`, so it fails until the track bench is in `signoff/correlator.toml`.

## Checks

| Check | Where | What it holds |
|---|---|---|
| sizing rules | `crates/tolket-sizer/tests/rules.rs` | each rule at a case just past its limit, worst picks in both orders |
| inputs | `crates/tolket-sizer/tests/inputs.rs` | limits, kit capacitor, fit figures and kept runs, missing or garbled, which fail; timing rules against a hand calculation |
| runner | `crates/tolket-spice/tests/spice.rs` | placeholders, logs, runs and the kit subset |
| Ron and energy | `make bench-boot` | the extracted boot_switch's Ron at 0.6 V within 25 % and its energy per frame within 30 % of the sizer's prediction at tt |
| noise | `sizing.md` | transient against .noise and both against kT/C, within 20 % |
| track path | `crates/tolket-sizer/tests/track.rs` | branch 3 at tt against a hand R x C, the step time against ngspice on branches 3 and 7 |
| bandwidth | `make check-track`, after `signoff run` in `make test` | the track bench's bandwidth of every branch at tt within 30 % of `[track_prediction]`; cases in `tests/cases/track_check/` |
