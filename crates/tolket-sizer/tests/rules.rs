use tolket_sizer::capacitor::{Mim, MimKit};
use tolket_sizer::rules::*;
use tolket_spec::Corner;

const UNITS: [u32; 7] = [3, 15, 25, 1, 25, 15, 3];

fn mim() -> MimKit {
    let nominal = Mim { area_f_per_um2: 2e-15, edge_um: 0.15 };
    MimKit { nominal, high: Mim { area_f_per_um2: 2.23e-15, edge_um: 0.245 }, low: Mim { area_f_per_um2: 1.78e-15, edge_um: 0.055 }, mismatch_um: 0.0047 }
}

// UNIT SIDE

#[test]
fn reference_unit_is_the_smallest_side_within_half_the_limit() {
    let choice = unit_side(&UNITS, 3, &mim(), 1.0, 5e-15, 1.0).unwrap();
    assert!((choice.side_um - 1.6).abs() < 1e-9, "{choice:?}");
    assert_eq!(choice.worst_branch, 0);
    assert!(choice.ratio_error_pct <= 0.5);
    assert_eq!(choice.binding, "weight ratio error with a margin of two");

    let smaller = 1.6 - SIDE_GRID_UM;
    let error = worst(&ratio_errors(&UNITS, 3, 2, 100.0 * mim().unit_sigma(smaller))).1;
    assert!(error > 0.5, "{error}");
}

#[test]
fn a_limit_just_tighter_raises_the_side() {
    let at_reference = unit_side(&UNITS, 3, &mim(), 1.0, 5e-15, 1.0).unwrap();
    let tighter = 2.0 * at_reference.ratio_error_pct * 0.999;
    let choice = unit_side(&UNITS, 3, &mim(), tighter, 5e-15, 1.0).unwrap();
    assert!((choice.side_um - 1.65).abs() < 1e-9, "{choice:?}");
}

#[test]
fn the_specification_unit_is_a_floor() {
    let at = mim().nominal.capacitance(1.6);
    assert!((at - 6.125e-15).abs() < 1e-20);
    assert!((unit_side(&UNITS, 3, &mim(), 1.0, at, 1.0).unwrap().side_um - 1.6).abs() < 1e-9);
    let choice = unit_side(&UNITS, 3, &mim(), 1.0, at * 1.001, 1.0).unwrap();
    assert!((choice.side_um - 1.65).abs() < 1e-9, "{choice:?}");
    assert_eq!(choice.binding, "specification's unit capacitance");
}

#[test]
fn the_noise_target_raises_the_side() {
    let at_reference = unit_side(&UNITS, 3, &mim(), 1.0, 5e-15, 1.0).unwrap();
    let choice = unit_side(&UNITS, 3, &mim(), 1.0, 5e-15, at_reference.pair_noise_v * 0.999).unwrap();
    assert!(choice.side_um > 1.6, "{choice:?}");
    assert_eq!(choice.binding, "kT/C noise at the pair");
}

#[test]
fn no_side_meets_an_impossible_limit() {
    assert!(unit_side(&UNITS, 3, &mim(), 0.001, 5e-15, 1.0).is_err());
}

#[test]
fn worst_picks_the_greatest_in_either_order() {
    assert_eq!(worst(&[(0, 1.0), (1, 2.0)]), (1, 2.0));
    assert_eq!(worst(&[(0, 2.0), (1, 1.0)]), (0, 2.0));
}

// SWITCH WIDTH

fn corner(corner: Corner, top: f64, capacitance: f64) -> TrackCorner {
    TrackCorner {
        corner,
        top_mid_ohm_um: top,
        top_worst_ohm_um: top * 1.05,
        bottom_ohm_um: top * 0.8,
        capacitance_f: capacitance,
        top_parasitic_f: 18e-15,
        bottom_parasitic_f: 32e-15,
        junction_f_per_um: 1.3e-15,
        input_parasitic_f: 0.0,
    }
}

#[test]
fn switch_width_is_the_smallest_that_tracks_at_the_slowest_corner() {
    let fast = corner(Corner::FfHot, 1500.0, 150e-15);
    let slow = corner(Corner::SsHot, 2600.0, 190e-15);
    for corners in [vec![fast.clone(), slow.clone()], vec![slow.clone(), fast.clone()]] {
        let choice = switch_width(&corners, 2.2, 500e-12).unwrap();
        assert_eq!(choice.worst_corner, Corner::SsHot);
        assert!(choice.bandwidth_ghz >= 2.2);
        let below = choice.width_um - WIDTH_GRID_UM;
        assert!(slowest_corner(&corners, below).1 < 2.2, "{choice:?}");
        assert_eq!(choice.binding, "track bandwidth at the slowest corner");
    }
}

#[test]
fn an_aperture_too_short_for_six_time_constants_binds() {
    let slow = corner(Corner::SsHot, 2600.0, 190e-15);
    let by_bandwidth = switch_width(&[slow.clone()], 2.2, 420e-12).unwrap();
    let settling = by_bandwidth.settling_ps * 1e-12;
    let choice = switch_width(&[slow], 2.2, settling * 0.999).unwrap();
    assert!(choice.width_um > by_bandwidth.width_um);
    assert_eq!(choice.binding, "settling within the aperture");
}

#[test]
fn a_bandwidth_out_of_reach_is_refused() {
    assert!(switch_width(&[corner(Corner::Tt, 1500.0, 150e-15)], 25.0, 420e-12).is_err());
}

#[test]
fn a_small_branch_is_widened_to_track_as_fast_as_the_reference() {
    let fast = corner(Corner::FfHot, 1500.0, 18e-15);
    let slow = corner(Corner::SsHot, 2600.0, 23e-15);
    for corners in [vec![fast.clone(), slow.clone()], vec![slow.clone(), fast.clone()]] {
        let target = slowest_corner(&corners, 4.0).1;
        let width = matched_width(2.33, &corners, target).unwrap();
        assert!(width > 2.33 && width <= 4.0 + 1e-9, "{width}");
        assert!(slowest_corner(&corners, width - WIDTH_GRID_UM).1 < target, "{width}");
    }
}

#[test]
fn a_branch_already_as_fast_keeps_its_proportional_width() {
    let slow = corner(Corner::SsHot, 2600.0, 23e-15);
    let target = slowest_corner(&[slow.clone()], 4.0).1;
    assert_eq!(matched_width(4.0, &[slow.clone()], target).unwrap(), 4.0);
    assert_eq!(matched_width(6.0, &[slow], target).unwrap(), 6.0);
}

#[test]
fn a_match_out_of_reach_is_refused() {
    let slow = corner(Corner::SsHot, 2600.0, 23e-15);
    assert!(matched_width(2.33, &[slow], 40.0).is_err());
}

#[test]
fn the_in_node_slows_every_width_alike() {
    let slow = corner(Corner::SsHot, 2600.0, 190e-15);
    let loaded = TrackCorner { input_parasitic_f: 400e-15, ..slow.clone() };
    assert!((track_tau(&loaded, 19.38, 2600.0) - track_tau(&slow, 19.38, 2600.0) - 20e-12).abs() < 1e-15);
    assert!(switch_width(&[loaded], 2.2, 420e-12).unwrap().width_um > switch_width(&[slow], 2.2, 420e-12).unwrap().width_um);
}

#[test]
fn branch_widths_scale_with_units_down_to_the_floor() {
    assert!((scaled_width(12.0, 15, 25) - 7.2).abs() < 1e-9);
    assert!((scaled_width(5.0, 1, 25) - SMALLEST_WIDTH_UM).abs() < 1e-9);
}

// DUMMY FRACTIONS

fn plane(corner: Corner, level: f64, offset: f64, top: f64, bottom: f64) -> PedestalPlane {
    // Pedestal = offset + top (ft - 0.5) + bottom (fb - 0.5), sampled at the base and one step down
    PedestalPlane {
        corner,
        level,
        base: (0.5, 0.5),
        step: -0.1,
        base_mv: offset,
        top_step_mv: offset - 0.1 * top,
        bottom_step_mv: offset - 0.1 * bottom,
    }
}

#[test]
fn fractions_cancel_a_common_pedestal() {
    // Every plane is zero at (0.45, 0.52)
    let planes = vec![plane(Corner::Tt, 0.35, 3.0 * 0.05 - 4.0 * 0.02, 3.0, 4.0), plane(Corner::SsCold, 0.85, 6.0 * 0.05 + 2.0 * 0.02, 6.0, -2.0)];
    for ordered in [planes.clone(), planes.iter().rev().cloned().collect()] {
        let choice = fractions(&ordered).unwrap();
        assert!((choice.top - 0.45).abs() < 1e-9 && (choice.bottom - 0.52).abs() < 1e-9, "{choice:?}");
        assert!(choice.worst_mv.abs() < 1e-9);
    }
}

#[test]
fn fractions_report_the_worst_plane_in_either_order() {
    let planes = vec![plane(Corner::Tt, 0.35, 1.0, 0.0, 0.0), plane(Corner::FfHot, 0.85, -2.0, 0.0, 0.0)];
    for ordered in [planes.clone(), planes.iter().rev().cloned().collect()] {
        let choice = fractions(&ordered).unwrap();
        assert_eq!(choice.worst_corner, Corner::FfHot);
        assert!((choice.worst_mv + 2.0).abs() < 1e-9);
    }
}

#[test]
fn no_pedestal_runs_is_an_error() {
    assert!(fractions(&[]).is_err());
}

// BOOTSTRAP RATIO

#[test]
fn bootstrap_ratio_is_set_by_the_weakest_corner_in_either_order() {
    let strong = OverdriveCurve { corner: Corner::FfCold, points: vec![(5.0, 0.95), (10.0, 1.05)] };
    let weak = OverdriveCurve { corner: Corner::SsHot, points: vec![(5.0, 0.90), (10.0, 1.00), (15.0, 1.05)] };
    for curves in [vec![strong.clone(), weak.clone()], vec![weak.clone(), strong.clone()]] {
        let choice = bootstrap_ratio(&curves, 1.0).unwrap();
        assert_eq!(choice.worst_corner, Corner::SsHot);
        assert!((choice.ratio - 10.0).abs() < 1e-9, "{choice:?}");
        assert!(choice.overdrive_v >= 1.0 - 1e-12 && choice.met);
    }
}

#[test]
fn a_floor_just_past_the_largest_ratio_takes_the_largest_as_a_miss() {
    let curve = OverdriveCurve { corner: Corner::Tt, points: vec![(5.0, 0.90), (15.0, 1.05)] };
    let met = bootstrap_ratio(&[curve.clone()], 1.05).unwrap();
    assert!(met.met && (met.ratio - 15.0).abs() < 1e-9, "{met:?}");
    let missed = bootstrap_ratio(&[curve], 1.0501).unwrap();
    assert!(!missed.met && (missed.ratio - 15.0).abs() < 1e-9 && missed.worst_corner == Corner::Tt, "{missed:?}");
}

#[test]
fn a_curve_of_one_point_is_refused() {
    assert!(bootstrap_ratio(&[OverdriveCurve { corner: Corner::Tt, points: vec![(5.0, 1.1)] }], 1.0).is_err());
}

// SHARE AND RESET

#[test]
fn settling_width_is_the_smallest_on_the_grid() {
    let time = 2e-9;
    let width = settling_width(1724.0, 2.0, 190e-15, time, 1e-3);
    let settles = |w: f64| 2.0 * 1724.0 / w * 190e-15 * (1e3f64).ln() <= time * (1.0 + 1e-12);
    assert!(settles(width) && !settles(width - WIDTH_GRID_UM), "{width}");
    assert!((settling_width(1.0, 2.0, 1e-18, time, 1e-3) - SMALLEST_WIDTH_UM).abs() < 1e-12);
}

#[test]
fn interpolation_holds_the_ends() {
    let points = [(1.0, 10.0), (2.0, 20.0), (4.0, 0.0)];
    assert_eq!(interpolate(&points, 0.0), 10.0);
    assert_eq!(interpolate(&points, 1.5), 15.0);
    assert_eq!(interpolate(&points, 3.0), 10.0);
    assert_eq!(interpolate(&points, 9.0), 0.0);
}
