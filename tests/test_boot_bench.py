import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "boot_bench"
sys.path.insert(0, str(ROOT / "tools"))

import boot_bench  # noqa: E402
import ngspice_bench  # noqa: E402
from ngspice_bench import BenchError, corner_header, netlist_lines, parameter, parse_log, run_deck, spice_number  # noqa: E402

# HAND VALUES FROM THE KIT'S TT MODEL CARDS
# Oxide capacitance from toxe, overlap from cgdo, junctions at zero bias from cjs, cjsws and cjswgs, all per um or um2.
EPSILON_OXIDE_F_PER_UM = 3.9 * 8.854e-18
HAND = {
    "nfet": {"cox": EPSILON_OXIDE_F_PER_UM / 4.148e-3, "overlap": 0.245e-15, "area": 1.34e-15, "perimeter": 0.037e-15, "gate_edge": 0.238e-15},
    "pfet": {"cox": EPSILON_OXIDE_F_PER_UM / 4.23e-3, "overlap": 0.052e-15, "area": 0.74e-15, "perimeter": 0.099e-15, "gate_edge": 0.239e-15},
}
FALL_RATIO_BAND = (0.6, 1.6)
PREDICTION = {"ron_ohm": 93.4, "energy_fj": 580.0}


def figures(**changes):
    """A full set of passing figures for one corner, with some changed or, given None, left out."""
    found = {name: 1.0 for name in boot_bench.FIGURES}
    for level in boot_bench.LEVELS:
        found[f"gate_v_{level}"] = int(level) / 100 + 1.05
        found[f"gate_peak_v_{level}"] = int(level) / 100 + 1.06
        found[f"overdrive_v_{level}"] = 1.05
        found[f"fall_ps_{level}"] = 47.0
    found["ron_ohm"] = 108.0
    found["energy_fj"] = 582.0
    for name, value in changes.items():
        if value is None:
            found.pop(name)
        else:
            found[name] = value
    return found


def runs(**changes):
    return {corner: figures(**changes.get(corner, {})) for corner in boot_bench.CORNERS}


def verdict(found, name, prediction=PREDICTION):
    return next(item for item in boot_bench.judge(found, prediction) if item.name == name)


def log_text(found):
    return "\n".join(["Circuit: bootstrapped sampling switch boot_switch", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
                     + [f"{name:<20}=  {value:.6e}" for name, value in found.items()] + ["Note: Simulation executed from .control section"])


class GateLimit(unittest.TestCase):
    def test_just_below_passes(self):
        self.assertTrue(verdict(runs(ss={"gate_peak_v_085": 1.949}), "gate_peak_ss").passed)

    def test_just_above_fails(self):
        self.assertFalse(verdict(runs(ss={"gate_peak_v_085": 1.951}), "gate_peak_ss").passed)

    def test_every_corner_is_judged(self):
        for corner in boot_bench.CORNERS:
            self.assertFalse(verdict(runs(**{corner: {"gate_peak_v_045": 1.951}}), f"gate_peak_{corner}").passed)

    def test_peak_just_below_the_on_state_gate_fails(self):
        found = verdict(runs(ss={"gate_v_055": 1.60, "gate_peak_v_055": 1.599}), "gate_peak_ss")
        self.assertFalse(found.passed)
        self.assertIn("0.55 V", found.text)
        self.assertIn("missed", found.text)

    def test_peak_equal_to_the_on_state_gate_passes(self):
        self.assertTrue(verdict(runs(ss={"gate_v_055": 1.60, "gate_peak_v_055": 1.60}), "gate_peak_ss").passed)

    def test_furthest_miss_is_named_in_both_orders(self):
        low_worse = runs(tt={"gate_peak_v_035": 1.40 - 0.2, "gate_peak_v_075": 1.80 - 0.1})
        high_worse = runs(tt={"gate_peak_v_035": 1.40 - 0.1, "gate_peak_v_075": 1.80 - 0.2})
        self.assertIn("0.35 V", verdict(low_worse, "gate_peak_tt").text)
        self.assertIn("0.75 V", verdict(high_worse, "gate_peak_tt").text)
        self.assertFalse(verdict(low_worse, "gate_peak_tt").passed)
        self.assertFalse(verdict(high_worse, "gate_peak_tt").passed)


class OverdriveBand(unittest.TestCase):
    def test_just_below_band_fails(self):
        self.assertFalse(verdict(runs(tt={"overdrive_v_035": 0.999}), "overdrive_low_tt").passed)

    def test_at_lower_edge_passes(self):
        self.assertTrue(verdict(runs(tt={"overdrive_v_035": 1.001}), "overdrive_low_tt").passed)

    def test_just_above_band_fails(self):
        self.assertFalse(verdict(runs(tt={"overdrive_v_085": 1.151}), "overdrive_high_tt").passed)

    def test_at_upper_edge_passes(self):
        self.assertTrue(verdict(runs(tt={"overdrive_v_085": 1.149}), "overdrive_high_tt").passed)

    def test_other_corners_are_not_held_to_the_band(self):
        self.assertTrue(verdict(runs(ss={"overdrive_v_035": 0.9}), "overdrive_low_tt").passed)


class AgainstPrediction(unittest.TestCase):
    LIMITS = (("ron_tt", "ron_ohm", 0.25), ("energy_tt", "energy_fj", 0.30))

    def judged(self, name, key, factor):
        return verdict(runs(tt={key: PREDICTION[key] * factor}), name)

    def test_just_inside_both_sides_passes(self):
        for name, key, tolerance in self.LIMITS:
            for factor in (1 - tolerance + 0.001, 1 + tolerance - 0.001):
                self.assertTrue(self.judged(name, key, factor).passed, (name, factor))

    def test_just_outside_both_sides_fails(self):
        for name, key, tolerance in self.LIMITS:
            for factor in (1 - tolerance - 0.001, 1 + tolerance + 0.001):
                self.assertFalse(self.judged(name, key, factor).passed, (name, factor))

    def test_both_values_and_the_ratio_are_printed(self):
        found = verdict(runs(tt={"energy_fj": 638.0}), "energy_tt")
        self.assertIn("638.00 fJ", found.text)
        self.assertIn("580.00 fJ", found.text)
        self.assertIn("1.100 times", found.text)

    def test_limit_follows_the_prediction(self):
        self.assertTrue(verdict(runs(tt={"ron_ohm": 216.0}), "ron_tt", {"ron_ohm": 216.0, "energy_fj": 580.0}).passed)
        self.assertFalse(verdict(runs(tt={"ron_ohm": 216.0}), "ron_tt", {"ron_ohm": 108.0, "energy_fj": 580.0}).passed)

    def test_other_corners_are_not_held_to_the_prediction(self):
        found = runs(ss={"ron_ohm": 500.0, "energy_fj": 5000.0})
        self.assertTrue(verdict(found, "ron_tt").passed)
        self.assertTrue(verdict(found, "energy_tt").passed)

    def test_no_prediction_fails_both(self):
        for name in ("ron_tt", "energy_tt"):
            self.assertFalse(verdict(runs(), name, None).passed)

    def test_missing_energy_fails(self):
        self.assertFalse(verdict(runs(tt={"energy_fj": None}), "energy_tt").passed)


class DesignFile(unittest.TestCase):
    def test_prediction_is_read(self):
        self.assertEqual(boot_bench.read_prediction(CASES / "prediction.toml"), PREDICTION)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(BenchError, "does not exist"):
            boot_bench.read_prediction(CASES / "absent.toml")

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(BenchError, r"no table \[boot_switch.prediction\]"):
            boot_bench.read_prediction(CASES / "prediction_no_table.toml")

    def test_missing_key_fails(self):
        with self.assertRaisesRegex(BenchError, "no key energy_fj"):
            boot_bench.read_prediction(CASES / "prediction_missing_energy.toml")

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(BenchError, "ron_ohm = '93.4 Ohm', not a positive number"):
            boot_bench.read_prediction(CASES / "prediction_garbled_ron.toml")

    def test_file_that_is_not_toml_fails(self):
        with self.assertRaisesRegex(BenchError, "not TOML"):
            boot_bench.read_prediction(CASES / "prediction_not_toml.toml")

    def test_other_corner_fails(self):
        with self.assertRaisesRegex(BenchError, "corner 'ss'"):
            boot_bench.read_prediction(CASES / "prediction_ss.toml")

    def test_values_that_are_not_positive_numbers_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "design.toml"
            for value in ("0", "-93.4", "0.0", "nan", "inf", "true", "[93.4]"):
                path.write_text(f'[boot_switch.prediction]\ncorner = "tt"\nron_ohm = 93.4\nenergy_fj = {value}\n')
                with self.assertRaises(BenchError, msg=value):
                    boot_bench.read_prediction(path)

    def test_missing_design_fails_the_bench(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            result = boot_bench.main(["--netlist", str(CASES / "absent.spice"), "--design", str(CASES / "absent.toml")])
        self.assertEqual(result, 1)
        self.assertIn("FAIL design", printed.getvalue())


class WorstLevel(unittest.TestCase):
    def values(self, ascending):
        levels = boot_bench.LEVELS if ascending else tuple(reversed(boot_bench.LEVELS))
        return {f"overdrive_v_{level}": 1.0 + 0.02 * n for n, level in enumerate(levels)}

    def test_greatest_in_both_orders(self):
        self.assertEqual(boot_bench.worst(self.values(True), "overdrive_v", max), ("085", 1.1))
        self.assertEqual(boot_bench.worst(self.values(False), "overdrive_v", max), ("035", 1.1))

    def test_least_in_both_orders(self):
        self.assertEqual(boot_bench.worst(self.values(True), "overdrive_v", min), ("035", 1.0))
        self.assertEqual(boot_bench.worst(self.values(False), "overdrive_v", min), ("085", 1.0))

    def test_judgement_names_the_worst_level(self):
        found = runs(tt={"overdrive_v_055": 0.98, "overdrive_v_075": 0.99})
        self.assertIn("0.55 V", verdict(found, "overdrive_low_tt").text)
        found = runs(tt={"overdrive_v_075": 0.98, "overdrive_v_055": 0.99})
        self.assertIn("0.75 V", verdict(found, "overdrive_low_tt").text)

    def test_gate_peak_picks_the_greatest_in_both_orders(self):
        rising = runs(ff={"gate_peak_v_045": 1.952, "gate_peak_v_085": 1.93})
        falling = runs(ff={"gate_peak_v_085": 1.952, "gate_peak_v_045": 1.93})
        self.assertIn("0.45 V", verdict(rising, "gate_peak_ff").text)
        self.assertIn("0.85 V", verdict(falling, "gate_peak_ff").text)
        self.assertFalse(verdict(rising, "gate_peak_ff").passed)
        self.assertFalse(verdict(falling, "gate_peak_ff").passed)


class MissingOrGarbled(unittest.TestCase):
    def test_missing_level_fails_the_gate_judgement(self):
        self.assertFalse(verdict(runs(tt={"gate_peak_v_065": None}), "gate_peak_tt").passed)

    def test_missing_on_state_gate_fails_the_gate_judgement(self):
        found = verdict(runs(ff={"gate_v_045": None}), "gate_peak_ff")
        self.assertFalse(found.passed)
        self.assertIn("gate_v", found.text)

    def test_missing_ron_fails(self):
        self.assertFalse(verdict(runs(tt={"ron_ohm": None}), "ron_tt").passed)

    def test_missing_corner_fails(self):
        found = runs()
        del found["ff"]
        self.assertFalse(verdict(found, "gate_peak_ff").passed)

    def test_missing_figure_is_listed(self):
        self.assertEqual(boot_bench.missing(figures(fall_ps=None)), ["fall_ps"])
        self.assertEqual(boot_bench.missing(figures()), [])

    def test_complete_log_parses(self):
        found = parse_log(log_text(figures()))
        self.assertEqual(boot_bench.missing(found), [])
        self.assertEqual(found["ron_ohm"], 108.0)

    def test_log_without_a_figure_is_incomplete(self):
        self.assertIn("dummy_rise_ps", boot_bench.missing(parse_log(log_text(figures(dummy_rise_ps=None)))))

    def test_garbled_value_fails(self):
        for garbled in ("fall_ps = 4.5e+01.3", "fall_ps = nan", "fall_ps = failed", "fall_ps ="):
            with self.assertRaises(BenchError, msg=garbled):
                parse_log(log_text(figures()) + "\n" + garbled)

    def test_empty_log_fails(self):
        for empty in ("", "\n  \n"):
            with self.assertRaises(BenchError):
                parse_log(empty)

    def test_ngspice_errors_fail(self):
        for line in ("Error: measure  fall_start  when(WHEN) : out of interval",
                     " meas tran fall_start when v(xdut.gm)=1.3 fall=1 td=7.9e-08 failed!",
                     "Warning from checkvalid: vector fall_end is not available or has zero length.",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1e-22: trouble with node xdut.gm"):
            with self.assertRaises(BenchError, msg=line):
                parse_log(log_text(figures()) + "\n" + line)

    def test_missing_netlist_fails(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(boot_bench.main(["--netlist", str(CASES / "absent.spice"), "--design", str(CASES / "prediction.toml"),
                                              "--corner", "tt"]), 1)
        self.assertIn("FAIL netlist", printed.getvalue())
        self.assertNotIn("FAIL design", printed.getvalue())


class SwitchWidth(unittest.TestCase):
    def test_fingers_and_multipliers_are_summed(self):
        self.assertAlmostEqual(boot_bench.switch_width_um((CASES / "split_switch.spice").read_text()), 12.0)

    def test_netlist_without_the_switch_fails(self):
        with self.assertRaises(BenchError):
            boot_bench.switch_width_um((CASES / "no_switch.spice").read_text())


# REDUCED KIT HEADER

KIT_SECTION = """.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include continuous/models_capacitors.spice
.include corners/tt.spice
.endl tt
"""
KIT_FILES = ("parameters_fet_tt", "parameters_res_nom", "parameters_res_high", "parameters_cap_nom", "parameters_cap_high",
             "models_global", "models_bjt", "models_capacitors")


def subcircuit(name):
    return f".subckt sky130_fd_pr__{name} d g s b mult=1\n+ w=1 l=1\n.model {name}_model nmos\n.ends sky130_fd_pr__{name}\n"


class KitHeader(unittest.TestCase):
    """The header on a made-up kit in a temporary folder, which also holds the cut FET file."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.kit = self.folder / "combined"
        (self.kit / "continuous").mkdir(parents=True)
        (self.kit / "sky130.lib.spice").write_text(KIT_SECTION)
        for name in KIT_FILES:
            (self.kit / "continuous" / f"{name}.spice").write_text(f"* {name}\n")
        self.write_fets(("nfet_01v8", "nfet_g5v0d10v5", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"))
        for patcher in (mock.patch.object(ngspice_bench, "KIT_LIBRARY", self.kit / "sky130.lib.spice"),
                        mock.patch.object(tempfile, "tempdir", str(self.folder))):
            patcher.start()
            self.addCleanup(patcher.stop)

    def write_fets(self, names):
        (self.kit / "continuous" / "models_fet.spice").write_text("* fets\n" + "".join(subcircuit(name) for name in names))

    def included(self, header):
        return [Path(line.split()[1]) for line in header.splitlines() if line.startswith(".include")]

    def test_header_keeps_the_used_files_in_order(self):
        header = corner_header("tt", -40, "high")
        names = [path.stem for path in self.included(header)]
        self.assertEqual(names, ["parameters_fet_tt", "parameters_res_high", "parameters_cap_high", "models_global",
                                 "models_fet", "models_capacitors"])
        self.assertEqual(header.splitlines()[:2], [".param MC_MM_SWITCH=0", ".param mismatch_factor=1"])
        self.assertEqual(header.splitlines()[-1], ".temp -40")

    def test_fet_file_holds_only_the_used_fets(self):
        fets = self.included(corner_header("tt", 27, "typ"))[4]
        self.assertNotEqual(fets.parent, self.kit / "continuous")
        self.assertEqual(fets.read_text(), "".join(subcircuit(name) for name in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")))

    def test_changed_kit_gets_its_own_fet_file(self):
        first = self.included(corner_header("tt", 27, "typ"))[4]
        self.write_fets(("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"))
        second = self.included(corner_header("tt", 27, "typ"))[4]
        self.assertNotEqual(first, second)
        self.assertTrue(first.is_file() and second.is_file())

    def test_missing_kit_file_fails(self):
        (self.kit / "continuous" / "parameters_cap_high.spice").unlink()
        corner_header("tt", 27, "typ")
        with self.assertRaisesRegex(BenchError, "parameters_cap_high"):
            corner_header("tt", 27, "high")

    def test_missing_library_fails(self):
        (self.kit / "sky130.lib.spice").unlink()
        with self.assertRaises(BenchError):
            corner_header("tt", 27, "typ")

    def test_missing_section_fails(self):
        with self.assertRaisesRegex(BenchError, "no section ss"):
            corner_header("ss", 27, "typ")

    def test_section_without_a_used_file_fails(self):
        (self.kit / "sky130.lib.spice").write_text(KIT_SECTION.replace(".include continuous/models_capacitors.spice\n", ""))
        with self.assertRaisesRegex(BenchError, "models_capacitors"):
            corner_header("tt", 27, "typ")

    def test_missing_fet_fails(self):
        self.write_fets(("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"))
        with self.assertRaisesRegex(BenchError, "pfet_01v8_lvt"):
            corner_header("tt", 27, "typ")

    def test_unclosed_subcircuit_fails(self):
        (self.kit / "continuous" / "models_fet.spice").write_text(
            "".join(subcircuit(name) for name in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")) + ".subckt sky130_fd_pr__pfet_01v8_lvt d g s b\n")
        with self.assertRaisesRegex(BenchError, "unbalanced"):
            corner_header("tt", 27, "typ")


# FALL TIME AGAINST A HAND ESTIMATE

def kind(words):
    return "pfet" if "pfet" in words[5].lower() else "nfet"


def gm_capacitance(text):
    """Gate and junction capacitance of every device on gm, by the hand values, plus every capacitor on gm."""
    total = 0.0
    for line in netlist_lines(text):
        words = line.split()
        nets = [word.lower() for word in words[1:5]]
        if words[0][0] in "Cc" and "gm" in nets[:2]:
            total += spice_number(words[3])
        if words[0][0] not in "Xx" or len(words) < 6 or "gm" not in nets:
            continue
        values = HAND[kind(words)]
        width, length = parameter(words, "w"), parameter(words, "l")
        count = parameter(words, "m") or parameter(words, "mult") or 1.0
        if nets[1] == "gm":
            total += count * (width * length * values["cox"] + 2 * width * values["overlap"])
        for terminal, area, perimeter in ((0, "ad", "pd"), (2, "as", "ps")):
            if nets[terminal] == "gm":
                total += count * ((parameter(words, area) or 0.0) * values["area"]
                                  + (parameter(words, perimeter) or 0.0) * values["perimeter"] + width * values["gate_edge"])
    return total


def pull_down_current(text, folder):
    """Saturation current of the gm pull-down (gate ckb) alone, from an ngspice operating point at Vgs = 1.2 V, Vds = 1.0 V, tt 27 C."""
    found = boot_bench.devices(text, "nfet_01v8", "gm", "ckb", "vss")
    if not found:
        raise BenchError("the netlist has no nfet_01v8 from gm to vss with its gate on ckb")
    cards = [" ".join([f"x{n}_{words[0]}", "drain", "gate", "0", "0", *words[5:]]) for n, words in enumerate(found)]
    log = run_deck(folder, "\n".join(["Pull-down of gm alone", corner_header(*boot_bench.CORNERS["tt"]), *cards,
                                       "vdrain drain 0 1.0", "vgate gate 0 1.2",
                                       ".control", "set num_threads=1", "op", "print -i(vdrain)", ".endc", ".end", ""]))
    current = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("-i(vdrain)")]
    if len(current) != 1 or current[0] <= 0:
        raise BenchError(f"no pull-down current in {folder / 'run.log'}")
    return current[0]


class FallAgainstHand(unittest.TestCase):
    """The 90% to 10% fall of gm against C_gm x 0.8 x V_gate / I_sat of the pull-down, at tt 27 C and in = 0.6 V."""

    def test_fall_within_band_of_hand_estimate(self):
        netlist = Path(os.environ.get("BOOT_SWITCH_NETLIST", boot_bench.NETLIST)).resolve()
        self.assertTrue(netlist.is_file(), f"{netlist} does not exist")
        text = netlist.read_text()
        folder = Path(os.environ.get("BOOT_SWITCH_RUNS", boot_bench.RUNS)).resolve() / "unittest"
        found, _ = boot_bench.run_corner("tt", netlist, folder / "tt")
        current = pull_down_current(text, folder / "pull_down")
        capacitance = gm_capacitance(text)
        hand_ps = capacitance * 0.8 * found["gate_v_mid"] / current * 1e12
        ratio = found["fall_ps"] / hand_ps
        print(f"\nC_gm = {capacitance * 1e15:.1f} fF, I_sat = {current * 1e6:.0f} uA, gate = {found['gate_v_mid']:.3f} V, "
              f"hand fall = {hand_ps:.1f} ps, simulated fall = {found['fall_ps']:.1f} ps, ratio = {ratio:.2f}")
        self.assertGreaterEqual(ratio, FALL_RATIO_BAND[0])
        self.assertLessEqual(ratio, FALL_RATIO_BAND[1])


if __name__ == "__main__":
    unittest.main()
