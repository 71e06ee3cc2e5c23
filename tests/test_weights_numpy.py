import math
import os
import shutil
import subprocess
import tomllib
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "specs" / "reference.toml"
WIDE = ROOT / "tests" / "cases" / "width_4p01_50mbps.toml"
TOO_WIDE = ROOT / "tests" / "cases" / "width_4p01.toml"

LIMIT = 1e-9
PEAK_FRACTION = 0.01
LARGEST_COUNT = 4096


# TOLKET

def tolket_command():
    explicit = os.environ.get("TOLKET")
    if explicit:
        return [explicit]
    if shutil.which("cargo"):
        return ["cargo", "run", "-q", "-p", "tolket", "--"]
    built = ROOT / "target" / "debug" / "tolket"
    if built.exists():
        return [str(built)]
    raise RuntimeError("neither cargo nor target/debug/tolket is there to run")


def run_template(spec):
    return subprocess.run(
        tolket_command() + ["template", str(spec), "--format", "toml"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        check=False,
    )


REPORT_KEYS = ("phases", "half_width_factor", "sigma_ns", "instants_ns", "weights", "units")


def parse_report(text):
    report = tomllib.loads(text)
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise ValueError(f"the report lacks {', '.join(missing)}")
    phases = report["phases"]
    if not isinstance(phases, int) or phases < 3:
        raise ValueError(f"phases = {phases!r}")
    for key in ("sigma_ns", "half_width_factor"):
        if not isinstance(report[key], float) or not math.isfinite(report[key]):
            raise ValueError(f"{key} = {report[key]!r}")
    for key in ("instants_ns", "weights"):
        values = report[key]
        if len(values) != phases:
            raise ValueError(f"{key} has {len(values)} values for {phases} phases")
        if not all(isinstance(v, float) and math.isfinite(v) for v in values):
            raise ValueError(f"{key} holds a value that is not a finite float")
    units = report["units"]
    if len(units) != phases or not all(isinstance(n, int) for n in units):
        raise ValueError(f"units = {units!r}")
    return report


def tolket_report(spec):
    result = run_template(spec)
    if result.returncode != 0:
        raise RuntimeError(f"tolket exited with {result.returncode}: {result.stderr}")
    return parse_report(result.stdout)


# NUMPY EVALUATION

def half_width_factor():
    # Newton on the logarithm of x exp((1 - x^2) / 2) = 0.01, from above the root
    x = np.float64(4.0)
    target = np.log(PEAK_FRACTION)
    for _ in range(100):
        step = (np.log(x) + (1.0 - x * x) / 2.0 - target) / (1.0 / x - x)
        x = x - step
        if abs(step) < 1e-15:
            break
    return float(x)


def numpy_template(spec):
    width = spec["template"]["width_ns"]
    rate = spec["sample_rate_gsps"]
    tolerance = spec["template"]["quantisation_pct"] / 100.0

    x = half_width_factor()
    sigma = width / (2.0 * x)
    phases = 2 * math.ceil(width * rate / 2.0 - 1e-9) - 1
    centre = (phases + 1) // 2 - 1
    instants = (np.arange(1, phases + 1) - (phases + 1) / 2) / rate
    u = instants / sigma
    pulse = -u * np.exp((1.0 - u * u) / 2.0)
    weights = pulse / np.max(np.abs(pulse))
    weights[centre] = 0.0

    ratios = np.abs(weights)
    shared = np.arange(phases) != centre
    counts = np.arange(1, LARGEST_COUNT + 1, dtype=np.float64)[:, None]
    units = np.floor(ratios[None, :] * counts + 0.5)
    errors = np.abs(units / counts - ratios[None, :])[:, shared]
    meets = np.all(errors <= tolerance, axis=1)
    first = int(np.argmax(meets))
    if not meets[first] or np.any(units[first, shared] == 0):
        raise ValueError("no count, or a weight rounds to zero units")
    enough = meets & np.all(units[:, shared] >= 2, axis=1)
    chosen = int(np.argmax(enough))
    counts_chosen = units[chosen].astype(int)
    counts_chosen[centre] = 1
    return {
        "phases": phases,
        "half_width_factor": x,
        "sigma_ns": sigma,
        "instants_ns": instants,
        "weights": weights,
        "units": counts_chosen.tolist(),
        "largest_error": float(np.max(errors[chosen])),
    }


def load_spec(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def assert_close(name, got, want, limit=LIMIT):
    got = np.asarray(got, dtype=np.float64)
    want = np.asarray(want, dtype=np.float64)
    if got.shape != want.shape:
        raise AssertionError(f"{name}: shape {got.shape} against {want.shape}")
    worst = float(np.max(np.abs(got - want)))
    if not worst <= limit:
        raise AssertionError(f"{name}: off by {worst:.3e}, limit {limit:.0e}")


# TESTS

class NumpyEvaluation(unittest.TestCase):
    def test_figures_of_the_definition(self):
        reference = numpy_template(load_spec(REFERENCE))
        self.assertAlmostEqual(reference["half_width_factor"], 3.571606, places=6)
        self.assertAlmostEqual(reference["sigma_ns"], 0.55997, places=5)
        self.assertEqual(reference["phases"], 7)
        self.assertEqual(
            np.round(reference["weights"], 5).tolist(),
            [0.12363, 0.60486, 1.0, 0.0, -1.0, -0.60486, -0.12363],
        )
        self.assertEqual(reference["units"], [3, 15, 25, 1, 25, 15, 3])
        self.assertEqual(sum(reference["units"]), 87)
        self.assertEqual(round(100 * reference["largest_error"], 2), 0.49)

    def test_closeness_limit(self):
        assert_close("at the limit", [1.0], [1.0 + 0.9e-9])
        with self.assertRaises(AssertionError):
            assert_close("past the limit", [1.0], [1.0 + 1.1e-9])
        with self.assertRaises(AssertionError):
            assert_close("past the limit, other order", [1.0 + 1.1e-9], [1.0])
        with self.assertRaises(AssertionError):
            assert_close("length", [1.0, 2.0], [1.0])
        with self.assertRaises(AssertionError):
            assert_close("nan", [float("nan")], [1.0])


class TolketAgainstNumpy(unittest.TestCase):
    def compare(self, spec_path):
        expected = numpy_template(load_spec(spec_path))
        report = tolket_report(spec_path)
        self.assertEqual(report["phases"], expected["phases"])
        assert_close("half_width_factor", report["half_width_factor"], expected["half_width_factor"])
        assert_close("sigma_ns", report["sigma_ns"], expected["sigma_ns"])
        assert_close("instants_ns", report["instants_ns"], expected["instants_ns"])
        assert_close("weights", report["weights"], expected["weights"])
        self.assertEqual(report["units"], expected["units"])
        assert_close(
            "largest_error_pct",
            report["largest_error_pct"],
            100 * expected["largest_error"],
        )

    def test_reference(self):
        self.compare(REFERENCE)

    def test_wide_template_in_a_long_frame(self):
        self.compare(WIDE)

    def test_refused_spec_gives_no_report(self):
        result = run_template(TOO_WIDE)
        self.assertEqual(result.returncode, 2)
        self.assertIn("template.width_ns = 4.01", result.stderr)
        with self.assertRaises(ValueError):
            parse_report(result.stdout)


class ReportParsing(unittest.TestCase):
    GOOD = (
        "phases = 3\ncentre = 2\nhalf_width_factor = 3.5\nsigma_ns = 0.5\n"
        "instants_ns = [-0.5, 0.0, 0.5]\nweights = [1.0, 0.0, -1.0]\n"
        "units = [1, 1, 1]\n"
    )

    def test_good_report_parses(self):
        self.assertEqual(parse_report(self.GOOD)["phases"], 3)

    def test_empty_output_fails(self):
        with self.assertRaises(ValueError):
            parse_report("")

    def test_garbled_output_fails(self):
        for text in (
            self.GOOD.replace("sigma_ns = 0.5", "sigma_ns = = 0.5"),
            self.GOOD.replace("[-0.5, 0.0, 0.5]", "[-0.5, 0.0, 0.5"),
            "K = 7 phases\nsigma = 0.559972141 ns\n",
        ):
            with self.subTest(text=text), self.assertRaises(ValueError):
                parse_report(text)

    def test_incomplete_output_fails(self):
        for text in (
            self.GOOD.replace("sigma_ns = 0.5\n", ""),
            self.GOOD.replace("[1.0, 0.0, -1.0]", "[1.0, 0.0]"),
            self.GOOD.replace("[1.0, 0.0, -1.0]", "[1.0, nan, -1.0]"),
            self.GOOD.replace("sigma_ns = 0.5", "sigma_ns = 1"),
            self.GOOD.replace("units = [1, 1, 1]", "units = [1, 1]"),
        ):
            with self.subTest(text=text), self.assertRaises(ValueError):
                parse_report(text)


if __name__ == "__main__":
    unittest.main()
