import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "track_bench"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import track  # noqa: E402
from ngspice_bench import BenchError  # noqa: E402

PS = 1e-12
TAU_PS = 100 * track.SETTLE_POINT
APERTURE_PS = 420.0
CHECK_LOG = "Circuit: track bench\ncheck_turnon_ps = 1.000000e+03\n"


# CASES

def read_case(name):
    """{column: [(ps, volts)]} of a case file, whose lines are 'column: t v t v ...' in ps and V."""
    columns = {}
    for line in (CASES / name).read_text().splitlines():
        key, _, rest = line.partition(":")
        values = [float(word) for word in rest.split()]
        columns[key.strip()] = list(zip(values[0::2], values[1::2]))
    return columns


def value_at(points, moment):
    for (left, first), (right, second) in zip(points, points[1:]):
        if left <= moment <= right:
            return first if right == left else first + (moment - left) / (right - left) * (second - first)
    raise ValueError(f"{moment} ps is outside the column")


def render(columns, folder):
    """The case as the deck's wrdata file, on the union of the columns' points, so that it is exact between them."""
    times = sorted({point[0] for points in columns.values() for point in points})
    names = [name for name in track.COLUMNS if name != "time"]
    header = ["time"] + [f"v({name})" if name in (*track.PHASES, "source", "in") else name for name in names]
    lines = [" ".join(header)]
    for moment in times:
        lines.append(" ".join([f"{moment * PS:.15e}"] + [f"{value_at(columns[name], moment):.15e}" for name in names]))
    path = Path(folder) / track.WAVEFORMS
    path.write_text("\n".join(lines) + "\n")
    return path


def shifted(points, start, stop, by):
    """The points of a column with those from start to stop ps moved later by `by` ps."""
    return sorted((moment + by if start <= moment <= stop else moment, value) for moment, value in points)


def measured(columns):
    with tempfile.TemporaryDirectory() as folder:
        render(columns, folder)
        return track.measure(folder)


def figures(columns):
    """{name: [values]} of every figure, None where it is not read, and the errors."""
    traces, tracks, frame, errors = measured(columns)
    found = {}
    taus = {branch: item.tau for branch, item in tracks.items()}
    for item in track.edge_figures(frame) + track.track_figures(tracks) + track.margin_figures(frame, taus, APERTURE_PS * PS):
        found.setdefault(item.name, []).append(item.value)
    return found, errors


def margin(columns, name, index=0):
    found, _ = figures(columns)
    return found[name][index]


# EDGES

class Edges(unittest.TestCase):
    def setUp(self):
        self.base = read_case("base.pwl")

    def test_base_case_reads_every_edge(self):
        found, errors = figures(self.base)
        self.assertEqual(errors, [])
        self.assertTrue(all(value is not None for values in found.values() for value in values))
        for name, expected in (("top_turnon_ps", 1000.0), ("top_turnoff_ps", 900.0), ("bottom_turnon_ps", 980.0),
                               ("bottom_turnoff_ps", 850.0)):
            for value in found[name]:
                self.assertAlmostEqual(value, expected, places=6, msg=name)

        # Times of the frame count from phi1's rise through half its peak, 15 ps into the case.
        self.assertAlmostEqual(found["top_rise_end_ps"][2], 1000 + 1068, places=6)
        self.assertAlmostEqual(found["top_fall_start_ps"][2], 1000 + 1332, places=6)
        self.assertAlmostEqual(found["top_fall_end_ps"][2], 1000 + 1468, places=6)
        self.assertAlmostEqual(found["bottom_fall_start_ps"][2], 1000 + 1290, places=6)
        self.assertAlmostEqual(found["share_rise_end_ps"][0], 5120, places=6)
        self.assertAlmostEqual(found["share_fall_end_ps"][0], 9860, places=6)
        self.assertAlmostEqual(found["reset_fall_end_ps"][0], 10356, places=6)
        self.assertAlmostEqual(found["next_frame_turnon_ps"][0], 10980, places=6)
        for value in found["full_overdrive_ps"]:
            self.assertAlmostEqual(value, 250.0, places=6)

    def test_base_case_tracks(self):
        found, _ = figures(self.base)
        for value in found["tau_ps"]:
            self.assertAlmostEqual(value, TAU_PS, places=6)
        for value in found["bw_ghz"]:
            self.assertAlmostEqual(value, 1 / (2 * math.pi * TAU_PS * PS) * 1e-9, places=6)
        for value in found["step_after_on_ps"]:
            self.assertAlmostEqual(value, 2300.5 - 1083, places=6)
        self.assertEqual(found["top_tracking_v"], [1.7] * 7)
        self.assertEqual(found["bottom_tracking_v"], [1.5] * 7)

    def test_base_case_margins(self):
        found, _ = figures(self.base)
        expected = {"top_aperture_margin_ps": [250 - 420] * 7, "aperture_tau_margin_ps": [420 - 6 * TAU_PS] * 7,
                    "bottom_lead_margin_ps": [22.0] * 7, "turn_off_margin_ps": [100.0] * 7,
                    "share_turn_off_margin_ps": [200.0], "reset_turn_off_margin_ps": [200.0],
                    "share_after_top_margin_ps": [5015 - (15 + 500 * index + 1468) - 100 for index in range(7)],
                    "reset_order_margin_ps": [3880.0, 440.0], "next_frame_margin_ps": [1020.0, 524.0]}
        for name, values in expected.items():
            self.assertEqual(len(found[name]), len(values), name)
            for value, wanted in zip(found[name], values):
                self.assertAlmostEqual(value, wanted, places=6, msg=name)
        self.assertEqual(len(found["collision_margin_ps"]), 21)
        self.assertAlmostEqual(found["collision_margin_ps"][0], 32.0, places=6)
        self.assertAlmostEqual(found["collision_margin_ps"][1], 532.0, places=6)
        self.assertAlmostEqual(min(found["collision_margin_ps"]), 32.0, places=6)

    def test_warm_up_frame_is_not_read(self):
        # Every column gains a copy of its first frame in front, with the gates 40 ps later and 0.1 V lower.
        warm = {}
        for name, points in self.base.items():
            frame = [(moment, value) for moment, value in points if moment < 10000]
            if name in [f"{gate}{branch}" for gate in track.GATES for branch in track.BRANCHES] + ["share", "reset"]:
                frame = [(0, 0)] + [(moment + 40, max(value - 0.1, 0.0)) for moment, value in frame[1:]]
            later = [(moment + 10000, value) for moment, value in points]
            warm[name] = sorted(dict(frame + later).items())
        base, _ = figures(self.base)
        found, errors = figures(warm)
        self.assertEqual(errors, [])
        for name, values in base.items():
            for value, wanted in zip(found[name], values):
                self.assertAlmostEqual(value, wanted, places=6, msg=name)

    def test_print_order_of_the_branch_figures(self):
        found, _ = figures(self.base)
        for name in ("bw_ghz", "tau_ps", "top_turnon_ps", "bottom_fall_end_ps", "turn_off_margin_ps"):
            self.assertEqual(len(found[name]), 7, name)

    def test_switched_gate_just_above_and_below(self):
        for peak, switched in ((0.61, True), (0.59, False)):
            columns = dict(self.base)
            columns["top4"] = [(moment, peak if value == 1.7 and moment < 10000 else value) for moment, value in self.base["top4"]]
            found, errors = figures(columns)
            if switched:
                self.assertEqual(errors, [])
                self.assertAlmostEqual(found["top_peak_v"][3], 0.61, places=9)
            else:
                self.assertIn("top4 does not switch", " ".join(errors))
                self.assertIsNone(found["top_peak_v"][3])
                self.assertIsNone(found["bottom_lead_margin_ps"][3])
                self.assertIsNotNone(found["bottom_lead_margin_ps"][2])

    def test_gate_that_does_not_fall(self):
        columns = dict(self.base)
        columns["share"] = [(0, 0), (4865, 0), (5165, 1.5), (31100, 1.5)]
        _, errors = figures(columns)
        self.assertIn("share does not fall", " ".join(errors))

    def test_full_overdrive_is_the_last_stretch_before_the_fall(self):
        columns = dict(self.base)
        columns["top3"] = sorted(self.base["top3"] + [(2200, 1.55), (2230, 1.7)])
        found, _ = figures(columns)
        self.assertAlmostEqual(found["full_overdrive_ps"][2], 2340 - 2210, places=6)
        self.assertAlmostEqual(found["top_fall_start_ps"][2], 2332, places=6)

    def test_no_full_overdrive_reads_zero(self):
        columns = dict(self.base)
        columns["top3"] = [(moment, 1.55 if value == 1.7 and moment < 10000 else value) for moment, value in self.base["top3"]]
        found, _ = figures(columns)
        self.assertEqual(found["full_overdrive_ps"][2], 0.0)
        self.assertAlmostEqual(found["top_aperture_margin_ps"][2], -420.0, places=6)


# RULES JUST INSIDE AND PAST THEIR LIMITS

class Rules(unittest.TestCase):
    def setUp(self):
        self.base = read_case("base.pwl")

    def moved(self, column, start, stop, by):
        columns = dict(self.base)
        columns[column] = shifted(self.base[column], start, stop, by)
        return columns

    def test_aperture(self):
        self.assertAlmostEqual(margin(self.moved("top3", 2330, 2500, 171), "top_aperture_margin_ps", 2), 1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("top3", 2330, 2500, 169), "top_aperture_margin_ps", 2), -1.0, places=6)

    def test_aperture_against_six_time_constants(self):
        for aperture_tau, wanted in ((419.0 / 6, 1.0), (421.0 / 6, -1.0)):
            columns = dict(self.base)
            ramp = aperture_tau / track.SETTLE_POINT
            columns["held3"] = [(0, 0), (18300.5, 0), (18300.5 + ramp, 0.01), (31100, 0.01)]
            found, _ = figures(columns)
            self.assertAlmostEqual(found["aperture_tau_margin_ps"][2], wanted, places=6)

    def test_bottom_lead(self):
        self.assertAlmostEqual(margin(self.moved("bottom3", 2290, 2440, 21), "bottom_lead_margin_ps", 2), 1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("bottom3", 2290, 2440, 23), "bottom_lead_margin_ps", 2), -1.0, places=6)

    def test_collision_just_inside_and_past(self):
        index = self.pair_index(3, 4)
        self.assertAlmostEqual(margin(self.moved("top4", 2430, 2600, -31), "collision_margin_ps", index), 1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("top4", 2430, 2600, -33), "collision_margin_ps", index), -1.0, places=6)

    def test_collision_takes_the_worse_order(self):
        index = self.pair_index(3, 4)
        self.assertAlmostEqual(margin(self.base, "collision_margin_ps", index), 32.0, places=6)

        # Branch 3 turns on 22 ps after branch 4's top gate is down, and falls long after branch 4 turns on.
        columns = self.moved("top3", 1930, 2500, 990)
        self.assertAlmostEqual(margin(columns, "collision_margin_ps", index), 22.0, places=6)

    def test_collision_window_is_six_time_constants(self):
        falling = track.Edges(1.7, 0.0, 0.0, 0.0, 0.0, 1000 * PS, 1050 * PS, 1100 * PS)
        for turn_on, wanted in ((699, 1.0), (701, -1.0), (1099, -1.0), (1101, 1.0)):
            starting = track.Edges(1.7, 0.0, 0.0, turn_on * PS, 0.0, 0.0, 0.0, 0.0)
            self.assertAlmostEqual(track.collision(falling, starting, 50 * PS) / PS, wanted, places=6)

    def test_turn_off(self):
        self.assertAlmostEqual(margin(self.moved("top2", 1830, 2000, 99), "turn_off_margin_ps", 1), 1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("top2", 1830, 2000, 101), "turn_off_margin_ps", 1), -1.0, places=6)

    def test_turn_off_takes_the_worse_gate(self):
        self.assertAlmostEqual(margin(self.moved("top2", 1830, 2000, 60), "turn_off_margin_ps", 1), 40.0, places=6)
        self.assertAlmostEqual(margin(self.moved("bottom2", 1790, 1940, 100), "turn_off_margin_ps", 1), 30.0, places=6)

    def test_share_and_reset_turn_off(self):
        self.assertAlmostEqual(margin(self.moved("share", 9740, 9890, 201), "share_turn_off_margin_ps"), -1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("reset", 10245, 10385, 199), "reset_turn_off_margin_ps"), 1.0, places=6)

    def test_share_after_the_last_top_gate(self):
        self.assertAlmostEqual(margin(self.moved("share", 4865, 5165, -431), "share_after_top_margin_ps", 6), 1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("share", 4865, 5165, -433), "share_after_top_margin_ps", 6), -1.0, places=6)

    def test_reset_rises_after_the_share_is_up(self):
        self.assertAlmostEqual(margin(self.moved("share", 4865, 5165, 3879), "reset_order_margin_ps", 0), 1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("share", 4865, 5165, 3881), "reset_order_margin_ps", 0), -1.0, places=6)

    def test_reset_falls_after_the_share_is_down(self):
        self.assertAlmostEqual(margin(self.moved("share", 9740, 9890, 439), "reset_order_margin_ps", 1), 1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("share", 9740, 9890, 441), "reset_order_margin_ps", 1), -1.0, places=6)

    def test_next_frame(self):
        self.assertAlmostEqual(margin(self.moved("reset", 10245, 10385, 523), "next_frame_margin_ps", 1), 1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("reset", 10245, 10385, 525), "next_frame_margin_ps", 1), -1.0, places=6)
        self.assertAlmostEqual(margin(self.moved("share", 9740, 9890, 1021), "next_frame_margin_ps", 0), -1.0, places=6)

    def test_next_frame_takes_the_first_gate(self):
        found, _ = figures(self.moved("bottom1", 10920, 11070, 30))
        self.assertAlmostEqual(found["next_frame_turnon_ps"][0], 11000, places=6)
        found, _ = figures(self.moved("top1", 10930, 11100, -40))
        self.assertAlmostEqual(found["next_frame_turnon_ps"][0], 10960, places=6)

    @staticmethod
    def pair_index(first, second):
        pairs = [(one, other) for one in track.BRANCHES for other in track.BRANCHES if other > one]
        return pairs.index((first, second))


# TRACKING

class Tracking(unittest.TestCase):
    def setUp(self):
        self.base = read_case("base.pwl")

    def errors(self, columns):
        return " ".join(measured(columns)[3])

    def test_step_just_after_and_before_the_gates_are_on(self):
        columns = dict(self.base)
        columns["top3"] = shifted(self.base["top3"], 16930, 17100, 1216.5)
        self.assertEqual(self.errors(columns), "")
        columns["top3"] = shifted(self.base["top3"], 16930, 17100, 1218.5)
        self.assertIn("branch 3: the top gate reaches 90% of its peak", self.errors(columns))

    def test_step_after_the_later_gate(self):
        found, _ = figures(self.base)
        self.assertAlmostEqual(found["step_after_on_ps"][2], 2300.5 - 1083, places=6)
        columns = dict(self.base)
        columns["bottom3"] = shifted(self.base["bottom3"], 16920, 17070, 50)
        found, _ = figures(columns)
        self.assertAlmostEqual(found["step_after_on_ps"][2], 2300.5 - 1105, places=6)

    def test_gate_that_sags_while_tracking(self):
        columns = dict(self.base)
        columns["bottom3"] = sorted(self.base["bottom3"] + [(18500, 1.5), (18550, 1.3), (18600, 1.5)])
        self.assertIn("branch 3: the bottom gate sags", self.errors(columns))

    def test_held_that_does_not_follow_the_step(self):
        columns = dict(self.base)
        columns["held5"] = [(0, 0), (31100, 0)]
        self.assertIn("branch 5: v(t5) - v(b5) moves by 0.000 mV", self.errors(columns))

    def test_step_size_just_inside_and_outside(self):
        for height, failing in ((0.0119, False), (0.0121, True)):
            columns = dict(self.base)
            columns["held5"] = [(0, 0), (24300.5, 0), (24400.5, height), (31100, height)]
            self.assertEqual("moves by" in self.errors(columns), failing, height)

    def test_held_still_moving_at_the_read(self):
        columns = dict(self.base)
        columns["held6"] = [(0, 0), (27300.5, 0), (27400.5, 0.008), (28100, 0.01), (31100, 0.01)]
        self.assertIn("branch 6: v(t6) - v(b6) is not settled at the read", self.errors(columns))

    def test_held_still_moving_before_the_step(self):
        columns = dict(self.base)
        columns["held6"] = [(0, 0), (27000, -0.002), (27300.5, 0), (27400.5, 0.01), (31100, 0.01)]
        self.assertIn("branch 6: v(t6) - v(b6) is not settled before the step", self.errors(columns))

    def test_window_without_a_step(self):
        columns = dict(self.base)
        columns["source"] = [(point[0], 0.6) for point in self.base["source"]]
        self.assertIn("the source does not step", self.errors(columns))


# INPUTS

class Inputs(unittest.TestCase):
    def test_missing_waveforms(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(BenchError, "does not exist"):
                track.read_waveforms(Path(folder) / track.WAVEFORMS)

    def test_garbled_waveforms(self):
        for name, message in (("no_column.txt", "no column held7"), ("garbled_row.txt", "not all numbers"),
                              ("short_row.txt", "values for"), ("time_not_rising.txt", "does not rise"),
                              ("empty.txt", "empty"), ("not_finite.txt", "not finite")):
            with self.assertRaisesRegex(BenchError, message, msg=name):
                track.read_waveforms(CASES / name)

    def test_phase_with_an_extra_pulse(self):
        columns = read_case("base.pwl")
        columns["phi3"] = sorted(columns["phi3"] + [(5000, 0), (5030, 1.2), (5100, 1.2), (5130, 0)])
        with self.assertRaisesRegex(BenchError, "phi3 has 3 pulses"):
            measured(columns)

    def test_phase_cut_by_the_end_of_the_run(self):
        columns = read_case("base.pwl")
        columns["phi7"] = [point for point in columns["phi7"] if point[0] < 31030] + [(31100, 1.2)]
        with self.assertRaisesRegex(BenchError, "phi7 has 2 rises and 1 falls"):
            measured(columns)

    def test_design_values(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.spice"
            path.write_text(".param vdd=1.2 vcm=0.6\n.param slot=0.5n aperture=420p frame=10n\n")
            self.assertAlmostEqual(track.design_value("aperture", path), 420e-12)
            self.assertAlmostEqual(track.design_value("vdd", path), 1.2)
            path.write_text(".param vdd=1.2 vcm=0.6\n.param slot=0.5n frame=10n\n")
            with self.assertRaisesRegex(BenchError, "sets no aperture"):
                track.design_value("aperture", path)
            path.write_text(".param aperture=fast\n")
            with self.assertRaisesRegex(BenchError, "cannot read the number"):
                track.design_value("aperture", path)
            with self.assertRaisesRegex(BenchError, "cannot be read"):
                track.design_value("aperture", Path(folder) / "absent.spice")


# DECK CHECK

class DeckCheck(unittest.TestCase):
    def setUp(self):
        self.frame = measured(read_case("base.pwl"))[2]

    def test_agreeing_and_disagreeing_edges(self):
        self.assertAlmostEqual(track.deck_check("check_turnon_ps = 1000.9\n", self.frame), 1000.9)
        self.assertAlmostEqual(track.deck_check("check_turnon_ps = 999.1\n", self.frame), 999.1)
        with self.assertRaisesRegex(BenchError, "by the deck's meas"):
            track.deck_check("check_turnon_ps = 1001.1\n", self.frame)
        with self.assertRaisesRegex(BenchError, "by the deck's meas"):
            track.deck_check("check_turnon_ps = 1085.0\n", self.frame)

    def test_missing_or_garbled_log(self):
        with self.assertRaisesRegex(BenchError, "no check_turnon_ps"):
            track.deck_check("Circuit: track bench\n", self.frame)
        with self.assertRaisesRegex(BenchError, "unparsed line"):
            track.deck_check("check_turnon_ps = fast\n", self.frame)
        with self.assertRaises(BenchError):
            track.deck_check("Error: no such vector top3\n", self.frame)
        with self.assertRaisesRegex(BenchError, "empty"):
            track.deck_check("", self.frame)


# RUN

class Run(unittest.TestCase):
    def run_main(self, columns, log=CHECK_LOG):
        with tempfile.TemporaryDirectory() as folder:
            render(columns, folder)
            if log is not None:
                (Path(folder) / "run.log").write_text(log)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                code = track.main(folder, "ss_cold", CASES / "params.spice")
        return code, output.getvalue()

    def test_base_case_prints_every_figure(self):
        code, output = self.run_main(read_case("base.pwl"))
        self.assertEqual(code, 0, output)
        lines = output.splitlines()
        self.assertEqual(sum(line.startswith("bw_ghz = ") for line in lines), 7)
        self.assertEqual(sum(line.startswith("collision_margin_ps = ") for line in lines), 21)
        self.assertTrue(all(" = " in line for line in lines), output)

    def test_failed_measurement_prints_no_figure(self):
        columns = read_case("base.pwl")
        columns["held5"] = [(0, 0), (31100, 0)]
        code, output = self.run_main(columns)
        self.assertEqual(code, 1)
        self.assertNotIn(" = ", output)
        self.assertIn("bw_ghz branch 5: not read", output)
        self.assertIn("bw_ghz branch 4: 2.5", output)
        self.assertIn("track bench FAILED", output)

    def test_missing_log_fails(self):
        code, output = self.run_main(read_case("base.pwl"), log=None)
        self.assertEqual(code, 1)
        self.assertIn("FAIL deck check", output)

    def test_missing_waveforms_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                code = track.main(folder, "ss_cold", CASES / "params.spice")
        self.assertEqual(code, 1)
        self.assertIn("does not exist", output.getvalue())


# HAND ESTIMATE

NETLIST = """.subckt corr_slice in phi3 vcm vss t3 b3
X1 in xbranch3_gm t3 vss sky130_fd_pr__nfet_01v8_lvt w=3.88 l=0.15
X2 t3 xbranch3_gm in vss sky130_fd_pr__nfet_01v8_lvt w=3.88 l=0.15
X3 vcm xbranch3_gb b3 vss sky130_fd_pr__nfet_01v8_lvt w=3.88 l=0.15
X4 t3 xbranch3_gd t3 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15
X5 t3 b3 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X6 xbranch3_cp xbranch3_top_off xbranch3_gm xbranch3_cp sky130_fd_pr__pfet_01v8 w=3.88 l=0.15
C1 t3 b3 1.5f
C2 t3 vss 2f
C3 b3 xbranch3_gb 3f
C4 in vss 4f
C5 xbranch3_gm vss 9f
.ends corr_slice
"""


class Hand(unittest.TestCase):
    def setUp(self):
        from ngspice_bench import subcircuits
        self.fets, self.capacitors = track.devices(subcircuits(NETLIST)["corr_slice"][1])

    def test_switches_of_the_branch(self):
        found = track.switches(self.fets, 3)
        self.assertEqual(found, {"top": {"X1", "X2"}, "bottom": {"X3"}})

    def test_missing_switch(self):
        fets = [fet for fet in self.fets if fet[0] != "X3"]
        with self.assertRaisesRegex(BenchError, "no nfet from b3 to vcm"):
            track.switches(fets, 3)

    def test_plate_capacitance(self):
        touching = [fet for fet in self.fets if {"in", "t3", "b3"} & {fet[1][0], fet[1][2]}]
        self.assertEqual([fet[0] for fet in touching], ["X1", "X2", "X3", "X4"])
        femto = 1e-15
        junctions = [(1 * femto, 2 * femto, 0.1 * femto, 0.2 * femto)] * 4
        found = track.plate_capacitance(3, self.capacitors, touching, junctions, [6.125 * femto])
        self.assertAlmostEqual(found["capacitor"] / femto, 6.125 + 1.5)
        self.assertAlmostEqual(found["top"] / femto, 2 + 2.2 + 1.1 + 1.1 + 2.2)
        self.assertAlmostEqual(found["bottom"] / femto, 3 + 2.2)
        self.assertAlmostEqual(found["in"] / femto, 4 + 1.1 + 2.2)

    def test_time_constant_of_a_single_capacitor(self):
        femto = 1e-15
        found = track.time_constant({"capacitor": 100 * femto, "top": 0.0, "bottom": 0.0, "in": 0.0},
                                    {"top": 100.0, "bottom": 100.0}, 50.0)
        self.assertAlmostEqual(found / PS, 25.0, delta=0.05)

    def test_time_constant_with_each_plate(self):
        femto = 1e-15
        base = {"capacitor": 100 * femto, "top": 0.0, "bottom": 0.0, "in": 0.0}
        ron = {"top": 100.0, "bottom": 100.0}
        single = track.time_constant(base, ron, 50.0)
        for plate in ("top", "in"):
            loaded = track.time_constant({**base, plate: 50 * femto}, ron, 50.0)
            self.assertGreater(loaded, single * 1.05, plate)
            self.assertLess(loaded, single * 2, plate)

        # A bottom plate held by its own capacitance lets v(t) - v(b) rise on the top side alone at first.
        loaded = track.time_constant({**base, "bottom": 50 * femto}, ron, 50.0)
        self.assertLess(loaded, single)
        held = track.time_constant({**base, "bottom": 1e6 * femto}, ron, 50.0)
        self.assertAlmostEqual(held / PS, 15.0, delta=0.1)

    def test_operating_point_log(self):
        touching = [fet for fet in self.fets if {"in", "t3", "b3"} & {fet[1][0], fet[1][2]}]
        mims = [words for _, _, value, words in self.capacitors if value is None]
        lines = []
        for index, (_, _, model, _) in enumerate(touching):
            for key in ("capbd", "capbs", "cgdo", "cgso"):
                lines.append(f"@m.xc{index}.m{model}[{key}] = 1.0e-15")
        lines += ["@c.xm0.c1[capacitance] = 6.125e-15", "i(vdrop_top) = -1.0e-05", "i(vdrop_bottom) = -5.0e-06"]
        junctions, capacitances, currents = track.read_hand_log("\n".join(lines), touching, mims, ("top", "bottom"))
        self.assertEqual(len(junctions), 4)
        self.assertEqual(capacitances, [6.125e-15])
        self.assertEqual(currents, {"top": 1e-05, "bottom": 5e-06})
        with self.assertRaisesRegex(BenchError, "no i\\(vdrop_bottom\\)"):
            track.read_hand_log("\n".join(lines[:-1]), touching, mims, ("top", "bottom"))
        with self.assertRaisesRegex(BenchError, "no current through the top switch"):
            track.read_hand_log("\n".join(lines[:-2] + ["i(vdrop_top) = 0", lines[-1]]), touching, mims, ("top", "bottom"))
        with self.assertRaisesRegex(BenchError, "unparsed line"):
            track.read_hand_log("\n".join(lines + ["@c.xm0.c1[capacitance] = wide"]), touching, mims, ("top", "bottom"))

    def test_band_just_inside_and_outside(self):
        for ratio, inside in ((0.751, True), (0.749, False), (1.329, True), (1.331, False), (0.5, False), (2.0, False)):
            error = track.hand_error(ratio * 80 * PS, 80 * PS)
            self.assertEqual(error is None, inside, ratio)

    def test_hand_estimate_runs_at_tt(self):
        with tempfile.TemporaryDirectory() as folder:
            render(read_case("base.pwl"), folder)
            (Path(folder) / "run.log").write_text(CHECK_LOG)
            (Path(folder) / "cells.spice").write_text(NETLIST)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                track.main(folder, "tt", CASES / "params.spice")
        found = {}
        for line in output.getvalue().splitlines():
            name, _, value = line.replace(" branch 3:", " =").partition(" = ")
            if name.startswith("hand_"):
                found[name] = float(value)
        self.assertEqual(sorted(found), sorted(["hand_ron_top_ohm", "hand_ron_bottom_ohm", "hand_capacitor_ff", "hand_top_ff",
                                                "hand_bottom_ff", "hand_in_ff", "hand_tau_ps", "hand_tau_ratio"]))
        self.assertAlmostEqual(found["hand_capacitor_ff"], 6.125 + 1.5, places=3)
        self.assertAlmostEqual(found["hand_tau_ratio"], TAU_PS / found["hand_tau_ps"], places=3)

    def test_hand_estimate_without_a_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            render(read_case("base.pwl"), folder)
            (Path(folder) / "run.log").write_text(CHECK_LOG)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                code = track.main(folder, "tt", CASES / "params.spice")
        self.assertEqual(code, 1)
        self.assertIn("FAIL hand estimate: no netlist", output.getvalue())

    def test_hand_deck_biases(self):
        touching = [fet for fet in self.fets if {"in", "t3", "b3"} & {fet[1][0], fet[1][2]}]
        mims = [words for _, _, value, words in self.capacitors if value is None]
        deck = track.hand_deck("* header", touching, mims, track.switches(self.fets, 3), {"top": 1.6, "bottom": 1.5}, 0.6, 1.2)
        self.assertIn("xc0 vlevel gate_top vlevel 0", deck)
        self.assertIn("xc2 vlevel gate_bottom vlevel 0", deck)
        self.assertIn("xc3 vlevel 0 vlevel 0", deck)
        self.assertIn("xr0 drop_top gate_top vlevel 0", deck)
        self.assertIn("vdrop_top drop_top vlevel 0.001", deck)
        self.assertIn("xm0 vlevel 0 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6", deck)
        self.assertNotIn("xr3", deck)


if __name__ == "__main__":
    unittest.main()
