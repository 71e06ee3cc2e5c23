use std::path::{Path, PathBuf};

use tolket_spec::{phase_count, Corner, Shape, Spec, SpecError};

fn workspace() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn reference_text() -> String {
    std::fs::read_to_string(workspace().join("specs/reference.toml")).unwrap()
}

fn with(old: &str, new: &str) -> Result<Spec, SpecError> {
    let text = reference_text();
    assert!(text.contains(old), "reference has no {old}");
    Spec::from_toml(&text.replacen(old, new, 1))
}

fn refused(old: &str, new: &str, needles: &[&str]) {
    let message = match with(old, new) {
        Ok(_) => panic!("{new} was accepted"),
        Err(error) => error.to_string(),
    };
    for needle in needles {
        assert!(
            message.contains(needle),
            "{new}: {message:?} lacks {needle:?}"
        );
    }
}

fn accepted(old: &str, new: &str) -> Spec {
    with(old, new).unwrap_or_else(|error| panic!("{new} was refused: {error}"))
}

// REFERENCE

#[test]
fn reference_is_accepted() {
    let spec = Spec::load(&workspace().join("specs/reference.toml")).unwrap();
    assert_eq!(spec.sample_rate_gsps, 2.0);
    assert_eq!(spec.aperture_ps, 420.0);
    assert_eq!(spec.data_rate_mbps, 100.0);
    assert_eq!(spec.band_mhz, [0.0, 960.0]);
    assert_eq!(spec.hold_ns, 10.0);
    assert_eq!(spec.template.shape, Shape::GaussianDerivative);
    assert_eq!(spec.template.width_ns, 4.0);
    assert_eq!(spec.template.quantisation_pct, 0.5);
    assert_eq!(spec.unit_capacitance_ff, 5.0);
    assert_eq!(spec.supply.vdd, 1.2);
    assert_eq!(spec.supply.vcm, 0.6);
    assert_eq!(spec.supply.input, [0.35, 0.85]);
    assert_eq!(
        spec.corners,
        vec![
            Corner::Tt,
            Corner::SsCold,
            Corner::SsHot,
            Corner::FfCold,
            Corner::FfHot
        ]
    );
    assert_eq!(spec.kit, "sky130A");
    assert_eq!(spec.phases(), 7);
    assert_eq!(spec.frame_slots(), 20);
}

#[test]
fn corner_names_read_back() {
    let names: Vec<&str> = accepted("kit", "kit")
        .corners
        .iter()
        .map(|c| c.name())
        .collect();
    assert_eq!(names, ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]);
}

// FILE AND SYNTAX

#[test]
fn missing_file_is_refused() {
    let error = Spec::load(&workspace().join("tests/cases/absent.toml")).unwrap_err();
    assert!(matches!(error, SpecError::Read(_)));
    assert!(error.to_string().contains("cannot read"));
}

#[test]
fn garbled_toml_is_refused() {
    refused("aperture_ps = 420", "aperture_ps = = 420", &["line 2"]);
    refused("[supply]", "[supply", &["TOML parse error"]);
    assert!(Spec::from_toml("").is_err());
}

#[test]
fn wrong_type_is_refused() {
    refused("vdd = 1.2", "vdd = \"1.2\"", &["vdd", "\"1.2\""]);
    refused(
        "band_mhz = [0, 960]",
        "band_mhz = [0, 480, 960]",
        &["band_mhz = [0, 480, 960]", "invalid length 3"],
    );
    refused(
        "band_mhz = [0, 960]",
        "band_mhz = [960]",
        &["invalid length 1"],
    );
    refused(
        "input = [0.35, 0.85]",
        "input = [0.35, 0.6, 0.85]",
        &["input = [0.35, 0.6, 0.85]", "invalid length 3"],
    );
}

#[test]
fn unknown_keys_are_refused() {
    refused(
        "kit = \"sky130A\"",
        "kit = \"sky130A\"\ncomparator_threshold_mv = 5",
        &["unknown field `comparator_threshold_mv`"],
    );
    refused(
        "width_ns = 4.0",
        "width_ns = 4.0\nwidht_ns = 4.0",
        &["unknown field `widht_ns`"],
    );
    refused("vcm = 0.6", "vcm = 0.6\nvss = 0", &["unknown field `vss`"]);
}

#[test]
fn every_field_is_required() {
    let text = reference_text();
    let mut removed = 0;
    for line in text.lines().filter(|line| line.contains(" = ")) {
        let key = line.split(" = ").next().unwrap();
        let without = text.replacen(&format!("{line}\n"), "", 1);
        let message = Spec::from_toml(&without).unwrap_err().to_string();
        assert!(
            message.contains(&format!("missing field `{key}`")),
            "{key}: {message}"
        );
        removed += 1;
    }
    assert_eq!(removed, 14);

    let without_supply = text.split("[supply]").next().unwrap().to_string();
    let message = Spec::from_toml(&without_supply).unwrap_err().to_string();
    assert!(message.contains("missing field `supply`"), "{message}");
}

// KIT

#[test]
fn other_kit_is_refused() {
    refused(
        "kit = \"sky130A\"",
        "kit = \"nokit\"",
        &["kit = \"nokit\"", "sky130A"],
    );
    refused(
        "kit = \"sky130A\"",
        "kit = \"sky130a\"",
        &["kit = \"sky130a\""],
    );
}

// RANGES

#[test]
fn supply_limits() {
    accepted("vdd = 1.2", "vdd = 1.8");
    refused(
        "vdd = 1.2",
        "vdd = 1.8001",
        &["supply.vdd = 1.8001", "(0, 1.8]"],
    );
    refused("vdd = 1.2", "vdd = 0", &["supply.vdd = 0"]);
    refused("vdd = 1.2", "vdd = nan", &["supply.vdd = NaN"]);
    refused("vdd = 1.2", "vdd = inf", &["supply.vdd = inf"]);

    accepted("vcm = 0.6", "vcm = 1.1999");
    refused("vcm = 0.6", "vcm = 1.2", &["supply.vcm = 1.2", "(0, 1.2)"]);
    refused("vcm = 0.6", "vcm = 0", &["supply.vcm = 0"]);

    accepted("input = [0.35, 0.85]", "input = [0, 1.2]");
    refused(
        "input = [0.35, 0.85]",
        "input = [0.35, 1.2001]",
        &["supply.input = [0.35, 1.2001]"],
    );
    refused(
        "input = [0.35, 0.85]",
        "input = [-0.01, 0.85]",
        &["supply.input = [-0.01, 0.85]"],
    );
    refused(
        "input = [0.35, 0.85]",
        "input = [0.85, 0.35]",
        &["supply.input = [0.85, 0.35]"],
    );
}

#[test]
fn rate_limits() {
    refused(
        "sample_rate_gsps = 2.0",
        "sample_rate_gsps = 0",
        &["sample_rate_gsps = 0"],
    );
    refused(
        "sample_rate_gsps = 2.0",
        "sample_rate_gsps = -2",
        &["sample_rate_gsps = -2"],
    );
    refused(
        "sample_rate_gsps = 2.0",
        "sample_rate_gsps = 5.01",
        &["sample_rate_gsps = 5.01"],
    );

    accepted("aperture_ps = 420", "aperture_ps = 500");
    refused(
        "aperture_ps = 420",
        "aperture_ps = 500.5",
        &["aperture_ps = 500.5", "(0, 500]"],
    );
    refused("aperture_ps = 420", "aperture_ps = 0", &["aperture_ps = 0"]);

    refused(
        "data_rate_mbps = 100",
        "data_rate_mbps = 0",
        &["data_rate_mbps = 0"],
    );
    refused(
        "data_rate_mbps = 100",
        "data_rate_mbps = -100",
        &["data_rate_mbps = -100"],
    );
    refused(
        "data_rate_mbps = 100",
        "data_rate_mbps = 2000.5",
        &["data_rate_mbps = 2000.5"],
    );
    refused(
        "data_rate_mbps = 100",
        "data_rate_mbps = 30",
        &["data_rate_mbps = 30", "66.667 slots"],
    );
}

#[test]
fn band_and_hold_limits() {
    accepted("band_mhz = [0, 960]", "band_mhz = [0, 1000]");
    refused(
        "band_mhz = [0, 960]",
        "band_mhz = [0, 1000.5]",
        &["band_mhz = [0, 1000.5]"],
    );
    refused(
        "band_mhz = [0, 960]",
        "band_mhz = [-1, 960]",
        &["band_mhz = [-1, 960]"],
    );
    refused(
        "band_mhz = [0, 960]",
        "band_mhz = [500, 500]",
        &["band_mhz = [500, 500]"],
    );

    accepted("hold_ns = 10", "hold_ns = 1000");
    refused("hold_ns = 10", "hold_ns = 0", &["hold_ns = 0"]);
    refused("hold_ns = 10", "hold_ns = 1000.1", &["hold_ns = 1000.1"]);
}

#[test]
fn template_limits() {
    accepted("quantisation_pct = 0.5", "quantisation_pct = 0.1");
    accepted("quantisation_pct = 0.5", "quantisation_pct = 5");
    refused(
        "quantisation_pct = 0.5",
        "quantisation_pct = 0.09",
        &["template.quantisation_pct = 0.09", "[0.1, 5]"],
    );
    refused(
        "quantisation_pct = 0.5",
        "quantisation_pct = 5.01",
        &["template.quantisation_pct = 5.01"],
    );

    refused(
        "shape = \"gaussian_derivative\"",
        "shape = \"gaussian\"",
        &["unknown variant `gaussian`"],
    );

    refused("width_ns = 4.0", "width_ns = 0", &["template.width_ns = 0"]);
    refused(
        "width_ns = 4.0",
        "width_ns = 100.5",
        &["template.width_ns = 100.5"],
    );
    refused(
        "width_ns = 4.0",
        "width_ns = 1.0",
        &["template.width_ns = 1 gives K = 1 phase", "at least 3"],
    );
    assert_eq!(accepted("width_ns = 4.0", "width_ns = 1.01").phases(), 3);
}

#[test]
fn unit_capacitance_limits() {
    accepted("unit_capacitance_ff = 5.0", "unit_capacitance_ff = 1000");
    refused(
        "unit_capacitance_ff = 5.0",
        "unit_capacitance_ff = 0",
        &["unit_capacitance_ff = 0"],
    );
    refused(
        "unit_capacitance_ff = 5.0",
        "unit_capacitance_ff = 1000.1",
        &["unit_capacitance_ff = 1000.1"],
    );
}

#[test]
fn corner_lists() {
    let corners = "corners = [\"tt\", \"ss_cold\", \"ss_hot\", \"ff_cold\", \"ff_hot\"]";
    assert_eq!(
        accepted(corners, "corners = [\"tt\"]").corners,
        vec![Corner::Tt]
    );
    refused(corners, "corners = []", &["corners = []"]);
    refused(
        corners,
        "corners = [\"tt\", \"sf_hot\"]",
        &["unknown variant `sf_hot`"],
    );
    refused(
        corners,
        "corners = [\"ff_hot\", \"tt\", \"ff_hot\"]",
        &["corners = [\"ff_hot\", \"tt\", \"ff_hot\"]", "ff_hot twice"],
    );
    refused(
        corners,
        "corners = [\"tt\", \"ff_hot\", \"ff_hot\"]",
        &["ff_hot twice"],
    );
}

// FRAME

#[test]
fn phase_count_follows_the_width_edge() {
    assert_eq!(phase_count(4.0, 2.0), 7);
    assert_eq!(phase_count(3.999, 2.0), 7);
    assert_eq!(phase_count(4.000000004, 2.0), 9);
    assert_eq!(phase_count(4.01, 2.0), 9);
    assert_eq!(phase_count(3.0, 2.0), 5);
    assert_eq!(phase_count(3.01, 2.0), 7);
    assert_eq!(phase_count(8.0, 1.0), 7);
    assert_eq!(phase_count(1.0, 2.0), 1);
}

#[test]
fn width_that_overfills_the_frame_is_refused() {
    let message = with("width_ns = 4.0", "width_ns = 4.01")
        .unwrap_err()
        .to_string();
    assert_eq!(
        message,
        "template.width_ns = 4.01 gives K = 9 phases, which need 22 slots, \
         but a frame at 2 GSa/s and 100 Mb/s has 20"
    );
}

#[test]
fn wider_frame_takes_the_wider_template() {
    let text = reference_text()
        .replacen("width_ns = 4.0", "width_ns = 4.01", 1)
        .replacen("data_rate_mbps = 100", "data_rate_mbps = 50", 1);
    let spec = Spec::from_toml(&text).unwrap();
    assert_eq!(spec.phases(), 9);
    assert_eq!(spec.frame_slots(), 40);

    let case = Spec::load(&workspace().join("tests/cases/width_4p01_50mbps.toml")).unwrap();
    assert_eq!(case, spec);
}

#[test]
fn frame_that_just_fits_is_accepted() {
    // K = 9 needs 22 slots, a frame at 2 GSa/s and 90.9 Mb/s has 22
    let text = reference_text()
        .replacen("width_ns = 4.0", "width_ns = 4.01", 1)
        .replacen(
            "data_rate_mbps = 100",
            "data_rate_mbps = 90.90909090909091",
            1,
        );
    assert_eq!(Spec::from_toml(&text).unwrap().frame_slots(), 22);

    let text = reference_text()
        .replacen("width_ns = 4.0", "width_ns = 4.01", 1)
        .replacen(
            "data_rate_mbps = 100",
            "data_rate_mbps = 95.23809523809524",
            1,
        );
    let message = Spec::from_toml(&text).unwrap_err().to_string();
    assert!(message.contains("need 22 slots"), "{message}");
    assert!(message.contains("has 21"), "{message}");
}
