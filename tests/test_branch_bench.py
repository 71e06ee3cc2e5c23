import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "branch_bench"
sys.path.insert(0, str(ROOT / "tools"))

import branch_bench  # noqa: E402
from ngspice_bench import BenchError, parse_log  # noqa: E402

WIDTHS = {"top switch": 12.0, "top dummy": 6.0, "bottom switch": 5.0, "bottom dummy": 2.5}
MOVED_UM = 25.5
AREA = ("branch_c3", 492.0)
HAND = {"energy_fj": 400.0, "fall_ps": 40.0, "fall_supply_ps": 30.0}
ALL = list(branch_bench.CORNERS)


def figures(**changes):
    """A full set of passing figures for one corner, with some changed or, given None, left out."""
    found = {}
    for level in branch_bench.LEVELS:
        found[f"gm_peak_v_{level}"] = int(level) / 100 + 1.05
        found[f"gd_peak_v_{level}"] = 1.30
        found[f"gb_peak_v_{level}"] = 1.70
        found[f"gbd_peak_v_{level}"] = 1.30
        found[f"overdrive_v_{level}"] = 1.05
        for gate in branch_bench.GATES:
            found[f"{gate}_rise_ps_{level}"] = 300.0
            found[f"{gate}_fall_ps_{level}"] = 45.0
            found[f"{gate}_turnon_ps_{level}"] = 600.0
            found[f"{gate}_turnoff_ps_{level}"] = 550.0
        found[f"gd_after_v_{level}"] = 1.30
        found[f"gbd_after_v_{level}"] = 1.30
        found[f"bottom_lead_ps_{level}"] = 30.0
        found[f"full_overdrive_ps_{level}"] = 450.0
        found[f"pedestal_mv_{level}"] = 1.0 if int(level) % 2 else -1.0
    found.update(droop_down_mv=0.2, droop_up_mv=-0.2, energy_vdd_fj=380.0, energy_vcm_fj=10.0, gm_peak_v_mid=1.65,
                 gm_fall_ps_mid=45.0, ron_ohm=90.0, settled_overdrive_v=1.07, pull_upper_v_start=1.1, pull_upper_v_end=1.2,
                 pull_lower_v_start=1.2, pull_lower_v_end=1.2)
    for name, value in changes.items():
        if value is None:
            found.pop(name)
        else:
            found[name] = value
    return found


def runs(**changes):
    return {corner: figures(**changes.get(corner, {})) for corner in ALL}


def verdict(found, name, corners=ALL, widths=WIDTHS, area=AREA, hand=HAND):
    return next(item for item in branch_bench.judge(found, corners, widths, area, hand) if item.name == name)


def log_text(found):
    return "\n".join(["Circuit: correlator branch cell with its c3 load and the next branch"]
                     + [f"{name:<20}=  {value:.6e}" for name, value in found.items()] + ["Note: Simulation executed from .control section"])


class Budgets(unittest.TestCase):
    def assertState(self, found, name, state):
        item = verdict(found, name)
        self.assertEqual(item.state, state, item.line())
        return item

    def test_every_budget_passes_on_the_base_case(self):
        for item in branch_bench.judge(runs(), ALL, WIDTHS, AREA, HAND):
            self.assertEqual(item.state, "PASS", item.line())
        self.assertEqual(sorted(item.name for item in branch_bench.judge(runs(), ALL, WIDTHS, AREA, HAND)), sorted(branch_bench.BUDGETS))

    def test_gate_peak_just_below_and_above(self):
        self.assertState(runs(ss={"gbd_peak_v_085": 1.949}), "gate_peak", "PASS")
        self.assertState(runs(ss={"gbd_peak_v_085": 1.951}), "gate_peak", "MISS")
        self.assertState(runs(ss={"gbd_peak_v_085": 1.95}), "gate_peak", "MISS")

    def test_every_gate_corner_and_level_is_judged(self):
        for corner in ALL:
            for gate in branch_bench.GATES:
                for level in branch_bench.LEVELS:
                    item = self.assertState(runs(**{corner: {f"{gate}_peak_v_{level}": 1.951}}), "gate_peak", "MISS")
                    self.assertIn(f"{gate} at {corner}", item.text)

    def test_turnoff_just_earlier_and_later_than_turnon(self):
        self.assertState(runs(ff={"gb_turnoff_ps_055": 599.9}), "turnoff_delay", "PASS")
        self.assertState(runs(ff={"gb_turnoff_ps_055": 600.0}), "turnoff_delay", "PASS")
        self.assertState(runs(ff={"gb_turnoff_ps_055": 600.1}), "turnoff_delay", "MISS")
        self.assertState(runs(tt={"gm_turnon_ps_035": 549.9}), "turnoff_delay", "MISS")

    def test_full_overdrive_just_short_and_long_enough(self):
        self.assertState(runs(ss={"full_overdrive_ps_065": 420.1}), "full_overdrive", "PASS")
        self.assertState(runs(ss={"full_overdrive_ps_065": 420.0}), "full_overdrive", "PASS")
        self.assertState(runs(ss={"full_overdrive_ps_065": 419.9}), "full_overdrive", "MISS")

    def test_bottom_lead_just_short_and_long_enough(self):
        self.assertState(runs(tt={"bottom_lead_ps_045": 20.1}), "bottom_lead", "PASS")
        self.assertState(runs(tt={"bottom_lead_ps_045": 19.9}), "bottom_lead", "MISS")
        self.assertState(runs(tt={"bottom_lead_ps_045": -30.0}), "bottom_lead", "MISS")

    def test_pedestal_both_signs(self):
        for value, state in ((2.49, "PASS"), (-2.49, "PASS"), (2.5, "PASS"), (2.51, "MISS"), (-2.51, "MISS")):
            self.assertState(runs(ff={"pedestal_mv_075": value}), "pedestal", state)

    def test_droop_both_signs_and_directions(self):
        for name in ("droop_down_mv", "droop_up_mv"):
            for value, state in ((0.99, "PASS"), (-0.99, "PASS"), (1.0, "MISS"), (1.01, "MISS"), (-1.01, "MISS")):
                self.assertState(runs(ss={name: value}), "droop", state)

    def test_energy_per_um_at_ff(self):
        limit = branch_bench.ENERGY_PER_UM_MAX_FJ * MOVED_UM
        self.assertState(runs(ff={"energy_vdd_fj": limit * 0.9999 - 10.0}), "energy_per_um", "PASS")
        self.assertState(runs(ff={"energy_vdd_fj": limit * 1.0001 - 10.0}), "energy_per_um", "MISS")

    def test_energy_per_um_counts_vdd_and_vcm(self):
        limit = branch_bench.ENERGY_PER_UM_MAX_FJ * MOVED_UM
        self.assertState(runs(ff={"energy_vdd_fj": limit * 0.5, "energy_vcm_fj": limit * 0.4999}), "energy_per_um", "PASS")
        item = self.assertState(runs(ff={"energy_vdd_fj": limit * 0.5, "energy_vcm_fj": limit * 0.5001}), "energy_per_um", "MISS")
        self.assertIn("from vcm", item.text)

    def test_energy_per_um_is_held_at_ff_only(self):
        self.assertState(runs(tt={"energy_vdd_fj": 900.0}, ss={"energy_vdd_fj": 900.0}), "energy_per_um", "PASS")

    def test_energy_per_um_follows_the_widths(self):
        found = runs(ff={"energy_vdd_fj": 16.0 * 20.0 - 10.0})
        self.assertEqual(verdict(found, "energy_per_um", widths={"top switch": 10.0, "top dummy": 10.5}).state, "PASS")
        self.assertEqual(verdict(found, "energy_per_um", widths={"top switch": 10.0, "top dummy": 9.5}).state, "MISS")

    def test_area_just_inside_and_outside(self):
        for value, state in ((499.9, "PASS"), (500.0, "PASS"), (500.1, "MISS")):
            self.assertEqual(verdict(runs(), "area", area=("branch_c3", value)).state, state)

    def test_energy_hand_both_sides(self):
        for ratio, state in ((0.701, "PASS"), (1.299, "PASS"), (0.699, "MISS"), (1.301, "MISS")):
            item = verdict(runs(tt={"energy_vdd_fj": HAND["energy_fj"] * ratio}), "energy_hand")
            self.assertEqual(item.state, state, (ratio, item.text))

    def test_energy_hand_is_held_at_tt_only(self):
        self.assertState(runs(ss={"energy_vdd_fj": 900.0}), "energy_hand", "PASS")

    def test_fall_hand_both_sides(self):
        for ratio, state in ((0.601, "PASS"), (1.599, "PASS"), (0.599, "MISS"), (1.601, "MISS")):
            item = verdict(runs(tt={"gm_fall_ps_mid": HAND["fall_ps"] * ratio}), "fall_hand")
            self.assertEqual(item.state, state, (ratio, item.text))

    def test_fall_hand_miss_gives_its_reason(self):
        held_up = branch_bench.fall_judgement(65.0, 40.0, 30.0)
        too_fast = branch_bench.fall_judgement(23.0, 40.0, 30.0)
        self.assertEqual((held_up.state, too_fast.state), ("MISS", "MISS"))
        self.assertIn("(1.625 times)", held_up.text)
        self.assertIn("more than the pull-down's drive holds gm up", held_up.text)
        self.assertIn("(0.575 times)", too_fast.text)
        self.assertIn("the bench reads another edge or node", too_fast.text)

    def test_fall_hand_gives_the_estimate_at_vdd_beside_it(self):
        item = branch_bench.fall_judgement(60.0, 50.0, 30.0)
        self.assertEqual(item.state, "PASS")
        self.assertIn("(1.200 times)", item.text)
        self.assertIn("with its gates at vdd the pull-down takes 30.0 ps", item.text)
        self.assertNotIn("holds gm up", item.text)

    def test_every_line_gives_figure_limit_and_margin(self):
        item = verdict(runs(ss={"gb_peak_v_075": 1.96}), "gate_peak")
        self.assertEqual(item.line(), "MISS gate_peak: 1.9600 V (gb at ss, in = 0.75 V), below 1.95 V, margin -0.0100 V")


class WorstPick(unittest.TestCase):
    def test_gate_peak_names_the_highest_gate_in_both_orders(self):
        first = verdict(runs(tt={"gm_peak_v_045": 1.952, "gbd_peak_v_045": 1.958}), "gate_peak")
        second = verdict(runs(tt={"gm_peak_v_045": 1.958, "gbd_peak_v_045": 1.952}), "gate_peak")
        self.assertIn("gbd at tt", first.text)
        self.assertIn("gm at tt", second.text)

    def test_gate_peak_names_the_worst_corner_and_level_in_both_orders(self):
        first = verdict(runs(tt={"gb_peak_v_035": 1.93}, ff={"gb_peak_v_085": 1.94}), "gate_peak")
        second = verdict(runs(tt={"gb_peak_v_035": 1.94}, ff={"gb_peak_v_085": 1.93}), "gate_peak")
        self.assertIn("gb at ff, in = 0.85 V", first.text)
        self.assertIn("gb at tt, in = 0.35 V", second.text)
        self.assertEqual((first.state, second.state), ("PASS", "PASS"))

    def test_turnoff_names_the_latest_gate_in_both_orders(self):
        first = verdict(runs(ss={"gm_turnoff_ps_055": 605.0, "gb_turnoff_ps_055": 610.0}), "turnoff_delay")
        second = verdict(runs(ss={"gm_turnoff_ps_055": 610.0, "gb_turnoff_ps_055": 605.0}), "turnoff_delay")
        self.assertIn("gb at ss", first.text)
        self.assertIn("gm at ss", second.text)
        self.assertIn("margin -10.0 ps", first.text)

    def test_turnoff_is_judged_on_the_switches_only(self):
        item = verdict(runs(ss={"gd_turnoff_ps_055": 900.0, "gbd_turnoff_ps_085": 900.0}), "turnoff_delay")
        self.assertEqual(item.state, "PASS", item.text)

    def test_turnoff_is_judged_against_its_own_turnon(self):
        found = runs(tt={"gm_turnon_ps_035": 400.0, "gm_turnoff_ps_035": 450.0, "gb_turnoff_ps_075": 590.0})
        item = verdict(found, "turnoff_delay")
        self.assertEqual(item.state, "MISS")
        self.assertIn("in = 0.35 V", item.text)

    def test_full_overdrive_names_the_shortest_in_both_orders(self):
        first = verdict(runs(ff={"full_overdrive_ps_035": 415.0, "full_overdrive_ps_085": 405.0}), "full_overdrive")
        second = verdict(runs(ff={"full_overdrive_ps_035": 405.0, "full_overdrive_ps_085": 415.0}), "full_overdrive")
        self.assertIn("in = 0.85 V", first.text)
        self.assertIn("in = 0.35 V", second.text)

    def test_bottom_lead_names_the_shortest_across_corners_in_both_orders(self):
        first = verdict(runs(tt={"bottom_lead_ps_055": 25.0}, ss={"bottom_lead_ps_055": 22.0}), "bottom_lead")
        second = verdict(runs(tt={"bottom_lead_ps_055": 22.0}, ss={"bottom_lead_ps_055": 25.0}), "bottom_lead")
        self.assertIn("(ss,", first.text)
        self.assertIn("(tt,", second.text)

    def test_pedestal_picks_the_largest_magnitude_in_both_orders(self):
        first = verdict(runs(tt={"pedestal_mv_035": 2.4, "pedestal_mv_085": -2.45}), "pedestal")
        second = verdict(runs(tt={"pedestal_mv_035": -2.45, "pedestal_mv_085": 2.4}), "pedestal")
        self.assertIn("-2.450 mV (tt, in = 0.85 V)", first.text)
        self.assertIn("-2.450 mV (tt, in = 0.35 V)", second.text)

    def test_droop_picks_the_largest_magnitude_in_both_orders(self):
        first = verdict(runs(ff={"droop_down_mv": 0.5, "droop_up_mv": -0.7}), "droop")
        second = verdict(runs(ff={"droop_down_mv": -0.7, "droop_up_mv": 0.5}), "droop")
        self.assertIn("0.35 V to 0.85 V", first.text)
        self.assertIn("0.85 V to 0.35 V", second.text)


class Switching(unittest.TestCase):
    def test_gate_just_below_half_the_supply_fails_and_takes_turnoff_with_it(self):
        found = runs(ss={"gb_peak_v_045": branch_bench.SWITCHED_V - 0.001})
        self.assertEqual(verdict(found, "switching").state, "FAIL")
        self.assertIn("gb at ss, in = 0.45 V", verdict(found, "switching").text)
        turnoff = verdict(found, "turnoff_delay")
        self.assertEqual(turnoff.state, "FAIL")
        self.assertIn("did not switch", turnoff.text)

    def test_gate_at_half_the_supply_passes(self):
        found = runs(ss={"gb_peak_v_045": branch_bench.SWITCHED_V})
        self.assertEqual(verdict(found, "switching").state, "PASS")
        self.assertEqual(verdict(found, "turnoff_delay").state, "PASS")

    def test_least_peak_is_named_in_both_orders(self):
        for low, other in (("gm_peak_v_035", "gb_peak_v_085"), ("gb_peak_v_085", "gm_peak_v_035")):
            found = runs(tt={low: 0.003, other: 0.3})
            self.assertIn("0.0030 V", verdict(found, "switching").text)

    def test_missing_peak_fails(self):
        self.assertEqual(verdict(runs(ff={"gm_peak_v_055": None}), "switching").state, "FAIL")


class Unrisen(unittest.TestCase):
    def test_dummy_just_below_the_rise_level_is_named(self):
        found = figures(gd_after_v_035=branch_bench.RISEN_V - 0.001)
        unread = branch_bench.unrisen(found)
        self.assertEqual(set(unread), {"gd_rise_ps_035", "gd_turnon_ps_035"})
        self.assertIn("gd is not back above 0.2 V within the frame after its fall (reads 0.199 V)", unread["gd_rise_ps_035"])

    def test_dummy_at_the_rise_level_is_read(self):
        self.assertEqual(branch_bench.unrisen(figures(gbd_after_v_085=branch_bench.RISEN_V)), {})

    def test_missing_after_level_fails(self):
        self.assertIn("gbd_after_v_055", branch_bench.missing(figures(gbd_after_v_055=None)))


class MissingOrGarbled(unittest.TestCase):
    def test_missing_figure_fails_its_budget(self):
        cases = (("gate_peak", "gbd_peak_v_065"), ("turnoff_delay", "gb_turnon_ps_035"), ("full_overdrive", "full_overdrive_ps_085"),
                 ("bottom_lead", "bottom_lead_ps_045"), ("pedestal", "pedestal_mv_055"), ("droop", "droop_up_mv"))
        for name, figure in cases:
            item = verdict(runs(ss={figure: None}), name)
            self.assertEqual(item.state, "FAIL", name)
            self.assertIn(figure, item.text)

    def test_missing_energy_fails(self):
        self.assertEqual(verdict(runs(ff={"energy_vdd_fj": None}), "energy_per_um").state, "FAIL")
        self.assertEqual(verdict(runs(ff={"energy_vcm_fj": None}), "energy_per_um").state, "FAIL")
        self.assertEqual(verdict(runs(tt={"energy_vdd_fj": None}), "energy_hand").state, "FAIL")
        self.assertEqual(verdict(runs(tt={"gm_fall_ps_mid": None}), "fall_hand").state, "FAIL")

    def test_corner_that_did_not_run_fails(self):
        found = runs()
        del found["ss"]
        for name in ("gate_peak", "turnoff_delay", "full_overdrive", "bottom_lead", "pedestal", "droop"):
            item = verdict(found, name)
            self.assertEqual(item.state, "FAIL", name)
            self.assertIn("corner ss", item.text)

    def test_corner_not_asked_is_skipped(self):
        self.assertEqual(verdict(runs(), "energy_per_um", corners=["tt"]).state, "SKIP")
        self.assertEqual(verdict(runs(), "energy_hand", corners=["ff"]).state, "SKIP")
        self.assertEqual(verdict(runs(ss={"gm_peak_v_085": 2.0}), "gate_peak", corners=["tt", "ff"]).state, "PASS")

    def test_no_hand_estimate_widths_or_area_fails(self):
        self.assertEqual(verdict(runs(), "energy_hand", hand=None).state, "FAIL")
        self.assertEqual(verdict(runs(), "fall_hand", hand=None).state, "FAIL")
        self.assertEqual(verdict(runs(), "energy_per_um", widths=None).state, "FAIL")
        self.assertEqual(verdict(runs(), "area", area=None).state, "FAIL")

    def test_missing_figure_is_listed(self):
        self.assertEqual(branch_bench.missing(figures(gb_fall_ps_045=None)), ["gb_fall_ps_045"])
        self.assertEqual(branch_bench.missing(figures(gbd_turnon_ps_085=None, pull_lower_v_end=None)),
                         ["gbd_turnon_ps_085", "pull_lower_v_end"])
        self.assertEqual(branch_bench.missing(figures()), [])

    def test_complete_log_parses(self):
        found = parse_log(log_text(figures()))
        self.assertEqual(branch_bench.missing(found), [])
        self.assertEqual(found["pedestal_mv_045"], 1.0)

    def test_log_with_an_error_line_fails(self):
        with self.assertRaisesRegex(BenchError, "ngspice error"):
            parse_log((CASES / "error_log.txt").read_text())

    def test_garbled_value_fails(self):
        for garbled in ("droop_up_mv = 4.5e+01.3", "droop_up_mv = nan", "droop_up_mv = failed", "droop_up_mv ="):
            with self.assertRaises(BenchError, msg=garbled):
                parse_log(log_text(figures()) + "\n" + garbled)


class Netlist(unittest.TestCase):
    def cell(self, name="branch.spice"):
        return branch_bench.read_cell((CASES / name).read_text())

    def test_cell_and_pin_order_are_read(self):
        cell = self.cell()
        self.assertEqual(cell.name, "branch_c3")
        self.assertEqual(cell.ports, ("vss", "vdd", "phi", "in", "vcm", "b", "t"))

    def test_fingers_and_multipliers_are_summed(self):
        self.assertEqual(branch_bench.switch_widths(self.cell()), WIDTHS)

    def test_netlist_without_the_top_switch_fails(self):
        with self.assertRaisesRegex(BenchError, "no top switch"):
            branch_bench.switch_widths(self.cell("no_top_switch.spice"))

    def test_netlist_without_the_bottom_dummy_fails(self):
        with self.assertRaisesRegex(BenchError, "no bottom dummy"):
            branch_bench.switch_widths(self.cell("no_bottom_dummy.spice"))

    def test_netlist_without_the_pins_fails(self):
        text = (CASES / "branch.spice").read_text().replace(".subckt branch_c3 vss vdd phi in vcm b t", ".subckt branch_c3 vss vdd phi in b t")
        with self.assertRaisesRegex(BenchError, "no subcircuit with the pins"):
            branch_bench.read_cell(text)

    def test_unprobed_net_fails(self):
        with mock.patch.dict(branch_bench.NETS, {"gbd": "gate_bottom_dummy"}):
            with self.assertRaisesRegex(BenchError, "gate_bottom_dummy"):
                branch_bench.check_probes(self.cell())

    def test_net_table_moves_the_switch_search(self):
        text = (CASES / "branch.spice").read_text().replace(" gbd ", " gate_bottom_dummy ")
        with self.assertRaisesRegex(BenchError, "no bottom dummy"):
            branch_bench.switch_widths(branch_bench.read_cell(text))
        with mock.patch.dict(branch_bench.NETS, {"gbd": "gate_bottom_dummy"}):
            self.assertEqual(branch_bench.switch_widths(branch_bench.read_cell(text))["bottom dummy"], 2.5)

    def pull_downs(self, text):
        return [(device.name, upper, lower) for device, upper, lower in branch_bench.pull_downs(branch_bench.read_cell(text))]

    def test_pull_downs_are_the_nfets_from_gm_to_vss(self):
        self.assertEqual(self.pull_downs((CASES / "branch.spice").read_text()), [("X6", "vpull", "0"), ("X7", "vpull", "0")])

    def test_stacked_pull_down_is_found(self):
        text = (CASES / "branch.spice").read_text().replace("X6 gm ckb vss", "X6 gm ckb stack").replace("X7 vss ckb gm", "X7 vss pd stack")
        self.assertEqual(self.pull_downs(text.replace(".ends", "Cw9 stack vss 1e-15\n.ends")), [("X6", "vpull", "stack0"), ("X7", "stack0", "0")])

    def test_stack_through_a_net_that_drives_a_gate_is_not_a_pull_down(self):
        text = (CASES / "branch.spice").read_text().replace("X6 gm ckb vss", "X6 gm ckb stack").replace("X7 vss ckb gm", "X7 vss pd stack")
        self.assertEqual(self.pull_downs(text.replace("X8 ckb ck vdd", "X8 ckb stack vdd")), [])

    def stacked(self):
        text = (CASES / "branch.spice").read_text().replace("X6 gm ckb vss", "X6 gm pd stack").replace("X7 vss ckb gm", "X7 vss ckb stack")
        return branch_bench.read_cell(text.replace(".ends", "Cw9 stack vss 1e-15\n.ends"))

    def test_stack_gates_are_found_by_their_place_in_the_stack(self):
        self.assertEqual(branch_bench.stack_gates(self.stacked()), {"pull_upper": "pd", "pull_lower": "ckb"})

    def test_single_pull_down_gives_its_gate_for_both(self):
        self.assertEqual(branch_bench.stack_gates(self.cell()), {"pull_upper": "ckb", "pull_lower": "ckb"})

    def test_pull_down_with_gates_on_several_nets_fails(self):
        text = (CASES / "branch.spice").read_text().replace("X7 vss ckb gm", "X7 vss ck gm")
        with self.assertRaisesRegex(BenchError, "upper devices .* gates on ck, ckb"):
            branch_bench.stack_gates(branch_bench.read_cell(text))

    def test_no_pull_down_fails(self):
        text = (CASES / "branch.spice").read_text().replace("X6 gm ckb vss", "X6 gm ckb ckb").replace("X7 vss ckb gm", "X7 ckb ckb gm")
        with self.assertRaisesRegex(BenchError, "no nfet, alone or in a stack of two"):
            branch_bench.stack_gates(branch_bench.read_cell(text))

    def test_capacitor_plates(self):
        self.assertEqual(branch_bench.capacitor_plates(self.cell()), {"cpm", "cnm", "cnb", "cpb"})


class Inputs(unittest.TestCase):
    def test_bank_is_read(self):
        self.assertEqual(branch_bench.read_load(CASES / "bank.toml"), {"capacitance_ff": 158.926, "top_ff": 18.319, "bottom_ff": 32.003})

    def test_bank_without_c3_fails(self):
        with self.assertRaisesRegex(BenchError, r"no table \[c3\]"):
            branch_bench.read_load(CASES / "bank_no_c3.toml")

    def test_garbled_bank_fails(self):
        with self.assertRaisesRegex(BenchError, "top_ff = '18.319 fF', not a positive number"):
            branch_bench.read_load(CASES / "bank_garbled.toml")
        with self.assertRaisesRegex(BenchError, "not TOML"):
            branch_bench.read_load(CASES / "bank_not_toml.toml")
        with self.assertRaisesRegex(BenchError, "does not exist"):
            branch_bench.read_load(CASES / "absent.toml")

    def test_bank_values_that_are_not_positive_numbers_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bank.toml"
            for value in ("0", "-18.3", "nan", "inf", "true", "[18.3]"):
                path.write_text(f"[c3]\ncapacitance_ff = 158.9\ntop_ff = {value}\nbottom_ff = 32.0\n")
                with self.assertRaises(BenchError, msg=value):
                    branch_bench.read_load(path)
            path.write_text("[c3]\ncapacitance_ff = 158.9\nbottom_ff = 32.0\n")
            with self.assertRaisesRegex(BenchError, "no key top_ff"):
                branch_bench.read_load(path)

    def test_lef_area_is_read(self):
        self.assertEqual(branch_bench.read_areas([CASES / "branch.lef"]), {"branch_c3": 492.0})

    def test_lef_areas_of_every_branch_cell(self):
        areas = branch_bench.read_areas([CASES / "branch_cells.lef"])
        self.assertEqual(sorted(areas), list(branch_bench.BRANCH_CELLS))
        self.assertEqual(areas["branch_c3"], 492.0)
        self.assertEqual(areas["branch_c1"], 190.0)

    def test_lef_without_size_fails(self):
        with self.assertRaisesRegex(BenchError, "MACRO branch_c3 .* has no SIZE line"):
            branch_bench.read_areas([CASES / "no_size.lef"])

    def test_missing_or_empty_lef_fails(self):
        with self.assertRaisesRegex(BenchError, "does not exist"):
            branch_bench.read_areas([CASES / "absent.lef"])
        with self.assertRaisesRegex(BenchError, "no complete MACRO"):
            branch_bench.read_areas([CASES / "bank.toml"])


class Deck(unittest.TestCase):
    def deck(self):
        cell = branch_bench.read_cell((CASES / "branch.spice").read_text())
        load = branch_bench.read_load(CASES / "bank.toml")
        with mock.patch.object(branch_bench, "corner_header", return_value="* KIT"):
            return branch_bench.corner_deck("tt", Path("/cells/branch_c3.spice"), cell, load)

    def test_instances_follow_the_netlist_pins(self):
        lines = self.deck().splitlines()
        self.assertIn("xprev vss vddp phip in vcmp bp tp branch_c3", lines)
        self.assertIn("xdut vss vdd phi in vcm b t branch_c3", lines)
        self.assertIn("xnext vss vddn phin in vcmn bn tn branch_c3", lines)

    def test_pull_down_gates_are_probed_by_their_nets(self):
        text = self.deck()
        self.assertIn("find v(xdut.ckb) at=$&fall_high", text)
        self.assertNotIn("pull_upper)", text)

    def test_deck_without_the_previous_branch_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "branch_cell.sp"
            deck.write_text(branch_bench.DECK.read_text().replace("xprev in tp bp vcmp phip vddp vss branch\n", ""))
            with mock.patch.object(branch_bench, "DECK", deck):
                with self.assertRaisesRegex(BenchError, "needs 3 instances"):
                    self.deck()

    def test_kit_netlist_and_load_are_filled_in(self):
        lines = self.deck().splitlines()
        self.assertEqual(lines[1], "* KIT")
        self.assertIn(".include /cells/branch_c3.spice", lines)
        self.assertIn(".param load_capacitance=158.926f load_top=18.319f load_bottom=32.003f", lines)

    def test_probes_follow_the_net_table(self):
        with mock.patch.dict(branch_bench.NETS, {"gb": "gate_bottom"}):
            text = self.deck()
        self.assertIn("v(xdut.gate_bottom)", text)
        self.assertNotIn("v(xdut.gb)", text)

    def test_deck_without_its_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "branch_cell.sp"
            deck.write_text(branch_bench.DECK.read_text().replace(".include branch_load.spice\n", ""))
            with mock.patch.object(branch_bench, "DECK", deck):
                with self.assertRaisesRegex(BenchError, "branch_load.spice"):
                    self.deck()


class Hand(unittest.TestCase):
    def setUp(self):
        self.cell = branch_bench.read_cell((CASES / "branch.spice").read_text())
        fets = [device for device in self.cell.devices if device.is_fet()]
        self.operating = {}
        for index, _ in enumerate(fets):
            self.operating.update({f"gate_f_{index}": 2e-15, f"drain_f_{index}": 1e-15, f"source_f_{index}": 0.5e-15})

    def test_net_capacitance_adds_wiring_and_devices(self):
        found = branch_bench.net_capacitance(self.cell, self.operating)
        # gm carries the gates of X0, X1, X2 and X11, the drain of X6, the source of X7 and 2.5 fF of wiring
        self.assertAlmostEqual(found["gm"], 4 * 2e-15 + 1e-15 + 0.5e-15 + 2.5e-15)
        # ck carries the gate of X8 and 1.5 fF of coupling to ckb
        self.assertAlmostEqual(found["ck"], 2e-15 + 1.5e-15)

    def test_missing_operating_figure_fails(self):
        del self.operating["gate_f_3"]
        with self.assertRaisesRegex(BenchError, "gate_f_3"):
            branch_bench.net_capacitance(self.cell, self.operating)

    def test_energy_counts_gates_and_clock_nets_only(self):
        capacitance = {"gm": 10e-15, "gd": 4e-15, "ck": 5e-15, "ckb": 6e-15, "in": 50e-15, "t": 50e-15, "vdd": 9e-15,
                       "cpm": 20e-15, "cnm": 20e-15, "cnb": 8e-15}
        energy, terms = branch_bench.hand_energy(self.cell, capacitance, {"gm": 1.7, "gd": 1.3}, 1.2)
        self.assertEqual([net for net, _, _ in terms], ["ck", "ckb", "gd", "gm"])
        self.assertAlmostEqual(energy, (10 * 1.7 + 4 * 1.3 + 5 * 1.2 + 6 * 1.2) * 1.2)

    @staticmethod
    def sweep(function, top=2.0, points=400):
        found = []
        for index in range(points + 1):
            volts = top * index / points
            found.append((volts, dict(zip(("supply", "start", "end"), function(volts)))))
        return found

    def test_fall_at_constant_current_is_charge_over_current(self):
        sweep = self.sweep(lambda volts: (2e-3, 1e-3, 1e-3))
        self.assertAlmostEqual(branch_bench.hand_fall({"gm": 40e-15}, sweep, 1.7, "supply"), 40e-15 * 0.8 * 1.7 / 2e-3 * 1e12, places=6)

    def test_fall_through_a_resistor_is_its_time_constant_times_ln_9(self):
        sweep = self.sweep(lambda volts: (volts / 500.0, 1e-3, 1e-3))
        self.assertAlmostEqual(branch_bench.hand_fall({"gm": 40e-15}, sweep, 1.5, "supply"), 500.0 * 40e-15 * math.log(9) * 1e12, places=2)

    def test_driven_fall_moves_from_the_start_to_the_end_current(self):
        sweep = self.sweep(lambda volts: (2e-3, 1e-3, 3e-3))
        expected = 40e-15 * 0.8 * 1.5 / (3e-3 - 1e-3) * math.log(3) * 1e12
        self.assertAlmostEqual(branch_bench.hand_fall({"gm": 40e-15}, sweep, 1.5, "driven"), expected, places=3)

    def test_fall_beyond_the_sweep_fails(self):
        with self.assertRaisesRegex(BenchError, "covers 0.000 V to 1.000 V, not 0.120 V to 1.080 V"):
            branch_bench.hand_fall({"gm": 40e-15}, self.sweep(lambda volts: (2e-3, 1e-3, 1e-3), top=1.0), 1.2, "supply")

    def test_fall_without_current_fails(self):
        sweep = self.sweep(lambda volts: (2e-3, 0.0, 1e-3))
        with self.assertRaisesRegex(BenchError, "no current at .* in the driven sweep"):
            branch_bench.hand_fall({"gm": 40e-15}, sweep, 1.5, "driven")

    def test_sweep_is_read(self):
        sweep = branch_bench.read_sweep(CASES / "pull_down.txt")
        self.assertEqual(len(sweep), 4)
        self.assertEqual(sweep[2], (1.0, {"supply": 2e-3, "start": 1e-3, "end": 1.6e-3}))

    def test_garbled_or_missing_sweep_fails(self):
        with self.assertRaisesRegex(BenchError, "not 3 pairs of numbers"):
            branch_bench.read_sweep(CASES / "pull_down_garbled.txt")
        with self.assertRaisesRegex(BenchError, "cannot be read"):
            branch_bench.read_sweep(CASES / "absent.txt")
        with self.assertRaisesRegex(BenchError, "holds 1 points"):
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "pull_down.txt"
                path.write_text((CASES / "pull_down.txt").read_text().splitlines()[0] + "\n")
                branch_bench.read_sweep(path)

    def test_operating_deck_copies_every_fet_and_the_pull_downs(self):
        drives = {"pull_upper_v_start": 0.9, "pull_upper_v_end": 1.1, "pull_lower_v_start": 1.15, "pull_lower_v_end": 1.19}
        text = branch_bench.operating_deck(self.cell, "* KIT", 1.2, 1.6, drives)
        lines = text.splitlines()
        fets = sum(device.is_fet() for device in self.cell.devices)
        self.assertEqual(sum(line.startswith("xg") for line in lines), fets)
        self.assertEqual(sum(line.startswith("xj") for line in lines), fets)
        pulls = [line for line in lines if line.startswith("xp")]
        self.assertEqual([line.split()[1:4] for line in pulls],
                         [["drain_supply", "upper_supply", "0"]] * 2 + [["drain_start", "upper_start", "0"]] * 2
                         + [["drain_end", "upper_end", "0"]] * 2)
        self.assertIn("sky130_fd_pr__nfet_01v8 w=4 l=0.15", pulls[0])
        self.assertIn("vupper_start upper_start 0 0.9", lines)
        self.assertIn("vlower_end lower_end 0 1.19", lines)
        self.assertIn("vupper_supply upper_supply 0 1.2", lines)
        self.assertIn("dc vpull 0 1.604 0.008", lines)
        self.assertIn("let gate_f_8 = @m.xg8.msky130_fd_pr__pfet_01v8[cgg]", text)
        self.assertIn("vmid vmid 0 0.6", lines)

    def test_operating_deck_gives_each_device_of_a_stack_its_own_gate(self):
        text = (CASES / "branch.spice").read_text().replace("X6 gm ckb vss", "X6 gm pd stack").replace("X7 vss ckb gm", "X7 vss ckb stack")
        cell = branch_bench.read_cell(text.replace(".ends", "Cw9 stack vss 1e-15\n.ends"))
        drives = {"pull_upper_v_start": 0.9, "pull_upper_v_end": 1.1, "pull_lower_v_start": 1.15, "pull_lower_v_end": 1.19}
        pulls = [line.split()[1:4] for line in branch_bench.operating_deck(cell, "* KIT", 1.2, 1.6, drives).splitlines()
                 if line.startswith("xp") and line.split()[0].endswith("_start")]
        self.assertEqual(pulls, [["drain_start", "upper_start", "stack0_start"], ["stack0_start", "lower_start", "0"]])

    def test_netlist_without_a_pull_down_fails(self):
        text = (CASES / "branch.spice").read_text().replace("X6 gm ckb vss", "X6 gm ckb ckb").replace("X7 vss ckb gm", "X7 ckb ckb gm")
        with self.assertRaisesRegex(BenchError, "no nfet, alone or in a stack of two, from gm to vss"):
            branch_bench.hand_estimates(branch_bench.read_cell(text), figures(), Path("/nonexistent"))


class Main(unittest.TestCase):
    """The whole bench with the ngspice runs replaced by fixed figures."""

    def main(self, *extra, found=None, netlist="branch.spice", bank="bank.toml", lef=("branch_cells.lef",)):
        found = runs() if found is None else found
        hand = dict(HAND, terms=[("gm", 40e-15, 1.7)], capacitance=40e-15, currents={"90%": 2e-3, "10%": 1e-3})
        arguments = ["--netlist", str(CASES / netlist), "--bank", str(CASES / bank), "--runs", "/nonexistent"]
        for name in lef:
            arguments += ["--lef", str(CASES / name)]

        def run_corners(corners, *_):
            return {corner: (found[corner], 20.0) if found.get(corner) else BenchError("ngspice exited with 1") for corner in corners}

        printed = io.StringIO()
        with mock.patch.object(branch_bench, "run_corners", side_effect=run_corners) as run, \
                mock.patch.object(branch_bench, "hand_estimates", return_value=hand), contextlib.redirect_stdout(printed):
            result = branch_bench.main(arguments + list(extra))
        return result, printed.getvalue(), run

    def test_passing_run_exits_0(self):
        result, printed, _ = self.main()
        self.assertEqual(result, 0, printed)
        self.assertIn("branch_c1 area_um2 = 190.00", printed)
        self.assertIn("branch_c3 area_um2 = 492.00", printed)
        self.assertIn("ff energy_vdd_per_um_fj = 14.902", printed)
        self.assertIn("ff energy_vcm_per_um_fj = 0.392157", printed)
        self.assertIn("ff energy_per_um_fj = 15.2941", printed)
        self.assertIn("hand pull_down_current_ua at 90% of the peak = 2000", printed)
        self.assertIn("branch bench passed", printed)

    def test_pedestal_table_has_the_falls_beside_it(self):
        _, printed, _ = self.main(found=runs(ss={"pedestal_mv_065": -3.25, "gm_fall_ps_065": 61.5, "gb_fall_ps_065": 48.25}))
        lines = printed.splitlines()
        header = lines.index("pedestal in mV, with the falls of gm and gb in ps")
        self.assertEqual(lines[header + 1].split(), ["in", "tt", "mV", "gm", "ps", "gb", "ps", "ss", "mV", "gm", "ps", "gb", "ps",
                                                     "ff", "mV", "gm", "ps", "gb", "ps"])
        row = lines[header + 5]
        self.assertTrue(row.startswith("0.65 V"), row)
        self.assertEqual(row.split()[5:8], ["-3.250", "61.5", "48.2"])
        self.assertEqual(len(lines[header + 2:header + 8]), len(branch_bench.LEVELS))

    def test_missed_budget_not_held_exits_0(self):
        result, printed, _ = self.main(found=runs(ss={"pedestal_mv_035": 3.0}))
        self.assertEqual(result, 0, printed)
        self.assertIn("MISS pedestal", printed)

    def test_missed_budget_held_exits_1(self):
        result, printed, _ = self.main("--held", "pedestal", found=runs(ss={"pedestal_mv_035": 3.0}))
        self.assertEqual(result, 1)
        self.assertIn("held budget missed: pedestal", printed)

    def test_held_budget_that_passes_exits_0(self):
        result, printed, _ = self.main("--held", "pedestal", "--held", "gate_peak", found=runs(ss={"droop_up_mv": 1.5}))
        self.assertEqual(result, 0, printed)
        self.assertIn("MISS droop", printed)

    def test_held_budget_skipped_exits_1(self):
        result, printed, _ = self.main("--held", "energy_per_um", "--corner", "tt")
        self.assertEqual(result, 1)
        self.assertIn("SKIP energy_per_um", printed)

    def test_failed_run_exits_1(self):
        found = runs()
        found["ss"] = None
        result, printed, _ = self.main(found=found)
        self.assertEqual(result, 1)
        self.assertIn("FAIL run_ss: ngspice exited with 1", printed)
        self.assertIn("FAIL gate_peak: no figures from corner ss", printed)

    def test_missing_figure_exits_1(self):
        result, printed, _ = self.main(found=runs(tt={"pedestal_mv_055": None}))
        self.assertEqual(result, 1)
        self.assertIn("FAIL run_tt: missing figures pedestal_mv_055", printed)
        self.assertIn("FAIL pedestal: no figures from corner tt", printed)

    def test_bad_inputs_fail_before_any_run(self):
        cases = ((dict(netlist="absent.spice"), "FAIL netlist: .* does not exist"),
                 (dict(netlist="no_top_switch.spice"), "FAIL netlist: the netlist has no top switch"),
                 (dict(bank="bank_no_c3.toml"), r"FAIL bank: .* has no table \[c3\]"),
                 (dict(bank="absent.toml"), "FAIL bank: .* does not exist"),
                 (dict(lef=("no_size.lef",)), "FAIL lef: MACRO branch_c3 .* has no SIZE line"),
                 (dict(lef=("absent.lef",)), "FAIL lef: .* does not exist"),
                 (dict(lef=()), r"FAIL lef: no LEF given"))
        for changes, message in cases:
            result, printed, run = self.main(**changes)
            self.assertEqual(result, 1, changes)
            self.assertRegex(printed, message)
            self.assertIn("branch bench FAILED", printed)
            run.assert_not_called()

    def test_lef_without_the_cell_fails(self):
        result, printed, run = self.main("--cell", "branch")
        self.assertEqual(result, 1)
        self.assertIn("FAIL lef: no MACRO branch in", printed)
        run.assert_not_called()

    def test_lef_without_every_branch_cell_fails(self):
        result, printed, run = self.main(lef=("branch.lef",))
        self.assertEqual(result, 1)
        self.assertIn("FAIL lef: no MACRO branch_c1, branch_c2, branch_c4 in", printed)
        run.assert_not_called()


if __name__ == "__main__":
    unittest.main()
