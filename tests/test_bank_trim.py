import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import bank_trim
from ngspice_bench import BenchError

UNITS = [3, 15, 25, 1, 25, 15, 3]
UNIT_FF = 6.0


def share_file(folder, errors, leak=0.17, reference=2):
    lines = []
    for k, units in enumerate(UNITS):
        lines += [f"[c{k + 1}]", f"units = {units}", f"capacitance_ff = {UNIT_FF * units}"]
        if k == 3:
            lines.append(f"share_leak_pct = {leak}")
        elif k != reference:
            lines.append(f"share_error_pct = {errors.get(k, 0.0)}")
        lines.append("")
    path = Path(folder) / "share.toml"
    path.write_text("\n".join(lines))
    return path


def weights(errors):
    return {k: UNIT_FF * 1e-15 * UNITS[k] * (1 + errors.get(k, 0.0) / 100) for k in (0, 1, 2, 4, 5, 6)}


class ShareWeights(unittest.TestCase):
    def test_weights_follow_the_errors(self):
        with tempfile.TemporaryDirectory() as folder:
            found = bank_trim.share_weights(share_file(folder, {0: 13.9, 6: -26.3}), UNITS)
        self.assertEqual(set(found), {0, 1, 2, 4, 5, 6})
        self.assertAlmostEqual(found[2], 25 * UNIT_FF * 1e-15)
        self.assertAlmostEqual(found[0] / found[2] * 25 / 3, 1.139)
        self.assertAlmostEqual(found[6] / found[2] * 25 / 3, 0.737)

    def test_two_references_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = share_file(folder, {})
            path.write_text(path.read_text().replace("share_error_pct = 0.0\n", "", 1))
            with self.assertRaisesRegex(BenchError, "2 capacitors without a share figure"):
                bank_trim.share_weights(path, UNITS)

    def test_missing_capacitor_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = share_file(folder, {})
            with self.assertRaisesRegex(BenchError, "no capacitance for c8"):
                bank_trim.share_weights(path, UNITS + [3])

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "share.toml"
            path.write_text("[c1\nunits = 3\n")
            with self.assertRaises(BenchError):
                bank_trim.share_weights(path, UNITS)
            with self.assertRaises(BenchError):
                bank_trim.share_weights(Path(folder) / "none.toml", UNITS)


class NextTrim(unittest.TestCase):
    def test_light_branch_is_raised_to_the_others(self):
        lengths, heavier, short = bank_trim.next_trim(weights({1: -0.5}), UNITS, [0.0] * 7)
        expected = 2 * 0.005 * UNIT_FF * 15 / bank_trim.TRIM_FF_PER_UM
        self.assertAlmostEqual(lengths[1], round(expected, 1))
        self.assertEqual([lengths[k] for k in (0, 2, 4, 5, 6)], [0.0] * 5)
        self.assertEqual((heavier, short), ([], []))

    def test_heavy_branch_is_left_as_a_miss(self):
        lengths, heavier, short = bank_trim.next_trim(weights({0: 13.9}), UNITS, [0.0] * 7)
        self.assertEqual((heavier, short), ([0], []))
        self.assertEqual(lengths, [0.0] * 7)

    def test_branch_just_past_the_longest_line_is_left_short(self):
        # Raising c2 by e needs 2 x 15 x 6 fF x e / TRIM_FF_PER_UM of line
        reach = bank_trim.LONGEST_TRIM_UM * bank_trim.TRIM_FF_PER_UM / (2 * 15 * UNIT_FF) * 100
        lengths, heavier, short = bank_trim.next_trim(weights({1: -reach * 1.01}), UNITS, [0.0] * 7)
        self.assertEqual((heavier, short), ([], [1]))
        self.assertEqual(lengths[1], bank_trim.LONGEST_TRIM_UM)
        lengths, heavier, short = bank_trim.next_trim(weights({1: -reach * 0.99}), UNITS, [0.0] * 7)
        self.assertEqual((heavier, short), ([], []))
        self.assertGreater(lengths[1], 0.98 * bank_trim.LONGEST_TRIM_UM)

    def test_one_far_light_branch_does_not_pull_the_target_down(self):
        lengths, heavier, short = bank_trim.next_trim(weights({6: -26.3, 4: 1.0}), UNITS, [0.0] * 7)
        self.assertEqual((heavier, short), ([], [6]))
        self.assertEqual(lengths[6], bank_trim.LONGEST_TRIM_UM)
        self.assertGreater(lengths[2], 0.0)

    def test_mirror_images_take_their_own_lengths_in_both_orders(self):
        for light, other in ((1, 5), (5, 1)):
            lengths, _, _ = bank_trim.next_trim(weights({light: -1.0, other: -0.2}), UNITS, [0.0] * 7)
            self.assertGreater(lengths[light], lengths[other])
            self.assertGreater(lengths[other], 0.0)

    def test_heavy_branch_gives_up_its_trim(self):
        present = [0.0, 0.0, 0.0, 0.0, 20.0, 0.0, 0.0]
        lengths, heavier, short = bank_trim.next_trim(weights({4: 0.5}), UNITS, present)
        self.assertAlmostEqual(lengths[4], round(20.0 - 2 * 0.005 * UNIT_FF * 25 / bank_trim.TRIM_FF_PER_UM, 1))
        self.assertEqual((heavier, short), ([], []))
        # Its trim cannot take off enough, so the others rise to its weight without trim
        lengths, heavier, short = bank_trim.next_trim(weights({4: 1.0}), UNITS, present)
        self.assertEqual((lengths[4], heavier, short), (0.0, [], []))
        self.assertGreater(lengths[2], 0.0)

    def test_present_trim_is_kept_and_added_to(self):
        lengths, _, _ = bank_trim.next_trim(weights({1: -0.5}), UNITS, [0.0, 10.0, 0.0, 0.0, 0.0, 0.0, 0.0])
        self.assertAlmostEqual(lengths[1], round(10.0 + 2 * 0.005 * UNIT_FF * 15 / bank_trim.TRIM_FF_PER_UM, 1))


class Main(unittest.TestCase):
    def test_write_without_share_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "bank.spice"
            netlist.write_text("* empty\n")
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                code = bank_trim.main(["--netlist", str(netlist), "--schematic", str(netlist), "--write", str(Path(folder) / "trim.toml")])
        self.assertEqual(code, 1)
        self.assertIn("--write needs --share", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
