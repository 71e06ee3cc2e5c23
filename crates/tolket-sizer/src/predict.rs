use tolket_layout::bank::{self as bank_layout, BankGeometry};
use tolket_layout::boot_switch;
use tolket_layout::placement;
use tolket_spec::{Corner, Spec};
use tolket_template::{gaussian_derivative, Template};

use crate::design::{self, TrackPrediction};
use crate::fits::{DeviceFit, DriverRun};
use crate::rules::{self, TrackPath, BOLTZMANN, NOISE_TEMPERATURE_K};
use crate::{driver_sizes, input_parasitic, input_width, plate_parasitics, Sizing, SizerError, LOAD_F};

// BUDGETS OF THE PLAN
pub const CORR_TARGET_PCT: f64 = 92.0;
pub const WIRING_BUDGET_PCT: f64 = 0.3;
pub const ENERGY_PER_UM_FJ: f64 = 16.0;
pub const POWER_PLAN_UW: f64 = 300.0;
pub const DROOP_TARGET_MV: f64 = 1.0;
pub const PEDESTAL_TARGET_FACTOR: f64 = 0.5;
pub const PLATE_FLOOR_V: f64 = 0.2;
pub const BRANCH_AREA_UM2: f64 = 250.0;
pub const BANK_AREA_UM2: f64 = 2000.0;
pub const BOOSTER_AREA_UM2: f64 = 150.0;
pub const SLICE_PLAN_UM2: f64 = 3000.0;
pub const NOISE_AGREEMENT: f64 = 0.2;
pub const BOTTOM_LEAD_PS: f64 = 20.0;
pub const ORDER_MARGIN_PS: f64 = 100.0;

/// One predicted figure beside its budget. `met` is None where the figure could not be predicted.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub group: &'static str,
    pub item: String,
    pub figure: String,
    pub budget: String,
    pub margin: String,
    pub met: Option<bool>,
    pub note: String,
}

fn row(group: &'static str, item: impl Into<String>, figure: String, budget: String, margin: String, met: bool, note: impl Into<String>) -> Row {
    Row { group, item: item.into(), figure, budget, margin, met: Some(met), note: note.into() }
}

fn unpredicted(group: &'static str, item: impl Into<String>, budget: String, note: impl Into<String>) -> Row {
    Row { group, item: item.into(), figure: "not predicted".into(), budget, margin: String::new(), met: None, note: note.into() }
}

pub struct Predictions {
    pub rows: Vec<Row>,
    pub energy_fit: Vec<(Corner, f64, f64)>,
    pub drivers: Vec<(String, f64, f64, f64)>,
    pub areas: Vec<(String, Option<f64>)>,
    pub bandwidths: Vec<(usize, Corner, f64)>,
    pub track_paths: Vec<TrackPath>,
}

pub fn predict(sizing: &Sizing, spec: &Spec, template: &Template) -> Result<Predictions, SizerError> {
    let mut rows = Vec::new();
    let limits = &sizing.limits;
    let units = &sizing.units;
    let design = &sizing.design;
    let slot_ps = spec.sample_period_ps();

    // TRACK BANDWIDTH
    let mut bandwidths = Vec::new();
    for fit in &sizing.devices {
        for k in 0..design.branch.len() {
            let path = branch_path(sizing, fit, k, fit.top_at(spec.supply.vcm, rules::OVERDRIVE_FLOOR_V));
            bandwidths.push((k, fit.corner, rules::bandwidth_ghz(path.step_time())));
        }
    }
    let ((slowest_branch, slowest_corner), slowest_ghz) =
        least(bandwidths.iter().map(|&(k, c, bw)| ((k, c), bw))).ok_or_else(|| SizerError::Fit("no bandwidths".into()))?;
    let slowest = (slowest_branch, slowest_corner, slowest_ghz);
    let target = rules::TRACK_TARGET_FACTOR * limits.track_bw_ghz;
    let slowest_fit = sizing.devices.iter().find(|f| f.corner == slowest.1).expect("every corner has a fit");
    let (plates_ps, tau_ps) = plate_share(sizing, slowest_fit, slowest.0, spec.supply.vcm);
    let step_ps = 1e12 * branch_path(sizing, slowest_fit, slowest.0, slowest_fit.top_at(spec.supply.vcm, rules::OVERDRIVE_FLOOR_V)).step_time();
    rows.push(row(
        "track_bw",
        format!("slowest branch, branch {} at {}", slowest.0 + 1, slowest.1),
        format!("{:.3} GHz", slowest.2),
        format!("{target:.2} GHz sized, {} GHz limit", limits.track_bw_ghz),
        format!("{:+.3} GHz", slowest.2 - target),
        slowest.2 >= target,
        match sizing.bank {
            Some(_) => format!(
                "at mid-scale with the overdrive floor of 1.0 V; 63 % of a step in {step_ps:.1} ps, against an open-circuit sum of {tau_ps:.1} ps of which {plates_ps:.1} ps is the extracted plates' parasitic"
            ),
            None => format!(
                "at mid-scale with the overdrive floor of 1.0 V; 63 % of a step in {step_ps:.1} ps, against an open-circuit sum of {tau_ps:.1} ps; without plate parasitics, since no extracted bank was given"
            ),
        },
    ));
    let typical = &design.track_prediction;
    let (_, _, track_paths) = typical_paths(sizing, typical.level_v)?;
    for (k, &bandwidth) in typical.bw_ghz.iter().enumerate() {
        rows.push(row(
            "track_bw",
            format!("branch {} at {}", k + 1, typical.corner),
            format!("{bandwidth:.3} GHz"),
            format!("{target:.2} GHz sized, {} GHz limit", limits.track_bw_ghz),
            format!("{:+.3} GHz", bandwidth - target),
            bandwidth >= target,
            format!(
                "at {} V, the top gate at the chosen driver's overdrive of {:.3} V and the bottom gate at vcm + vdd; make check-track holds it against the track bench",
                typical.level_v, typical.top_overdrive_v
            ),
        ));
    }

    // PEDESTAL
    let (at, worst) = greatest_magnitude(
        sizing.pedestal.iter().flat_map(|run| run.pedestal_mv.iter().enumerate().map(move |(i, &v)| ((run.corner, sizing.levels[i]), v))),
    )
    .ok_or_else(|| SizerError::Fit("no pedestal runs".into()))?;
    let pedestal_target = PEDESTAL_TARGET_FACTOR * limits.pedestal_mv;
    rows.push(row(
        "pedestal",
        format!("branch {}, worst at {} and {:.2} V", sizing.reference + 1, at.0, at.1),
        format!("{worst:+.3} mV"),
        format!("{pedestal_target} mV sized, {} mV limit", limits.pedestal_mv),
        format!("{:+.3} mV", pedestal_target - worst.abs()),
        worst.abs() <= pedestal_target,
        "ideal gate edges at each corner's fitted fall time; fitted dummy fractions",
    ));
    let lowest = sizing.pedestal.iter().map(|r| r.lowest_plate()).fold(f64::INFINITY, f64::min);
    rows.push(row(
        "pedestal",
        "lowest floating plate",
        format!("{lowest:.3} V"),
        format!("{PLATE_FLOOR_V} V or more"),
        format!("{:+.3} V", lowest - PLATE_FLOOR_V),
        lowest >= PLATE_FLOOR_V,
        "",
    ));

    // GATE OVERDRIVE AND PEAK
    let weakest = least(sizing.chosen.iter().map(|r| (r.corner, r.least_overdrive()))).ok_or_else(|| SizerError::Fit("no driver runs".into()))?;
    rows.push(row(
        "gates",
        format!("least top-gate overdrive, at {}", weakest.0),
        format!("{:.3} V", weakest.1),
        format!("{} V or more", rules::OVERDRIVE_FLOOR_V),
        format!("{:+.3} V", weakest.1 - rules::OVERDRIVE_FLOOR_V),
        weakest.1 >= rules::OVERDRIVE_FLOOR_V,
        "chosen bootstrap capacitor, one-slot phases, read as the gate starts to fall",
    ));
    let highest = greatest(sizing.chosen.iter().map(|r| (r.corner, r.greatest_peak()))).ok_or_else(|| SizerError::Fit("no driver runs".into()))?;
    rows.push(row(
        "gates",
        format!("highest gate, at {}", highest.0),
        format!("{:.3} V", highest.1),
        format!("below {} V", rules::GATE_LIMIT_V),
        format!("{:+.3} V", rules::GATE_LIMIT_V - highest.1),
        highest.1 < rules::GATE_LIMIT_V,
        "",
    ));

    // WEIGHTS
    let errors = rules::ratio_errors(units, sizing.centre, sizing.reference, sizing.unit.unit_sigma_pct);
    for &(k, error) in &errors {
        let read = rules::SAMPLE_ALLOWANCE * error;
        rows.push(row(
            "weights",
            format!("branch {} mismatch, 3 sigma", k + 1),
            format!("{error:.3} % ({read:.3} % as {} samples may read it)", limits.weight_samples),
            format!("{} % sized, {} % limit", limits.weight_pct / rules::WEIGHT_MARGIN, limits.weight_pct),
            format!("{:+.3} %", limits.weight_pct / rules::WEIGHT_MARGIN - error),
            error <= limits.weight_pct / rules::WEIGHT_MARGIN && read <= limits.weight_pct,
            "",
        ));
    }
    match &sizing.bank {
        Some(bank) => {
            for k in (0..units.len()).filter(|&k| k != sizing.centre && k != sizing.reference) {
                match bank.get(&format!("c{}", k + 1)).and_then(|p| p.share_error_pct) {
                    Some(error) => rows.push(row(
                        "weights",
                        format!("branch {} wiring", k + 1),
                        format!("{error:+.3} %"),
                        format!("{WIRING_BUDGET_PCT} %"),
                        format!("{:+.3} %", WIRING_BUDGET_PCT - error.abs()),
                        error.abs() <= WIRING_BUDGET_PCT,
                        "the extracted bank shared through ideal switches with the sized switches' junctions, at tt",
                    )),
                    None => rows.push(unpredicted(
                        "weights",
                        format!("branch {} wiring", k + 1),
                        format!("{WIRING_BUDGET_PCT} %"),
                        "the extracted bank's figures give no share weight for this capacitor",
                    )),
                }
            }
        }
        None => rows.push(unpredicted("weights", "wiring", format!("{WIRING_BUDGET_PCT} %"), "no extracted bank was given")),
    }

    // CORRELATION
    for corner in [Corner::Tt, Corner::FfHot].into_iter().filter(|c| spec.corners.contains(c)) {
        let fit = sizing.devices.iter().find(|f| f.corner == corner).expect("every corner has a fit");
        let (gain, parasitic) = pair_gain(sizing, fit);
        let tracking = tracking_factor(sizing, template, fit, spec.supply.vcm);
        let ratio = 100.0 * gain * tracking;
        rows.push(row(
            "corr_ratio",
            format!("aligned gain at {corner}"),
            format!("{ratio:.2} %"),
            format!("{CORR_TARGET_PCT} % sized, {} % limit", limits.corr_ratio_pct),
            format!("{:+.2} %", ratio - CORR_TARGET_PCT),
            ratio >= CORR_TARGET_PCT,
            format!(
                "pair gain {:.2} % with {:.1} fF on each node{}, tracking and skew {:.2} %; the reset offset is not predicted",
                100.0 * gain,
                parasitic * 1e15,
                if sizing.bank.is_some() { "" } else { " without plate parasitics, since no extracted bank was given" },
                100.0 * tracking
            ),
        ));
    }

    // ENERGY AND POWER
    let energy_fit = energy_fits(sizing);
    let power_corner = if spec.corners.contains(&Corner::FfHot) { Corner::FfHot } else { Corner::Tt };
    let share_moved: f64 = design.branch.iter().map(|b| 2.0 * (b.share_width_um + b.share_dummy_width_um)).sum();
    let reset_moved = 2.0 * (design.reset.width_um + design.reset.dummy_width_um);
    let shared_capacitance: f64 = (0..units.len()).filter(|&k| k != sizing.centre).map(|k| f64::from(units[k]) * sizing.unit.capacitance_f).sum();
    let mut moved: Vec<(String, f64)> = design
        .branch
        .iter()
        .map(|b| (format!("branch {}", b.index), 2.0 * b.switch_width_um + b.top_dummy_width_um + b.bottom_dummy_width_um))
        .collect();
    moved.push(("phi_s".to_string(), share_moved));
    moved.push(("phi_r".to_string(), reset_moved));
    let mut drivers = Vec::new();
    match energy_fit.iter().copied().find(|e| e.0 == power_corner) {
        Some((_, offset, slope)) => {
            for (name, width) in moved {
                let energy = offset + slope * width;
                drivers.push((name, width, energy, energy / width));
            }
            for (name, width, energy, per_um) in &drivers {
                rows.push(row(
                    "power",
                    format!("{name} driver at {power_corner}"),
                    format!("{energy:.1} fJ, {per_um:.1} fJ per um of {width:.2} um"),
                    format!("{ENERGY_PER_UM_FJ} fJ per um"),
                    format!("{:+.1} fJ per um", ENERGY_PER_UM_FJ - per_um),
                    *per_um <= ENERGY_PER_UM_FJ,
                    "from the driver energy fit against the gate width it moves",
                ));
            }
            let swing = (spec.supply.input[1] - spec.supply.input[0]) / 2.0;
            let plates_fj = 1e15 * spec.supply.vcm * shared_capacitance * swing / 2.0;
            let frame_energy: f64 = drivers.iter().map(|d| d.2).sum::<f64>() + plates_fj;
            let power_uw = frame_energy * 1e-15 * spec.data_rate_mbps * 1e6 * 1e6;
            rows.push(row(
                "power",
                format!("slice at {power_corner}"),
                format!("{power_uw:.1} uW ({frame_energy:.0} fJ a frame, {plates_fj:.0} fJ of it from vcm)"),
                format!("{POWER_PLAN_UW} uW planned, {} uW limit", limits.power_uw),
                format!("{:+.1} uW", limits.power_uw - power_uw),
                power_uw <= limits.power_uw,
                "the branch drivers' energy per um breaks it where it misses; the vcm share is a bound",
            ));
        }
        None => rows.push(unpredicted("power", format!("slice at {power_corner}"), format!("{} uW limit", limits.power_uw), "no driver energy fit at this corner")),
    }

    // DROOP
    let span = spec.supply.input[1] - spec.supply.input[0];
    let (droop_corner, droop) = greatest(sizing.leakage.iter().map(|leakage| {
        let current = rules::interpolate(&leakage.per_um, span) * design.branch[sizing.reference].switch_width_um;
        let capacitance = f64::from(units[sizing.reference]) * sizing.mim.at(leakage.corner).capacitance(sizing.unit.side_um);
        (leakage.corner, 1e3 * current * spec.hold_ns * 1e-9 / capacitance)
    }))
    .ok_or_else(|| SizerError::Fit("no leakage fits".into()))?;
    rows.push(row(
        "droop",
        format!("branch {} at {droop_corner}", sizing.reference + 1),
        format!("{droop:.6} mV"),
        format!("{DROOP_TARGET_MV} mV sized, {} mV limit", limits.droop_mv),
        format!("{:+.6} mV", DROOP_TARGET_MV - droop),
        droop <= DROOP_TARGET_MV,
        "off leakage of the top switch over the hold, with the input at the far end of its range",
    ));

    // AREA
    let mut areas = Vec::new();
    let reference_scale = design.boot_switch.scale;
    for branch in &design.branch {
        let factor = f64::from(branch.units) / f64::from(units[sizing.reference]);
        let capacitance = sizing.mim.nominal.capacitance(design.boot_switch.bootstrap_cap_side_um) * factor;
        areas.push((format!("branch {} switch cell", branch.index), cell_area(sizing, reference_scale * factor, capacitance)));
    }
    let reference_width = design.branch[sizing.reference].switch_width_um;
    for (name, moved) in [("phi_s booster", share_moved), ("phi_r booster", reset_moved)] {
        let factor = moved / (2.0 * reference_width);
        let capacitance = sizing.mim.nominal.capacitance(design.boot_switch.bootstrap_cap_side_um) * factor;
        areas.push((name.to_string(), cell_area(sizing, reference_scale * factor, capacitance)));
    }
    let bank = bank_layout::layout(&placement::place(units).map_err(SizerError::Rule)?, units.len(), &BankGeometry::new(design.unit_side_nm()), &vec![0; units.len()])
        .map_err(SizerError::Rule)?;
    let bank_area = area(&bank);
    for (name, value) in &areas {
        let budget = if name.starts_with("branch") { BRANCH_AREA_UM2 } else { BOOSTER_AREA_UM2 };
        match value {
            Ok(value) => rows.push(row("area", name.clone(), format!("{value:.0} um2"), format!("{budget} um2"), format!("{:+.0} um2", budget - value), *value <= budget, "boot_switch cell drawn at this scale; bottom switch not drawn")),
            Err(error) => rows.push(unpredicted("area", name.clone(), format!("{budget} um2"), format!("the boot_switch generator cannot draw this size: {error}"))),
        }
    }
    rows.push(row("area", "cap_bank", format!("{bank_area:.0} um2"), format!("{BANK_AREA_UM2} um2"), format!("{:+.0} um2", BANK_AREA_UM2 - bank_area), bank_area <= BANK_AREA_UM2, "drawn"));
    let drawn: Vec<f64> = areas.iter().filter_map(|a| a.1.as_ref().ok().copied()).collect();
    let slice_budget = format!("{SLICE_PLAN_UM2} um2 planned, {} um2 stretch limit", limits.slice_area_um2);
    if drawn.len() == areas.len() {
        let slice: f64 = bank_area + drawn.iter().sum::<f64>();
        rows.push(row(
            "slice_area",
            "cells added up",
            format!("{slice:.0} um2"),
            slice_budget,
            format!("{:+.0} um2", limits.slice_area_um2 - slice),
            slice <= limits.slice_area_um2,
            "bank and nine boot_switch cells at their scales; wiring and the bottom switches not counted",
        ));
    } else {
        rows.push(unpredicted("slice_area", "cells added up", slice_budget, "some switch cells cannot be drawn at their size yet"));
    }
    let mut areas: Vec<(String, Option<f64>)> = areas.into_iter().map(|(name, value)| (name, value.ok())).collect();
    areas.push(("cap_bank".to_string(), Some(bank_area)));

    // NOISE
    let noise = &sizing.noise;
    let pairs = [("transient against .noise", noise.transient_uv, noise.ac_uv), ("transient against kT/C", noise.transient_uv, noise.ktc_uv), (".noise against kT/C", noise.ac_uv, noise.ktc_uv)];
    for (name, a, b) in pairs {
        let difference = a / b - 1.0;
        rows.push(row("noise", name, format!("{a:.1} uV against {b:.1} uV ({:+.1} %)", 100.0 * difference), format!("within {} %", 100.0 * NOISE_AGREEMENT), format!("{:+.1} %", 100.0 * (NOISE_AGREEMENT - difference.abs())), difference.abs() <= NOISE_AGREEMENT, format!("branch {} switch and capacitor at tt", sizing.reference + 1)));
    }
    let pair_noise = 1e6 * (BOLTZMANN * NOISE_TEMPERATURE_K / shared_capacitance).sqrt();
    rows.push(row("noise", "kT/C at the pair", format!("{pair_noise:.1} uV"), "no limit (stretch row)".into(), String::new(), true, "sqrt(kT / C_s), sampling only"));

    // GATE TIMING
    let source = if sizing.wiring.is_some() { "the driver's schematic with the extracted cell's wiring" } else { "the driver's schematic without wiring" };
    for run in &sizing.chosen {
        let fit = sizing.devices.iter().find(|f| f.corner == run.corner).expect("every corner has a fit");
        let tau_ps = 1e12 * branch_tau(sizing, fit, sizing.reference, spec.supply.vcm);
        for (item, figure, least) in timing_margins(run, slot_ps, spec.aperture_ps, tau_ps, template.phases) {
            let margin = figure - least;
            rows.push(row("timing", format!("{item} at {}", run.corner), format!("{figure:.0} ps"), format!("{least:.0} ps or more"), format!("{margin:+.0} ps"), margin >= 0.0, source));
        }
        rows.push(unpredicted("timing", format!("bottom gate {BOTTOM_LEAD_PS} ps before the top at {}", run.corner), format!("{BOTTOM_LEAD_PS} ps"), "the bottom switch's boosted clock is not designed yet"));
    }

    Ok(Predictions { rows, energy_fit, drivers, areas, bandwidths, track_paths })
}

/// The item with the least value; ties keep the earlier item.
pub fn least<T: Copy>(items: impl IntoIterator<Item = (T, f64)>) -> Option<(T, f64)> {
    items.into_iter().fold(None, |best, item| match best {
        Some(b) if b.1 <= item.1 => Some(b),
        _ => Some(item),
    })
}

/// The item with the greatest value; ties keep the earlier item.
pub fn greatest<T: Copy>(items: impl IntoIterator<Item = (T, f64)>) -> Option<(T, f64)> {
    least(items.into_iter().map(|(t, v)| (t, -v))).map(|(t, v)| (t, -v))
}

/// The item with the greatest magnitude, with its sign; ties keep the earlier item.
pub fn greatest_magnitude<T: Copy>(items: impl IntoIterator<Item = (T, f64)>) -> Option<(T, f64)> {
    items.into_iter().fold(None, |best, item| match best {
        Some(b) if b.1.abs() >= item.1.abs() => Some(b),
        _ => Some(item),
    })
}

fn area(drawing: &tolket_layout::geometry::Drawing) -> f64 {
    drawing.bbox().map_or(0.0, |b| b.width() as f64 * b.height() as f64 * 1e-6)
}

fn cell_area(sizing: &Sizing, scale: f64, capacitance: f64) -> Result<f64, String> {
    let sizes = driver_sizes(&sizing.mim, scale, capacitance);
    boot_switch::layout(&boot_switch::circuit(&sizes)?).map(|d| area(&d))
}

/// Track path of one branch from its sizes: the source and the top switch at `top_ohm_um`, the
/// bottom switch at `bottom_ohm_um`, its capacitor, and on each plate the plate's parasitic, the
/// switch's junction, both sides of the plate's dummy and the share switch's junction.
pub fn track_path(
    branch: &design::Branch,
    plates: (f64, f64),
    capacitance_f: f64,
    top_ohm_um: f64,
    bottom_ohm_um: f64,
    drain_f_per_um: f64,
    input_f: f64,
) -> TrackPath {
    let width = branch.switch_width_um;
    TrackPath {
        top_ohm: rules::SOURCE_OHM + top_ohm_um / width,
        bottom_ohm: bottom_ohm_um / width,
        capacitance_f,
        top_load_f: plates.0 + drain_f_per_um * (width + 2.0 * branch.top_dummy_width_um + branch.share_width_um),
        bottom_load_f: plates.1 + drain_f_per_um * (width + 2.0 * branch.bottom_dummy_width_um + branch.share_width_um),
        input_f,
    }
}

/// Track path of branch k at one corner, its top switch at `top_ohm_um`.
pub fn branch_path(sizing: &Sizing, fit: &DeviceFit, k: usize, top_ohm_um: f64) -> TrackPath {
    let branch = &sizing.design.branch[k];
    let capacitance = f64::from(branch.units) * sizing.mim.at(fit.corner).capacitance(sizing.unit.side_um);
    // While a branch tracks, its bootstrap capacitor carries its top gate along with in, so in sees that gate too
    let widths: f64 = sizing.design.branch.iter().map(|b| input_width(b.switch_width_um)).sum();
    let gate = fit.gate_f_per_um * branch.switch_width_um;
    let input = if sizing.slice.is_some() { input_parasitic(sizing.slice.as_ref(), fit, widths) + gate } else { 0.0 };
    let plates = plate_parasitics(sizing.bank.as_ref(), sizing.slice.as_ref(), k);
    track_path(branch, plates, capacitance, top_ohm_um, fit.bottom_ohm_um, fit.drain_f_per_um, input)
}

/// Open-circuit track time constant of branch k at one corner, with the overdrive floor.
pub fn branch_tau(sizing: &Sizing, fit: &DeviceFit, k: usize, level: f64) -> f64 {
    branch_path(sizing, fit, k, fit.top_at(level, rules::OVERDRIVE_FLOOR_V)).tau()
}

/// The part of branch k's open-circuit track time constant that its extracted plate parasitics add, and the whole, in ps.
pub fn plate_share(sizing: &Sizing, fit: &DeviceFit, k: usize, level: f64) -> (f64, f64) {
    let (top_plate, bottom_plate) = plate_parasitics(sizing.bank.as_ref(), sizing.slice.as_ref(), k);
    let path = branch_path(sizing, fit, k, fit.top_at(level, rules::OVERDRIVE_FLOOR_V));
    (1e12 * (path.top_ohm * top_plate + path.bottom_ohm * bottom_plate), 1e12 * path.tau())
}

/// The corner at which the bandwidth is held against the track bench: tt where the specification has it.
pub fn typical_corner(sizing: &Sizing) -> Corner {
    sizing.devices.iter().map(|f| f.corner).find(|&c| c == Corner::Tt).unwrap_or(sizing.devices[0].corner)
}

/// Top-gate overdrive of the chosen driver at `level`, interpolated between its levels.
pub fn chosen_overdrive(sizing: &Sizing, corner: Corner, level: f64) -> Option<f64> {
    let run = sizing.chosen.iter().find(|r| r.corner == corner)?;
    let points: Vec<(f64, f64)> = sizing.levels.iter().copied().zip(run.overdrive_v.iter().copied()).collect();
    (!points.is_empty()).then(|| rules::interpolate(&points, level))
}

/// Track path of each branch at the typical corner and mid-scale, as the track bench runs it: the top
/// gate at the chosen driver's overdrive at that level, the bottom gate at vcm + vdd.
pub fn typical_paths(sizing: &Sizing, level: f64) -> Result<(Corner, f64, Vec<TrackPath>), SizerError> {
    let corner = typical_corner(sizing);
    let fit = sizing.devices.iter().find(|f| f.corner == corner).expect("every corner has a fit");
    let overdrive = chosen_overdrive(sizing, corner, level).ok_or_else(|| SizerError::Fit(format!("no chosen driver run at {corner}")))?;
    let top = fit.top_at(level, overdrive);
    Ok((corner, overdrive, (0..sizing.design.branch.len()).map(|k| branch_path(sizing, fit, k, top)).collect()))
}

/// The predicted track bandwidth of every branch at the typical corner, for design.toml.
pub fn track_prediction(sizing: &Sizing, level: f64) -> Result<TrackPrediction, SizerError> {
    let (corner, overdrive, paths) = typical_paths(sizing, level)?;
    Ok(TrackPrediction {
        corner: corner.to_string(),
        level_v: level,
        source_ohm: rules::SOURCE_OHM,
        top_overdrive_v: round3(overdrive),
        bw_ghz: paths.iter().map(|p| round3(rules::bandwidth_ghz(p.step_time()))).collect(),
    })
}

fn round3(value: f64) -> f64 {
    (value * 1000.0).round() / 1000.0
}

/// Pair gain C_s / (C_s + C_p / 2) and the mean node capacitance C_p.
pub fn pair_gain(sizing: &Sizing, fit: &DeviceFit) -> (f64, f64) {
    let design = &sizing.design;
    let unit = sizing.mim.at(fit.corner).capacitance(sizing.unit.side_um);
    let mut shared = 0.0;
    let mut nodes = 0.0;
    for (k, branch) in design.branch.iter().enumerate().filter(|&(k, _)| k != sizing.centre) {
        shared += f64::from(branch.units) * unit;
        let (top, bottom) = plate_parasitics(sizing.bank.as_ref(), None, k);
        nodes += top + bottom + 2.0 * fit.drain_f_per_um * (branch.share_width_um + 2.0 * branch.share_dummy_width_um);
    }
    nodes += 2.0 * (LOAD_F + fit.drain_f_per_um * (design.reset.width_um + 2.0 * design.reset.dummy_width_um));
    let per_node = nodes / 2.0;
    (shared / (shared + per_node / 2.0), per_node)
}

/// Aligned sum of a first-order tracking slice against the ideal sum, aligned on the parked branch.
pub fn tracking_factor(sizing: &Sizing, template: &Template, fit: &DeviceFit, level: f64) -> f64 {
    let tau_ns: Vec<f64> = (0..template.phases).map(|k| 1e9 * branch_tau(sizing, fit, k, level)).collect();
    let centre = tau_ns[template.centre];
    let mut ideal = 0.0;
    let mut tracked = 0.0;
    for k in (0..template.phases).filter(|&k| k != template.centre) {
        let weight = f64::from(template.sign(k)) * f64::from(template.units[k]);
        ideal += weight * gaussian_derivative(template.instants_ns[k], template.sigma_ns);
        tracked += weight * gaussian_derivative(template.instants_ns[k] - (tau_ns[k] - centre), template.sigma_ns);
    }
    tracked / ideal
}

/// Linear fits of driver energy against the gate width it moves, per corner: (corner, offset fJ, fJ per um).
pub fn energy_fits(sizing: &Sizing) -> Vec<(Corner, f64, f64)> {
    let mut corners: Vec<Corner> = sizing.energy_points.iter().map(|p| p.1.corner).collect();
    corners.dedup();
    corners.sort_by_key(|c| c.name());
    corners.dedup();
    corners
        .into_iter()
        .filter_map(|corner| {
            let points: Vec<(f64, f64)> = sizing.energy_points.iter().filter(|p| p.1.corner == corner).map(|p| (p.0, p.1.energy_fj)).collect();
            least_squares(&points).map(|(offset, slope)| (corner, offset, slope))
        })
        .collect()
}

pub fn least_squares(points: &[(f64, f64)]) -> Option<(f64, f64)> {
    let n = points.len() as f64;
    if points.len() < 2 {
        return None;
    }
    let (sx, sy) = points.iter().fold((0.0, 0.0), |a, p| (a.0 + p.0, a.1 + p.1));
    let (mx, my) = (sx / n, sy / n);
    let sxx: f64 = points.iter().map(|p| (p.0 - mx).powi(2)).sum();
    if sxx == 0.0 {
        return None;
    }
    let slope = points.iter().map(|p| (p.0 - mx) * (p.1 - my)).sum::<f64>() / sxx;
    Some((my - slope * mx, slope))
}

/// The gate timing rules at one corner, for a slice whose phases all drive gates through this
/// driver: (rule, figure in ps, least allowed in ps).
pub fn timing_margins(run: &DriverRun, slot_ps: f64, aperture_ps: f64, tau_ps: f64, phases: usize) -> Vec<(String, f64, f64)> {
    let mut rules = Vec::new();
    rules.push(("top gate at full overdrive".to_string(), run.full_overdrive_ps, aperture_ps));
    rules.push(("turn-on less turn-off delay".to_string(), run.turnon_delay_ps - run.turnoff_delay_ps, 0.0));

    // A branch m slots later starts to conduct at (m - 1) slots plus its turn-on, counted from this
    // branch's phase edge; it must not start inside this top gate's fall or the six time constants before it.
    let fall_start = run.turnoff_delay_ps - run.fall_ps / 2.0 - 6.0 * tau_ps;
    let fall_end = run.turnoff_delay_ps + run.fall_ps / 2.0;
    let mut collision = f64::INFINITY;
    for m in 1..phases as i64 {
        for offset in [m, -m] {
            let start = (offset - 1) as f64 * slot_ps + run.turnon_delay_ps - run.rise_ps / 2.0;
            collision = collision.min((start - fall_end).max(fall_start - start));
        }
    }
    rules.push(("branch start clear of another's fall".to_string(), collision, 0.0));

    let after = slot_ps + run.turnon_delay_ps - run.rise_ps / 2.0 - fall_end;
    rules.push(("share after the last top gate".to_string(), after, ORDER_MARGIN_PS));
    rules.push(("reset down before the next frame".to_string(), after, ORDER_MARGIN_PS));
    rules
}
