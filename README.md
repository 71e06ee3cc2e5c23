# Tolket

Tolket sizes and draws the sampling front end of a charge-domain correlator for impulse-radio receivers, on SKY130 (sky130A) at 1.2 V. It reads a typed specification and writes SPICE netlists, GDS, LEF and bench parameters for the cells it has drawn.

| Cell | What it is | Notes |
|---|---|---|
| `boot_switch` | bootstrapped nfet_01v8_lvt sample switch with its clock buffers, bootstrap circuit and capacitor, and a bootstrapped half-size dummy | `doc/boot_switch.md` |
| `cap_bank` | the template capacitors as common-centroid cap_mim_m3_1 units with a dummy ring and a guard ring | `doc/cap_bank.md` |

## Quick start

On a fresh machine of this project's kind, from the top of the checkout:

```
make          # builds Tolket and writes the views of specs/reference.toml into build/reference/
make test     # Rust and Python tests, the boot_switch bench, then signoff run signoff/correlator.toml
```

`.ci/run` installs what is missing, runs `make test` and prints `signoff/pending`.

## Tools the project needs

| Tool | Use |
|---|---|
| Rust (cargo) | Tolket itself, with gds21 and lef21 for GDS and LEF |
| Python 3 with NumPy | the numpy weights test and the bench scripts |
| ngspice | benches and studies, on the kit's models |
| Magic, netgen, KLayout | drawn-layout checks inside `signoff` |
| `signoff` | the project's sign-off command |

`signoff run signoff/correlator.toml` judges what `make` built. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell and fault of the specification that is not met or built yet.

crates.io serves gds21 and lef21 only as the pre-release 3.0.0-pre.2, which is the nearest served version to the named crates. We pin that version in `Cargo.toml`.

## Commands

| Command | What it does |
|---|---|
| `tolket check SPEC` | reads and validates a specification |
| `tolket template SPEC [--format toml]` | prints the phases, sampling instants, weights and unit counts |
| `tolket views SPEC --out DIR` | writes `spice/`, `gds/` and `lef/` of every drawn cell, and `spice/params.spice` |

A refused specification names the field and the value, exits with code 2 and writes nothing.

## Make targets

| Target | What it does |
|---|---|
| `make` | builds Tolket and writes the views of the reference |
| `make views` | the same, for `SPEC=...` |
| `make bench-boot` | extracts the cells with `signoff extract` and runs the `boot_switch` bench at tt, ss -40 C and ff 85 C |
| `make bench-bank` | holds each extracted bank capacitor against its unit count, and prints its plate parasitics |
| `make check-layout` | the project's own layout check of the built GDS: common centroid, dummy ring, guard rings |
| `make test` | all tests, the benches, the layout check and `signoff run` |
| `make design` | copies the built small views of the reference into `design/reference/`, which `signoff` holds equal to a fresh build |

## Layout of the repository

| Path | Contents |
|---|---|
| `crates/` | the Rust workspace: `tolket-spec`, `tolket-template`, `tolket-layout`, `tolket-views` and the `tolket` command |
| `specs/` | the reference specification |
| `design/reference/` | committed small views of the reference, each with a line naming its generator |
| `benches/` | ngspice benches |
| `tools/` | scripts that run and judge the project's own benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `study/` | short ngspice studies of single effects |
| `doc/` | engineering notes, among them the design review table |
| `tests/` | Python tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
