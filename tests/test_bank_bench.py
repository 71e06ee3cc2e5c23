import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import bank_bench  # noqa: E402
from ngspice_bench import BenchError, parse_log  # noqa: E402

CAPACITORS = [("xc1", "t1", "b1", 3, 1.6, 1.6), ("xc3", "t3", "b3", 25, 1.6, 1.6)]
UNIT = 6.125e-15


def figures(c1, c3):
    return {"c1_ff": c1, "c1_top_ff": 1.0, "c1_bottom_ff": 2.0, "c3_ff": c3, "c3_top_ff": 3.0, "c3_bottom_ff": 4.0}


class Parasitics(unittest.TestCase):
    def test_written_figures_read_back(self):
        import tomllib
        table = tomllib.loads(bank_bench.parasitics_toml(figures(19.1, 158.9), CAPACITORS))
        self.assertEqual(table["c1"], {"units": 3, "capacitance_ff": 19.1, "top_ff": 1.0, "bottom_ff": 2.0})
        self.assertEqual(table["c3"]["bottom_ff"], 4.0)

    def test_missing_figure_fails(self):
        broken = figures(19.1, 158.9)
        del broken["c3_top_ff"]
        with self.assertRaises(KeyError):
            bank_bench.parasitics_toml(broken, CAPACITORS)


class Judgement(unittest.TestCase):
    def test_just_inside_passes(self):
        lines, passed = bank_bench.judge(figures(3 * 6.125 * 1.0499, 25 * 6.125 * 0.9501), CAPACITORS, UNIT)
        self.assertTrue(passed, lines)

    def test_just_past_high_fails(self):
        _, passed = bank_bench.judge(figures(3 * 6.125 * 1.0501, 25 * 6.125), CAPACITORS, UNIT)
        self.assertFalse(passed)

    def test_just_past_low_fails(self):
        _, passed = bank_bench.judge(figures(3 * 6.125, 25 * 6.125 * 0.9499), CAPACITORS, UNIT)
        self.assertFalse(passed)

    def test_failure_is_found_in_either_capacitor(self):
        for pair in ((3 * 6.125 * 1.2, 25 * 6.125), (3 * 6.125, 25 * 6.125 * 1.2)):
            _, passed = bank_bench.judge(figures(*pair), CAPACITORS, UNIT)
            self.assertFalse(passed, pair)

    def test_missing_figure_fails(self):
        found = figures(3 * 6.125, 25 * 6.125)
        del found["c3_bottom_ff"]
        with self.assertRaises(BenchError):
            bank_bench.judge(found, CAPACITORS, UNIT)


class Inputs(unittest.TestCase):
    def test_unit_capacitance_from_kit_text(self):
        text = ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + x\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n"
        self.assertAlmostEqual(bank_bench.unit_capacitance(text, 1.6, 1.6), 2e-15 * 1.75 * 1.75, places=25)

    def test_missing_kit_parameter_fails(self):
        with self.assertRaises(BenchError):
            bank_bench.unit_capacitance(".param sw_cap_mim_ca = {2e-15}\n", 1.6, 1.6)

    def test_schematic_counts(self):
        text = ".subckt cap_bank t1 b1 vss\nxc1 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 m=3\n.ends\n"
        self.assertEqual(bank_bench.bank_capacitors(text), [("xc1", "t1", "b1", 3, 1.6, 1.6)])

    def test_schematic_without_capacitors_fails(self):
        with self.assertRaises(BenchError):
            bank_bench.bank_capacitors(".subckt cap_bank t1 b1 vss\n.ends\n")

    def test_garbled_log_fails(self):
        with self.assertRaises(BenchError):
            parse_log("c1_ff = 1.0e-15x\n")

    def test_empty_log_fails(self):
        with self.assertRaises(BenchError):
            parse_log("")

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code = bank_bench.main(["--netlist", str(Path(folder) / "none.spice"), "--runs", folder])
        self.assertEqual(code, 1)


class AgainstWiring(unittest.TestCase):
    """The AC figures against the extracted netlist's own capacitors, added up by net."""

    def test_c3_against_netlist_sums(self):
        netlist = bank_bench.NETLIST
        if not netlist.is_file():
            self.fail(f"{netlist} is missing: run make views and signoff extract signoff/correlator.toml cap_bank")
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "tools" / "bank_bench.py"), "--runs", folder],
                                  capture_output=True, text=True)
            log = (Path(folder) / "run.log").read_text()
        self.assertIn("cap_bank bench", done.stdout)
        found = parse_log(log)

        wiring_to = {}
        devices = 0
        for line in netlist.read_text().splitlines():
            words = line.split()
            if line.startswith("Cw") and "t3" in words[1:3]:
                other = words[2] if words[1] == "t3" else words[1]
                wiring_to[other] = wiring_to.get(other, 0.0) + float(words[3]) * 1e15
            if re.match(r"X\S* t3 b3 sky130_fd_pr__cap_mim_m3_1", line):
                devices += 1
        text = bank_bench.CAP_PARAMETERS.read_text()
        hand_c3 = devices * bank_bench.unit_capacitance(text, 1.6, 1.6) * 1e15 + wiring_to.get("b3", 0.0)
        hand_top = sum(value for net, value in wiring_to.items() if net != "b3")
        self.assertEqual(devices, 25)
        self.assertAlmostEqual(found["c3_ff"] / hand_c3, 1.0, delta=0.02)
        self.assertAlmostEqual(found["c3_top_ff"] / hand_top, 1.0, delta=0.05)


if __name__ == "__main__":
    unittest.main()
