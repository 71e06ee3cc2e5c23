import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cell_wiring  # noqa: E402
from ngspice_bench import BenchError  # noqa: E402

NETLIST = """* boot_switch, extracted by Magic
.subckt boot_switch in out phi vdd vss
X0 out gm in vss sky130_fd_pr__nfet_01v8_lvt w=19.25 l=0.15
Cw0 ck ckb 1.15784e-15
Cw1 gm vss 2.5e-15
.ends
"""


class Wiring(unittest.TestCase):
    def test_capacitors_are_read_with_their_nets(self):
        self.assertEqual(cell_wiring.wiring(NETLIST, "boot_switch"), [("ck", "ckb", 1.15784e-15), ("gm", "vss", 2.5e-15)])

    def test_written_file_reads_back(self):
        table = tomllib.loads(cell_wiring.wiring_toml(cell_wiring.wiring(NETLIST, "boot_switch"), "boot_switch", 1.2031))
        self.assertEqual(table["scale"], 1.2031)
        self.assertEqual(table["capacitor"][1], {"nets": ["gm", "vss"], "farad": 2.5e-15})

    def test_another_cell_is_refused(self):
        with self.assertRaises(BenchError):
            cell_wiring.wiring(NETLIST, "cap_bank")

    def test_a_cell_without_wiring_is_refused(self):
        with self.assertRaises(BenchError):
            cell_wiring.wiring(NETLIST.replace("Cw0 ck ckb 1.15784e-15\nCw1 gm vss 2.5e-15\n", ""), "boot_switch")

    def test_a_garbled_capacitor_is_refused(self):
        for line in ("Cw0 ck ckb", "Cw0 ck ckb lots", "Cw0 ck ckb 0", "Cw0 ck ckb -1f"):
            with self.subTest(line=line), self.assertRaises(BenchError):
                cell_wiring.wiring(NETLIST.replace("Cw0 ck ckb 1.15784e-15", line), "boot_switch")


class Command(unittest.TestCase):
    def run_main(self, design_text, netlist_text=NETLIST):
        folder = Path(tempfile.mkdtemp())
        (folder / "cell.spice").write_text(netlist_text)
        design = folder / "design.toml"
        if design_text is not None:
            design.write_text(design_text)
        out = folder / "wiring.toml"
        code = cell_wiring.main(["--netlist", str(folder / "cell.spice"), "--design", str(design), "--write", str(out)])
        return code, out

    def test_good_inputs_write_the_file(self):
        code, out = self.run_main("[boot_switch]\nscale = 1.5\n")
        self.assertEqual(code, 0)
        self.assertEqual(tomllib.loads(out.read_text())["scale"], 1.5)

    def test_missing_or_bad_scale_fails_and_writes_nothing(self):
        for text in (None, "garbled = [", "[bank]\nunit_side_um = 1.6\n", "[boot_switch]\nscale = 0\n", "[boot_switch]\nscale = true\n"):
            with self.subTest(text=text):
                code, out = self.run_main(text)
                self.assertEqual(code, 1)
                self.assertFalse(out.exists())

    def test_missing_netlist_fails(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "design.toml").write_text("[boot_switch]\nscale = 1.0\n")
        code = cell_wiring.main(["--netlist", str(folder / "none.spice"), "--design", str(folder / "design.toml"), "--write", str(folder / "w.toml")])
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
