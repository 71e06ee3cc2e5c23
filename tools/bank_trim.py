import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from bank_bench import CAP_PARAMETERS, bank_capacitors, unit_capacitance
from cell_wiring import wiring
from ngspice_bench import BenchError, read_toml

# A trim line and its met1 line added 0.10 to 0.17 fF per um to a top plate in the extracted
# reference bank, depending on what runs beside it. The passes correct what this figure misses.
TRIM_FF_PER_UM = 0.12
WEIGHT_LIMIT = 0.003
LEAK_LIMIT = 0.001
LONGEST_TRIM_UM = 60.0
GAIN_LIMIT = 0.95


# SHARE GROUPS

def groups(branches):
    """The nets that join out and outb in the share, and the parked branch's top plate."""
    parked = branches // 2
    out = {f"t{k + 1}" for k in range(parked)} | {f"b{k + 1}" for k in range(parked + 1, branches)}
    outb = {f"b{k + 1}" for k in range(parked)} | {f"t{k + 1}" for k in range(parked + 1, branches)}
    return out, outb, f"t{parked + 1}"


def estimate(capacitors, units, unit_farad, mim_scale=1.0):
    """Weights, parked leak and gain of the bank shared through ideal switches, from its capacitors added up by node.

    A top plate's capacitance to a plate of the other node counts in full and to vss or the parked
    plates in half; coupling to plates of its own node counts nothing. The MIM units are scaled by
    mim_scale and the wiring is not.
    """
    branches = len(units)
    out, outb, parked_top = groups(branches)
    node = {net: "out" for net in out} | {net: "outb" for net in outb}
    ground = defaultdict(float)
    across = defaultdict(float)
    load = {"out": 0.0, "outb": 0.0}
    between = 0.0
    leak = {"out": 0.0, "outb": 0.0}
    for a, b, farad in capacitors:
        for here, there in ((a, b), (b, a)):
            side, other = node.get(here), node.get(there)
            if side is None:
                continue
            if other is None:
                load[side] += farad
                if here.startswith("t"):
                    ground[here] += farad
                if there == parked_top:
                    leak[side] += farad
            elif other != side:
                if here.startswith("t"):
                    across[here] += farad
                if here < there:
                    between += farad
    weights = {}
    for k, count in enumerate(units):
        if k == branches // 2:
            continue
        top = f"t{k + 1}"
        weights[k] = count * unit_farad * mim_scale + ground[top] / 2 + across[top]
    reference = branches // 2 - 1
    errors = {k: (weights[k] / weights[reference]) / (units[k] / units[reference]) - 1 for k in weights}
    shared = sum(count * unit_farad * mim_scale for k, count in enumerate(units) if k != branches // 2)
    ideal = shared / 2
    gain = ideal / (ideal + between / 2 + (load["out"] + load["outb"]) / 8) * sum(weights.values()) / shared
    return {
        "weights": weights,
        "errors": errors,
        "ground": dict(ground),
        "across": dict(across),
        "load": load,
        "between": between,
        "leak": abs(leak["out"] - leak["outb"]) / weights[reference],
        "gain": gain,
    }


def corner_value(text, name):
    """A .param of the kit's capacitor file with its corner term at corner_factor = 1."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+]?[0-9.eE+-]+?)\s*(?:\+\s*corner_factor\s*\*\s*([-+]?[0-9.eE+-]+))?\s*\}}", text, re.M)
    if not match:
        raise BenchError(f"the kit's capacitor parameters have no {name}")
    return float(match[1]) + float(match[2] or 0.0)


def corner_scales(width_um, length_um):
    """MIM unit capacitance at the capacitance extremes over the nominal, from the kit's corner files."""
    def unit(text):
        area = corner_value(text, "sw_cap_mim_ca")
        edge_um = corner_value(text, "sw_cap_mim_dw") * 1e6
        return area * (width_um + edge_um) * (length_um + edge_um)

    nominal = unit(CAP_PARAMETERS.read_text())
    scales = {"tt": 1.0}
    for name in ("high", "low"):
        path = CAP_PARAMETERS.parent / f"parameters_cap_{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
        scales[name] = unit(path.read_text()) / nominal
    return scales


# TRIM

def read_trim(path, branches):
    if path is None or not path.is_file():
        return [0.0] * branches
    table = read_toml(path, "bank_trim.py writes it").get("trim", {})
    return [float(table.get(f"c{k + 1}", 0.0)) for k in range(branches)]


def share_weights(path, units):
    """{k: weight in F} of each shared branch from the share errors that bank_bench.py writes at tt: the reference
    branch's capacitance per unit times N_k times one plus its error. The parked branch is left out."""
    table = read_toml(path, "bank_bench.py --write writes it")
    entries = []
    for k in range(len(units)):
        entry = table.get(f"c{k + 1}")
        if not isinstance(entry, dict) or "capacitance_ff" not in entry:
            raise BenchError(f"{path} has no capacitance for c{k + 1}")
        entries.append(entry)
    references = [k for k, e in enumerate(entries) if "share_error_pct" not in e and "share_leak_pct" not in e]
    if len(references) != 1:
        raise BenchError(f"{path} names {len(references)} capacitors without a share figure, not the one reference")
    reference = references[0]
    unit = float(entries[reference]["capacitance_ff"]) * 1e-15 / units[reference]
    weights = {reference: unit * units[reference]}
    for k, entry in enumerate(entries):
        if "share_error_pct" in entry:
            weights[k] = unit * units[k] * (1 + float(entry["share_error_pct"]) / 100)
    return weights


def next_trim(weights, units, trim):
    """Trim lengths in um toward one weight per unit, the branches left above it and those left short of it.

    A branch can reach any weight per unit between its weight without trim and its weight with
    LONGEST_TRIM_UM of line. The target is the end of such a range that the most branches reach,
    the least on a tie, which takes the least metal. A branch above the target with too little trim
    to take off, or below it by more than the longest line gives, is left as a miss. Each branch
    takes its own length: in the share a branch's neighbours depend on the order of sampling, so a
    branch and its mirror image need not weigh the same.
    """
    needed = lambda target, k: trim[k] + 2 * (target * units[k] - weights[k]) * 1e15 / TRIM_FF_PER_UM
    per_um = lambda k: TRIM_FF_PER_UM / 2 * 1e-15 / units[k]
    ends = sorted({weights[k] / units[k] + (length - trim[k]) * per_um(k) for k in weights for length in (0.0, LONGEST_TRIM_UM)}, reverse=True)
    reached = lambda target: sum(1 for k in weights if -1e-9 <= needed(target, k) <= LONGEST_TRIM_UM + 1e-9)
    target = max(ends, key=lambda t: (reached(t), -t))
    lengths = list(trim)
    heavier, short = [], []
    for k in weights:
        length = needed(target, k)
        lengths[k] = min(LONGEST_TRIM_UM, max(0.0, length))
        if length < -1e-9:
            heavier.append(k)
        elif length > LONGEST_TRIM_UM + 1e-9:
            short.append(k)
    return [round(length, 1) for length in lengths], heavier, short


def trim_toml(lengths, passes):
    lines = ["# Generated by tools/bank_trim.py from the extracted bank; edit the generator, not this file.", "",
             f"passes = {passes}", "", "[trim]"]
    lines += [f"c{k + 1} = {length:.1f}" for k, length in enumerate(lengths) if length > 0]
    return "\n".join(lines) + "\n"


# REPORT

def report(result, units, corner):
    lines = []
    for k in sorted(result["weights"]):
        top = f"t{k + 1}"
        lines.append(f"{corner} c{k + 1}: weight {result['weights'][k] * 1e15:.3f} fF, error {100 * result['errors'][k]:+.3f} % "
                     f"against N_k / N_ref; top plate per unit {result['ground'].get(top, 0) * 1e15 / units[k]:.3f} fF to ground, "
                     f"{result['across'].get(top, 0) * 1e15 / units[k]:.3f} fF to the other node")
    lines.append(f"{corner} out carries {result['load']['out'] * 1e15:.1f} fF and outb {result['load']['outb'] * 1e15:.1f} fF to ground "
                 f"and the parked plates; {result['between'] * 1e15:.1f} fF of wiring runs between them")
    lines.append(f"{corner} parked leak {100 * result['leak']:.3f} % of the reference branch; aligned gain {100 * result['gain']:.2f} %")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Estimate the shared weights of the extracted bank by node and write its trim.")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--trim", type=Path, help="the trim the bank was drawn with")
    parser.add_argument("--share", type=Path, help="the share weights that bank_bench.py --write wrote from this extraction")
    parser.add_argument("--write", type=Path, help="write the next trim here, from the share weights")
    options = parser.parse_args(arguments)
    try:
        if options.write and options.share is None:
            raise BenchError("--write needs --share, the share weights of this extraction")
        for path in (options.netlist, options.schematic, CAP_PARAMETERS):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        devices = bank_capacitors(options.schematic.read_text())
        units = [count for *_, count, _, _ in sorted(devices, key=lambda d: int(d[0].lower().removeprefix("xc")))]
        width, length = devices[0][4], devices[0][5]
        nominal_text = CAP_PARAMETERS.read_text()
        unit_farad = unit_capacitance(nominal_text, width, length)
        capacitors = wiring(options.netlist.read_text(), "cap_bank")
        trim = read_trim(options.trim, len(units))
        passes = int(read_toml(options.trim, "bank_trim.py writes it").get("passes", 0)) if options.trim and options.trim.is_file() else 0
        results = {corner: estimate(capacitors, units, unit_farad, scale) for corner, scale in corner_scales(width * 1e6, length * 1e6).items()}
        weights = share_weights(options.share, units) if options.write else None
    except BenchError as error:
        print(f"FAIL bank trim: {error}")
        return 1
    passed = True
    for corner, result in results.items():
        print("\n".join(report(result, units, corner)))
        worst = max(abs(e) for e in result["errors"].values())
        passed &= worst <= WEIGHT_LIMIT
        if corner == "tt":
            passed &= result["leak"] <= LEAK_LIMIT and result["gain"] >= GAIN_LIMIT
    print(f"trim drawn: {', '.join(f'c{k + 1} {length:.1f} um' for k, length in enumerate(trim) if length > 0) or 'none'}")
    if options.write:
        lengths, heavier, short = next_trim(weights, units, trim)
        options.write.write_text(trim_toml(lengths, passes + 1))
        print(f"wrote {options.write}: {', '.join(f'c{k + 1} {length:.1f} um' for k, length in enumerate(lengths) if length > 0) or 'no trim'}")
        if heavier:
            print(f"left above the trimmed weight per unit: {', '.join(f'c{k + 1}' for k in heavier)}")
        if short:
            print(f"left below it on {LONGEST_TRIM_UM:g} um of trim: {', '.join(f'c{k + 1}' for k in short)}")
    print("bank share estimate " + ("within its budgets" if passed else "OUTSIDE its budgets"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
