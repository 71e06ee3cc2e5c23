import argparse
import dataclasses
import functools
import math
import os
import re
import sys
import time
from pathlib import Path

from ngspice_bench import KIT_LINE, BenchError, corner_header, netlist_lines, parameter, parse_log, read_toml, run_deck, run_parallel

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "boot_switch.sp"
NETLIST = ROOT / "build" / "extracted" / "boot_switch.spice"
RUNS = ROOT / "build" / "boot_switch_bench"
DESIGN = ROOT / "build" / "reference" / "design.toml"

# CORNERS AND LIMITS
# name: (transistor section, temperature in C, resistor and capacitor corner)
CORNERS = {"tt": ("tt", 27, "typ"), "ss": ("ss", -40, "high"), "ff": ("ff", 85, "low")}
LEVELS = ("035", "045", "055", "065", "075", "085")
GATE_MAX_V = 1.95
OVERDRIVE_BAND_V = (1.0, 1.15)
RON_TOLERANCE = 0.25
ENERGY_TOLERANCE = 0.30
PREDICTION_TABLE = ("boot_switch", "prediction")
PREDICTION_CORNER = "tt"
SWITCH_NETS = ("out", "gm", "in")

FIGURES = tuple(f"{name}_{level}" for level in LEVELS for name in ("gate_v", "gate_peak_v", "overdrive_v", "fall_ps")) + (
    "gate_v_mid", "settled_overdrive_v", "ron_ohm", "rise_ps", "fall_ps", "dummy_rise_ps", "dummy_delay_ps", "turnon_delay_ps", "turnoff_delay_ps",
    "energy_fj")

@dataclasses.dataclass
class Judgement:
    name: str
    passed: bool
    text: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.name}: {self.text}"


# NETLIST

def devices(text, model, drain, gate, source):
    """Words of the X devices of a kit model between these nets, drain and source either way round."""
    found = []
    for line in netlist_lines(text):
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or not words[5].lower().endswith(model):
            continue
        nets = [word.lower() for word in words[1:4]]
        if nets[1] == gate and {nets[0], nets[2]} == {drain, source} and drain != source:
            found.append(words)
    return found


def switch_width_um(text):
    """Total width of the sample switch: every nfet_01v8_lvt between out and in with its gate on gm, times its multiplier."""
    found = devices(text, "nfet_01v8_lvt", *SWITCH_NETS)
    if not found:
        raise BenchError("the netlist has no nfet_01v8_lvt between out and in with its gate on gm")
    total = 0.0
    for words in found:
        width = parameter(words, "w")
        if width is None:
            raise BenchError(f"no W on the switch device {words[0]}")
        multiplier = parameter(words, "m") or parameter(words, "mult") or 1.0
        total += width * multiplier
    return total


# JUDGEMENT

def worst(figures, name, pick):
    """(level, value) of the greatest (pick=max) or least (pick=min) figure NAME_LEVEL; None where a level is missing."""
    values = [(level, figures.get(f"{name}_{level}")) for level in LEVELS]
    if any(value is None for _, value in values):
        return None
    return pick(values, key=lambda pair: pair[1])


def missed_gate(figures):
    """(level, peak, gate) where the peak lies furthest below its on-state gate; None where every peak covers its gate."""
    found = [(level, figures[f"gate_peak_v_{level}"], figures[f"gate_v_{level}"]) for level in LEVELS]
    missed = [item for item in found if item[1] < item[2]]
    return max(missed, key=lambda item: item[2] - item[1]) if missed else None


def volts(level):
    return f"{int(level) / 100:.2f} V"


def judge(runs, prediction):
    """Judgements for {corner: figures} and the sizer's prediction, None where there is none. A corner absent from runs is judged failed."""
    found = []
    for corner in CORNERS:
        figures = runs.get(corner)
        name = f"gate_peak_{corner}"
        peak = worst(figures, "gate_peak_v", max) if figures else None
        gates = worst(figures, "gate_v", max) if figures else None
        missed = missed_gate(figures) if peak and gates else None
        if peak is None or gates is None:
            found.append(Judgement(name, False, f"missing figure {'gate_peak_v' if peak is None else 'gate_v'} at some level"))
        elif missed:
            level, value, gate = missed
            found.append(Judgement(name, False, f"peak {value:.4f} V below the on-state gate {gate:.4f} V at in = {volts(level)}, "
                                                "so its window missed the gate pulse"))
        else:
            level, value = peak
            found.append(Judgement(name, value < GATE_MAX_V, f"{value:.4f} V at in = {volts(level)}, limit {GATE_MAX_V} V"))

    typical = runs.get("tt") or {}
    low, high = worst(typical, "overdrive_v", min), worst(typical, "overdrive_v", max)
    if low is None:
        found += [Judgement(f"overdrive_{side}_tt", False, "missing figure overdrive_v at some level") for side in ("low", "high")]
    else:
        found.append(Judgement("overdrive_low_tt", low[1] >= OVERDRIVE_BAND_V[0],
                               f"{low[1]:.4f} V at in = {volts(low[0])}, least allowed {OVERDRIVE_BAND_V[0]} V"))
        found.append(Judgement("overdrive_high_tt", high[1] <= OVERDRIVE_BAND_V[1],
                               f"{high[1]:.4f} V at in = {volts(high[0])}, most allowed {OVERDRIVE_BAND_V[1]} V"))

    found.append(against_prediction(typical, prediction, "ron_tt", "ron_ohm", "Ohm", RON_TOLERANCE))
    found.append(against_prediction(typical, prediction, "energy_tt", "energy_fj", "fJ", ENERGY_TOLERANCE))
    return found


def against_prediction(figures, prediction, name, key, unit, tolerance):
    if key not in figures:
        return Judgement(name, False, f"missing figure {key}")
    if prediction is None:
        return Judgement(name, False, f"{figures[key]:.2f} {unit} with no prediction from the design file")
    ratio = figures[key] / prediction[key]
    return Judgement(name, abs(ratio - 1) <= tolerance,
                     f"{figures[key]:.2f} {unit} against {prediction[key]:.2f} {unit} predicted ({ratio:.3f} times, within 1 +- {tolerance})")


def read_prediction(path):
    """{ron_ohm, energy_fj} of the table [boot_switch.prediction] of the sizer's design file. Raises BenchError."""
    table = read_toml(path, "the sizer writes it")
    for name in PREDICTION_TABLE:
        table = table.get(name) if isinstance(table, dict) else None
    heading = f"[{'.'.join(PREDICTION_TABLE)}]"
    if not isinstance(table, dict):
        raise BenchError(f"{path} has no table {heading}")
    for key in ("corner", "ron_ohm", "energy_fj"):
        if key not in table:
            raise BenchError(f"{heading} of {path} has no key {key}")
    if table["corner"] != PREDICTION_CORNER:
        raise BenchError(f"{heading} of {path} is for corner {table['corner']!r}, the bench holds it at {PREDICTION_CORNER!r}")
    prediction = {}
    for key in ("ron_ohm", "energy_fj"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{heading} of {path} gives {key} = {value!r}, not a positive number")
        prediction[key] = float(value)
    return prediction


def missing(figures):
    return [name for name in FIGURES if name not in figures]


# RUNS

def corner_deck(corner, netlist):
    text = DECK.read_text()
    kit = KIT_LINE
    include = re.compile(r"(?im)^\.include\s+\S*boot_switch\.spice\s*$")
    if len(kit.findall(text)) != 1 or len(include.findall(text)) != 1:
        raise BenchError(f"{DECK} needs one .lib line of the kit and one .include of boot_switch.spice")
    text = kit.sub(lambda _: corner_header(*CORNERS[corner]), text)
    return include.sub(lambda _: f".include {netlist}", text)


def run_corner(corner, netlist, folder):
    """Run the deck at one corner in its own folder. Returns (figures, seconds); raises BenchError."""
    start = time.monotonic()
    log = run_deck(folder, corner_deck(corner, netlist))
    figures = parse_log(log)
    if absent := missing(figures):
        raise BenchError(f"missing figures {', '.join(absent)}; see {folder / 'run.log'}")
    return figures, time.monotonic() - start


def run_corners(corners, netlist, runs_folder):
    """{corner: (figures, seconds) or BenchError}, at most two ngspice runs at once."""
    return run_parallel({corner: functools.partial(run_corner, corner, netlist, runs_folder / corner) for corner in corners})


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the boot_switch bench at its corners and judge its figures.")
    parser.add_argument("--netlist", type=Path, default=Path(os.environ.get("BOOT_SWITCH_NETLIST", NETLIST)))
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--design", type=Path, default=DESIGN)
    options = parser.parse_args(arguments)
    failed = False

    prediction = None
    try:
        prediction = read_prediction(options.design.resolve())
    except BenchError as error:
        print(f"FAIL design: {error}")
        failed = True
    else:
        print(f"design {options.design.resolve()}, predicted at {PREDICTION_CORNER}: Ron {prediction['ron_ohm']:g} Ohm, "
              f"energy {prediction['energy_fj']:g} fJ per frame")

    netlist = options.netlist.resolve()
    if not netlist.is_file():
        print(f"FAIL netlist: {netlist} does not exist (signoff extract signoff/correlator.toml boot_switch writes it)")
        return 1
    try:
        width = switch_width_um(netlist.read_text())
    except BenchError as error:
        print(f"FAIL netlist: {error}")
        return 1
    print(f"netlist {netlist}, switch W = {width:g} um")

    runs = {}
    for corner, result in run_corners(options.corner or list(CORNERS), netlist, options.runs.resolve()).items():
        if isinstance(result, BenchError):
            print(f"FAIL run_{corner}: {result}")
            failed = True
            continue
        runs[corner], seconds = result
        print(f"{corner} ran in {seconds:.1f} s")
        for name in FIGURES:
            print(f"{corner} {name} = {runs[corner][name]:.6g}")

    asked = options.corner or list(CORNERS)
    for judgement in judge(runs, prediction):
        if judgement.name.rpartition("_")[2] in asked:
            print(judgement.line())
            failed |= not judgement.passed
    print("boot_switch bench " + ("FAILED" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
