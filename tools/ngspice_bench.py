import concurrent.futures
import hashlib
import math
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

KIT_LINE = re.compile(r"(?im)^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$")
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
PARALLEL_RUNS = 2
KIT_FETS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")

# The cells use only these files of the kit's section, in this order. They load in 0.15 s, where the whole section takes 0.5 s.
KIT_INCLUDES = ("parameters_fet_", "parameters_res_", "parameters_cap_", "models_global", "models_fet", "models_capacitors")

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


def subcircuits(text):
    """{name: (ports, lines)} of the top-level subcircuits of a netlist."""
    found, current, depth = {}, None, 0
    for line in netlist_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1:
                ports = tuple(word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:")
                current = found.setdefault(words[1].lower(), (ports, []))
            continue
        if keyword == ".ends":
            depth -= 1
            current = current if depth > 0 else None
            continue
        if depth == 1 and current is not None:
            current[1].append(line)
    return found


# LEF

def read_areas(paths):
    """{macro: area in um2} over the LEF files. Raises BenchError on no file given, a missing file or a macro without
    one SIZE line."""
    if not paths:
        raise BenchError("no LEF given (--lef)")
    areas = {}
    for path in paths:
        text = read_text(path)
        macros = re.findall(r"(?ms)^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text)
        if not macros:
            raise BenchError(f"{path} has no complete MACRO")
        for name, body in macros:
            sizes = re.findall(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body)
            if len(sizes) != 1:
                raise BenchError(f"MACRO {name} of {path} has {len(sizes) or 'no'} SIZE line{'s' if sizes else ''}")
            try:
                width, height = float(sizes[0][0]), float(sizes[0][1])
            except ValueError:
                raise BenchError(f"MACRO {name} of {path} has the unreadable SIZE {sizes[0][0]} BY {sizes[0][1]}") from None
            if not (width > 0 and height > 0 and math.isfinite(width * height)):
                raise BenchError(f"MACRO {name} of {path} has the SIZE {width} BY {height}")
            areas[name] = width * height
    return areas


# RUNS

def corner_header(section, temperature, passives):
    """The kit's section reduced to the files that the cells use, with the passive corner swapped in, and the temperature."""
    body = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", kit_text(KIT_LIBRARY), re.S | re.M)
    if not body:
        raise BenchError(f"{KIT_LIBRARY} has no section {section}")
    parameters, includes = [], {}
    for line in body[1].splitlines():
        words = line.split()
        if words and words[0] == ".param":
            parameters.append(line.strip())
        elif words and words[0] == ".include":
            path = Path(words[1].strip("\"'"))
            kind = next((kind for kind in KIT_INCLUDES if path.stem.startswith(kind)), None)
            if kind:
                includes[kind] = path
    if absent := [kind for kind in KIT_INCLUDES if kind not in includes]:
        raise BenchError(f"section {section} of {KIT_LIBRARY} includes no {', '.join(absent)}")

    lines = list(parameters)
    for kind in KIT_INCLUDES:
        path = includes[kind]
        if kind in ("parameters_res_", "parameters_cap_") and passives != "typ":
            # The kit pairs passive corners with typical transistors only, so the passive files are swapped in here.
            if "_nom" not in path.name:
                raise BenchError(f"section {section} of {KIT_LIBRARY} includes {path}, not a nominal passive file")
            path = path.with_name(path.name.replace("_nom", f"_{passives}"))
        full = KIT_LIBRARY.parent / path
        if not full.is_file():
            raise BenchError(f"the kit has no {full}")
        lines.append(f".include {fet_models(full) if kind == 'models_fet' else full}")
    return "\n".join([*lines, f".temp {temperature}"])


def kit_text(path):
    try:
        return path.read_bytes().decode("latin-1")
    except OSError:
        raise BenchError(f"the kit has no {path}") from None


def fet_models(source):
    """The kit's FET models cut to the subcircuits of KIT_FETS, kept outside the repository under a name set by their content."""
    text = kit_text(source)
    names = sorted(f"sky130_fd_pr__{name}" for name in KIT_FETS)
    key = hashlib.sha256("\0".join([str(source), *names, text]).encode()).hexdigest()[:16]
    target = Path(tempfile.gettempdir()) / f"tolket-kit-{key}" / "models_fet.spice"
    if target.is_file():
        return target

    kept, depth, keep, found = [], 0, False, set()
    for line in text.splitlines(keepends=True):
        words = line.split(maxsplit=2)[:2]
        if words and words[0].lower() == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1 and words[1] in names:
                keep = True
                found.add(words[1])
        if keep:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            depth -= 1
            keep = keep and depth > 0
    if depth != 0:
        raise BenchError(f"unbalanced .subckt and .ends in {source}")
    if absent := [name for name in names if name not in found]:
        raise BenchError(f"{source} has no subcircuit {', '.join(absent)}")

    # Write under a private name and rename, so that a bench starting at the same time never reads half a file.
    target.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", encoding="latin-1", dir=target.parent, prefix=".", suffix=".part", delete=False) as part:
        part.write("".join(kept))
    os.chmod(part.name, 0o644)
    os.replace(part.name, target)
    return target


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


def run_parallel(tasks):
    """{name: result or BenchError} of tasks given as {name: function of no arguments}, at most PARALLEL_RUNS at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except BenchError as error:
                results[name] = error
    return results


# INPUT FILES

def read_text(path, origin=None):
    """A text file's contents. Raises BenchError naming the path; `origin` says what writes the file."""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist" + (f" ({origin})" if origin else "")) from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None


def read_toml(path, origin):
    """A TOML file as a dict. Raises BenchError naming the path; `origin` says what writes the file."""
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist ({origin})") from None
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} is not TOML: {error}") from None
