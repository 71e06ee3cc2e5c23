import argparse
import csv
import math
import re
import sys
from pathlib import Path

from ngspice_bench import BenchError, read_text, read_toml

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "reference" / "design.toml"
VALUES = ROOT / "build" / "signoff" / "correlator" / "spec" / "values.csv"

TOLERANCE = 0.3
PREDICTION_TABLE = "track_prediction"
CORNER = "tt"
ROW = "track_bw"
UNIT = "GHz"
NETLIST = "layout"
COLUMNS = ("row", "where", "value", "unit", "netlist")
FIGURE = "bw_ghz"


# INPUTS

def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def read_prediction(path):
    """Predicted bandwidths in GHz, in branch order, from the table [track_prediction] of the sizer's design file. Raises BenchError."""
    design = read_toml(path, "tolket size writes it")
    table = design.get(PREDICTION_TABLE)
    heading = f"[{PREDICTION_TABLE}]"
    if not isinstance(table, dict):
        raise BenchError(f"{path} has no table {heading}")
    for key in ("corner", "bw_ghz"):
        if key not in table:
            raise BenchError(f"{heading} of {path} has no key {key}")
    if table["corner"] != CORNER:
        raise BenchError(f"{heading} of {path} is for corner {table['corner']!r}, the check holds it at {CORNER!r}")
    values = table["bw_ghz"]
    if not isinstance(values, list) or not values or not all(positive(value) for value in values):
        raise BenchError(f"{heading} of {path} gives bw_ghz = {values!r}, not a list of positive numbers")
    branches = design.get("branch")
    if not isinstance(branches, list) or len(branches) != len(values):
        count = len(branches) if isinstance(branches, list) else 0
        raise BenchError(f"{heading} of {path} predicts {len(values)} branches, the design has {count} [[branch]] tables")
    return [float(value) for value in values]


def read_measured(path, corner=CORNER):
    """Measured bandwidths in GHz at one corner, in the order the track bench printed them, from signoff's
    spec/values.csv. Raises BenchError."""
    lines = read_text(path, "signoff run writes it").splitlines()
    if not lines or tuple(cell.strip() for cell in lines[0].split(",")) != COLUMNS:
        raise BenchError(f"{path} does not begin with the header {','.join(COLUMNS)}")

    found, corners = [], []
    for number, cells in enumerate(csv.reader(lines[1:]), start=2):
        if len(cells) != len(COLUMNS):
            raise BenchError(f"line {number} of {path} has {len(cells)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = (cell.strip() for cell in cells)
        if row != ROW:
            continue
        if where not in corners:
            corners.append(where)
        if where != corner:
            continue
        try:
            measured = float(value)
        except ValueError:
            raise BenchError(f"line {number} of {path} gives {ROW} = {value!r}, not a number") from None
        if not positive(measured):
            raise BenchError(f"line {number} of {path} gives {ROW} = {value}, not a positive number")
        if unit != UNIT:
            raise BenchError(f"line {number} of {path} gives {ROW} in {unit!r}, not {UNIT}")
        if netlist != NETLIST:
            raise BenchError(f"line {number} of {path} is from the {netlist!r} netlist, not the extracted {NETLIST!r}")
        found.append(measured)
    if not corners:
        raise BenchError(f"{path} has no {ROW} values; the track bench did not run or printed no bw_ghz")
    if not found:
        raise BenchError(f"{path} has no {ROW} values at {corner}, only at {', '.join(corners)}")
    return found


def read_logged(path):
    """Measured bandwidths in GHz, in the order the track bench printed them, from the post script's log of one corner.
    Signoff keeps no value of a row when any corner's run is void, so the check reads the tt run itself. Raises BenchError."""
    text = read_text(path, "the track bench writes it in signoff run")
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.strip()
        if words.startswith("FAIL") or words.endswith("FAILED"):
            raise BenchError(f"the track bench failed in {path}: {words}")
        match = re.fullmatch(rf"{FIGURE}\s*=\s*(\S+)", words)
        if match is None:
            if words.startswith(FIGURE):
                raise BenchError(f"line {number} of {path} is not read: {words}")
            continue
        try:
            value = float(match[1])
        except ValueError:
            raise BenchError(f"line {number} of {path} gives {FIGURE} = {match[1]!r}, not a number") from None
        if not positive(value):
            raise BenchError(f"line {number} of {path} gives {FIGURE} = {match[1]}, not a positive number")
        found.append(value)
    if not found:
        raise BenchError(f"{path} has no {FIGURE} values; the track bench printed none")
    return found


# JUDGEMENT

def judge(predicted, measured):
    """[(branch, predicted, measured, ratio, passed)] in branch order. Raises BenchError unless there is one measured value a branch."""
    if len(measured) != len(predicted):
        raise BenchError(f"the track bench gave {len(measured)} {ROW} values at {CORNER}, the design predicts {len(predicted)} branches")
    return [(branch, p, m, m / p, abs(m / p - 1) <= TOLERANCE) for branch, (p, m) in enumerate(zip(predicted, measured), start=1)]


def worst(judgements):
    """The judgement whose ratio lies furthest from 1; ties keep the earlier branch."""
    return max(judgements, key=lambda item: abs(item[3] - 1)) if judgements else None


def line(judgement):
    branch, predicted, measured, ratio, passed = judgement
    return (f"{'PASS' if passed else 'MISS'} branch {branch}: {measured:.3f} GHz measured against {predicted:.3f} GHz predicted "
            f"({ratio:.3f} times, within 1 +- {TOLERANCE})")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Hold the sizer's predicted track bandwidth of every branch against the track bench at tt.")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--values", type=Path, default=VALUES, help="spec/values.csv of signoff run")
    parser.add_argument("--log", type=Path, help="the track bench's post log at tt, read in place of the values")
    parser.add_argument("--held", action="store_true", help="a branch that misses fails the check")
    options = parser.parse_args(arguments)

    try:
        predicted = read_prediction(options.design.resolve())
        measured = read_logged(options.log.resolve()) if options.log else read_measured(options.values.resolve())
        judgements = judge(predicted, measured)
    except BenchError as error:
        print(f"FAIL track: {error}")
        print("track check FAILED")
        return 1

    print(f"design {options.design.resolve()}, values {(options.log or options.values).resolve()}")
    for judgement in judgements:
        print(line(judgement))
    furthest = worst(judgements)
    print(f"furthest branch {furthest[0]}: {furthest[3]:.3f} times")
    missed = [str(item[0]) for item in judgements if not item[4]]
    if not missed:
        print("track check passed")
        return 0
    if options.held:
        print(f"held check missed on branch {', '.join(missed)}")
        print("track check FAILED")
        return 1
    print(f"track check passed, not held: branch {', '.join(missed)} missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
