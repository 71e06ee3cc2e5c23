import argparse
import dataclasses
import functools
import math
import os
import re
import sys
import time
from pathlib import Path

from ngspice_bench import (KIT_LINE, BenchError, corner_header, parameter, parse_log, read_areas, read_toml, run_deck,
                           run_parallel, spice_number, subcircuits)

# PROBED NETS
# The names that the deck and the figures use, each with the net of the cell that it stands for. The bench probes no
# other internal net.
NETS = {"gm": "gm", "gd": "gd", "gb": "gb", "gbd": "gbd"}

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "branch_cell.sp"
NETLIST = ROOT / "build" / "extracted" / "branch_c3.spice"
BANK = ROOT / "design" / "reference" / "bank_parasitics.toml"
RUNS = ROOT / "build" / "branch_bench"

# CELL
PORTS = ("in", "t", "b", "vcm", "phi", "vdd", "vss")
SWITCH_MODEL = "nfet_01v8_lvt"
# name: (gate, one side, other side)
SWITCHES = {"top switch": ("gm", "in", "t"), "top dummy": ("gd", "t", "t"),
            "bottom switch": ("gb", "vcm", "b"), "bottom dummy": ("gbd", "b", "b")}
LOAD = "c3"
LOAD_KEYS = {"capacitance_ff": "load_capacitance", "top_ff": "load_top", "bottom_ff": "load_bottom"}

# CORNERS AND BUDGETS
# name: (transistor section, temperature in C, resistor and capacitor corner)
CORNERS = {"tt": ("tt", 27, "typ"), "ss": ("ss", -40, "high"), "ff": ("ff", 85, "low")}
LEVELS = ("035", "045", "055", "065", "075", "085")
GATES = ("gm", "gd", "gb", "gbd")
SWITCH_GATES = ("gm", "gb")
EDGES = ("rise_ps", "fall_ps", "turnon_ps", "turnoff_ps")
DUMMIES = ("gd", "gbd")
RISEN_V = 0.2
INSTANCES = 3
DIRECTIONS = ("down", "up")
GATE_MAX_V = 1.95
SWITCHED_V = 0.6
FULL_OVERDRIVE_MIN_PS = 420.0
BOTTOM_LEAD_MIN_PS = 20.0
PEDESTAL_MAX_MV = 2.5
DROOP_MAX_MV = 1.0
ENERGY_PER_UM_MAX_FJ = 16.0
ENERGY_CORNER = "ff"
AREA_MAX_UM2 = 500.0
HAND_CORNER = "tt"
ENERGY_HAND_TOLERANCE = 0.30
FALL_HAND_BAND = (0.6, 1.6)
FALL_FRACTIONS = (0.9, 0.1)
SWEEP_POINTS = 200
STACK_GATES = ("pull_upper", "pull_lower")
SWEEP_FILE = "pull_down.txt"
BUDGETS = ("gate_peak", "switching", "turnoff_delay", "full_overdrive", "bottom_lead", "pedestal", "droop", "energy_per_um", "area",
           "energy_hand", "fall_hand")

BRANCH_CELLS = ("branch_c1", "branch_c2", "branch_c3", "branch_c4")

# Figures in the order that they are printed, each level's pedestal after the gate edges of its frame.
FIGURES = tuple(
    ["ron_ohm", "settled_overdrive_v", "energy_vdd_fj", "energy_vcm_fj"]
    + [name for level in LEVELS for name in (
        [f"{gate}_peak_v_{level}" for gate in GATES]
        + [f"overdrive_v_{level}", f"full_overdrive_ps_{level}"]
        + [f"{gate}_{edge}_{level}" for gate in GATES for edge in EDGES]
        + [f"{gate}_after_v_{level}" for gate in DUMMIES]
        + [f"bottom_lead_ps_{level}", f"pedestal_mv_{level}"])]
    + [f"droop_{direction}_mv" for direction in DIRECTIONS]
    + ["gm_peak_v_mid", "gm_fall_ps_mid"]
    + [f"{gate}_v_{point}" for gate in STACK_GATES for point in ("start", "end")])


@dataclasses.dataclass
class Judgement:
    name: str
    state: str
    text: str

    def line(self):
        return f"{self.state} {self.name}: {self.text}"


# NETLIST

@dataclasses.dataclass
class Device:
    name: str
    nets: tuple
    model: str
    words: list

    def value(self, key):
        return parameter(self.words, key)

    def count(self):
        return self.value("m") or self.value("mult") or 1.0

    def is_fet(self):
        return len(self.nets) == 4 and re.search(r"[np]fet_", self.model) is not None


@dataclasses.dataclass
class Cell:
    name: str
    ports: tuple
    devices: list
    capacitors: list

    def nets(self):
        found = set()
        for device in self.devices:
            found.update(device.nets)
        for first, second, _ in self.capacitors:
            found.update((first, second))
        return found


def read_cell(text, path="the netlist"):
    """The subcircuit whose ports are the branch's pins, with its devices and capacitors. Raises BenchError."""
    found = subcircuits(text)
    matching = [name for name, (ports, _) in found.items() if sorted(ports) == sorted(PORTS)]
    if not matching:
        listed = ", ".join(f"{name} ({' '.join(ports)})" for name, (ports, _) in found.items()) or "none"
        raise BenchError(f"{path} has no subcircuit with the pins {' '.join(PORTS)}; it has {listed}")
    if len(matching) > 1:
        raise BenchError(f"{path} has several subcircuits with the pins {' '.join(PORTS)}: {', '.join(matching)}")
    name = matching[0]
    ports, lines = found[name]
    devices, capacitors = [], []
    for line in lines:
        words = line.split()
        first = words[0][0].lower()
        if first == "c" and len(words) >= 4:
            capacitors.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
        elif first == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise BenchError(f"cannot read the device line {line}")
            nets = tuple(word.lower() for word in positional[:-1])
            devices.append(Device(words[0], nets, positional[-1].lower(), words))
    return Cell(name, ports, devices, capacitors)


def find_switch(cell, gate, side, other):
    """Devices of the switch model with this gate between these nets, either way round."""
    found = []
    for device in cell.devices:
        if not device.is_fet() or not device.model.endswith(SWITCH_MODEL):
            continue
        drain, device_gate, source, _ = device.nets
        if device_gate == gate and sorted((drain, source)) == sorted((side, other)):
            found.append(device)
    return found


def switch_widths(cell):
    """{switch name: total W in um} of the four devices that the driver moves. Raises BenchError where one is missing."""
    widths = {}
    for name, (gate, side, other) in SWITCHES.items():
        found = find_switch(cell, NETS[gate], side, other)
        if not found:
            where = f"on {side}" if side == other else f"between {side} and {other}"
            raise BenchError(f"the netlist has no {name}: no {SWITCH_MODEL} {where} with its gate on {NETS[gate]}")
        total = 0.0
        for device in found:
            width = device.value("w")
            if width is None:
                raise BenchError(f"no W on the {name} device {device.name}")
            total += width * device.count()
        widths[name] = total
    return widths


def pull_downs(cell):
    """[(device, upper node, lower node)] of the nfets that pull the top gate to vss, alone or as a stack of two through
    a net that joins nothing else but wiring. The nodes are those of the device's copy in the operating point."""
    gate = NETS["gm"]

    def between(first, second):
        return [device for device in cell.devices if device.is_fet() and "nfet_" in device.model
                and sorted((device.nets[0], device.nets[2])) == sorted((first, second))]

    found = [(device, "vpull", "0") for device in between(gate, "vss")]
    inner = sorted({net for device in cell.devices if device.is_fet() and "nfet_" in device.model
                    for net in (device.nets[0], device.nets[2]) if gate in (device.nets[0], device.nets[2])} - {gate, "vss", *PORTS})
    for index, net in enumerate(inner):
        upper, lower = between(gate, net), between(net, "vss")
        touching = [device for device in cell.devices if net in device.nets]
        if lower and len(touching) == len(upper) + len(lower) and all(device.nets[1] != net for device in touching):
            found += [(device, "vpull", f"stack{index}") for device in upper]
            found += [(device, f"stack{index}", "0") for device in lower]
    return found


def stack_gates(cell):
    """{pull_upper, pull_lower: net} of the gates of the top gate's pull-down, the upper on gm and the lower on vss. A
    single device gives its gate for both. Raises BenchError where there is none or a role has gates on several nets."""
    found = pull_downs(cell)
    if not found:
        raise BenchError(f"the netlist has no nfet, alone or in a stack of two, from {NETS['gm']} to vss to pull the top gate down")
    upper = {device.nets[1] for device, top, _ in found if top == "vpull"}
    lower = {device.nets[1] for device, _, bottom in found if bottom == "0"}
    for role, nets in (("upper", upper), ("lower", lower)):
        if len(nets) != 1:
            raise BenchError(f"the {role} devices of the pull-down from {NETS['gm']} have their gates on {', '.join(sorted(nets))}")
    return {"pull_upper": upper.pop(), "pull_lower": lower.pop()}


def check_probes(cell):
    absent = [f"{net} (probed as {name})" for name, net in NETS.items() if net not in cell.nets()]
    if absent:
        raise BenchError(f"the subcircuit {cell.name} has no net {', '.join(absent)}")


# BANK AND LEF

def read_load(path):
    """{capacitance_ff, top_ff, bottom_ff} of the bank's C3. Raises BenchError."""
    table = read_toml(path, "make bench-bank writes it").get(LOAD)
    if not isinstance(table, dict):
        raise BenchError(f"{path} has no table [{LOAD}]")
    load = {}
    for key in LOAD_KEYS:
        value = table.get(key)
        if value is None:
            raise BenchError(f"[{LOAD}] of {path} has no key {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"[{LOAD}] of {path} gives {key} = {value!r}, not a positive number")
        load[key] = float(value)
    return load


# JUDGEMENT

def passed(condition):
    return "PASS" if condition else "MISS"


def volts(level):
    return f"{int(level) / 100:.2f} V"


class Missing(Exception):
    pass


def gather(runs, corners, names):
    """[(corner, key, figure name, value)] for every corner and (key, name) pair; raises Missing where one is absent."""
    found = []
    for corner in corners:
        figures = runs.get(corner)
        if figures is None:
            raise Missing(f"no figures from corner {corner}")
        for key, name in names:
            if name not in figures:
                raise Missing(f"missing figure {name} at {corner}")
            found.append((corner, key, name, figures[name]))
    return found


def budget(name, corners, runs, names, pick, judge_value):
    """Judge the worst of the named figures over the corners; judge_value(worst) gives (condition, text)."""
    try:
        found = gather(runs, corners, names)
    except Missing as error:
        return Judgement(name, "FAIL", str(error))
    worst = pick(found, key=lambda item: item[3])
    condition, text = judge_value(worst)
    return Judgement(name, passed(condition), text)


def judge(runs, corners, widths=None, area=None, hand=None):
    """Judgements of every budget over the corners asked. runs is {corner: figures} for the corners that ran, widths the
    switch widths of the netlist, area (cell, um2) from the LEF, hand {energy_fj, fall_ps} of the hand estimates at tt.
    A corner asked but absent from runs, or a missing figure, gives FAIL."""
    found = []

    def where(item):
        corner, (gate, level) = item[0], item[1]
        return f"{gate} at {corner}, in = {volts(level)}" if gate else f"{corner}, in = {volts(level)}"

    names = [((gate, level), f"{gate}_peak_v_{level}") for gate in GATES for level in LEVELS]
    found.append(budget("gate_peak", corners, runs, names, max, lambda item: (
        item[3] < GATE_MAX_V,
        f"{item[3]:.4f} V ({where(item)}), below {GATE_MAX_V} V, margin {GATE_MAX_V - item[3]:+.4f} V")))

    # A gate that stays below half the supply did not switch, and its edge points, taken at fractions of its own
    # peak, would still read as a turn-on and a turn-off.
    try:
        peaks = gather(runs, corners, [((gate, level), f"{gate}_peak_v_{level}") for gate in SWITCH_GATES for level in LEVELS])
    except Missing as error:
        found.append(Judgement("switching", "FAIL", str(error)))
        dead = None
    else:
        item = min(peaks, key=lambda entry: entry[3])
        dead = item if item[3] < SWITCHED_V else None
        found.append(Judgement("switching", "FAIL" if dead else "PASS",
                               f"least peak {item[3]:.4f} V ({where(item)}), {SWITCHED_V} V or more, "
                               f"margin {item[3] - SWITCHED_V:+.4f} V"))

    try:
        lateness = []
        for gate in SWITCH_GATES:
            for level in LEVELS:
                pairs = gather(runs, corners, [((gate, level), f"{gate}_turnoff_ps_{level}"), ((gate, level), f"{gate}_turnon_ps_{level}")])
                for off, on in zip(pairs[0::2], pairs[1::2]):
                    lateness.append((off[0], off[1], off[2], off[3] - on[3], off[3], on[3]))
    except Missing as error:
        found.append(Judgement("turnoff_delay", "FAIL", str(error)))
        lateness = []
    if lateness and dead:
        found.append(Judgement("turnoff_delay", "FAIL", f"{where(dead)} did not switch, so its edges are not read"))
    elif lateness:
        item = max(lateness, key=lambda entry: entry[3])
        found.append(Judgement("turnoff_delay", passed(item[3] <= 0),
                               f"turn-off {item[4]:.1f} ps against turn-on {item[5]:.1f} ps ({where(item)}), "
                               f"no later allowed, margin {-item[3]:+.1f} ps"))

    names = [((None, level), f"full_overdrive_ps_{level}") for level in LEVELS]
    found.append(budget("full_overdrive", corners, runs, names, min, lambda item: (
        item[3] >= FULL_OVERDRIVE_MIN_PS,
        f"gm at 1.0 V over in for {item[3]:.1f} ps ({where(item)}), {FULL_OVERDRIVE_MIN_PS:.0f} ps or more, "
        f"margin {item[3] - FULL_OVERDRIVE_MIN_PS:+.1f} ps")))

    names = [((None, level), f"bottom_lead_ps_{level}") for level in LEVELS]
    found.append(budget("bottom_lead", corners, runs, names, min, lambda item: (
        item[3] >= BOTTOM_LEAD_MIN_PS,
        f"gb starts to fall {item[3]:.1f} ps before gm ({where(item)}), {BOTTOM_LEAD_MIN_PS:.0f} ps or more, "
        f"margin {item[3] - BOTTOM_LEAD_MIN_PS:+.1f} ps")))

    names = [((None, level), f"pedestal_mv_{level}") for level in LEVELS]
    found.append(budget("pedestal", corners, runs, names, lambda items, key: max(items, key=lambda item: abs(key(item))),
                        lambda item: (
                            abs(item[3]) <= PEDESTAL_MAX_MV,
                            f"{item[3]:+.3f} mV ({where(item)}), within {PEDESTAL_MAX_MV} mV, "
                            f"margin {PEDESTAL_MAX_MV - abs(item[3]):+.3f} mV")))

    names = [(direction, f"droop_{direction}_mv") for direction in DIRECTIONS]
    swings = {"down": "0.85 V to 0.35 V", "up": "0.35 V to 0.85 V"}
    found.append(budget("droop", corners, runs, names, lambda items, key: max(items, key=lambda item: abs(key(item))),
                        lambda item: (
                            abs(item[3]) < DROOP_MAX_MV,
                            f"{item[3]:+.4f} mV (at {item[0]}, in from {swings[item[1]]}), less than {DROOP_MAX_MV} mV, "
                            f"margin {DROOP_MAX_MV - abs(item[3]):+.4f} mV")))

    found.append(energy_per_um(runs, corners, widths))
    found.append(area_budget(area))
    found += hand_judgements(runs, corners, hand)
    return found


def energy_per_um(runs, corners, widths):
    """The energy from vdd and vcm together per um of gate moved. The cell's vcm carries the bottom gates' bootstrap
    charge, which belongs to the driver, and no plate charge, because the plates are reset from a source of their
    own and the levels are even about vcm."""
    name = "energy_per_um"
    if ENERGY_CORNER not in corners:
        return Judgement(name, "SKIP", f"corner {ENERGY_CORNER} not asked")
    figures = runs.get(ENERGY_CORNER)
    for figure in ("energy_vdd_fj", "energy_vcm_fj"):
        if figures is None or figure not in figures:
            return Judgement(name, "FAIL", f"missing figure {figure} at {ENERGY_CORNER}")
    if not widths:
        return Judgement(name, "FAIL", "no switch widths from the netlist")
    moved = sum(widths.values())
    energy = figures["energy_vdd_fj"] + figures["energy_vcm_fj"]
    value = energy / moved
    return Judgement(name, passed(value <= ENERGY_PER_UM_MAX_FJ),
                     f"{value:.2f} fJ per um of {moved:.2f} um moved at {ENERGY_CORNER} ({figures['energy_vdd_fj']:.1f} fJ from vdd "
                     f"and {figures['energy_vcm_fj']:.1f} fJ from vcm), at most {ENERGY_PER_UM_MAX_FJ} fJ per um, "
                     f"margin {ENERGY_PER_UM_MAX_FJ - value:+.2f} fJ per um")


def area_budget(area):
    if area is None:
        return Judgement("area", "FAIL", "no area of the cell from the LEF")
    cell, value = area
    return Judgement("area", passed(value <= AREA_MAX_UM2),
                     f"{cell} {value:.1f} um2, at most {AREA_MAX_UM2:.0f} um2, margin {AREA_MAX_UM2 - value:+.1f} um2")


def hand_judgements(runs, corners, hand):
    names = ("energy_hand", "fall_hand")
    if HAND_CORNER not in corners:
        return [Judgement(name, "SKIP", f"corner {HAND_CORNER} not asked") for name in names]
    figures = runs.get(HAND_CORNER)
    if hand is None:
        return [Judgement(name, "FAIL", "no hand estimate") for name in names]
    found = []

    if figures is None or "energy_vdd_fj" not in figures:
        found.append(Judgement(names[0], "FAIL", f"missing figure energy_vdd_fj at {HAND_CORNER}"))
    else:
        ratio = figures["energy_vdd_fj"] / hand["energy_fj"]
        found.append(Judgement(names[0], passed(abs(ratio - 1) <= ENERGY_HAND_TOLERANCE),
                               f"{figures['energy_vdd_fj']:.1f} fJ from vdd at {HAND_CORNER} against {hand['energy_fj']:.1f} fJ "
                               f"by C V2 ({ratio:.3f} times), within 1 +- {ENERGY_HAND_TOLERANCE}, "
                               f"margin {ENERGY_HAND_TOLERANCE - abs(ratio - 1):+.3f}"))

    if figures is None or "gm_fall_ps_mid" not in figures:
        found.append(Judgement(names[1], "FAIL", f"missing figure gm_fall_ps_mid at {HAND_CORNER}"))
    else:
        found.append(fall_judgement(figures["gm_fall_ps_mid"], hand["fall_ps"], hand["fall_supply_ps"]))
    return found


def fall_judgement(measured, estimate, supply_estimate):
    """The measured fall of gm against C dV / I with the pull-down's gates as driven on the edge. The estimate with
    its gates at vdd is given beside it, which shows how much of the fall a slow pull-down drive costs."""
    low, high = FALL_HAND_BAND
    ratio = measured / estimate
    text = (f"gm fall {measured:.1f} ps at {HAND_CORNER} and 0.60 V against {estimate:.1f} ps by C dV / I over 90% to 10% "
            f"of the peak, with the pull-down's gates as driven on the edge ({ratio:.3f} times), within {low} to {high}, "
            f"margin {min(ratio - low, high - ratio):+.3f}; with its gates at vdd the pull-down takes {supply_estimate:.1f} ps")
    if ratio > high:
        text += ", and more than the pull-down's drive holds gm up, such as a pull-up still on"
    elif ratio < low:
        text += ", and gm falls faster than its pull-down can take it down, so the bench reads another edge or node"
    return Judgement("fall_hand", passed(low <= ratio <= high), text)


def pedestal_table(runs):
    """Lines of a table of the pedestal at each level and corner, with the 90% to 10% falls of gm and gb beside it."""
    if not runs:
        return []
    lines = ["pedestal in mV, with the falls of gm and gb in ps",
             "in    " + "".join(f"{corner + ' mV':>12}{'gm ps':>8}{'gb ps':>8}" for corner in runs)]
    for level in LEVELS:
        cells = [f"{figures[f'pedestal_mv_{level}']:+12.3f}{figures[f'gm_fall_ps_{level}']:8.1f}{figures[f'gb_fall_ps_{level}']:8.1f}"
                 for figures in runs.values()]
        lines.append(volts(level) + "".join(cells))
    return lines


def unrisen(figures):
    """{name: reason} for the rise and turn-on of each dummy gate that is not back above RISEN_V within the frame
    after its fall. The deck then finds its edge points at 0 V, or after a fall that runs past the frame, and
    would read 0 ps."""
    found = {}
    for gate in DUMMIES:
        for level in LEVELS:
            after = figures[f"{gate}_after_v_{level}"]
            if after < RISEN_V:
                for edge in ("rise_ps", "turnon_ps"):
                    found[f"{gate}_{edge}_{level}"] = f"none, {gate} is not back above {RISEN_V} V within the frame after its fall (reads {after:.3f} V)"
    return found


def missing(figures):
    return [name for name in FIGURES if name not in figures]


# HAND ESTIMATES

def capacitor_plates(cell):
    """Nets on a capacitor device: a MIM capacitor, or a MOS with drain and source joined whose gate is not probed."""
    probed = set(NETS.values())
    plates = set()
    for device in cell.devices:
        if "cap_" in device.model:
            plates.update(device.nets)
        elif device.is_fet() and device.nets[0] == device.nets[2] and device.nets[1] not in probed:
            plates.update(device.nets[:3])
    return plates


def operating_deck(cell, header, supply, peak, drives):
    """An operating point of a copy of every FET of the cell, gate on and junctions reverse biased by half the supply,
    then a sweep of the top gate's pull-down from 0 V to the gate's peak. The pull-down is copied three times, with
    both of its gates at the supply and at the levels that drives gives for the start and the end of the fall."""
    lines = ["Capacitances and pull-down current of the branch cell's devices", header]
    prints = []
    fets = [device for device in cell.devices if device.is_fet()]
    for index, device in enumerate(fets):
        parameters = " ".join(word for word in device.words[1:] if "=" in word)
        model = device.model
        inner = f"m{model}"
        if "pfet_" in model:
            lines.append(f"xg{index} vtop 0 vtop vtop {model} {parameters}")
            lines.append(f"xj{index} vmid vtop vmid vtop {model} {parameters}")
        else:
            lines.append(f"xg{index} 0 vtop 0 0 {model} {parameters}")
            lines.append(f"xj{index} vmid 0 vmid 0 {model} {parameters}")
        gate = f"@m.xg{index}.{inner}"
        junction = f"@m.xj{index}.{inner}"
        prints += [f"let gate_f_{index} = {gate}[cgg] + {gate}[cgso] + {gate}[cgdo] + {gate}[cgbo]",
                   f"let drain_f_{index} = {junction}[capbd] + {junction}[cgdo]",
                   f"let source_f_{index} = {junction}[capbs] + {junction}[cgso]",
                   f"print gate_f_{index} drain_f_{index} source_f_{index}"]

    # PULL-DOWN COPIES
    levels = {"supply": (supply, supply),
              "start": (drives["pull_upper_v_start"], drives["pull_lower_v_start"]),
              "end": (drives["pull_upper_v_end"], drives["pull_lower_v_end"])}
    for case, (upper_v, lower_v) in levels.items():
        lines += [f"vsense_{case} vpull drain_{case} 0", f"vupper_{case} upper_{case} 0 {upper_v}",
                  f"vlower_{case} lower_{case} 0 {lower_v}"]
        for index, (device, upper, lower) in enumerate(pull_downs(cell)):
            parameters = " ".join(word for word in device.words[1:] if "=" in word)
            drain = f"drain_{case}" if upper == "vpull" else f"{upper}_{case}"
            source = "0" if lower == "0" else f"{lower}_{case}"
            gate = f"upper_{case}" if upper == "vpull" else f"lower_{case}"
            lines.append(f"xp{index}_{case} {drain} {gate} {source} 0 {device.model} {parameters}")

    step = peak / SWEEP_POINTS
    lines += [f"vtop vtop 0 {supply}", f"vmid vmid 0 {supply / 2}", "vpull vpull 0 0",
              ".control", "set num_threads=1", "op", *prints,
              f"dc vpull 0 {peak + step / 2:.6g} {step:.6g}",
              f"wrdata {SWEEP_FILE} {' '.join(f'i(vsense_{case})' for case in levels)}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    """[(volts, {case: amperes})] of the pull-down sweep, in rising volts. Raises BenchError."""
    cases = ("supply", "start", "end")
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise BenchError(f"{path} cannot be read") from None
    points = []
    for row in rows:
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BenchError(f"{path} has the unreadable line {' '.join(row)}") from None
        if len(values) != 2 * len(cases) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} has the line {' '.join(row)}, not {len(cases)} pairs of numbers")
        points.append((values[0], dict(zip(cases, values[1::2]))))
    if len(points) < 2:
        raise BenchError(f"{path} holds {len(points)} points of the pull-down sweep")
    return points


def net_capacitance(cell, operating):
    """{net: farad} from the wiring capacitors on each net and each FET's gate or junction capacitance from the
    operating point. A capacitor between two nets counts on both."""
    found = {}
    for first, second, value in cell.capacitors:
        for net in {first, second}:
            found[net] = found.get(net, 0.0) + value
    fets = [device for device in cell.devices if device.is_fet()]
    for index, device in enumerate(fets):
        drain, gate, source, _ = device.nets
        for net, key in ((gate, "gate"), (drain, "drain"), (source, "source")):
            name = f"{key}_f_{index}"
            if name not in operating:
                raise BenchError(f"the operating point gives no {name}")
            found[net] = found.get(net, 0.0) + operating[name]
    return found


def hand_energy(cell, capacitance, gate_swings, supply):
    """Energy per frame from vdd in fJ as the sum of C x vdd x swing over the switched nets, and the terms.
    The probed gates swing by their mean peak. The pins, the plates of capacitors and the supplies are left out,
    because their charge comes from in, vcm or the ideal clock, or goes round through the capacitor. Every other
    net is taken as a clock net that swings the full supply."""
    left_out = set(PORTS) | capacitor_plates(cell) | {"0"}
    terms = []
    for net in sorted(capacitance):
        if net in left_out:
            continue
        swing = gate_swings.get(net, supply)
        terms.append((net, capacitance[net], swing))
    return sum(value * supply * swing for _, value, swing in terms) * 1e15, terms


def hand_fall(capacitance, sweep, peak, case):
    """The 90% to 10% fall of gm in ps: the integral of C dV / I over that part of the edge, with I the pull-down's
    current at each voltage from the sweep. For case "driven" the current moves along the edge from the "start" to the
    "end" sweep, as the pull-down's gates rise while gm falls."""
    high, low = (fraction * peak for fraction in FALL_FRACTIONS)
    volts = [point[0] for point in sweep]
    if volts[0] > low or volts[-1] < high:
        raise BenchError(f"the pull-down sweep covers {volts[0]:.3f} V to {volts[-1]:.3f} V, not {low:.3f} V to {high:.3f} V")

    def current(voltage):
        index = next(index for index in range(1, len(sweep)) if sweep[index][0] >= voltage)
        (left, first), (right, second) = sweep[index - 1], sweep[index]
        share = (voltage - left) / (right - left)
        found = {name: first[name] + share * (second[name] - first[name]) for name in first}
        if case != "driven":
            return found[case]
        along = (high - voltage) / (high - low)
        return found["start"] + along * (found["end"] - found["start"])

    steps = SWEEP_POINTS
    total = 0.0
    for index in range(steps):
        left = low + (high - low) * index / steps
        right = low + (high - low) * (index + 1) / steps
        amperes = (current(left), current(right))
        if min(amperes) <= 0:
            raise BenchError(f"the pull-down carries no current at {left:.3f} V in the {case} sweep")
        total += (right - left) * (1 / amperes[0] + 1 / amperes[1]) / 2
    return capacitance[NETS["gm"]] * total * 1e12


def hand_estimates(cell, figures, folder):
    """{energy_fj, fall_ps, fall_supply_ps, terms, capacitance, currents} at the hand corner from the run's figures.
    fall_ps has the pull-down's gates as driven on the edge and fall_supply_ps at vdd. Raises BenchError."""
    stack_gates(cell)
    supply = supply_voltage()
    peak = figures["gm_peak_v_mid"]
    drives = {f"{gate}_v_{point}": figures[f"{gate}_v_{point}"] for gate in STACK_GATES for point in ("start", "end")}
    deck = operating_deck(cell, corner_header(*CORNERS[HAND_CORNER]), supply, peak, drives)
    (folder / SWEEP_FILE).unlink(missing_ok=True)
    operating = parse_log(run_deck(folder, deck))
    sweep = read_sweep(folder / SWEEP_FILE)
    capacitance = net_capacitance(cell, operating)
    swings = {NETS[gate]: sum(figures[f"{gate}_peak_v_{level}"] for level in LEVELS) / len(LEVELS) for gate in GATES}
    energy, terms = hand_energy(cell, capacitance, swings, supply)
    currents = {f"{fraction:.0%}": sweep[min(range(len(sweep)), key=lambda index: abs(sweep[index][0] - fraction * peak))][1]["supply"]
                for fraction in FALL_FRACTIONS}
    return {"energy_fj": energy, "fall_ps": hand_fall(capacitance, sweep, peak, "driven"),
            "fall_supply_ps": hand_fall(capacitance, sweep, peak, "supply"), "terms": terms,
            "capacitance": capacitance[NETS["gm"]], "currents": currents}


# RUNS

def supply_voltage():
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", DECK.read_text())
    if not match:
        raise BenchError(f"{DECK} sets no .param vdd")
    return spice_number(match[1])


def corner_deck(corner, netlist, cell, load):
    text = DECK.read_text()
    kit = KIT_LINE
    include = re.compile(r"(?im)^\.include\s+\S*branch_c3\.spice\s*$")
    load_include = re.compile(r"(?im)^\.include\s+branch_load\.spice\s*$")
    instance = re.compile(r"(?im)^(x\w+)((?:\s+\S+){7})\s+branch\s*$")
    for pattern, what in ((kit, "one .lib line of the kit"), (include, "one .include of branch_c3.spice"),
                          (load_include, "one .include of branch_load.spice")):
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"{DECK} needs {what}")
    text = kit.sub(lambda _: corner_header(*CORNERS[corner]), text)
    text = include.sub(lambda _: f".include {netlist}", text)
    text = load_include.sub(lambda _: " ".join([".param"] + [f"{LOAD_KEYS[key]}={value}f" for key, value in load.items()]), text)

    # Instances follow the pin order of the netlist's subcircuit, which need not be the deck's.
    def reorder(match):
        nets = dict(zip(PORTS, match[2].split()))
        return " ".join([match[1], *(nets[port] for port in cell.ports), cell.name])
    text, count = instance.subn(reorder, text)
    if count != INSTANCES:
        raise BenchError(f"{DECK} needs {INSTANCES} instances of branch")

    # The pull-down's gates are probed by the nets that the netlist gives them.
    probes = {**NETS, **stack_gates(cell)}

    def probe(match):
        if match[1] not in probes:
            raise BenchError(f"{DECK} probes xdut.{match[1]}, which has no entry in the net table")
        return f"xdut.{probes[match[1]]}"
    return re.sub(r"(?i)xdut\.(\w+)", probe, text)


def run_corner(corner, netlist, cell, load, folder):
    """Run the deck at one corner in its own folder. Returns (figures, seconds); raises BenchError."""
    start = time.monotonic()
    log = run_deck(folder, corner_deck(corner, netlist, cell, load))
    figures = parse_log(log)
    if absent := missing(figures):
        raise BenchError(f"missing figures {', '.join(absent)}; see {folder / 'run.log'}")
    return figures, time.monotonic() - start


def run_corners(corners, netlist, cell, load, runs_folder):
    """{corner: (figures, seconds) or BenchError}, at most two ngspice runs at once."""
    return run_parallel({corner: functools.partial(run_corner, corner, netlist, cell, load, runs_folder / corner) for corner in corners})


def read_inputs(options):
    """(failed, cell, widths, load, areas, area), with a FAIL line printed for each input that cannot be used."""
    failed = False
    load = cell = widths = area = None
    areas = {}
    try:
        load = read_load(options.bank.resolve())
    except BenchError as error:
        print(f"FAIL bank: {error}")
        failed = True

    netlist = options.netlist.resolve()
    try:
        if not netlist.is_file():
            raise BenchError(f"{netlist} does not exist (signoff extract writes it)")
        cell = read_cell(netlist.read_text(), netlist)
        widths = switch_widths(cell)
        check_probes(cell)
    except (BenchError, UnicodeDecodeError) as error:
        print(f"FAIL netlist: {error}")
        failed = True

    try:
        areas = read_areas([path.resolve() for path in options.lef or []])
    except BenchError as error:
        print(f"FAIL lef: {error}")
        failed = True
    name = options.cell or (cell.name if cell else None)
    if areas and name:
        given = ", ".join(str(path) for path in options.lef)
        if absent := [macro for macro in sorted({name, *BRANCH_CELLS}) if macro not in areas]:
            print(f"FAIL lef: no MACRO {', '.join(absent)} in {given}; it has {', '.join(areas)}")
            failed = True
        else:
            area = (name, areas[name])
    return failed, cell, widths, load, areas, area


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the branch cell bench at its corners and judge its budgets.")
    parser.add_argument("--netlist", type=Path, default=Path(os.environ.get("BRANCH_NETLIST", NETLIST)))
    parser.add_argument("--bank", type=Path, default=BANK)
    parser.add_argument("--lef", type=Path, action="append", help="a LEF file with the cell's MACRO; may be given again")
    parser.add_argument("--cell", help="LEF macro of the branch cell, by default the netlist's subcircuit")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--held", action="append", choices=list(BUDGETS), default=[],
                        help="a budget that must pass; the bench exits 1 where it misses or is not judged")
    options = parser.parse_args(arguments)

    failed, cell, widths, load, areas, area = read_inputs(options)
    if failed:
        print("branch bench FAILED")
        return 1
    netlist = options.netlist.resolve()
    print(f"netlist {netlist}, cell {cell.name}")
    for name, width in widths.items():
        print(f"{name} W = {width:g} um")
    print(f"gate moved = {sum(widths.values()):g} um")
    print(f"load {LOAD}: {load['capacitance_ff']:g} fF, top {load['top_ff']:g} fF, bottom {load['bottom_ff']:g} fF")
    for name, value in areas.items():
        print(f"{name} area_um2 = {value:.2f}")

    corners = [corner for corner in CORNERS if corner in (options.corner or CORNERS)]
    runs_folder = options.runs.resolve()
    runs = {}
    moved = sum(widths.values())
    for corner, result in run_corners(corners, netlist, cell, load, runs_folder).items():
        if not isinstance(result, BenchError) and (absent := missing(result[0])):
            result = BenchError(f"missing figures {', '.join(absent)}")
        if isinstance(result, BenchError):
            print(f"FAIL run_{corner}: {result}")
            failed = True
            continue
        runs[corner], seconds = result
        print(f"{corner} ran in {seconds:.1f} s")
        unread = unrisen(runs[corner])
        for name in FIGURES:
            print(f"{corner} {name}: {unread[name]}" if name in unread else f"{corner} {name} = {runs[corner][name]:.6g}")
        vdd, vcm = runs[corner]["energy_vdd_fj"], runs[corner]["energy_vcm_fj"]
        print(f"{corner} energy_vdd_per_um_fj = {vdd / moved:.6g}")
        print(f"{corner} energy_vcm_per_um_fj = {vcm / moved:.6g}")
        print(f"{corner} energy_per_um_fj = {(vdd + vcm) / moved:.6g}")
    for line in pedestal_table(runs):
        print(line)

    hand = None
    if HAND_CORNER in runs:
        start = time.monotonic()
        try:
            hand = hand_estimates(cell, runs[HAND_CORNER], runs_folder / "hand")
        except BenchError as error:
            print(f"FAIL hand: {error}")
            failed = True
        else:
            print(f"hand ran in {time.monotonic() - start:.1f} s")
            print(f"hand gm_capacitance_ff = {hand['capacitance'] * 1e15:.4g}")
            for point, current in hand["currents"].items():
                print(f"hand pull_down_current_ua at {point} of the peak = {current * 1e6:.4g}")
            print(f"hand energy_fj = {hand['energy_fj']:.4g}")
            print(f"hand fall_ps = {hand['fall_ps']:.4g}")
            print(f"hand fall_supply_ps = {hand['fall_supply_ps']:.4g}")
            for net, value, swing in hand["terms"]:
                print(f"hand term {net}: {value * 1e15:.2f} fF x {swing:.3f} V")

    held_missed = []
    for judgement in judge(runs, corners, widths, area, hand):
        print(judgement.line())
        failed |= judgement.state == "FAIL"
        if judgement.name in options.held and judgement.state != "PASS":
            held_missed.append(judgement.name)
    if held_missed:
        print(f"held budget missed: {', '.join(held_missed)}")
        failed = True
    print("branch bench " + ("FAILED" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
