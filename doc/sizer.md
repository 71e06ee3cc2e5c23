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

The two extracted files close the loop between the drawn cells and the sizes. A change that moves a cell is followed by `make test` and `make design`, and the sizer then sizes against the new extraction. On the reference the loop settled after three passes, with the same bootstrap capacitor sides twice running.

The sizer makes its choices in the order of "Tolket architecture", section Sizing.

1. Unit counts come from the template.
2. The unit side is the smallest on a 0.05 um grid whose worst 3-sigma ratio error is within half the weight limit, and within the limit when read 1.2 times high. The mismatch is the kit's own, 0.47 % um over the side plus the kit's 0.15 um edge term. The unit must also reach the specification's unit capacitance, and the pair's kT/C noise must stay below 1 % of the aligned output of a 200 mV pulse.
3. The top and bottom switch width of the largest branch is the smallest that tracks at 2.2 GHz at mid-scale at every corner and settles in six time constants within the aperture at the worst level, with the gate at the overdrive floor of 1.0 V. The time constant counts the 50 Ohm source, both switches, the capacitor at the corner, the extracted plate parasitics and the junctions of the switch and a half-size dummy. Other branches scale with their units.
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

- Track bandwidth of every branch at every corner, from the same time constant as the width rule.
- The pedestal of the largest branch at the chosen fractions, and its lowest plate.
- The least overdrive and the highest gate of the chosen driver.
- Each weight's mismatch error, and its wiring error from the extracted bank shared through ideal switches with the sized switches' junctions at tt, as `make bench-bank` writes it beside the plate parasitics. An earlier estimate, C_k plus half its top plate's parasitic, gave +23.7 % for C1 where the share gives +11.3 %, because coupling to a plate that joins the same node of the pair adds nothing.
- The aligned gain at tt and ff 85 C, as the pair gain with the extracted plates, the share and reset junctions and the 10 fF loads on each node, times the tracking loss of first-order branches aligned on the parked branch. The plate parasitics of the bank bench are each plate's capacitance to the rest of the bank, so the coupling between two plates is counted on both.
- The energy of each of the nine drivers at ff 85 C from a straight-line fit of energy against the gate width moved, and the slice's power.
- Droop of the largest branch from the leakage fit over the hold.
- The area of each switch cell drawn at its scale, of the bank, and their sum.
- The noise figures against each other and against kT/C.
- The gate timing rules of "Tolket architecture", section Frame, at every corner, for phases that all drive their gates through the chosen driver.

## Checks

| Check | Where | What it holds |
|---|---|---|
| sizing rules | `crates/tolket-sizer/tests/rules.rs` | each rule at a case just past its limit, worst picks in both orders |
| inputs | `crates/tolket-sizer/tests/inputs.rs` | limits, kit capacitor, fit figures and kept runs, missing or garbled, which fail; timing rules against a hand calculation |
| runner | `crates/tolket-spice/tests/spice.rs` | placeholders, logs, runs and the kit subset |
| Ron and energy | `make bench-boot` | the extracted boot_switch's Ron at 0.6 V within 25 % and its energy per frame within 30 % of the sizer's prediction at tt |
| noise | `sizing.md` | transient against .noise and both against kT/C, within 20 % |
| bandwidth | not built yet | the predicted bandwidth against the track bench at tt, within 30 %, comes with the slice |
