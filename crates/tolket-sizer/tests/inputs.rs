use std::fs;
use std::path::{Path, PathBuf};

use tolket_sizer::capacitor::{corner_parameter, MimKit};
use tolket_sizer::design::{load_bank, load_wiring};
use tolket_sizer::fits::{DeviceFit, DriverRun, FitRunner};
use tolket_sizer::limits::Limits;
use tolket_sizer::predict::{greatest, greatest_magnitude, least, least_squares, timing_margins};
use tolket_spec::Corner;
use tolket_spice::{Figures, Job, Kit};

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("tolket-sizer-test-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn workspace() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

// LIMITS

#[test]
fn the_locked_limits_are_read() {
    let limits = Limits::load(&workspace().join("signoff/correlator.limits.toml")).unwrap();
    assert_eq!(limits.track_bw_ghz, 2.0);
    assert_eq!(limits.pedestal_mv, 5.0);
    assert_eq!(limits.weight_pct, 1.0);
    assert_eq!(limits.weight_samples, 40);
    assert_eq!(limits.corr_ratio_pct, 90.0);
    assert_eq!(limits.power_uw, 400.0);
    assert_eq!(limits.droop_mv, 2.0);
}

#[test]
fn a_limits_file_without_a_row_or_garbled_is_refused() {
    let text = fs::read_to_string(workspace().join("signoff/correlator.limits.toml")).unwrap();
    let without = text.replace("name = \"droop\"", "name = \"sag\"");
    assert!(Limits::from_toml(&without).unwrap_err().contains("droop"));
    assert!(Limits::from_toml("[[spec]\nname = ").is_err());
    let lopsided = text.replacen("min = -5.0", "min = -4.0", 1);
    assert!(Limits::from_toml(&lopsided).unwrap_err().contains("pedestal"));
    assert!(Limits::load(Path::new("/no/such/limits.toml")).is_err());
}

// KIT CAPACITOR

#[test]
fn the_kit_mim_model_is_read() {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let kit = MimKit::load(&Path::new(&root).join("sky130A/libs.tech/combined")).unwrap();
    assert!((kit.nominal.capacitance(1.6) - 6.125e-15).abs() < 1e-21);
    assert!(kit.high.area_f_per_um2 > kit.nominal.area_f_per_um2 && kit.low.area_f_per_um2 < kit.nominal.area_f_per_um2);
    assert!((kit.mismatch_um - 0.0047).abs() < 1e-12);
    assert!((100.0 * kit.unit_sigma(1.6) - 0.2686).abs() < 1e-3);
}

#[test]
fn a_garbled_kit_parameter_is_refused() {
    assert!(corner_parameter(".param sw_cap_mim_ca = 2e-15\n", "sw_cap_mim_ca").is_err());
    assert!(corner_parameter(".param sw_cap_mim_ca = {2e-15+corner_factor*x}\n", "sw_cap_mim_ca").is_err());
    assert!(corner_parameter(".param other = {1+corner_factor*0}\n", "sw_cap_mim_ca").is_err());
    let value = corner_parameter(".param sw_cap_mim_ca = {2e-15+corner_factor*2e-16} + x\n", "sw_cap_mim_ca").unwrap();
    assert!((value - 2.2e-15).abs() < 1e-27);
    assert!(MimKit::load(Path::new("/opt/pdk/nokit/libs.tech/combined")).is_err());
}

// FIT DATA

fn ron_figures() -> Figures {
    let mut figures = Figures::new();
    for i in 1..=2 {
        for j in 1..=2 {
            figures.insert(format!("ron_top_l{i}_o{j}_ohm_um"), 1000.0 * (i + j) as f64);
        }
    }
    for (name, value) in [("ron_bottom_ohm_um", 1200.0), ("gate_cap_per_um_f", 1.4e-15), ("junction_cap_per_um_f", 0.4e-15), ("drain_cap_per_um_f", 0.7e-15)] {
        figures.insert(name.to_string(), value);
    }
    figures
}

#[test]
fn device_fit_interpolates_in_level_and_overdrive() {
    let fit = DeviceFit::from_figures(Corner::Tt, &[0.4, 0.8], &[1.0, 1.2], &ron_figures()).unwrap();
    assert_eq!(fit.top_at(0.4, 1.0), 2000.0);
    assert!((fit.top_at(0.6, 1.1) - 3000.0).abs() < 1e-9);
    assert_eq!(fit.top_worst(1.0), 3000.0);
}

#[test]
fn device_fit_with_a_missing_or_wrong_figure_fails() {
    let mut missing = ron_figures();
    missing.remove("ron_top_l2_o1_ohm_um");
    assert!(DeviceFit::from_figures(Corner::Tt, &[0.4, 0.8], &[1.0, 1.2], &missing).unwrap_err().to_string().contains("ron_top_l2_o1_ohm_um"));
    let mut negative = ron_figures();
    negative.insert("gate_cap_per_um_f".into(), -1e-15);
    assert!(DeviceFit::from_figures(Corner::Tt, &[0.4, 0.8], &[1.0, 1.2], &negative).is_err());
}

#[test]
fn driver_run_with_a_missing_energy_fails() {
    let mut figures = Figures::new();
    for i in 1..=6 {
        figures.insert(format!("overdrive_l{i}_v"), 1.05);
        figures.insert(format!("gate_peak_l{i}_v"), 1.8);
    }
    for (name, value) in [("turnon_delay_ps", 600.0), ("turnoff_delay_ps", 800.0), ("rise_ps", 280.0), ("fall_ps", 35.0), ("full_overdrive_ps", 430.0)] {
        figures.insert(name.to_string(), value);
    }
    assert!(DriverRun::from_figures(Corner::Tt, 6, &figures, "driver").unwrap_err().to_string().contains("energy_fj"));
    figures.insert("energy_fj".into(), 0.0);
    assert!(DriverRun::from_figures(Corner::Tt, 6, &figures, "driver").is_err());
    figures.insert("energy_fj".into(), 475.0);
    assert_eq!(DriverRun::from_figures(Corner::Tt, 6, &figures, "driver").unwrap().least_overdrive(), 1.05);
}

const DIVIDER: &str = "divider\nv1 a 0 1.0\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half_v = v(b)\nprint half_v\n.endc\n.end\n";

#[test]
fn a_kept_run_is_read_back_and_a_garbled_one_fails() {
    let folder = scratch("cache");
    let kit = Kit::locate(&folder.join("kit")).unwrap();
    let job = || vec![Job { name: "divider".into(), deck: DIVIDER.into(), expected: vec!["half_v".into()] }];

    let mut runner = FitRunner::new(&folder.join("fits"), kit.clone(), 1);
    assert_eq!(runner.run(job()).unwrap()[0]["half_v"], 0.5);
    assert_eq!((runner.ran, runner.reused), (1, 0));

    let mut again = FitRunner::new(&folder.join("fits"), kit.clone(), 1);
    assert_eq!(again.run(job()).unwrap()[0]["half_v"], 0.5);
    assert_eq!((again.ran, again.reused), (0, 1));

    let cache = folder.join("fits/divider/figures.toml");
    let text = fs::read_to_string(&cache).unwrap();
    fs::write(&cache, text.replace("half_v = 0.5", "half_v = \"half\"")).unwrap();
    let mut garbled = FitRunner::new(&folder.join("fits"), kit.clone(), 1);
    assert!(garbled.run(job()).unwrap_err().to_string().contains("half_v"));

    fs::write(&cache, "key = [").unwrap();
    let mut broken = FitRunner::new(&folder.join("fits"), kit, 1);
    assert!(broken.run(job()).is_err());
}

// EXTRACTED INPUTS

#[test]
fn bank_and_wiring_files_are_checked() {
    let folder = scratch("inputs");
    let bank = folder.join("bank.toml");
    fs::write(&bank, "[c1]\nunits = 3\ncapacitance_ff = 19.1\ntop_ff = 11.7\nbottom_ff = 14.3\n").unwrap();
    assert_eq!(load_bank(&bank).unwrap()["c1"].top_ff, 11.7);
    assert_eq!(load_bank(&bank).unwrap()["c1"].share_error_pct, None);
    fs::write(&bank, "[c1]\nunits = 3\ncapacitance_ff = 19.1\ntop_ff = 11.7\nbottom_ff = 14.3\nshare_error_pct = 11.3249\n").unwrap();
    assert_eq!(load_bank(&bank).unwrap()["c1"].share_error_pct, Some(11.3249));
    fs::write(&bank, "[c1]\nunits = 3\ncapacitance_ff = 19.1\ntop_ff = 11.7\nbottom_ff = 14.3\nshare_error_pct = \"high\"\n").unwrap();
    assert!(load_bank(&bank).is_err());
    fs::write(&bank, "[c1]\nunits = 3\ncapacitance_ff = -19.1\ntop_ff = 11.7\nbottom_ff = 14.3\n").unwrap();
    assert!(load_bank(&bank).is_err());
    fs::write(&bank, "[c1]\nunits = 3\n").unwrap();
    assert!(load_bank(&bank).is_err());

    let wiring = folder.join("wiring.toml");
    fs::write(&wiring, "cell = \"boot_switch\"\nscale = 1.0\n\n[[capacitor]]\nnets = [\"gm\", \"vss\"]\nfarad = 2e-15\n").unwrap();
    let loaded = load_wiring(&wiring).unwrap();
    assert_eq!(loaded.lines(2.0), "cwiring0 gm vss 4e-15\n");
    fs::write(&wiring, "cell = \"boot_switch\"\nscale = 1.0\ncapacitor = []\n").unwrap();
    assert!(load_wiring(&wiring).is_err());
    assert!(load_wiring(&folder.join("none.toml")).is_err());
}

// PREDICTIONS

#[test]
fn energy_fit_is_a_straight_line() {
    let (offset, slope) = least_squares(&[(10.0, 200.0), (20.0, 360.0), (40.0, 680.0)]).unwrap();
    assert!((offset - 40.0).abs() < 1e-9 && (slope - 16.0).abs() < 1e-9);
    assert!(least_squares(&[(10.0, 200.0)]).is_none());
    assert!(least_squares(&[(10.0, 200.0), (10.0, 210.0)]).is_none());
}

#[test]
fn timing_margins_against_a_hand_calculation() {
    let run = DriverRun {
        corner: Corner::Tt,
        overdrive_v: vec![1.05; 6],
        gate_peak_v: vec![1.8; 6],
        energy_fj: 475.0,
        turnon_delay_ps: 600.0,
        turnoff_delay_ps: 800.0,
        rise_ps: 280.0,
        fall_ps: 40.0,
        full_overdrive_ps: 430.0,
    };
    let margins = timing_margins(&run, 500.0, 420.0, 10.0, 7);
    let get = |name: &str| {
        let found = margins.iter().find(|m| m.0 == name).unwrap();
        (found.1, found.2)
    };
    assert_eq!(get("top gate at full overdrive"), (430.0, 420.0));
    assert_eq!(get("turn-on less turn-off delay"), (-200.0, 0.0));
    // Branch k's window runs from 800 - 20 - 60 = 720 ps to 820 ps. Branch k+1 starts at
    // 600 - 140 = 460 ps, 260 ps before it, and branch k+2 at 960 ps, 140 ps after it.
    assert_eq!(get("branch start clear of another's fall"), (140.0, 0.0));
    // Share starts at 500 + 600 - 140 = 960 ps, the last top gate is down at 820 ps
    assert_eq!(get("share after the last top gate"), (140.0, 100.0));
}

#[test]
fn worst_picks_hold_in_either_order() {
    for items in [vec![(Corner::Tt, 2.0), (Corner::SsHot, 1.5)], vec![(Corner::SsHot, 1.5), (Corner::Tt, 2.0)]] {
        assert_eq!(least(items.clone()), Some((Corner::SsHot, 1.5)));
        assert_eq!(greatest(items), Some((Corner::Tt, 2.0)));
    }
    for items in [vec![(1, 1.2), (2, -1.9)], vec![(2, -1.9), (1, 1.2)]] {
        assert_eq!(greatest_magnitude(items), Some((2, -1.9)));
    }
    assert_eq!(least(Vec::<(u8, f64)>::new()), None);
    assert_eq!(greatest(vec![(1, 1.0), (2, 1.0)]), Some((1, 1.0)));
}
