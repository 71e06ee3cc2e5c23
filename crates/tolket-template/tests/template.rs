use std::path::{Path, PathBuf};

use tolket_spec::Spec;
use tolket_template::{
    gaussian_derivative, half_width_factor, unit_counts, Template, TemplateError,
    LARGEST_UNIT_COUNT, PEAK_FRACTION,
};

fn workspace() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn load(path: &str) -> Spec {
    Spec::load(&workspace().join(path)).unwrap()
}

fn reference() -> Template {
    Template::from_spec(&load("specs/reference.toml")).unwrap()
}

fn rounded(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

// PULSE

#[test]
fn half_width_factor_meets_the_one_percent_rule() {
    let x = half_width_factor();
    assert!((x - 3.571606).abs() < 5e-7, "{x}");
    assert!((x * ((1.0 - x * x) / 2.0).exp() - PEAK_FRACTION).abs() < 1e-15);
    assert!(x > 1.0);
}

#[test]
fn pulse_peaks_at_sigma() {
    assert!((gaussian_derivative(-0.5, 0.5) - 1.0).abs() < 1e-15);
    assert!((gaussian_derivative(0.5, 0.5) + 1.0).abs() < 1e-15);
    assert_eq!(gaussian_derivative(0.0, 0.5), 0.0);
    assert!(gaussian_derivative(-0.49, 0.5) < 1.0);
    assert!(gaussian_derivative(-0.51, 0.5) < 1.0);
}

// REFERENCE

#[test]
fn reference_template() {
    let template = reference();
    assert_eq!(template.phases, 7);
    assert_eq!(template.centre, 3);
    assert!(
        (template.sigma_ns - 0.55997).abs() < 5e-6,
        "{}",
        template.sigma_ns
    );
    assert_eq!(template.instants_ns, [-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5]);

    let weights: Vec<f64> = template.weights.iter().map(|&w| rounded(w, 5)).collect();
    assert_eq!(
        weights,
        [0.12363, 0.60486, 1.0, 0.0, -1.0, -0.60486, -0.12363]
    );

    assert_eq!(template.units, [3, 15, 25, 1, 25, 15, 3]);
    assert_eq!(template.largest_units, 25);
    assert_eq!(rounded(100.0 * template.largest_error, 2), 0.49);
    assert_eq!(template.active_units(), 87);
    assert_eq!(template.shared_units(), 86);
    let signs: Vec<i32> = (0..7).map(|k| template.sign(k)).collect();
    assert_eq!(signs, [1, 1, 1, 0, -1, -1, -1]);
}

#[test]
fn weights_are_odd_about_the_centre() {
    let template = reference();
    for k in 0..template.phases {
        let mirror = template.phases - 1 - k;
        assert_eq!(template.weights[k], -template.weights[mirror]);
        assert_eq!(template.units[k], template.units[mirror]);
    }
}

#[test]
fn invalid_spec_is_refused() {
    let mut spec = load("specs/reference.toml");
    spec.template.width_ns = 4.01;
    let error = Template::from_spec(&spec).unwrap_err();
    assert!(matches!(error, TemplateError::Spec(_)));
    assert!(error.to_string().contains("template.width_ns = 4.01"));
}

// UNIT COUNTS

#[test]
fn one_unit_capacitor_is_raised_to_two() {
    let template = Template::from_spec(&load("tests/cases/width_4p01_50mbps.toml")).unwrap();
    assert_eq!(template.phases, 9);
    assert_eq!(template.units, [2, 18, 88, 144, 1, 144, 88, 18, 2]);
    assert_eq!(template.largest_units, 144);
    assert!(template.largest_error <= 0.005);
    for k in (0..9).filter(|&k| k != template.centre) {
        assert!(
            template.units[k] >= 2,
            "branch {} has {}",
            k + 1,
            template.units[k]
        );
    }

    // The tolerance alone is met first at 66 units, where the outer weights get one unit
    let outer = template.weights[0];
    assert_eq!((outer * 66.0).round(), 1.0);
    let error_at_66 = template
        .weights
        .iter()
        .map(|w| ((w.abs() * 66.0).round() / 66.0 - w.abs()).abs())
        .fold(0.0_f64, f64::max);
    assert!(error_at_66 <= 0.005, "{error_at_66}");
}

#[test]
fn weight_that_rounds_to_zero_is_refused() {
    let spec = load("tests/cases/zero_unit_weight.toml");
    let error = Template::from_spec(&spec).unwrap_err();
    match &error {
        TemplateError::ZeroUnits {
            branch,
            weight,
            largest_units,
            quantisation_pct,
        } => {
            assert_eq!(*branch, 1);
            assert!((weight - 0.010745).abs() < 1e-6, "{weight}");
            assert_eq!(*largest_units, 4);
            assert_eq!(*quantisation_pct, 2.0);
        }
        other => panic!("{other}"),
    }
    let message = error.to_string();
    assert!(
        message.contains("template.quantisation_pct = 2"),
        "{message}"
    );
    assert!(message.contains("weight 1 = 0.01075"), "{message}");
}

#[test]
fn weight_that_rounds_to_zero_is_refused_in_either_order() {
    let weights = [0.004, 0.5, 1.0, 0.0, -1.0, -0.5];
    let error = unit_counts(&weights, 3, 0.5).unwrap_err();
    assert!(
        matches!(error, TemplateError::ZeroUnits { branch: 1, .. }),
        "{error}"
    );

    let reversed = [-0.5, -1.0, 0.0, 1.0, 0.5, 0.004];
    let error = unit_counts(&reversed, 2, 0.5).unwrap_err();
    assert!(
        matches!(error, TemplateError::ZeroUnits { branch: 6, .. }),
        "{error}"
    );
}

#[test]
fn tolerance_just_past_the_reference_error() {
    let weights = reference().weights;
    let error = 0.004857357456648;

    let at = unit_counts(&weights, 3, 100.0 * error + 1e-9).unwrap();
    assert_eq!(at.largest_units, 25);

    let past = unit_counts(&weights, 3, 100.0 * error - 1e-9).unwrap();
    assert!(past.largest_units > 25, "{}", past.largest_units);
    assert!(past.largest_error < error);
}

#[test]
fn largest_error_is_the_worst_branch_in_either_order() {
    let weights = [0.3, 0.71, 1.0, 0.0, -0.9];
    let forward = unit_counts(&weights, 3, 5.0).unwrap();
    let backward: Vec<f64> = weights.iter().rev().copied().collect();
    let reverse = unit_counts(&backward, 1, 5.0).unwrap();

    assert_eq!(forward.largest_units, reverse.largest_units);
    assert_eq!(forward.largest_error, reverse.largest_error);
    let mut units = reverse.units.clone();
    units.reverse();
    assert_eq!(forward.units, units);

    let scale = f64::from(forward.largest_units);
    let worst = weights
        .iter()
        .zip(&forward.units)
        .enumerate()
        .filter(|&(k, _)| k != 3)
        .map(|(_, (w, &n))| (f64::from(n) / scale - w.abs()).abs())
        .fold(0.0_f64, f64::max);
    assert_eq!(forward.largest_error, worst);
}

#[test]
fn single_units_are_raised_with_the_largest_count() {
    let counts = unit_counts(&[0.15, 0.75, 0.0, -0.75, -0.15], 2, 0.5).unwrap();
    assert_eq!(counts.units, [2, 10, 1, 10, 2]);
    assert_eq!(counts.largest_units, 10);
}

#[test]
fn unreachable_tolerance_is_refused() {
    let weights = [0.1415926535, 1.0, 0.0, -1.0, -0.1415926535];
    let error = unit_counts(&weights, 2, 1e-9).unwrap_err();
    assert!(
        matches!(
            error,
            TemplateError::NoCount {
                limit: LARGEST_UNIT_COUNT,
                ..
            }
        ),
        "{error}"
    );
    assert!(error
        .to_string()
        .contains("template.quantisation_pct = 0.000000001"));
}
