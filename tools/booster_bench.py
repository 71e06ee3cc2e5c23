import argparse
import dataclasses
import functools
import math
import re
import sys
import time
from pathlib import Path

from ngspice_bench import (KIT_LINE, BenchError, corner_header, parse_log, read_areas, read_toml, run_deck, run_parallel,
                           spice_number, subcircuits)

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "booster.sp"
EXTRACTED = ROOT / "build" / "extracted"
DESIGN = ROOT / "build" / "reference" / "design.toml"
RUNS = ROOT / "build" / "booster_bench"

# CELLS
# deck name: (cell, the deck's gate nets g and gd)
CELLS = {"s": ("booster_s", "gs", "gds"), "r": ("booster_r", "gr", "gdr")}
PORTS = ("phi", "vcm", "vdd", "vss", "g", "gd")
GATES = ("g", "gd")
LOAD_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
LOAD_LENGTH_UM = 0.15

# CORNERS AND BUDGETS
# name: (transistor section, temperature in C, resistor and capacitor corner)
# The bench runs the first three; the others are there for a run with --corner over the rest of the range.
CORNERS = {"tt": ("tt", 27, "typ"), "ss": ("ss", -40, "high"), "ff": ("ff", 85, "low"),
           "tt_cold": ("tt", -40, "typ"), "tt_hot": ("tt", 85, "typ"), "ss_room": ("ss", 27, "high"),
           "ss_hot": ("ss", 85, "high"), "ff_cold": ("ff", -40, "low"), "ff_room": ("ff", 27, "low")}
BENCH_CORNERS = ("tt", "ss", "ff")
GATE_MAX_V = 1.95
ENERGY_MAX_FJ = 400.0
AREA_MAX_UM2 = 150.0
HAND_CORNER = "tt"
ENERGY_HAND_TOLERANCE = 0.30
BUDGETS = ("gate_peak", "turnoff_delay", "energy", "area", "energy_hand")

PER_CELL = ("g_high_v", "gd_high_v", "g_peak_v", "gd_peak_v", "dummy_lag_ps", "energy_vdd_fj", "energy_vcm_fj",
            "switch_charge_fc", "dummy_charge_fc", "residual_charge_fc",
            *(f"{gate}_{edge}" for gate in GATES for edge in ("rise_ps", "fall_ps", "turnon_ps", "turnoff_ps")))
FIGURES = tuple(f"{cell}_{name}" for cell in CELLS for name in PER_CELL)


@dataclasses.dataclass
class Judgement:
    name: str
    state: str
    text: str

    def line(self):
        return f"{self.state} {self.name}: {self.text}"


# DESIGN LOADS

def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BenchError(f"{where} gives {key} = {value!r}, not a number of 0 or more")
    return float(value)


def read_loads(path):
    """{deck cell: {"g": [W um], "gd": [W um]}} of the switches and dummies that each booster drives. Raises BenchError."""
    design = read_toml(path, "tolket size writes it")
    branches = design.get("branch")
    reset = design.get("reset")
    if not isinstance(branches, list) or not branches:
        raise BenchError(f"{path} has no [[branch]] tables")
    if not isinstance(reset, dict):
        raise BenchError(f"{path} has no table [reset]")
    share = {"g": [], "gd": []}
    for position, branch in enumerate(branches):
        where = f"[[branch]] {position + 1} of {path}"
        if not isinstance(branch, dict) or isinstance(branch.get("sign"), bool) or branch.get("sign") not in (-1, 0, 1):
            raise BenchError(f"{where} has no sign of -1, 0 or 1")
        if branch["sign"] == 0:
            continue
        width = number(branch, "share_width_um", where)
        dummy = number(branch, "share_dummy_width_um", where)
        share["g"] += [width, width]
        share["gd"] += [dummy, dummy]
    reset_width = number(reset, "width_um", f"[reset] of {path}")
    reset_dummy = number(reset, "dummy_width_um", f"[reset] of {path}")
    loads = {"s": share, "r": {"g": [reset_width] * 2, "gd": [reset_dummy] * 2}}
    for cell, gates in loads.items():
        for gate, widths in gates.items():
            if not widths or min(widths) < 0.42:
                raise BenchError(f"{path} gives {CELLS[cell][0]} a {gate} load of {widths} um, below the kit's 0.42 um")
    return loads


def load_lines(loads):
    """The load devices of every gate net, with their channels on a node of their own held at vcm by vload_<net>."""
    lines = []
    for cell, gates in loads.items():
        for gate, widths in gates.items():
            net = CELLS[cell][1 if gate == "g" else 2]
            lines.append(f"vload_{net} load_{net} 0 {{vcm}}")
            for index, width in enumerate(widths):
                lines.append(f"xload_{net}_{index} load_{net} {net} load_{net} vss {LOAD_MODEL} W={width:g} L={LOAD_LENGTH_UM}")
    return "\n".join(lines)


# NETLISTS

def read_netlist(path, cell):
    """(ports, device lines) of the cell's subcircuit in an extracted netlist. Raises BenchError."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist (signoff extract writes it)")
    try:
        found = subcircuits(path.read_text())
    except UnicodeDecodeError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if cell not in found:
        raise BenchError(f"{path} has no subcircuit {cell}; it has {', '.join(found) or 'none'}")
    ports, lines = found[cell]
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"subcircuit {cell} of {path} has the pins {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports, lines


# RUNS

def supply_voltages():
    text = DECK.read_text()
    found = {}
    for name in ("vdd", "vcm"):
        match = re.search(rf"(?im)^\.param\b.*\b{name}\s*=\s*([^\s]+)", text)
        if not match:
            raise BenchError(f"{DECK} sets no .param {name}")
        found[name] = spice_number(match[1])
    return found


def corner_deck(corner, netlists, ports, loads):
    text = DECK.read_text()
    kit = KIT_LINE
    load_include = re.compile(r"(?im)^\.include\s+booster_load\.spice\s*$")
    if len(kit.findall(text)) != 1 or len(load_include.findall(text)) != 1:
        raise BenchError(f"{DECK} needs one .lib line of the kit and one .include of booster_load.spice")
    text = kit.sub(lambda _: corner_header(*CORNERS[corner]), text)
    text = load_include.sub(lambda _: load_lines(loads), text)
    for cell, (name, _, _) in CELLS.items():
        include = re.compile(rf"(?im)^\.include\s+\S*{name}\.spice\s*$")
        if len(include.findall(text)) != 1:
            raise BenchError(f"{DECK} needs one .include of {name}.spice")
        text = include.sub(lambda _: f".include {netlists[cell]}", text)

        # Instances follow the pin order of the netlist's subcircuit, which need not be the deck's.
        instance = re.compile(rf"(?im)^(x\w+)((?:\s+\S+){{6}})\s+{name}\s*$")

        def reorder(match, cell=cell, name=name):
            nets = dict(zip(PORTS, match[2].split()))
            return " ".join([match[1], *(nets[port] for port in ports[cell]), name])
        text, count = instance.subn(reorder, text)
        if count != 1:
            raise BenchError(f"{DECK} needs one instance of {name}")
    return text


def missing(figures):
    return [name for name in FIGURES if name not in figures]


def run_corner(corner, netlists, ports, loads, folder):
    """Run the deck at one corner in its own folder. Returns (figures, seconds); raises BenchError."""
    start = time.monotonic()
    figures = parse_log(run_deck(folder, corner_deck(corner, netlists, ports, loads)))
    if absent := missing(figures):
        raise BenchError(f"missing figures {', '.join(absent)}; see {folder / 'run.log'}")
    return figures, time.monotonic() - start


# HAND ESTIMATE
# Each net's capacitance is its extracted wiring and the gate or junction capacitance of every FET on it, from an
# operating point of a copy of each FET with its gate on and its junctions reverse biased by half the supply.

def fet_lines(lines):
    """[(name, (drain, gate, source, body), model, parameter words)] of the FETs among netlist lines."""
    found = []
    for line in lines:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and len(positional) == 5 and re.search(r"[np]fet_", positional[4]):
            found.append((words[0], tuple(word.lower() for word in positional[:4]), positional[4],
                          [word for word in words[1:] if "=" in word]))
    return found


def wiring(lines):
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "c" and len(words) >= 4:
            found.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
    return found


def operating_deck(fets, header, supply):
    lines = ["Capacitances of the boosters' devices and loads", header]
    prints = []
    for index, (_, _, model, words) in enumerate(fets):
        parameters = " ".join(words)
        if "pfet_" in model:
            lines.append(f"xg{index} vtop 0 vtop vtop {model} {parameters}")
            lines.append(f"xj{index} vmid vtop vmid vtop {model} {parameters}")
        else:
            lines.append(f"xg{index} 0 vtop 0 0 {model} {parameters}")
            lines.append(f"xj{index} vmid 0 vmid 0 {model} {parameters}")
        gate, junction = f"@m.xg{index}.m{model}", f"@m.xj{index}.m{model}"
        prints += [f"let gate_f_{index} = {gate}[cgg] + {gate}[cgso] + {gate}[cgdo] + {gate}[cgbo]",
                   f"let drain_f_{index} = {junction}[capbd] + {junction}[cgdo]",
                   f"let source_f_{index} = {junction}[capbs] + {junction}[cgso]",
                   f"print gate_f_{index} drain_f_{index} source_f_{index}"]
    lines += [f"vtop vtop 0 {supply}", f"vmid vmid 0 {supply / 2}", ".control", "set num_threads=1", "op", *prints,
              ".endc", ".end", ""]
    return "\n".join(lines)


def net_capacitance(fets, capacitors, operating):
    """{net: farad}. A wiring capacitor between two nets counts on both. MOS capacitors (drain, source and body on one
    net) add nothing: they are the bootstrap capacitors, whose charge goes round."""
    found = {}
    for first, second, value in capacitors:
        for net in {first, second}:
            found[net] = found.get(net, 0.0) + value
    for index, (name, (drain, gate, source, body), _, _) in enumerate(fets):
        if drain == source == body:
            continue
        for net, key in ((gate, "gate"), (drain, "drain"), (source, "source")):
            figure = f"{key}_f_{index}"
            if figure not in operating:
                raise BenchError(f"the operating point gives no {figure}")
            found[net] = found.get(net, 0.0) + operating[figure]
    return found


def hand_energy(capacitance, levels, supplies):
    """Energy a frame in fJ from vdd and vcm together, as C V2 terms over the switched nets, and the terms.
    A gate at level V takes C V from its capacitor, which vcm pushes up and vdd refills, so it costs C V (vdd + vcm).
    The capacitor's top plate gains V - vdd the same way, and its bottom plate is charged from vcm. Every other
    inner net is a clock net that swings vdd."""
    vdd, vcm = supplies["vdd"], supplies["vcm"]
    plates = {"cp": "g", "cpd": "gd", "cn": None, "cnd": None}
    terms = []
    for net in sorted(capacitance):
        if net in ("phi", "vcm", "vdd", "vss", "0"):
            continue
        value = capacitance[net]
        if net in levels:
            terms.append((net, value, levels[net], vdd + vcm))
        elif net in plates and plates[net]:
            terms.append((net, value, max(levels[plates[net]] - vdd, 0.0), vdd + vcm))
        elif net in plates:
            terms.append((net, value, vcm, vcm))
        else:
            terms.append((net, value, vdd, vdd))
    return sum(value * swing * source for _, value, swing, source in terms) * 1e15, terms


def hand_estimate(cell, lines, loads, figures, folder):
    """{energy_fj, terms} of one cell at the hand corner: its devices and its loads on g and gd. Raises BenchError."""
    fets = fet_lines(lines)
    if not fets:
        raise BenchError(f"the netlist of {CELLS[cell][0]} has no FET")
    for gate, widths in loads[cell].items():
        for index, width in enumerate(widths):
            fets.append((f"load_{gate}_{index}", ("vload", gate, "vload", "vss"), LOAD_MODEL,
                         [f"W={width:g}", f"L={LOAD_LENGTH_UM}"]))
    supplies = supply_voltages()
    operating = parse_log(run_deck(folder, operating_deck(fets, corner_header(*CORNERS[HAND_CORNER]), supplies["vdd"])))
    capacitance = net_capacitance(fets, wiring(lines), operating)
    capacitance.pop("vload", None)
    levels = {gate: figures[f"{cell}_{gate}_high_v"] for gate in GATES}
    energy, terms = hand_energy(capacitance, levels, supplies)

    # The switches' own gates at the levels reached, the least that any booster from vdd and vcm spends on them
    loads_fj = 0.0
    for index, (name, (_, gate, _, _), _, _) in enumerate(fets):
        if name.startswith("load_"):
            loads_fj += operating[f"gate_f_{index}"] * levels[gate] * (supplies["vdd"] + supplies["vcm"]) * 1e15
    return {"energy_fj": energy, "terms": terms, "loads_fj": loads_fj}


# JUDGEMENT

def passed(condition):
    return "PASS" if condition else "MISS"


def gather(runs, corners, names):
    """[(corner, name, value)]; raises KeyError naming what is absent."""
    found = []
    for corner in corners:
        figures = runs.get(corner)
        if figures is None:
            raise KeyError(f"no figures from corner {corner}")
        for name in names:
            if name not in figures:
                raise KeyError(f"missing figure {name} at {corner}")
            found.append((corner, name, figures[name]))
    return found


def frame_energy(figures):
    """Energy a frame of both boosters in fJ: from vdd, plus the magnitude from vcm."""
    return sum(figures[f"{cell}_energy_vdd_fj"] + abs(figures[f"{cell}_energy_vcm_fj"]) for cell in CELLS)


def judge(runs, corners, areas=None, hand=None):
    """Judgements of every budget. runs is {corner: figures} of the corners that ran, areas {cell: um2} from the LEF,
    hand {cell: energy_fj} at the hand corner. A corner asked but absent, or a missing figure, gives FAIL."""
    found = []

    try:
        peaks = gather(runs, corners, [f"{cell}_{gate}_peak_v" for cell in CELLS for gate in GATES])
    except KeyError as error:
        found.append(Judgement("gate_peak", "FAIL", error.args[0]))
    else:
        corner, name, value = max(peaks, key=lambda item: item[2])
        found.append(Judgement("gate_peak", passed(value < GATE_MAX_V),
                               f"{value:.4f} V ({name} at {corner}), below {GATE_MAX_V} V, margin {GATE_MAX_V - value:+.4f} V"))

    try:
        offs = gather(runs, corners, [f"{cell}_g_turnoff_ps" for cell in CELLS])
        ons = gather(runs, corners, [f"{cell}_g_turnon_ps" for cell in CELLS])
    except KeyError as error:
        found.append(Judgement("turnoff_delay", "FAIL", error.args[0]))
    else:
        late = max(zip(offs, ons), key=lambda pair: pair[0][2] - pair[1][2])
        (corner, name, off), (_, _, on) = late
        cell = CELLS[name.split("_")[0]][0]
        found.append(Judgement("turnoff_delay", passed(off <= on),
                               f"g of {cell} turns off {off:.1f} ps after phi falls against {on:.1f} ps to turn on at {corner}, "
                               f"no later allowed, margin {on - off:+.1f} ps"))

    try:
        gather(runs, corners, [f"{cell}_energy_{supply}_fj" for cell in CELLS for supply in ("vdd", "vcm")])
    except KeyError as error:
        found.append(Judgement("energy", "FAIL", error.args[0]))
    else:
        corner = max(corners, key=lambda name: frame_energy(runs[name]))
        value = frame_energy(runs[corner])
        found.append(Judgement("energy", passed(value <= ENERGY_MAX_FJ),
                               f"both boosters {value:.1f} fJ a frame from vdd and vcm at {corner}, at most {ENERGY_MAX_FJ:.0f} fJ, "
                               f"margin {ENERGY_MAX_FJ - value:+.1f} fJ"))

    names = [CELLS[cell][0] for cell in CELLS]
    if not areas or any(name not in areas for name in names):
        found.append(Judgement("area", "FAIL", f"no area of {' and '.join(names)} from the LEF"))
    else:
        value = sum(areas[name] for name in names)
        found.append(Judgement("area", passed(value <= AREA_MAX_UM2),
                               f"both boosters {value:.1f} um2, at most {AREA_MAX_UM2:.0f} um2, margin {AREA_MAX_UM2 - value:+.1f} um2"))

    found.append(hand_judgement(runs, corners, hand))
    return found


def hand_judgement(runs, corners, hand):
    if HAND_CORNER not in corners:
        return Judgement("energy_hand", "SKIP", f"corner {HAND_CORNER} not asked")
    figures = runs.get(HAND_CORNER)
    if hand is None or any(cell not in hand for cell in CELLS):
        return Judgement("energy_hand", "FAIL", "no hand estimate")
    try:
        gather(runs, [HAND_CORNER], [f"{cell}_energy_{supply}_fj" for cell in CELLS for supply in ("vdd", "vcm")])
    except KeyError as error:
        return Judgement("energy_hand", "FAIL", error.args[0])
    ratios = [(frame_energy_of(figures, cell) / hand[cell], cell) for cell in CELLS]
    ratio, cell = max(ratios, key=lambda item: abs(item[0] - 1))
    return Judgement("energy_hand", passed(abs(ratio - 1) <= ENERGY_HAND_TOLERANCE),
                     f"{CELLS[cell][0]} {frame_energy_of(figures, cell):.1f} fJ from vdd and vcm at {HAND_CORNER} against "
                     f"{hand[cell]:.1f} fJ by C V2 ({ratio:.3f} times), within 1 +- {ENERGY_HAND_TOLERANCE}, "
                     f"margin {ENERGY_HAND_TOLERANCE - abs(ratio - 1):+.3f}")


def frame_energy_of(figures, cell):
    return figures[f"{cell}_energy_vdd_fj"] + abs(figures[f"{cell}_energy_vcm_fj"])


# MAIN

def read_inputs(options):
    """(failed, netlists, ports, lines, loads, areas) with a FAIL line printed for each input that cannot be used."""
    failed = False
    netlists, ports, lines, loads, areas = {}, {}, {}, None, {}
    for cell, (name, _, _) in CELLS.items():
        path = (options.share if cell == "s" else options.reset).resolve()
        try:
            ports[cell], lines[cell] = read_netlist(path, name)
            netlists[cell] = path
        except BenchError as error:
            print(f"FAIL netlist: {error}")
            failed = True
    try:
        loads = read_loads(options.design.resolve())
    except BenchError as error:
        print(f"FAIL design: {error}")
        failed = True
    try:
        areas = read_areas([path.resolve() for path in options.lef or []])
    except BenchError as error:
        print(f"FAIL lef: {error}")
        failed = True
    else:
        for name, _, _ in CELLS.values():
            if name not in areas:
                print(f"FAIL lef: no MACRO {name} in {', '.join(str(path) for path in options.lef)}")
                failed = True
    return failed, netlists, ports, lines, loads, areas


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the booster bench at its corners and judge its budgets.")
    parser.add_argument("--share", type=Path, default=EXTRACTED / "booster_s.spice")
    parser.add_argument("--reset", type=Path, default=EXTRACTED / "booster_r.spice")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--lef", type=Path, action="append", help="a LEF file with the cells' MACROs; may be given again")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    options = parser.parse_args(arguments)

    failed, netlists, ports, lines, loads, areas = read_inputs(options)
    if failed:
        print("booster bench FAILED")
        return 1
    moved = {}
    for cell, (name, _, _) in CELLS.items():
        moved[cell] = sum(sum(widths) for widths in loads[cell].values())
        print(f"{name}: netlist {netlists[cell]}, g moves {sum(loads[cell]['g']):g} um in {len(loads[cell]['g'])} switches, "
              f"gd {sum(loads[cell]['gd']):g} um in {len(loads[cell]['gd'])} dummies")
        print(f"{name} area_um2 = {areas[name]:.2f}")

    corners = [corner for corner in CORNERS if corner in (options.corner or BENCH_CORNERS)]
    runs_folder = options.runs.resolve()
    tasks = {corner: functools.partial(run_corner, corner, netlists, ports, loads, runs_folder / corner) for corner in corners}
    runs = {}
    for corner, result in run_parallel(tasks).items():
        if isinstance(result, BenchError):
            print(f"FAIL run_{corner}: {result}")
            failed = True
            continue
        runs[corner], seconds = result
        print(f"{corner} ran in {seconds:.1f} s")
        for name in FIGURES:
            print(f"{corner} {name} = {runs[corner][name]:.6g}")
        for cell, (name, _, _) in CELLS.items():
            figures = runs[corner]
            print(f"{corner} {cell}_g_late_ps = {figures[f'{cell}_g_turnoff_ps'] - figures[f'{cell}_g_turnon_ps']:.6g}")
            print(f"{corner} {cell}_energy_per_um_fj = {frame_energy_of(figures, cell) / moved[cell]:.6g}")
            if figures[f"{cell}_switch_charge_fc"]:
                left = figures[f"{cell}_residual_charge_fc"] / (figures[f"{cell}_switch_charge_fc"] / 2)
                print(f"{corner} {cell}_residual_fraction = {left:.4g}")
        print(f"{corner} energy_both_fj = {frame_energy(runs[corner]):.6g}")

    hand = None
    if HAND_CORNER in runs:
        start = time.monotonic()
        hand = {}
        for cell, (name, _, _) in CELLS.items():
            try:
                estimate = hand_estimate(cell, lines[cell], loads, runs[HAND_CORNER], runs_folder / f"hand_{cell}")
            except BenchError as error:
                print(f"FAIL hand: {name}: {error}")
                failed = True
                hand = None
                break
            hand[cell] = estimate["energy_fj"]
            print(f"hand {cell}_energy_fj = {estimate['energy_fj']:.4g}")
            print(f"hand {cell}_switch_gates_fj = {estimate['loads_fj']:.4g}")
            for net, value, swing, source in estimate["terms"]:
                print(f"hand {name} {net}: {value * 1e15:.2f} fF x {swing:.3f} V x {source:.2f} V")
        if hand is not None:
            print(f"hand ran in {time.monotonic() - start:.1f} s")

    for judgement in judge(runs, corners, areas, hand):
        print(judgement.line())
        failed |= judgement.state == "FAIL"
    print("booster bench " + ("FAILED" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
