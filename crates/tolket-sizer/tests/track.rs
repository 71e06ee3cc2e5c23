use std::fs;
use std::path::PathBuf;

use tolket_sizer::design::Branch;
use tolket_sizer::predict::track_path;
use tolket_sizer::rules::{bandwidth_ghz, TrackPath, STEP_FRACTION};
use tolket_spice::{fill, number, Job, Runner};

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("tolket-sizer-track-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn within(value: f64, expected: f64, fraction: f64) -> bool {
    (value / expected - 1.0).abs() <= fraction
}

// BRANCH 3 OF THE REFERENCE AT TT

// Sizes of branch 3 in design/reference/design.toml, its plates in bank_parasitics.toml, and the tt
// fit of sizing.md: Ron x W of 1705 Ohm um at 0.6 V with the chosen driver's 1.049 V overdrive, 1253
// Ohm um for the bottom switch, 0.681 fF/um of drain, 6.125 fF a unit.
fn branch3() -> Branch {
    Branch {
        index: 3,
        units: 25,
        sign: 1,
        switch_width_um: 19.38,
        top_dummy_width_um: 9.59,
        bottom_dummy_width_um: 6.88,
        share_width_um: 9.04,
        share_dummy_width_um: 4.52,
        bootstrap_cap_side_um: 19.904,
    }
}

fn branch3_path() -> TrackPath {
    track_path(&branch3(), (18.742e-15, 34.805e-15), 25.0 * 6.125e-15, 1705.0, 1253.0, 0.681e-15, 0.0)
}

#[test]
fn branch_path_against_a_hand_r_times_c() {
    let path = branch3_path();

    // Top path 50 + 1705 / 19.38 = 137.98 Ohm, bottom 1253 / 19.38 = 64.65 Ohm, C3 153.1 fF
    assert!(within(path.top_ohm, 137.98, 0.001), "{path:?}");
    assert!(within(path.bottom_ohm, 64.65, 0.001), "{path:?}");
    assert!(within(path.capacitance_f, 153.1e-15, 0.001), "{path:?}");

    // Top load 18.74 + 0.681 (19.38 + 2 x 9.59 + 9.04) = 51.16 fF, bottom 34.81 + 0.681 (19.38 + 2 x 6.88 + 9.04) = 63.53 fF
    assert!(within(path.top_load_f, 51.16e-15, 0.002), "{path:?}");
    assert!(within(path.bottom_load_f, 63.53e-15, 0.002), "{path:?}");

    // 202.6 Ohm x 153.1 fF + 138.0 Ohm x 51.2 fF + 64.6 Ohm x 63.5 fF = 31.02 + 7.06 + 4.11 = 42.19 ps
    assert!(within(path.tau(), 42.19e-12, 0.01), "{}", path.tau());

    // The step reaches 63 % sooner than the open-circuit sum, since the plate loads do not all lie
    // across the capacitor; for branch 3 it is about 9 % sooner.
    let step = path.step_time();
    assert!(step < path.tau() && step > 0.85 * path.tau(), "{step} against {}", path.tau());
    assert!(within(bandwidth_ghz(step), 4.165, 0.002), "{}", bandwidth_ghz(step));
}

// STEP RESPONSE

#[test]
fn a_path_without_plate_loads_is_one_pole() {
    let path = TrackPath { top_ohm: 150.0, bottom_ohm: 60.0, capacitance_f: 150e-15, top_load_f: 0.0, bottom_load_f: 0.0, input_f: 0.0 };
    assert!(within(path.step_time(), 210.0 * 150e-15, 1e-6), "{}", path.step_time());
    assert!(within(path.step_response(path.tau()), STEP_FRACTION, 1e-9));
}

#[test]
fn small_plate_loads_approach_the_open_circuit_sum() {
    let path = TrackPath { top_ohm: 150.0, bottom_ohm: 60.0, capacitance_f: 150e-15, top_load_f: 0.1e-15, bottom_load_f: 0.1e-15, input_f: 0.0 };
    assert!(within(path.step_time(), path.tau(), 0.002), "{} against {}", path.step_time(), path.tau());
}

#[test]
fn equal_plate_poles_without_a_capacitor_are_one_pole() {
    let path = TrackPath { top_ohm: 100.0, bottom_ohm: 100.0, capacitance_f: 0.0, top_load_f: 1e-15, bottom_load_f: 1e-15, input_f: 0.0 };
    assert!(within(path.step_time(), 100.0 * 1e-15, 1e-6), "{}", path.step_time());
}

#[test]
fn the_response_rises_from_zero_to_one() {
    let path = branch3_path();
    assert!(path.step_response(0.0).abs() < 1e-12);
    assert!((path.step_response(20.0 * path.tau()) - 1.0).abs() < 1e-6);
    let points: Vec<f64> = (0..400).map(|i| path.step_response(i as f64 * path.tau() / 100.0)).collect();
    assert!(points.windows(2).all(|p| p[1] >= p[0]));
}

#[test]
fn swapping_the_plate_loads_moves_the_step() {
    let path = TrackPath { top_ohm: 780.0, bottom_ohm: 540.0, capacitance_f: 18.4e-15, top_load_f: 17.6e-15, bottom_load_f: 21.5e-15, input_f: 0.0 };
    let swapped = TrackPath { top_load_f: path.bottom_load_f, bottom_load_f: path.top_load_f, ..path };
    assert!((path.step_time() - swapped.step_time()).abs() > 0.005 * path.step_time());
}

// SECOND SIMULATION

const STEP_DECK: &str = "track path step
vsource source 0 pwl(0 0 0.01p 1)
rtop source t {{top}}
ctop t 0 {{top_load}}
ccap t b {{cap}}
cbottom b 0 {{bottom_load}}
rbottom b 0 {{bottom}}
eacross across 0 t b 1
.control
tran 0.01p {{stop}} 0 0.01p
meas tran step_s when v(across)={{fraction}} rise=1
.endc
.end
";

fn ngspice_step(path: &TrackPath, name: &str) -> f64 {
    let deck = fill(
        STEP_DECK,
        &[
            ("top", number(path.top_ohm)),
            ("top_load", number(path.top_load_f)),
            ("cap", number(path.capacitance_f)),
            ("bottom_load", number(path.bottom_load_f)),
            ("bottom", number(path.bottom_ohm)),
            ("stop", number(4.0 * path.tau())),
            ("fraction", number(STEP_FRACTION)),
        ],
    )
    .unwrap();
    let job = Job { name: name.to_string(), deck, expected: vec!["step_s".into()] };
    Runner::new(&scratch(name)).run_one(&job).unwrap()["step_s"]
}

#[test]
fn step_time_against_ngspice_on_branches_3_and_7() {
    // Branch 7 of the reference at tt, where the plate loads match its capacitor and the step is
    // furthest from the open-circuit sum
    let branch7 = TrackPath { top_ohm: 781.9, bottom_ohm: 537.7, capacitance_f: 18.375e-15, top_load_f: 17.5e-15, bottom_load_f: 21.6e-15, input_f: 0.0 };
    for (name, path) in [("branch3", branch3_path()), ("branch7", branch7)] {
        let simulated = ngspice_step(&path, name);
        assert!(within(path.step_time(), simulated, 0.01), "{name}: {} against ngspice {simulated}", path.step_time());
    }
    assert!(branch7.step_time() < 0.8 * branch7.tau());
}

#[test]
fn the_in_node_adds_its_source_time_constant() {
    let path = branch3_path();
    let loaded = TrackPath { input_f: 200e-15, ..path };
    assert!(within(loaded.step_time() - path.step_time(), 10e-12, 1e-6), "{}", loaded.step_time() - path.step_time());
    assert!(within(loaded.tau() - path.tau(), 10e-12, 1e-6), "{}", loaded.tau() - path.tau());
}

#[test]
fn the_devices_on_in_keep_the_driver_floor() {
    use tolket_sizer::input_width;
    // a 4.18 um switch beside bootstrap devices drawn for 8 um: 4.18 + 1.8 x 8
    assert!(within(input_width(4.18), 18.58, 1e-9), "{}", input_width(4.18));
    // a 19.38 um switch is above the floor: 19.38 x 2.8
    assert!(within(input_width(19.38), 54.264, 1e-9), "{}", input_width(19.38));
}
