use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn workspace() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn tolket(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_tolket"))
        .args(arguments)
        .current_dir(workspace())
        .output()
        .unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

// REFUSED CASES

const REFUSED: &[(&str, &[&str])] = &[
    (
        "unknown_key",
        &[
            "unknown field `comparator_threshold_mv`",
            "comparator_threshold_mv = 5",
        ],
    ),
    (
        "unknown_key_template",
        &["unknown field `widht_ns`", "widht_ns = 4.0"],
    ),
    ("missing_field", &["missing field `hold_ns`"]),
    ("missing_field_supply", &["missing field `vcm`", "[supply]"]),
    ("kit_nokit", &["kit = \"nokit\"", "sky130A"]),
    ("out_of_range_vdd", &["supply.vdd = 1.8001", "(0, 1.8]"]),
    ("out_of_range_vcm", &["supply.vcm = 1.2", "(0, 1.2)"]),
    ("out_of_range_input", &["supply.input = [0.35, 1.21]"]),
    (
        "out_of_range_aperture",
        &["aperture_ps = 500.5", "(0, 500]"],
    ),
    ("out_of_range_sample_rate", &["sample_rate_gsps = 0"]),
    ("out_of_range_data_rate", &["data_rate_mbps = -100"]),
    ("frame_not_whole", &["data_rate_mbps = 30", "66.667 slots"]),
    ("out_of_range_band", &["band_mhz = [0, 1000.5]"]),
    ("out_of_range_hold", &["hold_ns = 0"]),
    (
        "out_of_range_unit_capacitance",
        &["unit_capacitance_ff = -5"],
    ),
    (
        "out_of_range_quantisation",
        &["template.quantisation_pct = 5.01"],
    ),
    (
        "unknown_shape",
        &["unknown variant `gaussian`", "shape = \"gaussian\""],
    ),
    ("unknown_corner", &["unknown variant `sf_hot`"]),
    ("duplicate_corner", &["corners = [", "ss_cold twice"]),
    ("width_too_narrow", &["template.width_ns = 1", "K = 1"]),
    (
        "width_4p01",
        &[
            "template.width_ns = 4.01 gives K = 9 phases, which need 22 slots, \
           but a frame at 2 GSa/s and 100 Mb/s has 20",
        ],
    ),
    (
        "zero_unit_weight",
        &[
            "template.quantisation_pct = 2",
            "weight 1 = 0.01075",
            "zero units",
        ],
    ),
    ("garbled", &["TOML parse error", "aperture_ps = = 420"]),
    ("absent", &["cannot read the specification"]),
];

fn case(name: &str) -> String {
    format!("tests/cases/{name}.toml")
}

fn assert_refused(output: &Output, name: &str, needles: &[&str]) {
    assert_eq!(output.status.code(), Some(2), "{name}: {}", stderr(output));
    assert!(stdout(output).is_empty(), "{name}: {}", stdout(output));
    let message = stderr(output);
    assert!(message.contains(&case(name)), "{name}: {message}");
    for needle in needles {
        assert!(
            message.contains(needle),
            "{name}: {message:?} lacks {needle:?}"
        );
    }
}

#[test]
fn refused_cases_exist() {
    for (name, _) in REFUSED {
        let path = workspace().join(case(name));
        assert_eq!(path.exists(), *name != "absent", "{}", path.display());
    }
}

#[test]
fn template_refuses_every_bad_case() {
    for (name, needles) in REFUSED {
        assert_refused(&tolket(&["template", &case(name)]), name, needles);
    }
}

#[test]
fn check_refuses_every_bad_case() {
    for (name, needles) in REFUSED {
        assert_refused(&tolket(&["check", &case(name)]), name, needles);
    }
}

#[test]
fn views_writes_nothing_for_a_bad_case() {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("refused_views");
    for (name, needles) in REFUSED {
        let out = root.join(name);
        if out.exists() {
            std::fs::remove_dir_all(&out).unwrap();
        }
        let output = tolket(&["views", &case(name), "--out", out.to_str().unwrap()]);
        assert_refused(&output, name, needles);
        assert!(!out.exists(), "{name}: {} was created", out.display());
    }
}

// ACCEPTED CASES

fn template_table(spec: &str) -> toml::Table {
    let output = tolket(&["template", spec, "--format", "toml"]);
    assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
    stdout(&output).parse().unwrap()
}

fn integers(table: &toml::Table, key: &str) -> Vec<i64> {
    table[key]
        .as_array()
        .unwrap()
        .iter()
        .map(|v| v.as_integer().unwrap())
        .collect()
}

#[test]
fn reference_template_report() {
    let output = tolket(&["template", "specs/reference.toml"]);
    assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
    let text = stdout(&output);
    assert!(text.contains("K = 7 phases"), "{text}");
    assert!(text.contains("sigma = 0.559972"), "{text}");
    assert!(
        text.contains("     1     -1.5000   0.12363      3      0.363"),
        "{text}"
    );
    assert!(
        text.contains("     4      0.0000   0.00000      1     parked"),
        "{text}"
    );
    assert!(
        text.contains("     7      1.5000  -0.12363      3      0.363"),
        "{text}"
    );
    assert!(text.contains("N_max = 25, active units = 87"), "{text}");
    assert!(text.contains("largest rounding error = 0.486 %"), "{text}");

    let table = template_table("specs/reference.toml");
    assert_eq!(table["phases"].as_integer(), Some(7));
    assert_eq!(table["centre"].as_integer(), Some(4));
    assert_eq!(integers(&table, "units"), [3, 15, 25, 1, 25, 15, 3]);
    assert_eq!(table["largest_units"].as_integer(), Some(25));
    assert_eq!(table["active_units"].as_integer(), Some(87));
    let weights = table["weights"].as_array().unwrap();
    assert_eq!(weights.len(), 7);
    assert!(weights.iter().all(|w| w.as_float().is_some()));
}

#[test]
fn wide_template_in_a_long_frame() {
    let spec = case("width_4p01_50mbps");
    let table = template_table(&spec);
    assert_eq!(table["phases"].as_integer(), Some(9));
    assert_eq!(
        integers(&table, "units"),
        [2, 18, 88, 144, 1, 144, 88, 18, 2]
    );

    let output = tolket(&["check", &spec]);
    assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
    assert!(stdout(&output).contains("accepted, K = 9, N_max = 144"));
}

// COMMAND LINE

#[test]
fn wrong_command_lines_are_refused() {
    let reference = "specs/reference.toml";
    let lines: &[&[&str]] = &[
        &[],
        &["draw", reference],
        &["template"],
        &["template", reference, "--format", "csv"],
        &["template", reference, "--format"],
        &["template", reference, "extra.toml"],
        &["check", reference, "--out", "somewhere"],
        &["views", reference],
        &["views", reference, "--out"],
    ];
    for line in lines {
        let output = tolket(line);
        assert_eq!(output.status.code(), Some(2), "{line:?}");
        assert!(stderr(&output).contains("usage: tolket"), "{line:?}");
        assert!(stdout(&output).is_empty(), "{line:?}");
    }
    assert!(!workspace().join("somewhere").exists());
}
