import math
import os
import re
import subprocess
from pathlib import Path

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|failed!|simulation\(s\) aborted|timestep too small|warning from checkvalid|"
    r"rhs .* invalid|could not find|unable to open|no such (vector|command)|undefined parameter|too (few|many) parameters",
    re.I)
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class BenchError(Exception):
    pass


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


# RUNS

def corner_header(section, temperature, passives):
    """The kit's library section as .include lines, with the passive corner swapped in, and the temperature."""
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


def run_deck(folder, text):
    """Run one deck with one thread in its own folder. Returns the log; raises BenchError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return log
