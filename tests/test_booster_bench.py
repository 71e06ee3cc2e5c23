import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "booster_bench"
sys.path.insert(0, str(ROOT / "tools"))

import booster_bench  # noqa: E402
from ngspice_bench import BenchError, parse_log  # noqa: E402

ALL = list(booster_bench.BENCH_CORNERS)
AREAS = {"booster_s": 70.0, "booster_r": 70.0}
HAND = {"s": 100.0, "r": 100.0}


def figures(**changes):
    """A full set of passing figures for one corner, with some changed or, given None, left out."""
    found = {}
    for cell in booster_bench.CELLS:
        found.update({f"{cell}_g_high_v": 1.75, f"{cell}_gd_high_v": 1.74, f"{cell}_g_peak_v": 1.78,
                      f"{cell}_gd_peak_v": 1.77, f"{cell}_dummy_lag_ps": 20.0, f"{cell}_energy_vdd_fj": 70.0,
                      f"{cell}_energy_vcm_fj": 30.0, f"{cell}_switch_charge_fc": 40.0, f"{cell}_dummy_charge_fc": -19.0,
                      f"{cell}_residual_charge_fc": 1.0})
        for gate in booster_bench.GATES:
            found.update({f"{cell}_{gate}_rise_ps": 60.0, f"{cell}_{gate}_fall_ps": 40.0,
                          f"{cell}_{gate}_turnon_ps": 300.0, f"{cell}_{gate}_turnoff_ps": 250.0})
    for name, value in changes.items():
        if value is None:
            found.pop(name)
        else:
            found[name] = value
    return found


def runs(**changes):
    return {corner: figures(**changes.get(corner, {})) for corner in ALL}


def verdict(found, name, corners=ALL, areas=AREAS, hand=HAND):
    return next(item for item in booster_bench.judge(found, corners, areas, hand) if item.name == name)


@contextlib.contextmanager
def tempfile_folder():
    with tempfile.TemporaryDirectory() as folder:
        yield Path(folder)


def log_text(found):
    return "\n".join(["Circuit: share and reset boosters with their switches and dummies as loads"]
                     + [f"{name:<20}=  {value:.6e}" for name, value in found.items()] + ["Note: Simulation executed from .control section"])


class Budgets(unittest.TestCase):
    def assertState(self, found, name, state, **options):
        item = verdict(found, name, **options)
        self.assertEqual(item.state, state, item.line())
        return item

    def test_every_budget_passes_on_the_base_case(self):
        judgements = booster_bench.judge(runs(), ALL, AREAS, HAND)
        for item in judgements:
            self.assertEqual(item.state, "PASS", item.line())
        self.assertEqual(sorted(item.name for item in judgements), sorted(booster_bench.BUDGETS))

    def test_gate_peak_just_below_and_above(self):
        self.assertState(runs(ss={"r_gd_peak_v": 1.949}), "gate_peak", "PASS")
        self.assertState(runs(ss={"r_gd_peak_v": 1.95}), "gate_peak", "MISS")
        self.assertState(runs(ss={"r_gd_peak_v": 1.951}), "gate_peak", "MISS")

    def test_every_gate_and_corner_is_judged(self):
        for corner in ALL:
            for cell in booster_bench.CELLS:
                for gate in booster_bench.GATES:
                    item = self.assertState(runs(**{corner: {f"{cell}_{gate}_peak_v": 1.951}}), "gate_peak", "MISS")
                    self.assertIn(f"{cell}_{gate}_peak_v at {corner}", item.text)

    def test_turnoff_just_earlier_and_later_than_turnon(self):
        self.assertState(runs(ff={"s_g_turnoff_ps": 299.9}), "turnoff_delay", "PASS")
        self.assertState(runs(ff={"s_g_turnoff_ps": 300.0}), "turnoff_delay", "PASS")
        self.assertState(runs(ff={"s_g_turnoff_ps": 300.1}), "turnoff_delay", "MISS")
        self.assertState(runs(tt={"r_g_turnon_ps": 249.9}), "turnoff_delay", "MISS")

    def test_dummy_edges_are_not_held_to_the_turnoff_rule(self):
        self.assertState(runs(ss={"s_gd_turnoff_ps": 900.0, "r_gd_turnoff_ps": 900.0}), "turnoff_delay", "PASS")

    def test_energy_just_inside_and_outside(self):
        self.assertState(runs(ff={"s_energy_vdd_fj": 269.9}), "energy", "PASS")
        self.assertState(runs(ff={"s_energy_vdd_fj": 270.0}), "energy", "PASS")
        item = self.assertState(runs(ff={"s_energy_vdd_fj": 270.1}), "energy", "MISS")
        self.assertIn("margin -0.1 fJ", item.text)

    def test_energy_counts_the_magnitude_from_vcm(self):
        self.assertState(runs(tt={"r_energy_vcm_fj": -230.1}), "energy", "MISS")
        self.assertState(runs(tt={"r_energy_vcm_fj": -229.9}), "energy", "PASS")

    def test_area_just_inside_and_outside(self):
        for share, state in ((79.9, "PASS"), (80.0, "PASS"), (80.1, "MISS")):
            self.assertState(runs(), "area", state, areas={"booster_s": share, "booster_r": 70.0})

    def test_energy_hand_both_sides(self):
        for ratio, state in ((0.701, "PASS"), (1.299, "PASS"), (0.699, "MISS"), (1.301, "MISS")):
            item = self.assertState(runs(tt={"s_energy_vdd_fj": 100.0 * ratio - 30.0}), "energy_hand", state)
            self.assertIn("booster_s", item.text)

    def test_energy_hand_catches_a_factor_of_two(self):
        self.assertState(runs(tt={"r_energy_vdd_fj": 170.0}), "energy_hand", "MISS")
        self.assertState(runs(), "energy_hand", "MISS", hand={"s": 100.0, "r": 50.0})

    def test_energy_hand_is_held_at_tt_only(self):
        self.assertState(runs(ss={"s_energy_vdd_fj": 900.0}), "energy_hand", "PASS")

    def test_every_line_gives_figure_limit_and_margin(self):
        item = verdict(runs(ss={"s_gd_peak_v": 1.96}), "gate_peak")
        self.assertEqual(item.line(), "MISS gate_peak: 1.9600 V (s_gd_peak_v at ss), below 1.95 V, margin -0.0100 V")


class WorstPick(unittest.TestCase):
    def test_gate_peak_names_the_highest_in_both_orders(self):
        first = verdict(runs(tt={"s_g_peak_v": 1.90, "r_gd_peak_v": 1.92}), "gate_peak")
        second = verdict(runs(tt={"s_g_peak_v": 1.92, "r_gd_peak_v": 1.90}), "gate_peak")
        self.assertIn("r_gd_peak_v at tt", first.text)
        self.assertIn("s_g_peak_v at tt", second.text)

    def test_gate_peak_names_the_worst_corner_in_both_orders(self):
        first = verdict(runs(tt={"s_g_peak_v": 1.90}, ff={"s_g_peak_v": 1.91}), "gate_peak")
        second = verdict(runs(tt={"s_g_peak_v": 1.91}, ff={"s_g_peak_v": 1.90}), "gate_peak")
        self.assertIn("at ff", first.text)
        self.assertIn("at tt", second.text)

    def test_turnoff_names_the_latest_cell_in_both_orders(self):
        first = verdict(runs(ss={"s_g_turnoff_ps": 305.0, "r_g_turnoff_ps": 310.0}), "turnoff_delay")
        second = verdict(runs(ss={"s_g_turnoff_ps": 310.0, "r_g_turnoff_ps": 305.0}), "turnoff_delay")
        self.assertIn("g of booster_r", first.text)
        self.assertIn("g of booster_s", second.text)
        self.assertIn("margin -10.0 ps", first.text)

    def test_turnoff_is_judged_against_its_own_turnon(self):
        found = runs(tt={"s_g_turnon_ps": 200.0, "s_g_turnoff_ps": 240.0, "r_g_turnoff_ps": 290.0})
        item = verdict(found, "turnoff_delay")
        self.assertEqual(item.state, "MISS")
        self.assertIn("g of booster_s", item.text)

    def test_energy_names_the_worst_corner_in_both_orders(self):
        first = verdict(runs(tt={"s_energy_vdd_fj": 200.0}, ff={"s_energy_vdd_fj": 210.0}), "energy")
        second = verdict(runs(tt={"s_energy_vdd_fj": 210.0}, ff={"s_energy_vdd_fj": 200.0}), "energy")
        self.assertIn("at ff", first.text)
        self.assertIn("at tt", second.text)

    def test_energy_hand_names_the_cell_furthest_off_in_both_orders(self):
        first = verdict(runs(), "energy_hand", hand={"s": 95.0, "r": 110.0})
        second = verdict(runs(), "energy_hand", hand={"s": 110.0, "r": 95.0})
        self.assertIn("booster_r", first.text)
        self.assertIn("booster_s", second.text)
        low = verdict(runs(), "energy_hand", hand={"s": 80.0, "r": 125.0})
        high = verdict(runs(), "energy_hand", hand={"s": 125.0, "r": 80.0})
        self.assertIn("booster_s", low.text)
        self.assertIn("booster_r", high.text)


class MissingOrGarbled(unittest.TestCase):
    def test_missing_figure_fails_its_budget(self):
        cases = (("gate_peak", "r_gd_peak_v"), ("turnoff_delay", "s_g_turnon_ps"), ("turnoff_delay", "r_g_turnoff_ps"),
                 ("energy", "r_energy_vcm_fj"))
        for name, figure in cases:
            item = verdict(runs(ss={figure: None}), name)
            self.assertEqual(item.state, "FAIL", name)
            self.assertIn(figure, item.text)
        self.assertEqual(verdict(runs(tt={"s_energy_vdd_fj": None}), "energy_hand").state, "FAIL")

    def test_corner_that_did_not_run_fails(self):
        found = runs()
        del found["ss"]
        for name in ("gate_peak", "turnoff_delay", "energy"):
            item = verdict(found, name)
            self.assertEqual(item.state, "FAIL", name)
            self.assertIn("corner ss", item.text)

    def test_corner_not_asked(self):
        self.assertEqual(verdict(runs(), "energy_hand", corners=["ff"]).state, "SKIP")
        self.assertEqual(verdict(runs(ss={"s_g_peak_v": 2.0}), "gate_peak", corners=["tt", "ff"]).state, "PASS")

    def test_no_hand_estimate_or_area_fails(self):
        self.assertEqual(verdict(runs(), "energy_hand", hand=None).state, "FAIL")
        self.assertEqual(verdict(runs(), "energy_hand", hand={"s": 100.0}).state, "FAIL")
        self.assertEqual(verdict(runs(), "area", areas=None).state, "FAIL")
        self.assertEqual(verdict(runs(), "area", areas={"booster_s": 70.0}).state, "FAIL")

    def test_missing_figure_is_listed(self):
        self.assertEqual(booster_bench.missing(figures(r_gd_fall_ps=None)), ["r_gd_fall_ps"])
        self.assertEqual(booster_bench.missing(figures()), [])

    def test_complete_log_parses(self):
        found = parse_log(log_text(figures()))
        self.assertEqual(booster_bench.missing(found), [])
        self.assertEqual(found["s_g_high_v"], 1.75)

    def test_log_with_an_error_line_fails(self):
        with self.assertRaisesRegex(BenchError, "ngspice error"):
            parse_log((CASES / "error_log.txt").read_text())

    def test_garbled_log_fails(self):
        with self.assertRaisesRegex(BenchError, "unparsed line: s_g_turnon_ps"):
            parse_log((CASES / "garbled_log.txt").read_text())

    def test_log_missing_a_figure_fails_the_run(self):
        with tempfile_folder() as folder:
            with mock.patch.object(booster_bench, "run_deck", return_value=log_text(figures(s_dummy_lag_ps=None))), \
                 mock.patch.object(booster_bench, "corner_deck", return_value=""):
                with self.assertRaisesRegex(BenchError, "missing figures s_dummy_lag_ps"):
                    booster_bench.run_corner("tt", {}, {}, {}, folder)


class Inputs(unittest.TestCase):
    def test_design_loads(self):
        loads = booster_bench.read_loads(CASES / "design.toml")
        self.assertEqual(loads["s"], {"g": [1.09, 1.09, 5.43, 5.43], "gd": [0.545, 0.545, 2.715, 2.715]})
        self.assertEqual(loads["r"], {"g": [31.1, 31.1], "gd": [15.55, 15.55]})

    def test_design_without_reset_fails(self):
        with self.assertRaisesRegex(BenchError, r"no table \[reset\]"):
            booster_bench.read_loads(CASES / "design_no_reset.toml")

    def test_garbled_design_fails(self):
        with self.assertRaisesRegex(BenchError, "dummy_width_um = '15.55 um'"):
            booster_bench.read_loads(CASES / "design_garbled.toml")
        with self.assertRaisesRegex(BenchError, "not TOML"):
            booster_bench.read_loads(CASES / "design_not_toml.toml")
        with self.assertRaisesRegex(BenchError, "does not exist"):
            booster_bench.read_loads(CASES / "absent.toml")

    def test_design_with_a_bad_sign_or_a_tiny_share_fails(self):
        text = (CASES / "design.toml").read_text()
        with tempfile_folder() as folder:
            path = folder / "design.toml"
            path.write_text(text.replace("sign = -1", "sign = 2"))
            with self.assertRaisesRegex(BenchError, "no sign"):
                booster_bench.read_loads(path)
            path.write_text(text.replace("share_dummy_width_um = 0.545", "share_dummy_width_um = 0.3"))
            with self.assertRaisesRegex(BenchError, "below the kit's 0.42 um"):
                booster_bench.read_loads(path)

    def test_lef_areas_are_read(self):
        self.assertEqual(booster_bench.read_areas([CASES / "boosters.lef"]), {"booster_s": 75.0, "booster_r": 70.0})

    def test_lef_without_size_fails(self):
        with self.assertRaisesRegex(BenchError, "MACRO booster_r .* has no SIZE line"):
            booster_bench.read_areas([CASES / "no_size.lef"])

    def test_netlist_is_read_with_its_pin_order(self):
        ports, lines = booster_bench.read_netlist(CASES / "booster_s.spice", "booster_s")
        self.assertEqual(ports, ("gd", "g", "vss", "vdd", "vcm", "phi"))
        self.assertEqual(len(lines), 7)

    def test_missing_or_wrong_netlist_fails(self):
        with self.assertRaisesRegex(BenchError, "does not exist"):
            booster_bench.read_netlist(CASES / "absent.spice", "booster_s")
        with self.assertRaisesRegex(BenchError, "no subcircuit booster_s"):
            booster_bench.read_netlist(CASES / "booster_r.spice", "booster_s")
        with self.assertRaisesRegex(BenchError, "not phi vcm vdd vss g gd"):
            booster_bench.read_netlist(CASES / "booster_r_no_gd.spice", "booster_r")

    def run_main(self, *arguments):
        base = ["--share", str(CASES / "booster_s.spice"), "--reset", str(CASES / "booster_r.spice"),
                "--design", str(CASES / "design.toml"), "--lef", str(CASES / "boosters.lef")]
        output = io.StringIO()
        with contextlib.redirect_stdout(output), mock.patch.object(booster_bench, "run_parallel") as runner:
            code = booster_bench.main(base + list(arguments))
        return code, output.getvalue(), runner

    def test_a_bad_input_fails_before_any_run(self):
        for arguments, says in ((["--lef", str(CASES / "no_size.lef")], "FAIL lef"),
                                (["--design", str(CASES / "design_garbled.toml")], "FAIL design"),
                                (["--reset", str(CASES / "booster_r_no_gd.spice")], "FAIL netlist")):
            code, output, runner = self.run_main(*arguments)
            self.assertEqual(code, 1, output)
            self.assertIn(says, output)
            runner.assert_not_called()

    def test_a_lef_without_the_cells_fails(self):
        base = ["--share", str(CASES / "booster_s.spice"), "--reset", str(CASES / "booster_r.spice"),
                "--design", str(CASES / "design.toml"), "--lef", str(ROOT / "tests" / "cases" / "branch_bench" / "branch.lef")]
        output = io.StringIO()
        with contextlib.redirect_stdout(output), mock.patch.object(booster_bench, "run_parallel") as runner:
            self.assertEqual(booster_bench.main(base), 1)
        self.assertIn("no MACRO booster_s", output.getvalue())
        runner.assert_not_called()


class Runs(unittest.TestCase):
    def main(self, results, hand=None):
        arguments = ["--share", str(CASES / "booster_s.spice"), "--reset", str(CASES / "booster_r.spice"),
                     "--design", str(CASES / "design.toml"), "--lef", str(CASES / "boosters.lef")]
        estimate = hand or {"energy_fj": 100.0, "terms": [], "loads_fj": 50.0}
        output = io.StringIO()
        with contextlib.redirect_stdout(output), mock.patch.object(booster_bench, "run_parallel", return_value=results), \
             mock.patch.object(booster_bench, "hand_estimate", return_value=estimate):
            code = booster_bench.main(arguments)
        return code, output.getvalue()

    def test_misses_are_printed_and_do_not_fail(self):
        code, output = self.main({corner: (figures(s_energy_vdd_fj=1000.0), 1.0) for corner in ALL})
        self.assertEqual(code, 0, output)
        self.assertIn("MISS energy: both boosters 1130.0 fJ", output)
        self.assertIn("PASS area: both boosters 145.0 um2", output)
        self.assertIn("MISS energy_hand", output)
        self.assertIn("tt s_energy_per_um_fj = ", output)
        self.assertIn("tt r_residual_fraction = 0.05", output)
        self.assertTrue(output.rstrip().endswith("booster bench passed"))

    def test_three_corners_run_unless_others_are_asked(self):
        arguments = ["--share", str(CASES / "booster_s.spice"), "--reset", str(CASES / "booster_r.spice"),
                     "--design", str(CASES / "design.toml"), "--lef", str(CASES / "boosters.lef")]
        for extra, expected in (([], {"tt", "ss", "ff"}), (["--corner", "ff_cold", "--corner", "ss_hot"], {"ff_cold", "ss_hot"})):
            results = {corner: (figures(), 1.0) for corner in expected}
            with contextlib.redirect_stdout(io.StringIO()), \
                 mock.patch.object(booster_bench, "run_parallel", return_value=results) as runner, \
                 mock.patch.object(booster_bench, "hand_estimate", return_value={"energy_fj": 100.0, "terms": [], "loads_fj": 50.0}):
                self.assertEqual(booster_bench.main(arguments + extra), 0)
            self.assertEqual(set(runner.call_args.args[0]), expected)

    def test_a_corner_that_cannot_run_fails(self):
        results = {"tt": (figures(), 1.0), "ss": BenchError("ngspice exited with 1"), "ff": (figures(), 1.0)}
        code, output = self.main(results)
        self.assertEqual(code, 1)
        self.assertIn("FAIL run_ss: ngspice exited with 1", output)
        self.assertIn("FAIL gate_peak: no figures from corner ss", output)

    def test_a_failed_hand_estimate_fails(self):
        arguments = ["--share", str(CASES / "booster_s.spice"), "--reset", str(CASES / "booster_r.spice"),
                     "--design", str(CASES / "design.toml"), "--lef", str(CASES / "boosters.lef")]
        output = io.StringIO()
        with contextlib.redirect_stdout(output), \
             mock.patch.object(booster_bench, "run_parallel", return_value={corner: (figures(), 1.0) for corner in ALL}), \
             mock.patch.object(booster_bench, "hand_estimate", side_effect=BenchError("the operating point gives no gate_f_3")):
            self.assertEqual(booster_bench.main(arguments), 1)
        self.assertIn("FAIL hand", output.getvalue())
        self.assertIn("FAIL energy_hand: no hand estimate", output.getvalue())


class Deck(unittest.TestCase):
    def deck(self):
        ports = {"s": ("gd", "g", "vss", "vdd", "vcm", "phi"), "r": booster_bench.PORTS}
        netlists = {"s": Path("/cells/booster_s.spice"), "r": Path("/cells/booster_r.spice")}
        loads = booster_bench.read_loads(CASES / "design.toml")
        with mock.patch.object(booster_bench, "corner_header", return_value="* KIT"):
            return booster_bench.corner_deck("tt", netlists, ports, loads)

    def test_instances_follow_the_netlist_pins(self):
        lines = self.deck().splitlines()
        self.assertIn("xshare gds gs vss vdds vcms phis booster_s", lines)
        self.assertIn("xreset phir vcmr vddr vss gr gdr booster_r", lines)

    def test_kit_netlists_and_loads_are_filled_in(self):
        lines = self.deck().splitlines()
        self.assertEqual(lines[1], "* KIT")
        self.assertIn(".include /cells/booster_s.spice", lines)
        self.assertIn(".include /cells/booster_r.spice", lines)
        self.assertIn("xload_gs_3 load_gs gs load_gs vss sky130_fd_pr__nfet_01v8_lvt W=5.43 L=0.15", lines)
        self.assertIn("xload_gdr_1 load_gdr gdr load_gdr vss sky130_fd_pr__nfet_01v8_lvt W=15.55 L=0.15", lines)
        self.assertEqual(sum(line.startswith("xload_") for line in lines), 12)

    def test_each_gate_net_has_its_own_load_source(self):
        lines = self.deck().splitlines()
        for net in ("gs", "gds", "gr", "gdr"):
            self.assertIn(f"vload_{net} load_{net} 0 {{vcm}}", lines)
            self.assertEqual(sum(f"i(vload_{net})" in line for line in lines), 1, net)

    def test_deck_without_its_load_include_fails(self):
        with tempfile_folder() as folder:
            deck = folder / "booster.sp"
            deck.write_text(booster_bench.DECK.read_text().replace(".include booster_load.spice\n", ""))
            with mock.patch.object(booster_bench, "DECK", deck):
                with self.assertRaisesRegex(BenchError, "booster_load.spice"):
                    self.deck()

    def test_deck_sets_its_supplies(self):
        self.assertEqual(booster_bench.supply_voltages(), {"vdd": 1.2, "vcm": 0.6})


class Hand(unittest.TestCase):
    def setUp(self):
        _, self.lines = booster_bench.read_netlist(CASES / "booster_s.spice", "booster_s")
        self.fets = booster_bench.fet_lines(self.lines)
        self.operating = {}
        for index, _ in enumerate(self.fets):
            self.operating.update({f"gate_f_{index}": 2e-15, f"drain_f_{index}": 1e-15, f"source_f_{index}": 0.5e-15})

    def test_fets_and_wiring_are_read(self):
        self.assertEqual([name for name, _, _, _ in self.fets], ["X0", "X1", "X2", "X3", "X4"])
        self.assertEqual(self.fets[4][3], ["w=1", "l=0.15"])
        found = booster_bench.wiring(self.lines)
        self.assertEqual([nets for *nets, _ in found], [["g", "vss"], ["phib", "g"]])
        self.assertAlmostEqual(found[0][2], 2e-15)
        self.assertAlmostEqual(found[1][2], 1.5e-15)

    def test_net_capacitance_leaves_out_the_bootstrap_capacitor(self):
        found = booster_bench.net_capacitance(self.fets, booster_bench.wiring(self.lines), self.operating)
        # g carries the drain of X2, the gate of X4 and 3.5 fF of wiring
        self.assertAlmostEqual(found["g"], 1e-15 + 2e-15 + 3.5e-15)
        # cn carries the drain of X4 alone: the capacitor X3 adds nothing
        self.assertAlmostEqual(found["cn"], 1e-15)

    def test_missing_operating_figure_fails(self):
        del self.operating["gate_f_2"]
        with self.assertRaisesRegex(BenchError, "gate_f_2"):
            booster_bench.net_capacitance(self.fets, booster_bench.wiring(self.lines), self.operating)

    def test_energy_terms(self):
        supplies = {"vdd": 1.2, "vcm": 0.6}
        capacitance = {"g": 100e-15, "gd": 50e-15, "cp": 10e-15, "cn": 20e-15, "ck": 30e-15, "phi": 9e-15, "vdd": 9e-15}
        energy, terms = booster_bench.hand_energy(capacitance, {"g": 1.5, "gd": 1.4}, supplies)
        expected = 100 * 1.5 * 1.8 + 50 * 1.4 * 1.8 + 10 * 0.3 * 1.8 + 20 * 0.6 * 0.6 + 30 * 1.2 * 1.2
        self.assertAlmostEqual(energy, expected)
        self.assertEqual({net for net, _, _, _ in terms}, {"g", "gd", "cp", "cn", "ck"})

    def test_energy_doubles_with_the_gate_capacitance(self):
        supplies = {"vdd": 1.2, "vcm": 0.6}
        single, _ = booster_bench.hand_energy({"g": 100e-15}, {"g": 1.5, "gd": 1.4}, supplies)
        double, _ = booster_bench.hand_energy({"g": 200e-15}, {"g": 1.5, "gd": 1.4}, supplies)
        self.assertAlmostEqual(double, 2 * single)


if __name__ == "__main__":
    unittest.main()
