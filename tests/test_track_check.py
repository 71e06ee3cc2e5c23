import contextlib
import io
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "track_check"
sys.path.insert(0, str(ROOT / "tools"))

import track_check  # noqa: E402
from ngspice_bench import BenchError  # noqa: E402

PREDICTED = [4.0, 4.5, 4.0, 4.4, 4.0, 4.5, 4.0]


def run(values, design="design.toml", *extra):
    """(exit code, printed text) of the check on two case files."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        code = track_check.main(["--design", str(CASES / design), "--values", str(CASES / values), *extra])
    return code, printed.getvalue()


def states(values):
    judgements = track_check.judge(PREDICTED, track_check.read_measured(CASES / values))
    return {branch: passed for branch, _, _, _, passed in judgements}


class Prediction(unittest.TestCase):
    def test_the_table_is_read_in_branch_order(self):
        self.assertEqual(track_check.read_prediction(CASES / "design.toml"), PREDICTED)

    def test_a_missing_or_garbled_table_fails(self):
        for name, words in (("design_no_table.toml", r"no table \[track_prediction\]"), ("design_ss.toml", "'ss_hot'"),
                            ("design_six.toml", "6 branches"), ("design_garbled.toml", "not a list of positive numbers"),
                            ("design_zero.toml", "not a list of positive numbers"), ("design_not_toml.toml", "not TOML"),
                            ("design_absent.toml", "does not exist")):
            with self.subTest(name), self.assertRaisesRegex(BenchError, words):
                track_check.read_prediction(CASES / name)


    def test_the_committed_design_predicts_every_branch(self):
        predicted = track_check.read_prediction(ROOT / "design" / "reference" / "design.toml")
        self.assertEqual(len(predicted), 7)


class Measured(unittest.TestCase):
    def test_tt_values_are_read_in_printed_order(self):
        self.assertEqual(track_check.read_measured(CASES / "values.csv"), [3.2, 4.9, 3.8, 4.4, 4.1, 4.0, 3.3])

    def test_other_corners_are_read_apart(self):
        self.assertEqual(track_check.read_measured(CASES / "values.csv", "ss_hot"), [round(p * 0.8, 3) for p in PREDICTED])

    def test_missing_or_garbled_values_fail(self):
        for name, words in (("values_absent.csv", "does not exist"), ("values_no_row.csv", "no track_bw values;"),
                            ("values_no_tt.csv", "no track_bw values at tt, only at ss_cold"), ("values_unparsed.csv", "'fast', not a number"),
                            ("values_nan.csv", "not a positive number"), ("values_negative.csv", "not a positive number"),
                            ("values_header.csv", "header"), ("values_short_line.csv", "3 fields"), ("values_unit.csv", "'MHz'"),
                            ("values_schematic.csv", "'schematic' netlist")):
            with self.subTest(name), self.assertRaisesRegex(BenchError, words):
                track_check.read_measured(CASES / name)

    def test_a_wrong_count_fails(self):
        for name, count in (("values_six.csv", 6), ("values_eight.csv", 8)):
            with self.subTest(name), self.assertRaisesRegex(BenchError, f"gave {count} track_bw values at tt"):
                track_check.judge(PREDICTED, track_check.read_measured(CASES / name))


class Judgement(unittest.TestCase):
    def test_every_branch_within_the_tolerance_passes(self):
        self.assertTrue(all(states("values.csv").values()))

    def test_just_past_on_either_side_misses(self):
        self.assertEqual(states("values_high.csv"), {**{k: True for k in range(1, 8)}, 2: False})
        self.assertEqual(states("values_low.csv"), {**{k: True for k in range(1, 8)}, 6: False})

    def test_just_inside_on_either_side_passes(self):
        self.assertTrue(all(states("values_high_inside.csv").values()))
        self.assertTrue(all(states("values_low_inside.csv").values()))

    def test_the_furthest_branch_is_named_in_both_orders(self):
        for name, branch in (("values_worst_first.csv", 1), ("values_worst_last.csv", 7)):
            with self.subTest(name):
                found = track_check.worst(track_check.judge(PREDICTED, track_check.read_measured(CASES / name)))
                self.assertEqual(found[0], branch)
                self.assertAlmostEqual(found[3], 0.6)

    def test_a_tie_keeps_the_earlier_branch(self):
        self.assertEqual(track_check.worst(track_check.judge([4.0, 4.0], [5.0, 3.0]))[0], 1)


class Command(unittest.TestCase):
    def test_a_passing_case_prints_every_branch(self):
        code, text = run("values.csv")
        self.assertEqual(code, 0)
        self.assertEqual(text.count("PASS branch"), 7)
        self.assertIn("PASS branch 1: 3.200 GHz measured against 4.000 GHz predicted (0.800 times, within 1 +- 0.3)", text)
        self.assertIn("track check passed", text)

    def test_a_miss_is_printed_and_fails_only_when_held(self):
        code, text = run("values_low.csv")
        self.assertEqual(code, 0)
        self.assertIn("MISS branch 6: 3.146 GHz measured against 4.500 GHz predicted (0.699 times", text)
        self.assertIn("not held", text)
        code, text = run("values_low.csv", "design.toml", "--held")
        self.assertEqual(code, 1)
        self.assertIn("held check missed on branch 6", text)

    def test_a_held_check_that_passes_passes(self):
        self.assertEqual(run("values.csv", "design.toml", "--held")[0], 0)

    def test_inputs_that_cannot_be_judged_fail_held_or_not(self):
        for values, design in (("values_absent.csv", "design.toml"), ("values_no_tt.csv", "design.toml"), ("values_six.csv", "design.toml"),
                               ("values_unparsed.csv", "design.toml"), ("values.csv", "design_absent.toml"), ("values.csv", "design_ss.toml")):
            with self.subTest(values=values, design=design):
                code, text = run(values, design)
                self.assertEqual(code, 1)
                self.assertIn("FAIL track:", text)


if __name__ == "__main__":
    unittest.main()


class Logged(unittest.TestCase):
    def test_the_bench_log_is_read_in_printed_order(self):
        self.assertEqual(track_check.read_logged(CASES / "post_written.txt"), [2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6])

    def test_a_log_of_signoff_run_gives_seven_values(self):
        measured = track_check.read_logged(ROOT / "tests" / "fixtures" / "track_check" / "post_tt.txt")
        self.assertEqual(len(measured), 7)
        self.assertAlmostEqual(measured[0], 1.92506)
        self.assertAlmostEqual(measured[6], 2.18866)

    def test_a_void_or_garbled_log_fails(self):
        for name, words in (("post_void.txt", "not read|failed"), ("post_not_read.txt", "not read"), ("post_garbled.txt", "not a number"),
                            ("post_negative.txt", "not a positive number"), ("post_none.txt", "printed none"),
                            ("post_absent.txt", "does not exist")):
            with self.subTest(name), self.assertRaisesRegex(BenchError, words):
                track_check.read_logged(CASES / name)

    def test_a_short_log_fails_against_the_design(self):
        with self.assertRaisesRegex(BenchError, "gave 6"):
            track_check.judge(PREDICTED, track_check.read_logged(CASES / "post_six.txt"))

    def test_the_log_is_judged_like_the_values(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            code = track_check.main(["--design", str(CASES / "design.toml"), "--log", str(CASES / "post_written.txt"), "--held"])
        self.assertEqual(code, 1, printed.getvalue())
        self.assertIn("MISS branch 1: 2.000 GHz measured against 4.000 GHz predicted (0.500 times", printed.getvalue())
