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

CASES = ROOT / "tests" / "cases" / "bank_bench"
CAPACITORS = [("xc1", "t1", "b1", 3, 1.6, 1.6), ("xc3", "t3", "b3", 25, 1.6, 1.6)]
UNIT = 6.125e-15
REFERENCE = [bank_bench.Branch(index, units, sign, 0.0, 0.0)
             for index, units, sign in ((1, 3, 1), (2, 15, 1), (3, 25, 1), (4, 1, 0), (5, 25, -1), (6, 15, -1), (7, 3, -1))]


def figures(c1, c3):
    return {"c1_ff": c1, "c1_top_ff": 1.0, "c1_bottom_ff": 2.0, "c3_ff": c3, "c3_top_ff": 3.0, "c3_bottom_ff": 4.0}


class Parasitics(unittest.TestCase):
    def test_written_figures_read_back(self):
        import tomllib
        share = {"reference": 3, "weight": {1: 11.3249}, "leak": {}, "gain": 97.3}
        table = tomllib.loads(bank_bench.parasitics_toml(figures(19.1, 158.9), CAPACITORS, share))
        self.assertEqual(table["c1"], {"units": 3, "capacitance_ff": 19.1, "top_ff": 1.0, "bottom_ff": 2.0, "share_error_pct": 11.3249})
        self.assertEqual(table["c3"], {"units": 25, "capacitance_ff": 158.9, "top_ff": 3.0, "bottom_ff": 4.0})

    def test_parked_capacitor_carries_its_leak(self):
        import tomllib
        share = {"reference": 3, "weight": {}, "leak": {1: 0.3797}, "gain": 97.3}
        table = tomllib.loads(bank_bench.parasitics_toml(figures(6.4, 158.9), CAPACITORS, share))
        self.assertEqual(table["c1"]["share_leak_pct"], 0.3797)
        self.assertNotIn("share_error_pct", table["c1"])

    def test_missing_figure_fails(self):
        broken = figures(19.1, 158.9)
        del broken["c3_top_ff"]
        with self.assertRaises(KeyError):
            bank_bench.parasitics_toml(broken, CAPACITORS, {"reference": 3, "weight": {}, "leak": {}, "gain": 97.3})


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


# SHARE

def shared(weight=None, leak=None, gain=97.0):
    return {"reference": 3, "weight": {1: 0.0, 7: 0.0} if weight is None else weight,
            "leak": {4: 0.0} if leak is None else leak, "gain": gain}


def verdicts(found, corners=None):
    return {name: (state, text) for state, name, text in bank_bench.judge_share(found, corners or list(found))}


class ShareBudgets(unittest.TestCase):
    def test_weight_just_inside_passes(self):
        state, text = verdicts({"tt": shared({1: 0.2999, 7: -0.2999})})["share_weight"]
        self.assertEqual(state, "PASS", text)

    def test_weight_just_past_misses_on_either_side(self):
        for value in (0.3001, -0.3001):
            self.assertEqual(verdicts({"tt": shared({1: 0.0, 7: value})})["share_weight"][0], "MISS", value)

    def test_leak_just_past_misses_on_either_side(self):
        self.assertEqual(verdicts({"tt": shared(leak={4: 0.0999})})["share_leak"][0], "PASS")
        for value in (0.1001, -0.1001):
            self.assertEqual(verdicts({"tt": shared(leak={4: value})})["share_leak"][0], "MISS", value)

    def test_gain_just_below_misses(self):
        self.assertEqual(verdicts({"tt": shared(gain=95.0)})["share_gain"][0], "PASS")
        self.assertEqual(verdicts({"tt": shared(gain=94.999)})["share_gain"][0], "MISS")

    def test_worst_weight_in_either_order(self):
        for weight in ({1: 0.1, 7: -0.5}, {7: -0.5, 1: 0.1}):
            state, text = verdicts({"tt": shared(weight)})["share_weight"]
            self.assertEqual(state, "MISS")
            self.assertIn("c7 -0.500 %", text)

    def test_worst_weight_over_corners_in_either_order(self):
        runs = {"tt": shared({1: 0.2}), "ff_cold": shared({1: -0.4})}
        for corners in (["tt", "ff_cold"], ["ff_cold", "tt"]):
            self.assertIn("c1 -0.400 % of N_k / N_ref at ff_cold", verdicts(runs, corners)["share_weight"][1])

    def test_worst_leak_over_corners_in_either_order(self):
        runs = {"tt": shared(leak={4: 0.05}), "ss_hot": shared(leak={4: 0.12})}
        for corners in (["tt", "ss_hot"], ["ss_hot", "tt"]):
            state, text = verdicts(runs, corners)["share_leak"]
            self.assertEqual(state, "MISS")
            self.assertIn("at ss_hot", text)

    def test_least_gain_in_either_order(self):
        runs = {"tt": shared(gain=97.0), "ff_cold": shared(gain=94.0)}
        for corners in (["tt", "ff_cold"], ["ff_cold", "tt"]):
            state, text = verdicts(runs, corners)["share_gain"]
            self.assertEqual(state, "MISS")
            self.assertIn("94.00 % at ff_cold", text)

    def test_corner_without_figures_fails(self):
        self.assertEqual(bank_bench.judge_share({"tt": shared()}, ["tt", "ss_hot"])[0][0], "FAIL")


class ShareAgreement(unittest.TestCase):
    def test_just_inside_passes(self):
        state, _, text = bank_bench.judge_agreement(shared({1: 1.0, 7: -2.0}, {4: 0.3}, 97.0),
                                                    shared({1: 1.0499, 7: -2.0}, {4: 0.3}, 97.0999))
        self.assertEqual(state, "PASS", text)

    def test_just_past_fails(self):
        base = shared({1: 1.0, 7: -2.0}, {4: 0.3}, 97.0)
        for other in (shared({1: 1.0501, 7: -2.0}, {4: 0.3}, 97.0), shared({1: 1.0, 7: -2.0501}, {4: 0.3}, 97.0),
                      shared({1: 1.0, 7: -2.0}, {4: 0.2499}, 97.0), shared({1: 1.0, 7: -2.0}, {4: 0.3}, 96.8999)):
            self.assertEqual(bank_bench.judge_agreement(base, other)[0], "FAIL", other)

    def test_swapped_sign_and_factor_of_two_fail(self):
        base = shared({1: 11.28, 7: -23.36}, {4: 0.39}, 97.31)
        for other in (shared({1: 11.28, 7: 23.36}, {4: 0.39}, 97.31), shared({1: 11.28, 7: -23.36}, {4: 0.78}, 97.31),
                      shared({1: 11.28, 7: -23.36}, {4: 0.39}, 48.65)):
            self.assertEqual(bank_bench.judge_agreement(base, other)[0], "FAIL", other)

    def test_largest_difference_in_either_order(self):
        for first, second in (({1: 1.0, 7: 2.0}, {1: 1.01, 7: 2.2}), ({7: 2.0, 1: 1.0}, {7: 2.2, 1: 1.01})):
            what, difference, _ = bank_bench.largest_difference(shared(first), shared(second))
            self.assertEqual(what, "c7 weight error")
            self.assertAlmostEqual(difference, -0.2)


class ShareControl(unittest.TestCase):
    def test_just_inside_passes(self):
        results = {"ngspice": shared({1: 0.0009, 7: -0.0009}, {4: 0.0009}, 100.0009), "charge": shared(gain=100.0)}
        self.assertEqual(bank_bench.judge_control(results)[0], "PASS")

    def test_just_past_fails(self):
        for found in (shared({1: 0.0011, 7: 0.0}, gain=100.0), shared(leak={4: -0.0011}, gain=100.0),
                      shared(gain=99.9989)):
            self.assertEqual(bank_bench.judge_control({"ngspice": shared(gain=100.0), "charge": found})[0], "FAIL", found)

    def test_largest_departure_in_either_order(self):
        for results in ({"ngspice": shared({1: 0.0, 7: 0.0}, gain=100.0), "charge": shared({1: 0.01, 7: 0.0}, gain=100.0)},
                        {"charge": shared({1: 0.01, 7: 0.0}, gain=100.0), "ngspice": shared({1: 0.0, 7: 0.0}, gain=100.0)}):
            state, _, text = bank_bench.judge_control(results)
            self.assertEqual(state, "FAIL")
            self.assertIn("c1 weight, charge", text)


class ShareFigures(unittest.TestCase):
    BRANCHES = [bank_bench.Branch(1, 2, 1, 0.0, 0.0), bank_bench.Branch(2, 1, 0, 0.0, 0.0), bank_bench.Branch(3, 2, -1, 0.0, 0.0)]

    def test_errors_leak_and_gain_with_signs(self):
        offset = 1e-6
        frames = {"frame0_v": offset, "frame1_v": offset + 0.05, "frame2_v": offset + 0.001, "frame3_v": offset - 0.049,
                  "frame4_v": offset + 0.098}
        found = bank_bench.share_figures(frames, self.BRANCHES)
        self.assertEqual(found["reference"], 1)
        self.assertEqual(list(found["weight"]), [3])
        self.assertAlmostEqual(found["weight"][3], 2.0)
        self.assertAlmostEqual(found["leak"][2], 2.0)
        self.assertAlmostEqual(found["gain"], 98.0)

    def test_missing_frame_fails(self):
        with self.assertRaises(BenchError):
            bank_bench.share_figures({"frame0_v": 0.0, "frame1_v": 0.05, "frame2_v": 0.0, "frame3_v": -0.05}, self.BRANCHES)

    def test_reference_without_response_fails(self):
        frames = {f"frame{number}_v": 0.0 for number in range(5)}
        with self.assertRaises(BenchError):
            bank_bench.share_figures(frames, self.BRANCHES)

    def test_reference_is_the_largest_positive_branch_in_either_order(self):
        small, large = bank_bench.Branch(1, 3, 1, 0.0, 0.0), bank_bench.Branch(2, 25, 1, 0.0, 0.0)
        negative = bank_bench.Branch(3, 40, -1, 0.0, 0.0)
        self.assertEqual(bank_bench.reference_branch([small, large, negative]).index, 2)
        self.assertEqual(bank_bench.reference_branch([bank_bench.Branch(1, 25, 1, 0.0, 0.0), bank_bench.Branch(2, 3, 1, 0.0, 0.0),
                                                      negative]).index, 1)

    def test_reference_log_reads_back(self):
        figures = bank_bench.read_share_log((CASES / "share_log.txt").read_text(), REFERENCE)
        found = bank_bench.share_figures(figures, REFERENCE)
        self.assertEqual(found["reference"], 3)
        self.assertEqual(sorted(found["weight"]), [1, 2, 5, 6, 7])
        self.assertGreater(figures["junction_f_per_um"], 0)

    def test_bad_logs_fail(self):
        for name in ("share_log_missing_frame.txt", "share_log_garbled.txt", "share_log_error.txt"):
            with self.assertRaises(BenchError, msg=name):
                bank_bench.read_share_log((CASES / name).read_text(), REFERENCE)


class ChargeConservation(unittest.TestCase):
    """The solver on hand-made networks, against answers worked by hand. Every voltage is taken from vcm and the step
    is s, so the figures are ratios."""

    def test_joining_two_capacitors(self):
        capacitors = [("a", "vss", 2e-15), ("b", "vss", 1e-15)]
        after = bank_bench.settle(capacitors, {"vss": 0.0}, [["a", "b"]], {"a": 0.9, "b": 0.0, "vss": 0.0})
        self.assertAlmostEqual(after["a"], 0.6)
        self.assertAlmostEqual(after["b"], 0.6)

    def test_floating_pair_keeps_its_difference(self):
        capacitors = [("a", "b", 1e-15)]
        after = bank_bench.settle(capacitors, {}, [["a"], ["b"]], {"a": 0.7, "b": 0.6})
        self.assertAlmostEqual(after["a"] - after["b"], 0.1)

    def test_three_branches_with_coupling_to_the_parked_plate(self):
        # Branch 1 (+), 2 (parked) and 3 (-) of 1 fF, t1 coupled to t2 by 1 fF, b1 loaded by 1 fF, 1 fF on out and
        # outb. In the step of branch 1, t2 follows t1 while branch 2 floats, and its sample then pulls the held
        # t1 and b1 to s/3 and -s/3. Sharing gives out = s/12, outb = -5s/24, so r1 = 7s/24.
        # In the step of branch 2, t1 and b1 are pulled to 2s/3 and s/3 and the share gives r2 = s/12, a leak of
        # 2/7. Branch 3 has no coupling and gives r3 = -3s/8, so its weight is -9/7 of branch 1's. The aligned sum is
        # r1 - r3 = 2s/3.
        ports, wiring, mims = bank_bench.read_bank((CASES / "hand.spice").read_text())
        branches = [bank_bench.Branch(1, 1, 1, 0.0, 0.0), bank_bench.Branch(2, 1, 0, 0.0, 0.0),
                    bank_bench.Branch(3, 1, -1, 0.0, 0.0)]
        self.assertEqual(mims, [])
        capacitors = bank_bench.bench_capacitors(wiring, branches, 0.0, 1e-15)
        frames = bank_bench.charge_frames(capacitors, branches, 0.6)
        step = bank_bench.STEP_V
        self.assertAlmostEqual(frames["frame0_v"], 0.0, places=12)
        self.assertAlmostEqual(frames["frame1_v"], 7 * step / 24, places=12)
        self.assertAlmostEqual(frames["frame2_v"], step / 12, places=12)
        self.assertAlmostEqual(frames["frame3_v"], -3 * step / 8, places=12)
        found = bank_bench.share_figures(frames, branches)
        self.assertAlmostEqual(found["leak"][2], 200 / 7)
        self.assertAlmostEqual(found["weight"][3], -200 / 7)
        self.assertAlmostEqual(found["gain"], 200 / 3)

    def test_junction_on_a_top_plate(self):
        # Branches of 2 fF, + and -, 1 fF of junction on t1 and 1 fF on out and outb. The step of branch 1 puts 3s
        # fF on out and -2s on outb, which settle at s/2 and 0. The step of branch 2 settles at -s/7 and 2s/7.
        # So r2 / r1 = -6/7, an error of +100/7 %, and the aligned gain is 13/14.
        wiring = [("t1", "b1", 2e-15), ("t2", "b2", 2e-15)]
        branches = [bank_bench.Branch(1, 1, 1, 1.0, 0.0), bank_bench.Branch(2, 1, -1, 0.0, 0.0)]
        capacitors = bank_bench.bench_capacitors(wiring, branches, 1e-15, 1e-15)
        frames = bank_bench.charge_frames(capacitors, branches, 0.6)
        step = bank_bench.STEP_V
        self.assertAlmostEqual(frames["frame1_v"], step / 2, places=12)
        self.assertAlmostEqual(frames["frame2_v"], -3 * step / 7, places=12)
        found = bank_bench.share_figures(frames, branches)
        self.assertAlmostEqual(found["weight"][2], 100 / 7)
        self.assertAlmostEqual(found["gain"], 100 * 13 / 14)

    def test_ideal_bank_has_no_error(self):
        branches = [bank_bench.Branch(k, units, sign, 0.0, 0.0) for k, units, sign in ((1, 3, 1), (2, 25, 1), (3, 1, 0), (4, 25, -1), (5, 3, -1))]
        capacitors = [(branch.top, branch.bottom, branch.units * UNIT) for branch in branches]
        found = bank_bench.share_figures(bank_bench.charge_frames(capacitors, branches, 0.6), branches)
        for value in [*found["weight"].values(), *found["leak"].values()]:
            self.assertAlmostEqual(value, 0.0, places=9)
        self.assertAlmostEqual(found["gain"], 100.0, places=9)


class ShareInputs(unittest.TestCase):
    def test_design_of_five_branches(self):
        branches = bank_bench.read_branches(CASES / "five_design.toml")
        self.assertEqual([(branch.units, branch.sign) for branch in branches], [(2, 1), (6, 1), (1, 0), (6, -1), (2, -1)])
        self.assertAlmostEqual(branches[0].top_um, 1.54 + 2 * 0.77 + 0.72 + 2 * 0.36)
        self.assertAlmostEqual(branches[0].bottom_um, 1.54 + 2 * 0.554 + 0.72 + 2 * 0.36)

    def test_bad_designs_fail(self):
        for name in ("design_not_toml.toml", "design_bad_sign.toml", "design_no_share_width.toml",
                     "design_no_negative.toml", "design_zero_units.toml", "absent.toml"):
            with self.assertRaises(BenchError, msg=name):
                bank_bench.read_branches(CASES / name)

    def test_bank_of_five_branches(self):
        ports, wiring, mims = bank_bench.read_bank((CASES / "five_bank.spice").read_text())
        bank_bench.check_bank(ports, mims, bank_bench.read_branches(CASES / "five_design.toml"))
        self.assertEqual(sum(count for *_, count in mims), 21)
        self.assertIn(("fill", "vss", 3e-16), wiring)

    def test_bad_banks_fail(self):
        branches = bank_bench.read_branches(CASES / "five_design.toml")
        for name in ("bank_resistor.spice", "bank_garbled.spice", "bank_missing_unit.spice", "bank_other_ports.spice",
                     "bank_other_cell.spice"):
            with self.assertRaises(BenchError, msg=name):
                ports, _, mims = bank_bench.read_bank((CASES / name).read_text())
                bank_bench.check_bank(ports, mims, branches)

    def test_bank_against_a_design_of_other_branches_fails(self):
        ports, _, mims = bank_bench.read_bank((CASES / "five_bank.spice").read_text())
        with self.assertRaises(BenchError):
            bank_bench.check_bank(ports, mims, REFERENCE)

    def test_missing_or_garbled_inputs_fail_the_run(self):
        five = ["--netlist", str(CASES / "five_bank.spice"), "--schematic", str(CASES / "five_schematic.spice"),
                "--design", str(CASES / "five_design.toml")]
        for swap in (("--design", "absent.toml"), ("--design", "design_not_toml.toml"), ("--netlist", "absent.spice"),
                     ("--netlist", "bank_garbled.spice")):
            arguments = list(five)
            arguments[arguments.index(swap[0]) + 1] = str(CASES / swap[1])
            with tempfile.TemporaryDirectory() as folder:
                self.assertEqual(bank_bench.main([*arguments, "--runs", folder]), 1, swap)


class ShareDeck(unittest.TestCase):
    def test_branch_lines_join_plates_by_sign(self):
        branches = bank_bench.read_branches(CASES / "five_design.toml")
        ports, _, _ = bank_bench.read_bank((CASES / "five_bank.spice").read_text())
        lines = bank_bench.branch_lines(ports, branches, 1e-14).splitlines()
        self.assertIn(".csparam frames=7", lines)
        self.assertIn("sshare_top1 t1 out share 0 ideal", lines)
        self.assertIn("sshare_bottom1 b1 outb share 0 ideal", lines)
        self.assertIn("sshare_top5 t5 outb share 0 ideal", lines)
        self.assertIn("sshare_bottom5 b5 out share 0 ideal", lines)
        self.assertFalse([line for line in lines if line.startswith("sshare_") and "3 " in line.split()[0] + " "])
        self.assertIn("vin1 in1 0 pwl(0 {vcm} {2*frame} {vcm} {2*frame+input_delay} {vcm+0.1} {3*frame} {vcm+0.1} "
                      "{3*frame+input_delay} {vcm} {7*frame} {vcm} {7*frame+input_delay} {vcm+0.1})", lines)

    def test_template_without_its_include_fails(self):
        text = bank_bench.SHARE_DECK.read_text().replace(".include bank_share_branches.spice", "")
        with self.assertRaises(BenchError):
            bank_bench.share_deck(text, "tt", CASES / "five_bank.spice", [], [])


class FiveBranches(unittest.TestCase):
    """The whole bench on a hand-made bank of five branches with a floating fill net, through ngspice."""

    def test_bench_runs_and_agrees(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "tools" / "bank_bench.py"),
                                   "--netlist", str(CASES / "five_bank.spice"), "--schematic", str(CASES / "five_schematic.spice"),
                                   "--design", str(CASES / "five_design.toml"), "--runs", folder],
                                  capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertIn("PASS share_agreement", done.stdout)
        self.assertIn("PASS share_control", done.stdout)
        self.assertIn("MISS share_weight", done.stdout)
        for corner in bank_bench.SHARE_CORNERS:
            self.assertIn(f"{corner} c5_weight_error_pct = ", done.stdout)
            self.assertIn(f"{corner} c3_leak_pct = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
