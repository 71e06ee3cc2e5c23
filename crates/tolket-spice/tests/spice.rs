use std::fs;
use std::path::{Path, PathBuf};

use tolket_spec::Corner;
use tolket_spice::{fill, parse_log, Job, Kit, Runner, SpiceError};

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("tolket-spice-test-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

// FILL

#[test]
fn fill_replaces_every_placeholder() {
    let text = fill("r1 a 0 {{resistance}}\nc1 a 0 {{cap}}\nr2 a b {{resistance}}\n", &[("resistance", "1e3".into()), ("cap", "1e-12".into())]).unwrap();
    assert_eq!(text, "r1 a 0 1e3\nc1 a 0 1e-12\nr2 a b 1e3\n");
}

#[test]
fn fill_keeps_ngspice_braces() {
    let text = fill("v1 a 0 {vdd}\nr1 a 0 {{resistance}}\n", &[("resistance", "1e3".into())]).unwrap();
    assert_eq!(text, "v1 a 0 {vdd}\nr1 a 0 1e3\n");
}

#[test]
fn fill_refuses_a_placeholder_left_late_in_the_deck() {
    let template = "r1 a 0 {{resistance}}\nc1 a 0 1p\n.control\nprint {{figure}}\n.endc\n";
    let error = fill(template, &[("resistance", "1e3".into())]).unwrap_err();
    assert!(matches!(&error, SpiceError::Deck(reason) if reason.contains("line 4")), "{error}");
}

#[test]
fn fill_refuses_a_value_the_deck_does_not_use() {
    let error = fill("r1 a 0 1k\n", &[("resistance", "1e3".into())]).unwrap_err();
    assert!(error.to_string().contains("{{resistance}}"), "{error}");
}

#[test]
fn fill_refuses_a_lone_closing_pair() {
    assert!(fill("r1 a 0 resistance}}\n", &[]).is_err());
}

// LOG PARSING

#[test]
fn parse_log_reads_figures() {
    let log = "Circuit: test\nNo. of Data Rows : 1\nron_ohm = 1.494967e+02\nleak_w1_d2_a = 3.5e-12\n";
    let (figures, repeated) = parse_log(log, Path::new("run.log")).unwrap();
    assert!(repeated.is_empty());
    assert_eq!(figures["ron_ohm"], 149.4967);
    assert_eq!(figures["leak_w1_d2_a"], 3.5e-12);
}

#[test]
fn parse_log_fails_on_an_error_line() {
    let log = "ron_ohm = 1\nError: no such vector foo\n";
    let error = parse_log(log, Path::new("/runs/a/run.log")).unwrap_err();
    assert!(error.to_string().contains("/runs/a/run.log"), "{error}");
}

#[test]
fn parse_log_reads_a_measurement_with_its_point() {
    let (figures, _) = parse_log("fall_time = 4.1e-11 at= 1.2e-08\nrise = 2e-11 targ= 3e-09 trig= 2.98e-09\n", Path::new("run.log")).unwrap();
    assert_eq!(figures["fall_time"], 4.1e-11);
    assert_eq!(figures["rise"], 2e-11);
    assert!(parse_log("fall_time = 4.1e-11 volts\n", Path::new("run.log")).is_err());
}

#[test]
fn parse_log_fails_on_a_garbled_value() {
    assert!(parse_log("ron_ohm = 1.2.3\n", Path::new("run.log")).is_err());
    assert!(parse_log("ron_ohm = nan\n", Path::new("run.log")).is_err());
    assert!(parse_log("ron_ohm = inf\n", Path::new("run.log")).is_err());
}

#[test]
fn parse_log_fails_on_an_empty_log() {
    assert!(parse_log(" \n", Path::new("run.log")).is_err());
}

#[test]
fn parse_log_names_a_repeated_figure() {
    let (figures, repeated) = parse_log("a = 1\na = 2\nb = 3\n", Path::new("run.log")).unwrap();
    assert_eq!(figures["a"], 2.0);
    assert!(repeated.contains("a") && !repeated.contains("b"));
}

#[test]
fn runner_fails_an_expected_figure_printed_twice() {
    let folder = scratch("twice");
    let deck = "twice\nv1 a 0 1.0\nr1 a 0 1k\n.control\nop\nlet half_v = v(a)\nprint half_v\nprint half_v\n.endc\n.end\n".to_string();
    let job = Job { name: "one".into(), deck, expected: vec!["half_v".into()] };
    let error = Runner::new(&folder).run_one(&job).unwrap_err();
    assert!(error.to_string().contains("more than once"), "{error}");
}

// RUNS

const DIVIDER: &str = "divider\nv1 a 0 1.0\nr1 a b 1k\nr2 b 0 {{bottom}}\n.control\nop\nlet half_v = v(b)\nprint half_v\n.endc\n.end\n";

#[test]
fn runner_runs_jobs_in_their_own_folders_in_order() {
    let folder = scratch("order");
    let runner = Runner::new(&folder);
    assert_eq!(runner.workers, 2);
    let jobs: Vec<Job> = [1e3, 3e3, 9e3]
        .iter()
        .enumerate()
        .map(|(index, bottom)| Job {
            name: format!("run{index}"),
            deck: fill(DIVIDER, &[("bottom", format!("{bottom}"))]).unwrap(),
            expected: vec!["half_v".into()],
        })
        .collect();
    let results = runner.run(jobs);
    let values: Vec<f64> = results.into_iter().map(|r| r.unwrap()["half_v"]).collect();
    assert!((values[0] - 0.5).abs() < 1e-9 && (values[1] - 0.75).abs() < 1e-9 && (values[2] - 0.9).abs() < 1e-9, "{values:?}");
    for index in 0..3 {
        assert!(folder.join(format!("run{index}/run.log")).is_file());
        assert_eq!(fs::read_to_string(folder.join(format!("run{index}/.spiceinit"))).unwrap().lines().next(), Some("set num_threads=1"));
    }
}

#[test]
fn runner_fails_a_missing_figure_with_its_log() {
    let folder = scratch("missing");
    let job = Job { name: "one".into(), deck: fill(DIVIDER, &[("bottom", "1e3".into())]).unwrap(), expected: vec!["half_v".into(), "other_v".into()] };
    let error = Runner::new(&folder).run_one(&job).unwrap_err();
    assert!(error.to_string().contains("other_v") && error.to_string().contains("one/run.log"), "{error}");
}

#[test]
fn runner_fails_an_ngspice_error() {
    let folder = scratch("error");
    let deck = "broken\nv1 a 0 1.0\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n".to_string();
    let job = Job { name: "one".into(), deck, expected: vec![] };
    assert!(Runner::new(&folder).run_one(&job).is_err());
}

#[test]
fn runner_fails_a_missing_program() {
    let folder = scratch("program");
    let mut runner = Runner::new(&folder);
    runner.program = "no-such-ngspice".into();
    let job = Job { name: "one".into(), deck: "t\n.end\n".into(), expected: vec![] };
    let error = runner.run_one(&job).unwrap_err();
    assert!(error.to_string().contains("cannot start"), "{error}");
}

// KIT

#[test]
fn a_missing_kit_is_refused() {
    let error = Kit::at(Path::new("/opt/pdk/nokit/libs.tech/combined"), &scratch("nokit")).unwrap_err();
    assert!(matches!(error, SpiceError::Kit(_)), "{error}");
}

#[test]
fn a_kit_without_one_of_the_models_is_refused() {
    let kit = scratch("partial");
    fs::create_dir_all(kit.join("continuous")).unwrap();
    fs::write(kit.join("continuous/models_fet.spice"), ".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends sky130_fd_pr__nfet_01v8\n").unwrap();
    let error = Kit::at(&kit, &kit.join("scratch")).unwrap_err();
    assert!(error.to_string().contains("nfet_01v8_lvt"), "{error}");
}

const SWITCH: &str = "switch\n{{kit}}\nxm d g s 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15\nvd d 0 0.601\nvg g 0 1.7\nvs s 0 0.6\n\
.control\nop\nlet ron_ohm = 0.001 / (-i(vd))\nprint ron_ohm\n.endc\n.end\n";

// The subset header must give what the kit's own library section gives; one corner with passives
// off nominal is run both ways.
#[test]
fn subset_header_matches_the_full_library() {
    let folder = scratch("kit");
    let kit = Kit::locate(&folder.join("kit")).unwrap();
    let subset = fill(SWITCH, &[("kit", kit.header(Corner::SsHot).unwrap())]).unwrap();
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let full = fill(SWITCH, &[("kit", format!(".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp 85"))]).unwrap();
    let runner = Runner::new(&folder);
    let results = runner.run(vec![
        Job { name: "subset".into(), deck: subset, expected: vec!["ron_ohm".into()] },
        Job { name: "full".into(), deck: full, expected: vec!["ron_ohm".into()] },
    ]);
    let subset = results[0].as_ref().unwrap()["ron_ohm"];
    let full = results[1].as_ref().unwrap()["ron_ohm"];
    assert!((subset / full - 1.0).abs() < 1e-6, "subset {subset} against full {full}");
    assert!(subset > 150.0 && subset < 400.0, "{subset}");
}
