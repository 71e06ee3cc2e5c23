import argparse
import math
import re
import sys
from pathlib import Path

from ngspice_bench import KIT_LIBRARY, BenchError, corner_header, netlist_lines, parse_log, run_deck, spice_number

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "cap_bank.spice"
SCHEMATIC = ROOT / "build" / "reference" / "spice" / "cap_bank.spice"
RUNS = ROOT / "build" / "cap_bank_bench"
CAP_PARAMETERS = KIT_LIBRARY.parent / "continuous" / "parameters_cap_nom.spice"

TOLERANCE = 0.05
FREQUENCY = 1e6


# HAND VALUE

def kit_parameter(text, name):
    """The nominal value of a .param of the kit's capacitor file: the constant before any corner or Monte Carlo term."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)", text, re.M)
    if not match:
        raise BenchError(f"the kit's capacitor parameters have no {name}")
    return float(match[1])


def unit_capacitance(text, width_um, length_um):
    """Capacitance of one cap_mim_m3_1 in F: area capacitance times the drawn sides each grown by the kit's edge term."""
    area = kit_parameter(text, "sw_cap_mim_ca")
    edge_um = kit_parameter(text, "sw_cap_mim_dw") * 1e6
    return area * (width_um + edge_um) * (length_um + edge_um)


def bank_capacitors(schematic_text):
    """[(name, top, bottom, units, width_um, length_um)] of the schematic's MIM capacitors."""
    found = []
    for line in netlist_lines(schematic_text):
        words = line.split()
        if len(words) < 4 or not words[3].lower().endswith("cap_mim_m3_1"):
            continue
        values = {}
        for word in words[4:]:
            key, _, value = word.partition("=")
            values[key.lower()] = spice_number(value)
        if "w" not in values or "l" not in values:
            raise BenchError(f"no W or L on {words[0]}")
        found.append((words[0], words[1], words[2], int(values.get("m", 1)), values["w"], values["l"]))
    if not found:
        raise BenchError("the schematic has no cap_mim_m3_1")
    return found


def ports(netlist_text, cell="cap_bank"):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist_text, re.M | re.I)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return match[1].split()


# DECK

def deck(netlist, port_names, capacitors):
    """One tt run: for each capacitor, an AC run with its top plate driven and one with its bottom plate driven."""
    lines = ["Extracted capacitor bank cap_bank", corner_header("tt", 27, "typ"), f".include {netlist}",
             "xbank " + " ".join(port_names) + " cap_bank"]
    for net in port_names:
        lines.append(f"v{net} {net} 0 dc 0 ac 0")
    omega = 2 * math.pi * FREQUENCY
    lines += [".control", "set num_threads=1"]
    for name, top, bottom, *_ in capacitors:
        label = name.lower().removeprefix("x")
        # Driving one plate with the other at 0 V, the current out of the other plate is that of the
        # capacitor alone, and the rest of the driven plate's current is its parasitic.
        lines += [
            f"alter @v{top}[acmag] = 1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let {label}_ff = abs(imag(i(v{bottom}))) / {omega:.9g} * 1e15",
            f"let {label}_top_ff = imag(-i(v{top})) / {omega:.9g} * 1e15 - {label}_ff",
            f"print {label}_ff {label}_top_ff",
            f"alter @v{top}[acmag] = 0",
            f"alter @v{bottom}[acmag] = 1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let {label}_bottom_ff = (imag(-i(v{bottom})) - abs(imag(i(v{top})))) / {omega:.9g} * 1e15",
            f"print {label}_bottom_ff",
            f"alter @v{bottom}[acmag] = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# JUDGEMENT

def judge(figures, capacitors, unit_farad):
    """Lines of the report, and whether every capacitor lies within the tolerance of its hand value."""
    lines, passed = [], True
    for name, top, bottom, units, *_ in capacitors:
        label = name.lower().removeprefix("x")
        for key in (f"{label}_ff", f"{label}_top_ff", f"{label}_bottom_ff"):
            if key not in figures:
                raise BenchError(f"missing figure {key}")
        hand = units * unit_farad * 1e15
        error = figures[f"{label}_ff"] / hand - 1
        ok = abs(error) <= TOLERANCE
        passed &= ok
        lines.append(f"{'PASS' if ok else 'FAIL'} {label}: {figures[f'{label}_ff']:.2f} fF against {units} x "
                     f"{unit_farad * 1e15:.3f} fF = {hand:.2f} fF ({100 * error:+.2f} %)")
        lines.append(f"{label} per unit: top plate {figures[f'{label}_top_ff'] / units:.3f} fF, "
                     f"bottom plate {figures[f'{label}_bottom_ff'] / units:.3f} fF to the rest of the bank")
    return lines, passed


def parasitics_toml(figures, capacitors):
    """The per-capacitor figures as TOML for the sizer: units, capacitance and each plate's parasitic, in fF."""
    lines = ["# Generated by tools/bank_bench.py from the extracted bank; edit the generator, not this file.", ""]
    for name, _, _, units, *_ in capacitors:
        label = name.lower().removeprefix("x")
        lines += [f"[{label}]", f"units = {units}"]
        for key, figure in (("capacitance_ff", f"{label}_ff"), ("top_ff", f"{label}_top_ff"), ("bottom_ff", f"{label}_bottom_ff")):
            lines.append(f"{key} = {figures[figure]:.3f}")
        lines.append("")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Hold the extracted bank's capacitors against their unit counts.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--write", type=Path, help="write the per-capacitor figures here as TOML")
    options = parser.parse_args(arguments)
    try:
        for path in (options.netlist, options.schematic, CAP_PARAMETERS):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        capacitors = bank_capacitors(options.schematic.read_text())
        widths = {(w, l) for *_, w, l in capacitors}
        if len(widths) != 1:
            raise BenchError(f"the bank's units are not all one size: {sorted(widths)}")
        unit = unit_capacitance(CAP_PARAMETERS.read_text(), *widths.pop())
        netlist = options.netlist.resolve()
        log = run_deck(options.runs.resolve(), deck(netlist, ports(netlist.read_text()), capacitors))
        figures = parse_log(log)
        lines, passed = judge(figures, capacitors, unit)
        if options.write:
            options.write.write_text(parasitics_toml(figures, capacitors))
    except (BenchError, FileNotFoundError) as error:
        print(f"FAIL cap_bank bench: {error}")
        return 1
    print("\n".join(lines))
    print("cap_bank bench " + ("passed" if passed else "FAILED"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
