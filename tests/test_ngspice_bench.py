import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from ngspice_bench import KIT_LINE, BenchError, read_areas, read_toml, run_parallel  # noqa: E402


def failing():
    raise BenchError("no figures")


class Parallel(unittest.TestCase):
    def test_each_task_keeps_its_result_or_its_error(self):
        results = run_parallel({"tt": lambda: 1, "ss": failing, "ff": lambda: 3})
        self.assertEqual(results["tt"], 1)
        self.assertEqual(results["ff"], 3)
        self.assertIsInstance(results["ss"], BenchError)

    def test_other_errors_are_not_taken_for_a_failed_run(self):
        with self.assertRaises(ZeroDivisionError):
            run_parallel({"tt": lambda: 1 / 0})


class Toml(unittest.TestCase):
    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "file.toml"
        path.write_text(text)
        return path

    def test_a_good_file_is_read(self):
        self.assertEqual(read_toml(self.write("[c3]\nunits = 25\n"), "make writes it"), {"c3": {"units": 25}})

    def test_a_missing_or_garbled_file_fails_naming_it(self):
        absent = Path(tempfile.mkdtemp()) / "absent.toml"
        with self.assertRaisesRegex(BenchError, "does not exist \\(make writes it\\)"):
            read_toml(absent, "make writes it")
        with self.assertRaisesRegex(BenchError, "is not TOML"):
            read_toml(self.write("[c3\nunits ="), "make writes it")


class Shared(unittest.TestCase):
    def test_no_lef_given_fails(self):
        with self.assertRaisesRegex(BenchError, "no LEF given"):
            read_areas([])

    def test_kit_line_is_found_once_in_a_deck(self):
        deck = "* deck\n.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include cell.spice\n"
        self.assertEqual(len(KIT_LINE.findall(deck)), 1)
        self.assertEqual(KIT_LINE.findall(".lib nokit.lib.spice tt\n"), [])


if __name__ == "__main__":
    unittest.main()
