import argparse
import dataclasses
import functools
import math
import re
import sys
import time
from pathlib import Path

from ngspice_bench import (KIT_LIBRARY, KIT_LINE, BenchError, corner_header, netlist_lines, parameter, parse_log, read_toml, run_deck,
                           run_parallel, spice_number)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "cap_bank.spice"
SCHEMATIC = ROOT / "build" / "reference" / "spice" / "cap_bank.spice"
DESIGN = ROOT / "build" / "reference" / "design.toml"
SHARE_DECK = ROOT / "benches" / "bank_share.sp"
RUNS = ROOT / "build" / "cap_bank_bench"
CAP_PARAMETERS = KIT_LIBRARY.parent / "continuous" / "parameters_cap_nom.spice"

TOLERANCE = 0.05
FREQUENCY = 1e6

# SHARE
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
GROUND = ("vss", "0")
STEP_V = 0.1
LOAD_F = 10e-15

# CORNERS
# name: (transistor section, temperature in C, resistor and capacitor corner)
# The bench runs tt and the two capacitance extremes. At ss 85 C the MIM units and the junctions are both at their
# largest, and at ff -40 C both at their smallest.
CORNERS = {"tt": ("tt", 27, "typ"), "ss_cold": ("ss", -40, "high"), "ss_hot": ("ss", 85, "high"),
           "ff_cold": ("ff", -40, "low"), "ff_hot": ("ff", 85, "low")}
SHARE_CORNERS = ("tt", "ss_hot", "ff_cold")
HAND_CORNER = "tt"

# BUDGETS AND CHECKS, in percent
WEIGHT_LIMIT = 0.3
LEAK_LIMIT = 0.1
GAIN_FLOOR = 95.0
WEIGHT_AGREEMENT = 0.05
GAIN_AGREEMENT = 0.1
CONTROL_LIMIT = 0.001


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


def parasitics_toml(figures, capacitors, share):
    """The per-capacitor figures as TOML for the sizer: units, capacitance and each plate's parasitic in fF, and the
    share deck's weight error or leak in % at the hand corner."""
    lines = ["# Generated by tools/bank_bench.py from the extracted bank; edit the generator, not this file.", ""]
    for name, _, _, units, *_ in capacitors:
        label = name.lower().removeprefix("x")
        index = int(label.removeprefix("c"))
        lines += [f"[{label}]", f"units = {units}"]
        for key, figure in (("capacitance_ff", f"{label}_ff"), ("top_ff", f"{label}_top_ff"), ("bottom_ff", f"{label}_bottom_ff")):
            lines.append(f"{key} = {figures[figure]:.3f}")
        if index in share["weight"]:
            lines.append(f"share_error_pct = {share['weight'][index]:.4f}")
        elif index in share["leak"]:
            lines.append(f"share_leak_pct = {share['leak'][index]:.4f}")
        lines.append("")
    return "\n".join(lines)


# SHARE: DESIGN AND NETLIST

@dataclasses.dataclass(frozen=True)
class Branch:
    index: int
    units: int
    sign: int
    top_um: float
    bottom_um: float

    @property
    def top(self):
        return f"t{self.index}"

    @property
    def bottom(self):
        return f"b{self.index}"


def width(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BenchError(f"{where} gives {key} = {value!r}, not a number of 0 or more")
    return float(value)


def read_branches(path):
    """[Branch] of design.toml, each with the junction width on its plates: the sample switch, both sides of its
    dummy, the share switch and both sides of the share dummy. Raises BenchError."""
    rows = read_toml(path, "tolket size writes it").get("branch")
    if not isinstance(rows, list) or not rows:
        raise BenchError(f"{path} has no [[branch]] tables")
    branches = []
    for position, row in enumerate(rows, start=1):
        where = f"[[branch]] {position} of {path}"
        if not isinstance(row, dict):
            raise BenchError(f"{where} is not a table")
        if row.get("index") != position or isinstance(row.get("index"), bool):
            raise BenchError(f"{where} has index {row.get('index')!r}, not {position}")
        units = row.get("units")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise BenchError(f"{where} has units {units!r}, not a whole number of 1 or more")
        sign = row.get("sign")
        if isinstance(sign, bool) or sign not in (-1, 0, 1):
            raise BenchError(f"{where} has sign {sign!r}, not -1, 0 or 1")
        switch = width(row, "switch_width_um", where)
        share = width(row, "share_width_um", where) + 2 * width(row, "share_dummy_width_um", where)
        branches.append(Branch(position, units, sign,
                               switch + 2 * width(row, "top_dummy_width_um", where) + share,
                               switch + 2 * width(row, "bottom_dummy_width_um", where) + share))
    if not any(branch.sign > 0 for branch in branches) or not any(branch.sign < 0 for branch in branches):
        raise BenchError(f"{path} needs a positive and a negative branch")
    return branches


def reference_branch(branches):
    """The positive branch with the most units, against which every weight is taken; the first of equals."""
    return max((branch for branch in branches if branch.sign > 0), key=lambda branch: (branch.units, -branch.index))


def read_bank(text, cell="cap_bank"):
    """(ports, wiring, mims) of the extracted bank: wiring [(net, net, farad)] and mims [(net, net, W um, L um, count)].
    Raises BenchError on any device other than a capacitor or a cap_mim_m3_1."""
    ports, wiring, mims, depth, inside = None, [], [], 0, False
    for line in netlist_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1 and words[1].lower() == cell:
                if ports is not None:
                    raise BenchError(f"the netlist has the subcircuit {cell} twice")
                ports = [word.lower() for word in words[2:] if "=" not in word]
                inside = True
            continue
        if keyword == ".ends":
            depth -= 1
            inside = inside and depth > 0
            continue
        if not inside or keyword.startswith("."):
            continue
        positional = [word.lower() for word in words if "=" not in word]
        if keyword[0] == "c" and len(positional) == 4:
            wiring.append((positional[1], positional[2], spice_number(positional[3])))
        elif keyword[0] == "x" and len(positional) == 4 and positional[3] == MIM_MODEL:
            side_w, side_l = parameter(words, "w"), parameter(words, "l")
            count = next((value for value in (parameter(words, "m"), parameter(words, "mult")) if value is not None), 1)
            if side_w is None or side_l is None or count != int(count) or count < 1:
                raise BenchError(f"cannot read the size of {words[0]}: {line}")
            mims.append((positional[1], positional[2], side_w, side_l, int(count)))
        else:
            raise BenchError(f"the share calculation takes only capacitors and {MIM_MODEL}, not: {line}")
    if ports is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    if not wiring and not mims:
        raise BenchError(f"the subcircuit {cell} holds no capacitor")
    return ports, wiring, mims


def check_bank(ports, mims, branches):
    """Raises BenchError unless the ports are the plates of the design's branches and vss, and every branch has its
    units of MIM between its plates."""
    expected = {"vss"} | {branch.top for branch in branches} | {branch.bottom for branch in branches}
    if set(ports) != expected or len(ports) != len(expected):
        raise BenchError(f"the bank has the ports {' '.join(ports)}, not {' '.join(sorted(expected))}")
    for branch in branches:
        count = sum(units for first, second, *_, units in mims if {first, second} == {branch.top, branch.bottom})
        if count != branch.units:
            raise BenchError(f"the bank holds {count} units between {branch.top} and {branch.bottom}, the design {branch.units}")


def bank_capacitors_at(wiring, mims, kit_text):
    """[(net, net, farad)] of the extracted bank with each MIM at the kit's area and edge terms."""
    found = list(wiring)
    for first, second, side_w, side_l, count in mims:
        found.append((first, second, count * unit_capacitance(kit_text, side_w, side_l)))
    return found


def bench_capacitors(bank, branches, junction_f_per_um, load_f):
    """The bank's capacitors with the junctions of the switches on each plate and the loads of out and outb."""
    found = list(bank)
    for branch in branches:
        found += [(branch.top, "vss", junction_f_per_um * branch.top_um),
                  (branch.bottom, "vss", junction_f_per_um * branch.bottom_um)]
    return found + [("out", "vss", load_f), ("outb", "vss", load_f)]


# SHARE: FRAMES

def frame_offsets(branches):
    """Each frame's input of every branch above vcm in V: a reference frame, one step a branch, the aligned frame."""
    frames = [{branch.index: 0.0 for branch in branches}]
    for stepped in branches:
        frames.append({branch.index: STEP_V if branch is stepped else 0.0 for branch in branches})
    frames.append({branch.index: branch.sign * STEP_V for branch in branches})
    return frames


def share_groups(branches):
    """(out, outb) nodes joined in the share: positive branches' t and negative branches' b on out."""
    out, outb = ["out"], ["outb"]
    for branch in branches:
        if branch.sign > 0:
            out.append(branch.top)
            outb.append(branch.bottom)
        elif branch.sign < 0:
            out.append(branch.bottom)
            outb.append(branch.top)
    return out, outb


# SHARE: DECK

def template_parameter(text, name):
    match = re.search(rf"(?im)^\.param\b.*\b{name}\s*=\s*(\S+)", text)
    if not match:
        raise BenchError(f"{SHARE_DECK} sets no .param {name}")
    return spice_number(match[1])


def pwl(levels):
    """A source at vcm through the warm-up frame that moves to each later frame's level input_delay into it."""
    levels = [0.0, *levels]
    value = [f"{{vcm{level:+.6g}}}" if level else "{vcm}" for level in levels]
    points = [f"0 {value[0]}"]
    for number in range(1, len(levels)):
        if levels[number] != levels[number - 1]:
            points += [f"{{{number}*frame}} {value[number - 1]}", f"{{{number}*frame+input_delay}} {value[number]}"]
    return " ".join(points)


def branch_lines(ports, branches, load_f):
    """The bank, each branch's input, phase, switches and junctions, and the counts, for the deck's include line."""
    frames = frame_offsets(branches)
    out, _ = share_groups(branches)
    lines = [f".param junction=1f load={load_f:g} branches={len(branches)}", f".csparam frames={len(frames)}",
             "xbank " + " ".join(ports) + " cap_bank"]
    for branch in branches:
        index = branch.index
        lines += [f"vin{index} in{index} 0 pwl({pwl([offsets[index] for offsets in frames])})",
                  f"vsample{index} sample{index} 0 pulse(0 1 {{{index - 1}*slot+sample_delay}} 10p 10p {{aperture}} {{frame}})",
                  f"ssample_top{index} in{index} {branch.top} sample{index} 0 ideal",
                  f"ssample_bottom{index} {branch.bottom} vcm sample{index} 0 ideal"]
        if branch.sign:
            top_node = "out" if branch.top in out else "outb"
            bottom_node = "outb" if top_node == "out" else "out"
            lines += [f"sshare_top{index} {branch.top} {top_node} share 0 ideal",
                      f"sshare_bottom{index} {branch.bottom} {bottom_node} share 0 ideal"]
        else:
            lines += [f"sreset_top{index} {branch.top} vcm reset 0 ideal",
                      f"sreset_bottom{index} {branch.bottom} vcm reset 0 ideal"]
        for plate, junction_um in ((branch.top, branch.top_um), (branch.bottom, branch.bottom_um)):
            if junction_um:
                lines.append(f"cjunction_{plate} {plate} vss {{junction*{junction_um:.6g}}}")
    return "\n".join(lines)


def share_deck(text, corner, netlist, ports, branches, load_f=LOAD_F):
    kit = KIT_LINE
    bank = re.compile(r"(?im)^\.include\s+\S*cap_bank\.spice\s*$")
    include = re.compile(r"(?im)^\.include\s+bank_share_branches\.spice\s*$")
    for pattern, what in ((kit, "one .lib line of the kit"), (bank, "one .include of cap_bank.spice"),
                          (include, "one .include of bank_share_branches.spice")):
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"{SHARE_DECK} needs {what}")
    lines = branch_lines(ports, branches, load_f)
    text = kit.sub(lambda _: corner_header(*CORNERS[corner]), text)
    text = bank.sub(lambda _: f".include {netlist}", text)
    return include.sub(lambda _: lines, text)


def control_netlist(ports, branches, unit_f):
    """A bank of ideal capacitors, N_k units between the plates of branch k and nothing else."""
    lines = [".subckt cap_bank " + " ".join(ports)]
    lines += [f"c{branch.index} {branch.top} {branch.bottom} {branch.units * unit_f:.9g}" for branch in branches]
    return "\n".join([*lines, ".ends cap_bank", ""])


def read_share_log(text, branches):
    """{name: value} of a share run's log. Raises BenchError on an error, an unparsed line or a missing figure."""
    figures = parse_log(text)
    names = ["junction_f_per_um", *(f"frame{number}_v" for number in range(len(frame_offsets(branches))))]
    if absent := [name for name in names if name not in figures]:
        raise BenchError(f"missing figures {', '.join(absent)}")
    return figures


def run_share(folder, text, branches):
    """{name: value} of one share deck in its own folder, and its seconds. Raises BenchError."""
    start = time.monotonic()
    log = run_deck(folder, text)
    try:
        figures = read_share_log(log, branches)
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / 'run.log'}") from None
    return figures, time.monotonic() - start


# SHARE: CHARGE CONSERVATION

def solve(matrix, right, fallback):
    """x of matrix x = right by Gauss-Jordan elimination. An unknown that the equations leave free, the common mode
    of a pair that has no capacitance to a driven node, takes its fallback value. Raises BenchError when the
    equations contradict each other."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    scale = max((abs(value) for row in matrix for value in row), default=0.0)
    pivots, row = [], 0
    for column in range(size):
        best = max(range(row, size), key=lambda number: abs(rows[number][column]), default=None)
        if best is None or abs(rows[best][column]) <= 1e-12 * scale:
            continue
        rows[row], rows[best] = rows[best], rows[row]
        for number in range(size):
            if number != row and rows[number][column]:
                factor = rows[number][column] / rows[row][column]
                rows[number] = [value - factor * pivot for value, pivot in zip(rows[number], rows[row])]
        pivots.append((row, column))
        row += 1
    charge_scale = max((abs(value) for value in right), default=0.0)
    if any(abs(rows[number][size]) > 1e-9 * charge_scale for number in range(row, size)):
        raise BenchError("the charges of the floating nodes do not balance")
    solution = list(fallback)
    bound = {column for _, column in pivots}
    free = [column for column in range(size) if column not in bound]
    for number, column in pivots:
        solution[column] = (rows[number][size] - sum(rows[number][other] * solution[other] for other in free)) / rows[number][column]
    return solution


def settle(capacitors, driven, groups, before):
    """Every node's voltage after the switches change. driven is {node: V}; each group of joined floating nodes keeps
    the charge that its capacitors held at the voltages before. A group without capacitance keeps its voltage."""
    group_of = {node: number for number, nodes in enumerate(groups) for node in nodes}
    for first, second, _ in capacitors:
        for node in (first, second):
            if node not in driven and node not in group_of:
                raise BenchError(f"the node {node} is neither driven nor floating")
    size = len(groups)
    matrix = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for first, second, farad in capacitors:
        here, there = group_of.get(first), group_of.get(second)
        if here is not None and here == there:
            continue
        for mine, other, node, far in ((here, there, first, second), (there, here, second, first)):
            if mine is None:
                continue
            matrix[mine][mine] += farad
            right[mine] += farad * (before[node] - before[far])
            if other is None:
                right[mine] += farad * driven[far]
            else:
                matrix[mine][other] -= farad
    fallback = [sum(before[node] for node in nodes) / len(nodes) for nodes in groups]
    voltages = solve(matrix, right, fallback)
    after = dict(before)
    after.update(driven)
    for number, nodes in enumerate(groups):
        for node in nodes:
            after[node] = voltages[number] if matrix[number][number] else before[node]
    return after


def charge_frames(capacitors, branches, vcm):
    """{frameN_v: out - outb} of the bench's frames by charge conservation: the reset of every plate and the pair,
    each branch's sample in turn with every other node floating, and the share."""
    out, outb = share_groups(branches)
    plates = [plate for branch in branches for plate in (branch.top, branch.bottom)]
    shared = set(out) | set(outb)
    nodes = {node for first, second, _ in capacitors for node in (first, second)} | set(plates) | shared
    ground = {node: 0.0 for node in nodes if node in GROUND}
    inner = sorted(nodes - set(ground) - set(plates) - shared)
    parked = [plate for plate in plates if plate not in shared]
    state = {node: ground.get(node, vcm) for node in nodes}
    figures = {}
    for number, offsets in enumerate(frame_offsets(branches)):
        state = settle(capacitors, {**ground, **{node: vcm for node in [*shared, *parked]}}, [[node] for node in inner], state)
        for branch in branches:
            sample = {**ground, branch.top: vcm + offsets[branch.index], branch.bottom: vcm}
            floating = sorted(nodes - set(sample))
            state = settle(capacitors, sample, [[node] for node in floating], state)
        state = settle(capacitors, ground, [out, outb, *([node] for node in inner + parked)], state)
        figures[f"frame{number}_v"] = state["out"] - state["outb"]
    return figures


# SHARE: FIGURES AND JUDGEMENT

def share_figures(frames, branches):
    """{"reference": index, "weight": {k: error %}, "leak": {k: %}, "gain": %} from each frame's out - outb. The weight
    error of branch k is 100 (r_k / r_ref - s_k N_k / N_ref) / (N_k / N_ref), r being the step response less the
    reference frame's; the leak of a parked branch is 100 r_k / r_ref; the gain is the aligned frame's response over
    the step."""
    count = len(frame_offsets(branches))
    if absent := [f"frame{number}_v" for number in range(count) if f"frame{number}_v" not in frames]:
        raise BenchError(f"missing figures {', '.join(absent)}")
    base = frames["frame0_v"]
    response = {branch.index: frames[f"frame{branch.index}_v"] - base for branch in branches}
    reference = reference_branch(branches)
    scale = response[reference.index]
    if not scale > 0:
        raise BenchError(f"branch {reference.index} gives a response of {scale:.4g} V, not above 0")
    weight, leak = {}, {}
    for branch in branches:
        ratio = branch.units / reference.units
        if branch.sign and branch != reference:
            weight[branch.index] = 100 * (response[branch.index] / scale - branch.sign * ratio) / ratio
        elif not branch.sign:
            leak[branch.index] = 100 * response[branch.index] / scale
    return {"reference": reference.index, "weight": weight, "leak": leak,
            "gain": 100 * (frames[f"frame{count - 1}_v"] - base) / STEP_V}


def figure_lines(label, found):
    lines = [f"{label} reference = c{found['reference']}"]
    lines += [f"{label} c{index}_weight_error_pct = {value:+.4f}" for index, value in found["weight"].items()]
    lines += [f"{label} c{index}_leak_pct = {value:+.4f}" for index, value in found["leak"].items()]
    return lines + [f"{label} gain_pct = {found['gain']:.4f}"]


def worst(found, corners, kind):
    """(corner, branch, value) of the largest magnitude of a kind over the corners; raises KeyError naming a corner
    that gave no figures."""
    items = []
    for corner in corners:
        if corner not in found:
            raise KeyError(corner)
        items += [(corner, index, value) for index, value in found[corner][kind].items()]
    return max(items, key=lambda item: abs(item[2]), default=None)


def judge_share(found, corners):
    """[(state, name, text)] of the budgets over the corners: MISS where a budget is missed, FAIL where figures are
    missing. found is {corner: share_figures}."""
    verdicts = []
    try:
        weight = worst(found, corners, "weight")
        leak = worst(found, corners, "leak")
        corner, gain = min(((corner, found[corner]["gain"]) for corner in corners), key=lambda item: item[1])
    except KeyError as error:
        return [("FAIL", "share", f"no figures from corner {error.args[0]}")]
    corner_weight, index, value = weight
    verdicts.append(("PASS" if abs(value) <= WEIGHT_LIMIT else "MISS", "share_weight",
                     f"c{index} {value:+.3f} % of N_k / N_ref at {corner_weight}, within +-{WEIGHT_LIMIT} %, "
                     f"margin {WEIGHT_LIMIT - abs(value):+.3f} %"))
    if leak is None:
        verdicts.append(("PASS", "share_leak", "no parked branch"))
    else:
        corner_leak, index, value = leak
        verdicts.append(("PASS" if abs(value) <= LEAK_LIMIT else "MISS", "share_leak",
                         f"c{index} {value:+.3f} % of the reference at {corner_leak}, within +-{LEAK_LIMIT} %, "
                         f"margin {LEAK_LIMIT - abs(value):+.3f} %"))
    verdicts.append(("PASS" if gain >= GAIN_FLOOR else "MISS", "share_gain",
                     f"{gain:.2f} % at {corner}, at least {GAIN_FLOOR} %, margin {gain - GAIN_FLOOR:+.2f} %"))
    return verdicts


def largest_difference(first, second):
    """(what, difference, gain difference) of two share_figures, the difference being the largest of weight error or leak."""
    pairs = [(f"c{index} weight error", first["weight"][index] - second["weight"][index]) for index in first["weight"]]
    pairs += [(f"c{index} leak", first["leak"][index] - second["leak"][index]) for index in first["leak"]]
    what, difference = max(pairs, key=lambda pair: abs(pair[1]))
    return what, difference, first["gain"] - second["gain"]


def judge_agreement(simulated, calculated):
    what, difference, gain = largest_difference(simulated, calculated)
    ok = abs(difference) <= WEIGHT_AGREEMENT and abs(gain) <= GAIN_AGREEMENT
    return ("PASS" if ok else "FAIL", "share_agreement",
            f"ngspice against charge conservation at {HAND_CORNER}: {what} differs by {difference:+.4f} points "
            f"(within {WEIGHT_AGREEMENT}), gain by {gain:+.4f} points (within {GAIN_AGREEMENT})")


def judge_control(results):
    """results is {calculation: share_figures} of the ideal bank; every error and leak must be 0 and the gain 100 %."""
    items = [(name, f"c{index} {kind}", value) for name, found in results.items()
             for kind in ("weight", "leak") for index, value in found[kind].items()]
    items += [(name, "gain", found["gain"] - 100) for name, found in results.items()]
    name, what, value = max(items, key=lambda item: abs(item[2]))
    return ("PASS" if abs(value) <= CONTROL_LIMIT else "FAIL", "share_control",
            f"ideal bank: largest departure {value:+.5f} points ({what}, {name}), within {CONTROL_LIMIT}")


# MAIN

def read_inputs(options):
    """Everything the runs need, read and checked before any run. Raises BenchError."""
    for path in (options.netlist, options.schematic, options.design, CAP_PARAMETERS, SHARE_DECK):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    capacitors = bank_capacitors(options.schematic.read_text())
    widths = {(w, l) for *_, w, l in capacitors}
    if len(widths) != 1:
        raise BenchError(f"the bank's units are not all one size: {sorted(widths)}")
    kit = CAP_PARAMETERS.read_text()
    side = widths.pop()
    netlist = options.netlist.resolve()
    try:
        text = netlist.read_text()
    except UnicodeDecodeError as error:
        raise BenchError(f"{netlist} cannot be read: {error}") from None
    ports, wiring, mims = read_bank(text)
    branches = read_branches(options.design.resolve())
    check_bank(ports, mims, branches)
    return {"netlist": netlist, "capacitors": capacitors, "unit": unit_capacitance(kit, *side), "kit": kit,
            "ports": ports, "wiring": wiring, "mims": mims, "branches": branches, "template": SHARE_DECK.read_text()}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Hold the extracted bank's capacitors against their unit counts and "
                                                 "share it through ideal switches.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--write", type=Path, help="write the per-capacitor figures here as TOML")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help=f"a share corner besides {HAND_CORNER}; may be given again")
    options = parser.parse_args(arguments)
    try:
        inputs = read_inputs(options)
    except (BenchError, OSError) as error:
        print(f"FAIL cap_bank bench: {error}")
        return 1

    # RUNS
    # The capacitance run writes run.log at the top of the runs folder; each share run has a folder of its own.
    runs = options.runs.resolve()
    branches, ports = inputs["branches"], inputs["ports"]
    corners = [corner for corner in CORNERS if corner == HAND_CORNER or corner in (options.corner or SHARE_CORNERS)]
    tasks = {"capacitance": functools.partial(run_deck, runs, deck(inputs["netlist"], ports, inputs["capacitors"]))}
    failed = False
    try:
        for corner in corners:
            text = share_deck(inputs["template"], corner, inputs["netlist"], ports, branches)
            tasks[corner] = functools.partial(run_share, runs / f"share_{corner}", text, branches)
        control_folder = runs / "share_control"
        control_folder.mkdir(parents=True, exist_ok=True)
        (control_folder / "control_bank.spice").write_text(control_netlist(ports, branches, inputs["unit"]))
        ideal = [dataclasses.replace(branch, top_um=0.0, bottom_um=0.0) for branch in branches]
        text = share_deck(inputs["template"], HAND_CORNER, control_folder / "control_bank.spice", ports, ideal, load_f=0.0)
        tasks["control"] = functools.partial(run_share, control_folder, text, branches)
    except BenchError as error:
        print(f"FAIL cap_bank bench: {error}")
        return 1
    results = run_parallel(tasks)

    # CAPACITANCE
    if isinstance(results["capacitance"], BenchError):
        print(f"FAIL capacitance run: {results['capacitance']}")
        return 1
    try:
        figures = parse_log(results["capacitance"])
        lines, passed = judge(figures, inputs["capacitors"], inputs["unit"])
    except (BenchError, KeyError) as error:
        print(f"FAIL cap_bank bench: {error}")
        return 1
    print("\n".join(lines))
    failed |= not passed

    # SHARE THROUGH IDEAL SWITCHES
    found, junction = {}, {}
    for corner in [*corners, "control"]:
        result = results[corner]
        if isinstance(result, BenchError):
            print(f"FAIL share run {corner}: {result}")
            failed = True
            continue
        frames, seconds = result
        try:
            found[corner] = share_figures(frames, branches)
        except BenchError as error:
            print(f"FAIL share run {corner}: {error}")
            failed = True
            continue
        junction[corner] = frames["junction_f_per_um"]
        print(f"{corner} ran in {seconds:.1f} s, junction {1e15 * junction[corner]:.4f} fF per um")
        print("\n".join(figure_lines(corner, found[corner])))

    # CHARGE CONSERVATION
    bank = bank_capacitors_at(inputs["wiring"], inputs["mims"], inputs["kit"])
    vcm = template_parameter(inputs["template"], "vcm")
    calculated = {}
    try:
        if HAND_CORNER in junction:
            capacitors = bench_capacitors(bank, branches, junction[HAND_CORNER], LOAD_F)
            calculated[HAND_CORNER] = share_figures(charge_frames(capacitors, branches, vcm), branches)
            print("\n".join(figure_lines(f"charge {HAND_CORNER}", calculated[HAND_CORNER])))
        ideal_bank = [(branch.top, branch.bottom, branch.units * inputs["unit"]) for branch in branches]
        calculated["control"] = share_figures(charge_frames(ideal_bank, branches, vcm), branches)
        print("\n".join(figure_lines("charge control", calculated["control"])))
    except BenchError as error:
        print(f"FAIL charge conservation: {error}")
        failed = True

    # FIGURES FOR THE SIZER
    if options.write:
        if HAND_CORNER in found:
            options.write.write_text(parasitics_toml(figures, inputs["capacitors"], found[HAND_CORNER]))
        else:
            print(f"FAIL write: no share figures at {HAND_CORNER} for {options.write}")
            failed = True

    # JUDGEMENT
    verdicts = judge_share(found, corners)
    if HAND_CORNER in found and HAND_CORNER in calculated:
        verdicts.append(judge_agreement(found[HAND_CORNER], calculated[HAND_CORNER]))
    else:
        verdicts.append(("FAIL", "share_agreement", f"no figures at {HAND_CORNER} from both calculations"))
    if "control" in found and "control" in calculated:
        verdicts.append(judge_control({"ngspice": found["control"], "charge": calculated["control"]}))
    else:
        verdicts.append(("FAIL", "share_control", "no figures of the ideal bank from both calculations"))
    for state, name, text in verdicts:
        print(f"{state} {name}: {text}")
        failed |= state == "FAIL"
    print("cap_bank bench " + ("FAILED" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
