import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "boot_switch.sp"
NETLIST = ROOT / "build" / "extracted" / "boot_switch.spice"
RUNS = ROOT / "build" / "boot_switch_bench"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# CORNERS AND LIMITS
# name: (transistor section, temperature in C, resistor and capacitor corner)
CORNERS = {"tt": ("tt", 27, "typ"), "ss": ("ss", -40, "high"), "ff": ("ff", 85, "low")}
LEVELS = ("035", "045", "055", "065", "075", "085")
GATE_MAX_V = 1.95
OVERDRIVE_BAND_V = (1.0, 1.15)
RON_TIMES_WIDTH_OHM_UM = 1730.0
RON_TOLERANCE = 0.25
SWITCH_NETS = ("out", "gm", "in")
RUN_TIMEOUT_S = 900
PARALLEL_RUNS = 2

FIGURES = tuple(f"{name}_{level}" for level in LEVELS for name in ("gate_v", "gate_peak_v", "overdrive_v", "fall_ps")) + (
    "gate_v_mid", "settled_overdrive_v", "ron_ohm", "rise_ps", "fall_ps", "dummy_rise_ps", "dummy_delay_ps", "turnon_delay_ps", "turnoff_delay_ps")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|failed!|simulation\(s\) aborted|timestep too small|warning from checkvalid|"
    r"rhs .* invalid|could not find|unable to open|no such (vector|command)|undefined parameter|too (few|many) parameters",
    re.I)
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Judgement:
    name: str
    passed: bool
    text: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.name}: {self.text}"


# LOG PARSING

def parse_log(text):
    """The figures of an ngspice log as {name: value}. Raises BenchError on an error line, a figure that is no number, or an empty log."""
    if not text.strip():
        raise BenchError("the log is empty")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice error: {errors[0]}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"unparsed line: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"unparsed line: {line.strip()}")
        figures[match[1].lower()] = value
    return figures


# NETLIST

def netlist_lines(text):
    """Device lines with their continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameter(words, name):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name and value:
            return spice_number(value)
    return None


def spice_number(word):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word.strip("{}'\""), re.I)
    if not match:
        raise BenchError(f"cannot read the number {word}")
    return float(match[1]) * scales.get((match[2] or "").lower(), 1.0)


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


def judge(runs, width_um):
    """Judgements for {corner: figures}. A corner absent from runs is judged failed."""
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

    hand = RON_TIMES_WIDTH_OHM_UM / width_um
    if "ron_ohm" not in typical:
        found.append(Judgement("ron_tt", False, "missing figure ron_ohm"))
    else:
        ratio = typical["ron_ohm"] / hand
        found.append(Judgement("ron_tt", abs(ratio - 1) <= RON_TOLERANCE,
                               f"{typical['ron_ohm']:.2f} Ohm against {hand:.2f} Ohm for W = {width_um:g} um ({ratio:.3f} times, within 1 +- {RON_TOLERANCE})"))
    return found


def missing(figures):
    return [name for name in FIGURES if name not in figures]


# RUNS

def corner_header(corner):
    section, temperature, passives = CORNERS[corner]
    text = KIT_LIBRARY.read_text()
    body = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise BenchError(f"{KIT_LIBRARY} has no section {section}")
    lines = []
    for line in body[1].splitlines():
        words = line.split()
        if not words or not words[0].startswith("."):
            continue
        if words[0] == ".include":
            path = words[1].strip("\"'")
            if passives != "typ":
                # The kit pairs passive corners with typical transistors only, so the passive files are swapped in here.
                path = path.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                path = path.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
            full = KIT_LIBRARY.parent / path
            if not full.exists():
                raise BenchError(f"the kit has no {full}")
            lines.append(f".include {full}")
        else:
            lines.append(line)
    return "\n".join([*lines, f".temp {temperature}"])


def corner_deck(corner, netlist):
    text = DECK.read_text()
    kit = re.compile(r"(?im)^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$")
    include = re.compile(r"(?im)^\.include\s+\S*boot_switch\.spice\s*$")
    if len(kit.findall(text)) != 1 or len(include.findall(text)) != 1:
        raise BenchError(f"{DECK} needs one .lib line of the kit and one .include of boot_switch.spice")
    text = kit.sub(lambda _: corner_header(corner), text)
    return include.sub(lambda _: f".include {netlist}", text)


def run_corner(corner, netlist, folder):
    """Run the deck at one corner in its own folder. Returns (figures, seconds); raises BenchError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(corner_deck(corner, netlist))
    (folder / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {RUN_TIMEOUT_S} s") from None
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    figures = parse_log(log)
    if absent := missing(figures):
        raise BenchError(f"missing figures {', '.join(absent)}; see {folder / 'run.log'}")
    return figures, seconds


def run_corners(corners, netlist, runs_folder):
    """{corner: figures or BenchError}, at most two ngspice runs at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {corner: pool.submit(run_corner, corner, netlist, runs_folder / corner) for corner in corners}
        results = {}
        for corner, future in futures.items():
            try:
                results[corner] = future.result()
            except BenchError as error:
                results[corner] = error
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the boot_switch bench at its corners and judge its figures.")
    parser.add_argument("--netlist", type=Path, default=Path(os.environ.get("BOOT_SWITCH_NETLIST", NETLIST)))
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    options = parser.parse_args(arguments)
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

    failed = False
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
    for judgement in judge(runs, width):
        if judgement.name.rpartition("_")[2] in asked:
            print(judgement.line())
            failed |= not judgement.passed
    print("boot_switch bench " + ("FAILED" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
