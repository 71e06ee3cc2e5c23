import bisect
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from branch_bench import BOTTOM_LEAD_MIN_PS, FALL_FRACTIONS, SWITCHED_V  # noqa: E402
from ngspice_bench import (BenchError, corner_header, parse_log, run_deck, spice_number,  # noqa: E402
                           subcircuits)

DECK = ROOT / "benches" / "track.sp"
PARAMETERS = ROOT / "build" / "reference" / "spice" / "params.spice"
WAVEFORMS = "track.txt"

# WAVEFORM COLUMNS
BRANCHES = tuple(range(1, 8))
GATES = ("top", "bottom")
PHASES = tuple(f"phi{branch}" for branch in BRANCHES) + ("phi_s", "phi_r")
COLUMNS = ("time", *PHASES, "source", "in", *(f"{gate}{branch}" for gate in GATES for branch in BRANCHES), "share", "reset",
           *(f"held{branch}" for branch in BRANCHES))

# EDGE POINTS AND RULES
# A gate's edge points are fractions of its own peak between its phase's rise and the phase's next rise, as in the
# branch bench: 50% for turn-on and turn-off, 90% for the end of the rise and the start of the fall, 10% for the end of
# the fall. A gate whose peak stays below SWITCHED_V did not switch, and its points are not read.
HIGH, LOW = FALL_FRACTIONS
HALF = 0.5
FULL_OVERDRIVE_V = 1.0
TAU_COUNT = 6
SHARE_GAP_PS = 100.0
NEXT_FRAME_GAP_PS = 100.0

# TRACKING
SETTLE_POINT = 1 - math.exp(-1)
SETTLED_FRACTION = 0.01
STEP_TOLERANCE = 0.2
RETURN_START = 0.01

# CHECKS
DECK_CHECK_PS = 1.0
HAND_CORNER = ("tt", 27, "typ")
HAND_BRANCH = 3
HAND_BAND = (0.75, 1.33)
RON_PROBE_V = 1e-3
STEPS_PER_CONSTANT = 1000
STEPS_MAX = 100000


# WAVEFORMS

@dataclasses.dataclass
class Trace:
    time: list
    value: list

    def at(self, moment):
        if not self.time[0] <= moment <= self.time[-1]:
            raise BenchError(f"{moment * 1e12:.1f} ps is outside the run, {self.time[0] * 1e12:.1f} to {self.time[-1] * 1e12:.1f} ps")
        index = bisect.bisect_left(self.time, moment)
        if self.time[index] == moment:
            return self.value[index]
        left, right = self.time[index - 1], self.time[index]
        return self.value[index - 1] + (moment - left) / (right - left) * (self.value[index] - self.value[index - 1])

    def crossings(self, level, rising, start, stop):
        """Times in [start, stop] where the trace passes level upward (rising) or downward, by linear interpolation."""
        found = []
        first = bisect.bisect_right(self.time, start)
        if first == 0 or first >= len(self.time):
            return found
        before_time, before = start, self.at(start)
        for index in range(first, len(self.time)):
            moment, value = self.time[index], self.value[index]
            if before_time > stop:
                break
            passed = before < level <= value if rising else before > level >= value
            if passed:
                crossing = before_time + (level - before) / (value - before) * (moment - before_time)
                if crossing <= stop:
                    found.append(crossing)
            before_time, before = moment, value
        return found

    def crossing(self, level, rising, start, stop=math.inf):
        found = self.crossings(level, rising, start, stop)
        return found[0] if found else None

    def extreme(self, start, stop, pick):
        inside = [value for moment, value in zip(self.time, self.value) if start < moment < stop]
        return pick([self.at(start), self.at(min(stop, self.time[-1])), *inside])

    def peak(self, start, stop):
        return self.extreme(start, stop, max)

    def least(self, start, stop):
        return self.extreme(start, stop, min)


def read_waveforms(path):
    """{column: Trace} of the deck's wrdata file. Raises BenchError on a missing file or column, or a garbled row."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist; the deck writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [re.sub(r"^v\((\w+)\)$", r"\1", name.lower()) for name in lines[0]]
    if absent := [name for name in COLUMNS if name not in header]:
        raise BenchError(f"{path} has no column {', '.join(absent)}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BenchError(f"line {number} of {path} has {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"line {number} of {path} is not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"line {number} of {path} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise BenchError(f"{path} holds {len(time)} time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"the time column of {path} does not rise at every line")
    return {name: Trace(time, columns[name]) for name in COLUMNS if name != "time"}


def pulses(trace, name):
    """[(rise, fall)] of a phase pin at half its peak."""
    level = HALF * trace.peak(trace.time[0], trace.time[-1])
    rises = trace.crossings(level, True, trace.time[0], trace.time[-1])
    falls = trace.crossings(level, False, trace.time[0], trace.time[-1])
    if not rises or len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise BenchError(f"{name} has {len(rises)} rises and {len(falls)} falls, not whole pulses")
    return list(zip(rises, falls))


# GATE EDGES

@dataclasses.dataclass
class Edges:
    peak: float
    phase_rise: float
    phase_fall: float
    turn_on: float
    rise_end: float
    fall_start: float
    turn_off: float
    fall_end: float

    def turnon_delay(self):
        return self.turn_on - self.phase_rise

    def turnoff_delay(self):
        return self.turn_off - self.phase_fall


def gate_edges(name, trace, pulse, stop):
    """Edges of a gate on its phase's pulse, read up to stop. Raises BenchError where the gate does not switch or a
    point is not found."""
    rise, fall = pulse
    peak = trace.peak(rise, stop)
    if peak < SWITCHED_V:
        raise BenchError(f"{name} does not switch: it peaks at {peak:.3f} V, below {SWITCHED_V} V")
    turn_on = trace.crossing(HALF * peak, True, rise, stop)
    rise_end = trace.crossing(HIGH * peak, True, rise, stop)
    if turn_on is None or rise_end is None:
        raise BenchError(f"{name} does not rise through {HIGH:.0%} of its peak of {peak:.3f} V")
    fall_start = trace.crossing(HIGH * peak, False, max(fall, rise_end), stop)
    turn_off = None if fall_start is None else trace.crossing(HALF * peak, False, fall_start, stop)
    fall_end = None if turn_off is None else trace.crossing(LOW * peak, False, turn_off, stop)
    if fall_end is None:
        raise BenchError(f"{name} does not fall through {LOW:.0%} of its peak of {peak:.3f} V by "
                         f"{stop * 1e12:.0f} ps")
    return Edges(peak, rise, fall, turn_on, rise_end, fall_start, turn_off, fall_end)


def full_overdrive(top, source_side, edges):
    """Seconds that the top gate stays 1.0 V or more over in, in the last stretch before it starts to fall."""
    overdrive = Trace(top.time, [gate - side for gate, side in zip(top.value, source_side.value)])
    rises = overdrive.crossings(FULL_OVERDRIVE_V, True, edges.phase_rise, edges.fall_start)
    if not rises:
        return 0.0
    fall = overdrive.crossing(FULL_OVERDRIVE_V, False, rises[-1], edges.fall_start)
    return (edges.fall_start if fall is None else fall) - rises[-1]


# TRACKING

@dataclasses.dataclass
class Track:
    step: float
    after_on: float
    tau: float
    gates: dict

    def bandwidth(self):
        return 1 / (2 * math.pi * self.tau)


def track(branch, traces, pulse):
    """The step response of one branch in its track window, read up to where the source starts to return. Raises
    BenchError where the gates are not fully on before the step and until the read, or the held voltage does not follow
    the step and settle."""
    rise, fall = pulse
    source, held = traces["source"], traces[f"held{branch}"]
    level, high = source.least(rise, fall), source.peak(rise, fall)
    steps = source.crossings(level + HALF * (high - level), True, rise, fall) if high > level else []
    if not steps:
        raise BenchError(f"branch {branch}: the source does not step between {rise * 1e12:.0f} and {fall * 1e12:.0f} ps")
    step = steps[-1]
    read = source.crossing(high - RETURN_START * (high - level), False, step)
    if read is None:
        raise BenchError(f"branch {branch}: the source does not return after its step at {(step - rise) * 1e12:.0f} ps")

    ready, levels = [], {}
    for gate in GATES:
        trace = traces[f"{gate}{branch}"]
        peak = trace.peak(rise, read)
        if peak < SWITCHED_V:
            raise BenchError(f"branch {branch}: the {gate} gate does not switch in its track window: it peaks at {peak:.3f} V")
        on = trace.crossing(HIGH * peak, True, rise, read)
        if on is None or on > step:
            at = "never" if on is None else f"{(on - rise) * 1e12:.0f} ps into its window"
            raise BenchError(f"branch {branch}: the {gate} gate reaches {HIGH:.0%} of its peak {at}, not before the "
                             f"step at {(step - rise) * 1e12:.0f} ps")
        least = trace.least(step, read)
        if least < HIGH * peak:
            raise BenchError(f"branch {branch}: the {gate} gate sags to {least:.3f} V between the step and the read, "
                             f"below {HIGH:.0%} of its peak of {peak:.3f} V")
        ready.append(on)
        levels[gate] = trace.at(step)

    before, after = held.at(step), held.at(read)
    change = after - before
    if abs(change - (high - level)) > STEP_TOLERANCE * (high - level):
        raise BenchError(f"branch {branch}: v(t{branch}) - v(b{branch}) moves by {change * 1e3:.3f} mV for a "
                         f"{(high - level) * 1e3:.3f} mV step")
    crossing = held.crossing(before + SETTLE_POINT * change, True, step, read)
    if crossing is None:
        raise BenchError(f"branch {branch}: v(t{branch}) - v(b{branch}) does not pass {SETTLE_POINT:.1%} of its step")
    tau = crossing - step
    for what, start, stop in (("before the step", step - tau, step), ("at the read", read - tau, read)):
        drift = abs(held.at(stop) - held.at(start))
        if drift > SETTLED_FRACTION * abs(change):
            raise BenchError(f"branch {branch}: v(t{branch}) - v(b{branch}) is not settled {what}: it moves "
                             f"{drift * 1e6:.1f} uV in one time constant of {tau * 1e12:.1f} ps, more than "
                             f"{SETTLED_FRACTION:.0%} of the step")
    return Track(step, step - max(ready), tau, levels)


# FRAME

@dataclasses.dataclass
class Frame:
    start: float
    edges: dict
    next_frame: dict
    full: dict
    errors: list


def frame_edges(traces, phases):
    """The edges of every gate in the measured frame that can be read, the first turn-on of the next frame and each
    branch's time at full overdrive, with an error for each that cannot. The measured frame is the last one before
    the track windows, and the frames before it warm the bootstrap capacitors up."""
    end = traces["in"].time[-1]
    index = len(phases["phi1"]) - 2
    edges, errors = {}, []
    owners = {**{f"{gate}{branch}": f"phi{branch}" for gate in GATES for branch in BRANCHES},
              "share": "phi_s", "reset": "phi_r"}
    for name, phase in owners.items():
        pulse = phases[phase][index]
        stop = phases[phase][index + 1][0] if len(phases[phase]) > index + 1 else end
        try:
            edges[name] = gate_edges(name, traces[name], pulse, stop)
        except BenchError as error:
            errors.append(str(error))

    next_frame = {}
    next_rise = phases["phi1"][index + 1][0]
    firsts = []
    for name in (f"{gate}1" for gate in GATES):
        if name in edges:
            moment = traces[name].crossing(HALF * edges[name].peak, True, next_rise)
            if moment is None:
                errors.append(f"{name} does not rise through half its frame peak in the next frame")
            else:
                firsts.append(moment)
    if len(firsts) == len(GATES):
        next_frame["turn_on"] = min(firsts)

    full = {branch: full_overdrive(traces[f"top{branch}"], traces["in"], edges[f"top{branch}"])
            for branch in BRANCHES if f"top{branch}" in edges}
    return Frame(phases["phi1"][index][0], edges, next_frame, full, errors)


# FIGURES

@dataclasses.dataclass
class Figure:
    name: str
    label: str
    value: object

    def line(self):
        return f"{self.name} = {self.value:.6g}"

    def report(self):
        return f"{self.name} {self.label}: " + ("not read" if self.value is None else f"{self.value:.6g}")


def figure(name, label, compute, scale=1.0):
    """A figure from compute(), or one without a value where compute needs an edge or time constant not read."""
    try:
        value = compute() * scale
    except KeyError:
        value = None
    return Figure(name, label, value)


def collision(falling, starting, tau):
    """Seconds by which the top gate turn-on of one branch keeps out of the window from TAU_COUNT time constants
    before another's top gate starts to fall to the end of that fall; negative inside it."""
    window_start = falling.fall_start - TAU_COUNT * tau
    return max(window_start - starting.turn_on, starting.turn_on - falling.fall_end)


def edge_figures(frame):
    edges = frame.edges
    names = (*(f"{gate}{branch}" for gate in GATES for branch in BRANCHES), "share", "reset")
    found = [figure(f"{re.sub(r'[0-9]', '', name)}_peak_v", label(name), lambda name=name: edges[name].peak) for name in names]
    start = frame.start
    points = (("turnon", lambda item: item.turnon_delay()), ("turnoff", lambda item: item.turnoff_delay()),
              ("rise_end", lambda item: item.rise_end - start), ("fall_start", lambda item: item.fall_start - start),
              ("fall_end", lambda item: item.fall_end - start))
    for group in (*GATES, "share", "reset"):
        members = [f"{group}{branch}" for branch in BRANCHES] if group in GATES else [group]
        for point, read in points:
            for name in members:
                found.append(figure(f"{group}_{point}_ps", label(name), lambda name=name, read=read: read(edges[name]), 1e12))
    found.append(figure("next_frame_turnon_ps", "", lambda: frame.next_frame["turn_on"] - start, 1e12))
    for branch in BRANCHES:
        found.append(figure("full_overdrive_ps", f"branch {branch}", lambda branch=branch: frame.full[branch], 1e12))
    return found


def track_figures(tracks):
    found = []
    for name, read in (("top_tracking_v", lambda item: item.gates["top"]), ("bottom_tracking_v", lambda item: item.gates["bottom"]),
                       ("step_after_on_ps", lambda item: item.after_on * 1e12), ("tau_ps", lambda item: item.tau * 1e12),
                       ("bw_ghz", lambda item: item.bandwidth() * 1e-9)):
        for branch in BRANCHES:
            found.append(figure(name, f"branch {branch}", lambda branch=branch, read=read: read(tracks[branch])))
    return found


def margin_figures(frame, taus, aperture):
    """Figures of every rule of the frame in ps, in print order. taus is {branch: seconds}."""
    edges, ps = frame.edges, 1e12
    found = []
    for branch in BRANCHES:
        found.append(figure("top_aperture_margin_ps", f"branch {branch}", lambda branch=branch: frame.full[branch] - aperture, ps))
    for branch in BRANCHES:
        found.append(figure("aperture_tau_margin_ps", f"branch {branch}",
                            lambda branch=branch: aperture - TAU_COUNT * taus[branch], ps))
    for branch in BRANCHES:
        found.append(figure("bottom_lead_margin_ps", f"branch {branch}", lambda branch=branch: (
            edges[f"top{branch}"].fall_start - edges[f"bottom{branch}"].fall_start - BOTTOM_LEAD_MIN_PS * 1e-12), ps))
    for first in BRANCHES:
        for second in BRANCHES[first:]:
            found.append(figure("collision_margin_ps", f"branches {first} and {second}", lambda first=first, second=second: min(
                collision(edges[f"top{first}"], edges[f"top{second}"], taus[first]),
                collision(edges[f"top{second}"], edges[f"top{first}"], taus[second])), ps))
    for branch in BRANCHES:
        found.append(figure("turn_off_margin_ps", f"branch {branch}", lambda branch=branch: min(
            edges[f"{gate}{branch}"].turnon_delay() - edges[f"{gate}{branch}"].turnoff_delay() for gate in GATES), ps))
    for name in ("share", "reset"):
        found.append(figure(f"{name}_turn_off_margin_ps", "", lambda name=name: (
            edges[name].turnon_delay() - edges[name].turnoff_delay()), ps))
    for branch in BRANCHES:
        found.append(figure("share_after_top_margin_ps", f"branch {branch}", lambda branch=branch: (
            edges["share"].turn_on - edges[f"top{branch}"].fall_end - SHARE_GAP_PS * 1e-12), ps))
    found.append(figure("reset_order_margin_ps", "rise", lambda: edges["reset"].turn_on - edges["share"].rise_end, ps))
    found.append(figure("reset_order_margin_ps", "fall", lambda: edges["reset"].turn_off - edges["share"].fall_end, ps))
    for name in ("share", "reset"):
        found.append(figure("next_frame_margin_ps", name, lambda name=name: (
            frame.next_frame["turn_on"] - edges[name].fall_end - NEXT_FRAME_GAP_PS * 1e-12), ps))
    return found


def label(name):
    match = re.fullmatch(r"([a-z]+)(\d)", name)
    return f"branch {match[2]}" if match else ""


# DECK CHECK

def deck_check(log_text, frame):
    """The deck's own meas of the turn-on of branch 3's top gate against the edge read here. Raises BenchError
    where they differ by DECK_CHECK_PS or more."""
    figures = parse_log(log_text)
    if "check_turnon_ps" not in figures:
        raise BenchError("the log has no check_turnon_ps")
    deck = figures["check_turnon_ps"]
    here = frame.edges["top3"].turnon_delay() * 1e12
    if abs(deck - here) >= DECK_CHECK_PS:
        raise BenchError(f"top3 turns on {here:.2f} ps after phi3 here and {deck:.2f} ps by the deck's meas")
    return deck


# HAND ESTIMATE

def design_value(name, path=PARAMETERS):
    try:
        text = Path(path).read_text()
    except OSError:
        raise BenchError(f"{path} cannot be read; make views writes it") from None
    match = re.search(rf"(?im)^\.param\b.*?\b{name}\s*=\s*(\S+)", text)
    if not match:
        raise BenchError(f"{path} sets no {name}")
    return spice_number(match[1])


def source_resistance(path=DECK):
    match = re.search(r"(?im)^rsource\s+source\s+in\s+(\S+)\s*$", Path(path).read_text())
    if not match:
        raise BenchError(f"{path} has no rsource from source to in")
    return spice_number(match[1])


def slice_netlist(folder):
    """Lines of the corr_slice subcircuit among the run folder's netlists. Raises BenchError."""
    for path in sorted(Path(folder).glob("*.spice")):
        found = subcircuits(path.read_text(errors="replace"))
        if "corr_slice" in found:
            return found["corr_slice"][1]
    raise BenchError(f"no netlist in {folder} holds the subcircuit corr_slice")


def devices(lines):
    """(fets, capacitors): fets as [(name, (drain, gate, source, body), model, parameter words)], capacitors as
    [(net, net, farad or None, the MIM's parameter words)]."""
    fets, capacitors = [], []
    for line in lines:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        keywords = [word for word in words[1:] if "=" in word]
        kind = words[0][0].lower()
        if kind == "x" and len(positional) == 5 and re.search(r"[np]fet_", positional[4]):
            fets.append((words[0], tuple(word.lower() for word in positional[:4]), positional[4], keywords))
        elif kind == "x" and len(positional) == 3 and "cap_mim" in positional[2]:
            capacitors.append((positional[0].lower(), positional[1].lower(), None, (positional[2], keywords)))
        elif kind == "c" and len(positional) >= 3:
            capacitors.append((positional[0].lower(), positional[1].lower(), spice_number(positional[2]), None))
    return fets, capacitors


def switches(fets, branch):
    """{top, bottom: names} of the nfets of one branch's two sampling switches. Raises BenchError where one is missing."""
    gates = {"top": f"xbranch{branch}_gm", "bottom": f"xbranch{branch}_gb"}
    sides = {"top": {"in", f"t{branch}"}, "bottom": {"vcm", f"b{branch}"}}
    found = {}
    for role in gates:
        found[role] = {name for name, (drain, gate, source, _), model, _ in fets
                       if gate == gates[role] and {drain, source} == sides[role] and "nfet_" in model}
        if not found[role]:
            raise BenchError(f"the slice has no nfet from {' to '.join(sorted(sides[role]))} with its gate on {gates[role]}")
    return found


def hand_deck(header, fets, mims, members, gates, level, supply):
    """An operating point of copies of the FETs with a channel terminal on a plate or in, every such terminal at the
    input level, the two switches at their tracking gate voltages and every other FET off, then of the two switches
    alone with RON_PROBE_V across each, and of the MIM capacitors."""
    lines = ["Switch resistance and plate capacitance of one branch", header, f"vlevel vlevel 0 {level}",
             f"vsupply vsupply 0 {supply}"]
    prints = []
    for role, gate in gates.items():
        lines += [f"vgate_{role} gate_{role} 0 {gate}", f"vdrop_{role} drop_{role} vlevel {RON_PROBE_V}"]
    for index, (name, _, model, words) in enumerate(fets):
        body = "vsupply" if "pfet_" in model else "0"
        role = next((role for role, names in members.items() if name in names), None)
        gate = f"gate_{role}" if role else body if "pfet_" in model else "0"
        lines.append(f"xc{index} vlevel {gate} vlevel {body} {model} {' '.join(words)}")
        inner = f"@m.xc{index}.m{model}"
        prints.append(f"print {inner}[capbd] {inner}[capbs] {inner}[cgdo] {inner}[cgso]")
        if role:
            lines.append(f"xr{index} drop_{role} gate_{role} vlevel {body} {model} {' '.join(words)}")
    for index, (model, words) in enumerate(mims):
        lines.append(f"xm{index} vlevel 0 {model} {' '.join(words)}")
        prints.append(f"print @c.xm{index}.c1[capacitance]")
    prints += [f"print i(vdrop_{role})" for role in gates]
    lines += [".control", "set num_threads=1", "op", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def read_hand_log(text, fets, mims, roles):
    """([(capbd, capbs, cgdo, cgso)] of each FET, [farad] of each MIM, {role: amperes}) from the operating point's log.
    Raises BenchError on a value that is missing or not a number."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"unparsed line in the hand estimate's log: {line.strip()}") from None

    def value(key):
        if key not in values or not math.isfinite(values[key]):
            raise BenchError(f"the hand estimate's log has no {key}")
        return values[key]

    junctions = [tuple(value(f"@m.xc{index}.m{model}[{key}]".lower()) for key in ("capbd", "capbs", "cgdo", "cgso"))
                 for index, (_, _, model, _) in enumerate(fets)]
    capacitances = [value(f"@c.xm{index}.c1[capacitance]") for index in range(len(mims))]
    currents = {role: abs(value(f"i(vdrop_{role})")) for role in roles}
    if absent := [role for role, current in currents.items() if current == 0]:
        raise BenchError(f"no current through the {absent[0]} switch in the hand estimate")
    return junctions, capacitances, currents


def plate_capacitance(branch, capacitors, fets, junctions, mim_values):
    """{capacitor, top, bottom, in} in farad: the MIM capacitors and wiring between the plates, and the wiring and the
    junction and overlap capacitance of each FET terminal on a plate or on in, to anything else."""
    nets = {f"t{branch}": "top", f"b{branch}": "bottom", "in": "in"}
    found = {"capacitor": sum(mim_values), "top": 0.0, "bottom": 0.0, "in": 0.0}
    for first, second, value, _ in capacitors:
        if value is None:
            continue
        if {first, second} == {f"t{branch}", f"b{branch}"}:
            found["capacitor"] += value
            continue
        for net in {first, second}:
            if net in nets:
                found[nets[net]] += value
    for (_, (drain, _, source, _), _, _), (capbd, capbs, cgdo, cgso) in zip(fets, junctions):
        for net, part in ((drain, capbd + cgdo), (source, capbs + cgso)):
            if net in nets:
                found[nets[net]] += part
    return found


def time_constant(capacitance, ron, resistance):
    """The 63% time of v(t) - v(b) after a step at the source, in the lumped network of the source resistance, in's
    capacitance to ground, the top switch, the top plate's capacitance to ground, the capacitor, the bottom plate's
    capacitance to ground and the bottom switch to vcm, by backward Euler in steps of a thousandth of the capacitor's
    own time constant."""
    conductance = [[1 / resistance + 1 / ron["top"], -1 / ron["top"], 0.0], [-1 / ron["top"], 1 / ron["top"], 0.0],
                   [0.0, 0.0, 1 / ron["bottom"]]]
    joined = capacitance["capacitor"]
    storage = [[capacitance["in"], 0.0, 0.0], [0.0, capacitance["top"] + joined, -joined],
               [0.0, -joined, capacitance["bottom"] + joined]]
    drive = [1 / resistance, 0.0, 0.0]
    step = joined * (resistance + ron["top"] + ron["bottom"]) / STEPS_PER_CONSTANT
    matrix = [[storage[row][column] + step * conductance[row][column] for column in range(3)] for row in range(3)]
    inverse = invert(matrix)
    volts, before = [0.0, 0.0, 0.0], 0.0
    for count in range(1, STEPS_MAX + 1):
        right = [sum(storage[row][column] * volts[column] for column in range(3)) + step * drive[row] for row in range(3)]
        volts = [sum(inverse[row][column] * right[column] for column in range(3)) for row in range(3)]
        held = volts[1] - volts[2]
        if held >= SETTLE_POINT:
            return step * (count - (held - SETTLE_POINT) / (held - before))
        before = held
    raise BenchError("the lumped network does not reach 63% of its step")


def invert(matrix):
    (a, b, c), (d, e, f), (g, h, i) = matrix
    determinant = a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)
    if determinant == 0:
        raise BenchError("the lumped network is singular")
    cofactors = [[e * i - f * h, c * h - b * i, b * f - c * e], [f * g - d * i, a * i - c * g, c * d - a * f],
                 [d * h - e * g, b * g - a * h, a * e - b * d]]
    return [[value / determinant for value in row] for row in cofactors]


def hand_estimate(lines, branch, gates, level, supply, resistance, folder):
    """{ron_top, ron_bottom, capacitor, top, bottom, in, tau} of one branch in ohm, farad and seconds. Raises
    BenchError."""
    fets, capacitors = devices(lines)
    members = switches(fets, branch)
    plates = {"in", f"t{branch}", f"b{branch}"}
    touching = [fet for fet in fets if plates & {fet[1][0], fet[1][2]}]
    mims = [words for first, second, value, words in capacitors
            if value is None and {first, second} == {f"t{branch}", f"b{branch}"}]
    if not mims:
        raise BenchError(f"the slice has no MIM capacitor between t{branch} and b{branch}")
    deck = hand_deck(corner_header(*HAND_CORNER), touching, mims, members, gates, level, supply)
    junctions, mim_values, currents = read_hand_log(run_deck(Path(folder), deck), touching, mims, gates)
    capacitance = plate_capacitance(branch, capacitors, touching, junctions, mim_values)
    ron = {role: RON_PROBE_V / current for role, current in currents.items()}
    return {"ron_top": ron["top"], "ron_bottom": ron["bottom"], **capacitance,
            "tau": time_constant(capacitance, ron, resistance)}


# RUN

def measure(folder):
    """(traces, {branch: Track}, Frame, errors). Raises BenchError where the waveforms cannot be read at all."""
    traces = read_waveforms(Path(folder) / WAVEFORMS)
    phases = {name: pulses(traces[name], name) for name in PHASES}
    count = len(phases["phi1"])
    if count < 2:
        raise BenchError(f"phi1 has {count} pulse, not a frame and a track window")
    for name in PHASES:
        expected = count - 1 if name in ("phi_s", "phi_r") else count
        if len(phases[name]) != expected:
            raise BenchError(f"{name} has {len(phases[name])} pulses, not {expected}")

    tracks, errors = {}, []
    for branch in BRANCHES:
        try:
            tracks[branch] = track(branch, traces, phases[f"phi{branch}"][-1])
        except BenchError as error:
            errors.append(str(error))
    frame = frame_edges(traces, phases)
    return traces, tracks, frame, frame.errors + errors


def hand_check(folder, traces, tracks, parameters):
    """Figures that compare the time constant of HAND_BRANCH with the hand estimate, and an error where the ratio
    is outside HAND_BAND. Raises BenchError where the estimate cannot be made."""
    item = tracks[HAND_BRANCH]
    hand = hand_estimate(slice_netlist(folder), HAND_BRANCH, item.gates, traces["in"].at(item.step),
                         design_value("vdd", parameters), source_resistance(), Path(folder) / "hand")
    ratio = item.tau / hand["tau"]
    where = f"branch {HAND_BRANCH}"
    found = [Figure("hand_ron_top_ohm", where, hand["ron_top"]), Figure("hand_ron_bottom_ohm", where, hand["ron_bottom"]),
             *(Figure(f"hand_{name}_ff", where, hand[name] * 1e15) for name in ("capacitor", "top", "bottom", "in")),
             Figure("hand_tau_ps", where, hand["tau"] * 1e12), Figure("hand_tau_ratio", where, ratio)]
    return found, hand_error(item.tau, hand["tau"])


def hand_error(measured, estimate):
    """None where the measured time constant is within HAND_BAND of the hand estimate, else the reason."""
    ratio = measured / estimate
    if HAND_BAND[0] <= ratio <= HAND_BAND[1]:
        return None
    return (f"hand estimate: tau of branch {HAND_BRANCH} is {measured * 1e12:.2f} ps, {ratio:.3f} times the "
            f"{estimate * 1e12:.2f} ps by hand, outside {HAND_BAND[0]} to {HAND_BAND[1]}")


def main(folder=None, corner=None, parameters=PARAMETERS):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    corner = corner if corner is not None else os.environ.get("SIGNOFF_CORNER", "")
    try:
        traces, tracks, frame, errors = measure(folder)
        aperture = design_value("aperture", parameters)
    except BenchError as error:
        print(f"FAIL {error}")
        print("track bench FAILED")
        return 1

    if "top3" in frame.edges:
        try:
            deck_check((folder / "run.log").read_text(errors="replace"), frame)
        except (BenchError, OSError) as error:
            errors.append(f"deck check: {error}")

    taus = {branch: item.tau for branch, item in tracks.items()}
    figures = edge_figures(frame) + track_figures(tracks) + margin_figures(frame, taus, aperture)

    if corner == HAND_CORNER[0]:
        if HAND_BRANCH not in tracks:
            errors.append(f"hand estimate: branch {HAND_BRANCH} has no time constant")
        else:
            try:
                hand, error = hand_check(folder, traces, tracks, parameters)
            except BenchError as error:
                errors.append(f"hand estimate: {error}")
            else:
                figures += hand
                errors += [error] if error else []

    if errors or any(item.value is None for item in figures):
        for item in figures:
            print(item.report())
        for error in errors:
            print(f"FAIL {error}")
        print("track bench FAILED")
        return 1
    for item in figures:
        print(item.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
