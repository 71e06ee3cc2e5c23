import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import noise_check  # noqa: E402
from ngspice_bench import BenchError  # noqa: E402

REPORT = """# Sizing report

### kT/C noise

Some text.

| Transient (uV) | .noise (uV) | kT/C (uV) | Ron (Ohm) | Samples |
|---|---|---|---|---|
| 156.5 | 150.3 | 164.5 | 92.1 | 4000 |
"""


class Figures(unittest.TestCase):
    def test_the_table_is_read(self):
        self.assertEqual(noise_check.noise_figures(REPORT), (156.5, 150.3, 164.5))

    def test_a_missing_section_or_column_fails(self):
        for text in (REPORT.replace("### kT/C noise", "### Noise"), REPORT.replace(".noise (uV)", "AC (uV)"),
                     REPORT.split("| 156.5")[0]):
            with self.subTest(text=text[-60:]), self.assertRaises(BenchError):
                noise_check.noise_figures(text)

    def test_a_garbled_or_zero_figure_fails(self):
        for cell in ("lots", "", "0.0", "-150.3"):
            with self.subTest(cell=cell), self.assertRaises(BenchError):
                noise_check.noise_figures(REPORT.replace("| 150.3 |", f"| {cell} |"))


class Judgement(unittest.TestCase):
    def test_just_inside_passes(self):
        self.assertTrue(noise_check.judge(119.9, 100.0, 100.0)[1])
        self.assertTrue(noise_check.judge(80.1, 100.0, 100.0)[1])

    def test_just_past_on_either_side_fails(self):
        for figures in ((120.1, 100.0, 100.0), (79.9, 100.0, 100.0), (100.0, 120.1, 100.0), (100.0, 100.0, 79.9)):
            with self.subTest(figures=figures):
                self.assertFalse(noise_check.judge(*figures)[1])

    def test_a_failure_is_found_in_any_pair(self):
        for figures in ((130.0, 100.0, 130.0), (100.0, 130.0, 130.0), (100.0, 100.0, 130.0)):
            with self.subTest(figures=figures):
                self.assertFalse(noise_check.judge(*figures)[1])


class Command(unittest.TestCase):
    def test_missing_report_fails(self):
        self.assertEqual(noise_check.main(["--report", str(Path(tempfile.mkdtemp()) / "none.md")]), 1)

    def test_good_report_passes(self):
        path = Path(tempfile.mkdtemp()) / "sizing.md"
        path.write_text(REPORT)
        self.assertEqual(noise_check.main(["--report", str(path)]), 0)


if __name__ == "__main__":
    unittest.main()
