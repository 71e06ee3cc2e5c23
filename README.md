# Tolket

Tolket sizes and draws the sampling front end of a charge-domain correlator for impulse-radio receivers, on SKY130 (sky130A) at 1.2 V. It reads a typed specification, sizes the slice from ngspice fits of the kit's devices, and writes a sizing report, SPICE netlists, GDS, LEF and bench parameters for the cells it has drawn.

| Cell | What it is | Notes |
|---|---|---|
| `boot_switch` | bootstrapped nfet_01v8_lvt sample switch of the largest branch, sized by the sizer, with its clock buffers, bootstrap circuit and capacitor, and a bootstrapped half-size dummy | `doc/boot_switch.md` |
| `branch_c1` .. `branch_c4` | one branch's top and bottom sample switches, their dummies and their shared clock chain, at each branch size; drawn and signed off, not yet sampling to its budgets after extraction | `doc/branch.md` |
| `cap_bank` | the template capacitors as common-centroid cap_mim_m3_1 units in two share groups, the negative half the image of the positive one, with a dummy ring, a guard ring and trim lines | `doc/cap_bank.md` |
| `booster_s`, `booster_r` | the boosted clocks of the share and reset switches and the complementary clocks of their dummies, drawn for the loads of the design; signed off, over their energy and area budgets | `doc/booster.md` |
| `corr_slice` | the seven-branch slice: the branch cells, the bank, both boosters and the share and reset switches with their dummies, drawn whole about a channel of met3 trunks; signed off in drc, lvs, pex and lef, and measured by the track bench | `doc/slice.md` |

## Quick start

On a fresh machine of this project's kind, from the top of the checkout:

```
make          # builds Tolket, sizes specs/reference.toml and writes its views into build/reference/
make test     # Rust and Python tests, the cell benches and checks, then signoff run signoff/correlator.toml
```

`.ci/run` installs what is missing, runs `make test` and prints `signoff/pending`. On a clean checkout the sizer runs all its fits first, which takes a few minutes on two cores; after that it runs only the decks whose text changed.

## Tools the project needs

| Tool | Use |
|---|---|
| Rust (cargo) | Tolket itself, with gds21 and lef21 for GDS and LEF |
| Python 3 with NumPy | the numpy weights test and the bench scripts |
| ngspice | the sizer's fits, benches and studies, on the kit's models |
| Magic, netgen, KLayout | drawn-layout checks inside `signoff` |
| `signoff` | the project's sign-off command |

`signoff run signoff/correlator.toml` judges what `make` built. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell and fault of the specification that is not met or built yet.

crates.io serves gds21 and lef21 only as the pre-release 3.0.0-pre.2, which is the nearest served version to the named crates. We pin that version in `Cargo.toml`.

## Commands

| Command | What it does |
|---|---|
| `tolket check SPEC` | reads and validates a specification |
| `tolket template SPEC [--format toml]` | prints the phases, sampling instants, weights and unit counts |
| `tolket size SPEC --limits FILE [--bank FILE] [--wiring FILE] [--slice FILE] [--workers N] --out DIR` | fits the kit's devices, sizes the slice, and writes `design.toml`, `sizing.md` and the fit runs in `fits/`; `--slice` gives it the extracted wiring of the assembled slice |
| `tolket views SPEC --design FILE [--trim FILE] --out DIR` | writes `spice/`, `gds/` and `lef/` of every drawn cell at the sizes of the design, with the bank's trim lines from the trim file, and `spice/params.spice` |

A refused specification names the field and the value, exits with code 2 and writes nothing.

## Make targets

| Target | What it does |
|---|---|
| `make` | builds Tolket, sizes the reference and writes its views |
| `make size` | the sizer alone, for `SPEC=...`, with at most `WORKERS` ngspice runs at once (2 unless set) |
| `make views` | the sizer and the views, for `SPEC=...` |
| `make bench-boot` | extracts the cells with `signoff extract`, writes the extracted `boot_switch` wiring for the sizer, and runs the `boot_switch` bench at tt, ss -40 C and ff 85 C against the sizer's predicted Ron and energy |
| `make bench-branch` | runs the branch cell bench on the extracted `branch_c3` at tt, ss -40 C and ff 85 C and prints each budget with its margin |
| `make bench-booster` | runs the booster bench on the extracted `booster_s` and `booster_r` with their switches and dummies as loads, at tt, ss -40 C and ff 85 C, and prints each budget with its margin |
| `make bench-bank` | holds each extracted bank capacitor against its unit count, shares the bank through ideal switches at tt and the two capacitance extremes and prints each weight, the parked leak and the gain with their margins, and writes the plate parasitics and share weights for the sizer |
| `make trim-bank` | draws, extracts and measures the bank a fixed number of times (`TRIM_PASSES`, 2 unless set), each time sharing it with the bank bench and writing `design/<spec>/bank_trim.toml` from the shared weights |
| `make slice-wiring` | extracts the slice and writes the extracted wiring of every plate and of in, out and outb to `design/<spec>/slice_parasitics.toml`, which the sizer reads; run it after a change of the slice's layout, then `make views` |
| `make check-track` | holds the sizer's predicted track bandwidth of every branch at tt against the track bench's figures from the last `signoff run` |
| `make check-layout` | the project's own layout check of the built GDS: common centroid, dummy ring, guard rings |
| `make check-noise` | holds the sizer's kT/C figures against each other and against kT/C |
| `make test` | all tests, the benches, the layout check, the noise check, `signoff run` and the track check |
| `make design` | copies the built small views of the reference, `design.toml`, `sizing.md` and the extracted figures into `design/reference/`, which `signoff` holds equal to a fresh build |

## Layout of the repository

| Path | Contents |
|---|---|
| `crates/` | the Rust workspace: `tolket-spec`, `tolket-template`, `tolket-spice` (ngspice runs), `tolket-sizer` (fits, rules, predictions and their decks), `tolket-layout`, `tolket-views` and the `tolket` command |
| `specs/` | the reference specification |
| `design/reference/` | committed small views of the reference, `design.toml`, `sizing.md` and the extracted figures that the sizer reads, each with a line naming its generator |
| `benches/` | ngspice benches |
| `tools/` | scripts that run and judge the project's own benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `study/` | short ngspice studies of single effects |
| `doc/` | engineering notes, among them the sizer note and the design review table |
| `tests/` | Python tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
