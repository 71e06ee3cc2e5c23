import argparse
import sys
from pathlib import Path

from ngspice_bench import BenchError

TOLERANCE = 0.2
SECTION = "### kT/C noise"
COLUMNS = ("Transient (uV)", ".noise (uV)", "kT/C (uV)")


# REPORT

def noise_figures(text):
    """(transient, ac, ktc) in uV from the kT/C table of a sizing report."""
    if SECTION not in text:
        raise BenchError(f"the sizing report has no section {SECTION!r}")
    rows = [line for line in text.split(SECTION, 1)[1].splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise BenchError("the kT/C table has no figures")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    values = [cell.strip() for cell in rows[2].strip("|").split("|")]
    figures = []
    for column in COLUMNS:
        if column not in header:
            raise BenchError(f"the kT/C table has no column {column!r}")
        cell = values[header.index(column)] if header.index(column) < len(values) else ""
        try:
            value = float(cell)
        except ValueError:
            raise BenchError(f"the kT/C table gives {cell!r} for {column!r}") from None
        if not value > 0:
            raise BenchError(f"the kT/C table gives {value} for {column!r}")
        figures.append(value)
    return tuple(figures)


# JUDGEMENT

def judge(transient, ac, ktc):
    """Lines and a verdict: each pair of figures within the tolerance of the second."""
    lines, passed = [], True
    for name, a, b in (("transient against .noise", transient, ac), ("transient against kT/C", transient, ktc),
                       (".noise against kT/C", ac, ktc)):
        ratio = a / b
        ok = abs(ratio - 1) <= TOLERANCE
        passed &= ok
        lines.append(f"{'PASS' if ok else 'FAIL'} {name}: {a:.1f} uV against {b:.1f} uV ({ratio:.3f} times, within 1 +- {TOLERANCE})")
    return lines, passed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Hold the sizer's kT/C noise figures against each other and against kT/C.")
    parser.add_argument("--report", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        if not options.report.is_file():
            raise BenchError(f"{options.report} does not exist")
        lines, passed = judge(*noise_figures(options.report.read_text()))
    except BenchError as error:
        print(f"FAIL noise: {error}")
        return 1
    print("\n".join(lines))
    print("noise check " + ("passed" if passed else "FAILED"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
