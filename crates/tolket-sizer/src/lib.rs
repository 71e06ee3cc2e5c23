pub mod capacitor;
pub mod design;
pub mod fits;
pub mod limits;
pub mod predict;
pub mod report;
pub mod rules;

use std::fmt;
use std::path::{Path, PathBuf};

use tolket_layout::boot_switch::{self, BootSwitchSizes, DUMMY, SWITCH};
use tolket_layout::circuit::simulation_subckt;
use tolket_spec::{Corner, Spec};
use tolket_spice::{Kit, SpiceError};
use tolket_template::Template;

use capacitor::MimKit;
use design::{BankParasitics, Design, SliceParasitics, Wiring};
use fits::{DeviceFit, DriverRun, FitRunner, LeakageFit, NoiseFit, Opening, PedestalRun};
use limits::Limits;
use rules::{FractionChoice, PedestalPlane, RatioChoice, TrackCorner, UnitChoice, WidthChoice};

// ERRORS

#[derive(Debug)]
pub enum SizerError {
    Input(String),
    Spice(SpiceError),
    Fit(String),
    Rule(String),
}

impl fmt::Display for SizerError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SizerError::Input(reason) => write!(f, "{reason}"),
            SizerError::Spice(error) => write!(f, "{error}"),
            SizerError::Fit(reason) => write!(f, "fit: {reason}"),
            SizerError::Rule(reason) => write!(f, "sizing rule: {reason}"),
        }
    }
}

impl std::error::Error for SizerError {}

// FIXED POINTS OF THE SIZING
pub const DEFAULT_SWITCH_UM: f64 = 16.0;
pub const BOOTSTRAP_RATIOS: [f64; 4] = [10.0, 15.0, 22.0, 30.0];
pub const ENERGY_SCALES: [f64; 2] = [0.5, 2.0];
pub const DUMMY_CAP_FRACTION: f64 = 6.0 / 17.0;
pub const PEDESTAL_FALLS_S: [f64; 2] = [30e-12, 60e-12];
pub const FRACTION_BASE: (f64, f64) = (0.5, 0.5);
pub const FRACTION_STEP: f64 = 0.1;
pub const SKEW_S: f64 = 30e-12;
pub const GAP_S: f64 = 80e-12;
pub const TEST_PULSE_V: f64 = 0.2;
pub const LOAD_F: f64 = 10e-15;

pub struct Options {
    pub fits: PathBuf,
    pub kit_scratch: PathBuf,
    pub workers: usize,
    pub limits: Limits,
    pub bank: Option<BankParasitics>,
    pub slice: Option<SliceParasitics>,
    pub wiring: Option<Wiring>,
}

/// Everything the sizer found, for the report.
pub struct Sizing {
    pub design: Design,
    pub units: Vec<u32>,
    pub centre: usize,
    pub reference: usize,
    pub levels: Vec<f64>,
    pub unit: UnitChoice,
    pub mim: MimKit,
    pub devices: Vec<DeviceFit>,
    pub leakage: Vec<LeakageFit>,
    pub track: Vec<TrackCorner>,
    pub width: WidthChoice,
    pub curves: Vec<(f64, Vec<DriverRun>)>,
    pub ratio: RatioChoice,
    pub chosen: Vec<DriverRun>,
    pub energy_points: Vec<(f64, DriverRun)>,
    pub planes: Vec<PedestalPlane>,
    pub fractions: FractionChoice,
    pub pedestal_fit: Vec<(f64, f64, Vec<PedestalRun>)>,
    pub pedestal: Vec<PedestalRun>,
    pub noise: NoiseFit,
    pub bank: Option<BankParasitics>,
    pub slice: Option<SliceParasitics>,
    /// Widths of each branch that the assembled slice's wiring would need, reported beside the drawn ones
    pub slice_widths: Option<Vec<Option<f64>>>,
    /// Slowest-corner bandwidth of the reference on its own plates, which every other branch matches
    pub reference_ghz: f64,
    pub wiring: Option<Wiring>,
    pub limits: Limits,
    pub runs: usize,
    pub reused: usize,
}

// SIZING

pub fn size(spec: &Spec, template: &Template, options: Options) -> Result<Sizing, SizerError> {
    let combined = kit_root().join("sky130A/libs.tech/combined");
    let kit = Kit::at(&combined, &options.kit_scratch).map_err(SizerError::Spice)?;
    let mim = MimKit::load(&combined)?;
    let mut runner = FitRunner::new(&options.fits, kit, options.workers);
    let limits = options.limits.clone();
    let wiring = options.wiring.as_ref();
    let units = template.units.clone();
    let centre = template.centre;
    let reference = (0..units.len()).max_by_key(|&k| (units[k], std::cmp::Reverse(k))).expect("a template has branches");
    let levels = fits::levels(spec);
    let slot = spec.sample_period_ps() * 1e-12;

    // 1 AND 2. UNIT COUNTS AND UNIT SIDE
    let noise_target = rules::NOISE_FRACTION * aligned_output(template, TEST_PULSE_V);
    let unit = rules::unit_side(&units, centre, &mim, limits.weight_pct, spec.unit_capacitance_ff * 1e-15, noise_target)
        .map_err(SizerError::Rule)?;

    // DEVICE FITS
    let devices = fits::device_fits(&mut runner, spec)?;
    let leakage = fits::leakage_fits(&mut runner, spec)?;

    // 3. SWITCH WIDTHS
    // The drawn widths follow the bank's plates alone. The widths that the assembled slice's wiring on the plates
    // and on in would need are found beside them and reported, not drawn.
    let (top_plate, bottom_plate) = plate_parasitics(options.bank.as_ref(), None, reference);
    let track_of = |k: usize, slice: Option<&SliceParasitics>, reference_width_um: f64| -> Vec<TrackCorner> {
        let (top_plate, bottom_plate) = plate_parasitics(options.bank.as_ref(), slice, k);
        let widths: f64 = units.iter().map(|&n| rules::scaled_width(reference_width_um, n, units[reference])).sum();
        devices
            .iter()
            .map(|fit| TrackCorner {
                corner: fit.corner,
                top_mid_ohm_um: fit.top_at(spec.supply.vcm, rules::OVERDRIVE_FLOOR_V),
                top_worst_ohm_um: fit.top_worst(rules::OVERDRIVE_FLOOR_V),
                bottom_ohm_um: fit.bottom_ohm_um,
                capacitance_f: f64::from(units[k]) * mim.at(fit.corner).capacitance(unit.side_um),
                top_parasitic_f: top_plate,
                bottom_parasitic_f: bottom_plate,
                junction_f_per_um: fit.drain_f_per_um * (1.0 + 2.0 * FRACTION_BASE.0),
                input_parasitic_f: if slice.is_some() { input_parasitic(slice, fit, widths) } else { 0.0 },
            })
            .collect()
    };
    let track_target = rules::TRACK_TARGET_FACTOR * limits.track_bw_ghz;
    let aperture = spec.aperture_ps * 1e-12;
    let track = track_of(reference, None, DEFAULT_SWITCH_UM);
    let width = rules::switch_width(&track, track_target, aperture).map_err(SizerError::Rule)?;
    // Every other branch tracks at least as fast as the reference on its own plates. In proportion, a small branch
    // would track slowest, because its plates carry wiring that does not shrink with it.
    let plates = options.slice.as_ref();
    let reference_ghz = rules::slowest_corner(&track_of(reference, plates, width.width_um), width.width_um).1;
    let switch_widths: Vec<f64> = (0..units.len())
        .map(|k| {
            let proportional = rules::scaled_width(width.width_um, units[k], units[reference]);
            if k == reference {
                Ok(width.width_um)
            } else {
                rules::matched_width(proportional, &track_of(k, plates, width.width_um), reference_ghz)
            }
        })
        .collect::<Result<_, String>>()
        .map_err(SizerError::Rule)?;

    // None where no width up to the largest meets the target
    let slice_widths: Option<Vec<Option<f64>>> = options.slice.as_ref().map(|slice| {
        let first = rules::switch_width(&track_of(reference, Some(slice), width.width_um), track_target, aperture).ok();
        (0..units.len())
            .map(|k| {
                let reference_width = first.as_ref()?.width_um;
                let proportional = rules::scaled_width(reference_width, units[k], units[reference]);
                rules::branch_width(proportional, &track_of(k, Some(slice), reference_width), track_target, aperture).ok()
            })
            .collect()
    });
    let scale = width.width_um / DEFAULT_SWITCH_UM;
    let gate_f_per_um = devices.iter().find(|f| f.corner == Corner::Tt).unwrap_or(&devices[0]).gate_f_per_um;

    // 5. BOOTSTRAP CAPACITOR
    let reference_load = f64::from(units[reference]) * unit.capacitance_f;
    let mut curves = Vec::new();
    for &ratio in &BOOTSTRAP_RATIOS {
        let sizes = driver_sizes(&mim, scale, ratio * gate_f_per_um * width.width_um);
        let actual = mim.nominal.capacitance(sizes.main_cap as f64 / 1000.0) / (gate_f_per_um * width.width_um);
        let runs = fits::driver_runs(&mut runner, spec, &format!("ratio{ratio}"), &driver_subckt(&sizes, scale, wiring)?, reference_load, &spec.corners)?;
        curves.push((actual, runs));
    }
    let overdrive_curves: Vec<rules::OverdriveCurve> = spec
        .corners
        .iter()
        .enumerate()
        .map(|(index, &corner)| rules::OverdriveCurve {
            corner,
            points: curves.iter().map(|(ratio, runs)| (*ratio, runs[index].least_overdrive())).collect(),
        })
        .collect();
    let ratio = rules::bootstrap_ratio(&overdrive_curves, rules::OVERDRIVE_FLOOR_V).map_err(SizerError::Rule)?;
    let bootstrap_cap = ratio.ratio * gate_f_per_um * width.width_um;
    let sizes = driver_sizes(&mim, scale, bootstrap_cap);
    let chosen = fits::driver_runs(&mut runner, spec, "chosen", &driver_subckt(&sizes, scale, wiring)?, reference_load, &spec.corners)?;

    // DRIVER ENERGY AGAINST GATE WIDTH
    let energy_corners: Vec<Corner> = [Corner::Tt, Corner::FfHot].into_iter().filter(|c| spec.corners.contains(c)).collect();
    let mut energy_points = Vec::new();
    for &factor in &ENERGY_SCALES {
        let sized = driver_sizes(&mim, scale * factor, bootstrap_cap * factor);
        let moved = (sized.width(SWITCH) + sized.width(DUMMY)) as f64 / 1000.0;
        let runs = fits::driver_runs(&mut runner, spec, &format!("scale{factor}"), &driver_subckt(&sized, scale * factor, wiring)?, reference_load * factor, &energy_corners)?;
        for run in runs {
            energy_points.push((moved, run));
        }
    }
    let moved = (sizes.width(SWITCH) + sizes.width(DUMMY)) as f64 / 1000.0;
    for run in chosen.iter().filter(|r| energy_corners.contains(&r.corner)) {
        energy_points.push((moved, run.clone()));
    }

    // 6. SHARE AND RESET SWITCHES
    let worst_bottom = devices.iter().map(|f| f.bottom_ohm_um).fold(0.0, f64::max);
    let high = |count: u32| f64::from(count) * spec.corners.iter().map(|&c| mim.at(c).capacitance(unit.side_um)).fold(0.0, f64::max);
    // The share switches also carry the plates back to vcm during the reset overlap, so they take
    // half of that overlap's settling time when it is shorter than their own four slots.
    let share_time = rules::SHARE_SLOTS.min(rules::RESET_SLOTS / 2.0) * slot;
    let share_widths: Vec<f64> =
        units.iter().map(|&n| rules::settling_width(worst_bottom, 2.0, high(n), share_time, rules::SHARE_SETTLING)).collect();
    let shared: u32 = units.iter().enumerate().filter(|&(k, _)| k != centre).map(|(_, &n)| n).sum();
    let share_tau = 2.0 * worst_bottom / share_widths[reference] * high(units[reference]);
    let reset_tau = rules::RESET_SLOTS * slot / (1.0 / rules::SHARE_SETTLING).ln() - share_tau;
    if reset_tau <= 0.0 {
        return Err(SizerError::Rule("the share switches alone take the whole reset overlap".to_string()));
    }
    let reset_width = rules::settling_width(worst_bottom, 2.0, high(shared), reset_tau * (1.0 / rules::SHARE_SETTLING).ln(), rules::SHARE_SETTLING);

    // 4. DUMMY FRACTIONS FROM THE OPENING SEQUENCE
    let opening = |corner: Corner, top: f64, bottom: f64, fall: f64| Opening {
        width_um: width.width_um,
        capacitance_f: f64::from(units[reference]) * mim.at(corner).capacitance(unit.side_um),
        top_parasitic_f: top_plate,
        bottom_parasitic_f: bottom_plate,
        share_width_um: share_widths[reference],
        top_fraction: top,
        bottom_fraction: bottom,
        overdrive_v: chosen.iter().find(|r| r.corner == corner).map_or(rules::OVERDRIVE_FLOOR_V, |r| r.least_overdrive()),
        fall_s: fall,
        skew_s: SKEW_S,
        gap_s: GAP_S,
    };
    let pairs = [FRACTION_BASE, (FRACTION_BASE.0 - FRACTION_STEP, FRACTION_BASE.1), (FRACTION_BASE.0, FRACTION_BASE.1 - FRACTION_STEP)];
    let mut pedestal_fit = Vec::new();
    for &(top, bottom) in &pairs {
        for &fall in &PEDESTAL_FALLS_S {
            let points: Vec<(String, Corner, Opening)> = spec
                .corners
                .iter()
                .map(|&c| (format!("{c}_fall{:.0}_top{top:.2}_bottom{bottom:.2}", fall * 1e12), c, opening(c, top, bottom, fall)))
                .collect();
            pedestal_fit.push((top, bottom, fits::pedestal_runs(&mut runner, spec, &points)?));
        }
    }
    let fall_of = |corner: Corner| chosen.iter().find(|r| r.corner == corner).map_or(PEDESTAL_FALLS_S[0], |r| r.fall_ps * 1e-12);
    let at_fall = |top: f64, bottom: f64, corner: Corner, level: usize| -> f64 {
        let points: Vec<(f64, f64)> = pedestal_fit
            .iter()
            .enumerate()
            .filter(|(_, (t, b, _))| *t == top && *b == bottom)
            .map(|(index, (_, _, runs))| {
                let run = runs.iter().find(|r| r.corner == corner).expect("every corner ran");
                (PEDESTAL_FALLS_S[index % PEDESTAL_FALLS_S.len()], run.pedestal_mv[level])
            })
            .collect();
        rules::interpolate(&points, fall_of(corner))
    };
    let mut planes = Vec::new();
    for &corner in &spec.corners {
        for (index, &level) in levels.iter().enumerate() {
            planes.push(PedestalPlane {
                corner,
                level,
                base: FRACTION_BASE,
                step: -FRACTION_STEP,
                base_mv: at_fall(pairs[0].0, pairs[0].1, corner, index),
                top_step_mv: at_fall(pairs[1].0, pairs[1].1, corner, index),
                bottom_step_mv: at_fall(pairs[2].0, pairs[2].1, corner, index),
            });
        }
    }
    let fractions = rules::fractions(&planes).map_err(SizerError::Rule)?;
    let points: Vec<(String, Corner, Opening)> = spec
        .corners
        .iter()
        .map(|&c| (format!("{c}_chosen"), c, opening(c, fractions.top, fractions.bottom, fall_of(c))))
        .collect();
    let pedestal = fits::pedestal_runs(&mut runner, spec, &points)?;

    // KT/C NOISE
    let tt_overdrive = chosen.iter().find(|r| r.corner == Corner::Tt).map_or(rules::OVERDRIVE_FLOOR_V, |r| r.least_overdrive());
    let noise = fits::noise_fit(&mut runner, spec, width.width_um, reference_load, tt_overdrive)?;

    // DESIGN
    let branch = (0..units.len())
        .map(|k| {
            let switch = switch_widths[k];
            let dummy = |fraction: f64| ((switch * fraction / rules::WIDTH_GRID_UM).round() * rules::WIDTH_GRID_UM).max(rules::SMALLEST_WIDTH_UM);
            let share = if k == centre { 0.0 } else { share_widths[k] };
            design::Branch {
                index: k + 1,
                units: units[k],
                sign: template.sign(k),
                switch_width_um: switch,
                top_dummy_width_um: dummy(fractions.top),
                bottom_dummy_width_um: dummy(fractions.bottom),
                share_width_um: share,
                share_dummy_width_um: if k == centre { 0.0 } else { (share / 2.0).max(rules::SMALLEST_WIDTH_UM) },
                bootstrap_cap_side_um: round3(mim.nominal.side_for(bootstrap_cap * switch / width.width_um).max(boot_switch::SMALLEST_CAP as f64 / 1000.0)),
            }
        })
        .collect();
    let tt_run = chosen.iter().find(|r| r.corner == Corner::Tt).unwrap_or(&chosen[0]);
    let tt_fit = devices.iter().find(|f| f.corner == Corner::Tt).unwrap_or(&devices[0]);
    let design = Design {
        bank: design::Bank { unit_side_um: unit.side_um, unit_capacitance_ff: round3(unit.capacitance_f * 1e15), units: units.clone() },
        dummies: design::Dummies { top_fraction: fractions.top, bottom_fraction: fractions.bottom },
        boot_switch: design::BootSwitch {
            scale: round4(scale),
            switch_width_um: sizes.width(SWITCH) as f64 / 1000.0,
            bootstrap_cap_side_um: sizes.main_cap as f64 / 1000.0,
            dummy_cap_side_um: sizes.dummy_cap as f64 / 1000.0,
            prediction: design::Prediction {
                corner: tt_run.corner.to_string(),
                ron_ohm: round3(tt_fit.top_at(spec.supply.vcm, tt_run.least_overdrive()) / (sizes.width(SWITCH) as f64 / 1000.0)),
                energy_fj: round3(tt_run.energy_fj),
            },
        },
        reset: design::Reset { width_um: reset_width, dummy_width_um: (reset_width / 2.0).max(rules::SMALLEST_WIDTH_UM) },
        track_prediction: design::TrackPrediction { corner: String::new(), level_v: spec.supply.vcm, source_ohm: rules::SOURCE_OHM, top_overdrive_v: 0.0, bw_ghz: Vec::new() },
        branch,
    };

    // The track prediction needs the sized branches, so it is filled in last
    let mut sizing = Sizing {
        design,
        units,
        centre,
        reference,
        levels,
        unit,
        mim,
        devices,
        leakage,
        track,
        width,
        curves,
        ratio,
        chosen,
        energy_points,
        planes,
        fractions,
        pedestal_fit,
        pedestal,
        noise,
        bank: options.bank,
        slice: options.slice,
        slice_widths,
        reference_ghz,
        wiring: options.wiring.clone(),
        limits,
        runs: runner.ran,
        reused: runner.reused,
    };
    sizing.design.track_prediction = predict::track_prediction(&sizing, spec.supply.vcm)?;
    Ok(sizing)
}

pub fn kit_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

fn round3(value: f64) -> f64 {
    (value * 1000.0).round() / 1000.0
}

fn round4(value: f64) -> f64 {
    (value * 10000.0).round() / 10000.0
}

/// The boot_switch cell scaled by `scale`, with a main bootstrap capacitor of `capacitance` (nominal)
/// and a dummy bootstrap capacitor of the drawn cell's proportion to it.
pub fn driver_sizes(mim: &MimKit, scale: f64, capacitance: f64) -> BootSwitchSizes {
    let side = mim.nominal.side_for(capacitance).max(0.0);
    BootSwitchSizes::scaled(scale, (side * 1000.0).round() as i64, (side * DUMMY_CAP_FRACTION * 1000.0).round() as i64)
}

/// The boot_switch subcircuit for simulation, with the extracted cell's wiring where it is known.
pub fn driver_subckt(sizes: &BootSwitchSizes, scale: f64, wiring: Option<&Wiring>) -> Result<String, SizerError> {
    let text = boot_switch::circuit(sizes).map(|c| simulation_subckt(&c)).map_err(SizerError::Rule)?;
    Ok(match wiring {
        Some(wiring) => text.replace(".ends\n", &format!("{}.ends\n", wiring.lines(scale))),
        None => text,
    })
}

/// Top and bottom plate parasitics of a branch: the assembled slice's extracted wiring where it is given, else
/// the extracted bank's, else none.
pub fn plate_parasitics(bank: Option<&BankParasitics>, slice: Option<&SliceParasitics>, branch: usize) -> (f64, f64) {
    let name = format!("c{}", branch + 1);
    if let Some(plates) = slice.and_then(|s| s.plates.get(&name)) {
        return (plates.top_ff * 1e-15, plates.bottom_ff * 1e-15);
    }
    bank.and_then(|b| b.get(&name)).map_or((0.0, 0.0), |p| (p.top_ff * 1e-15, p.bottom_ff * 1e-15))
}

/// The in node's capacitance: the slice's extracted wiring where it is given, and the junctions of top switches
/// `widths_um` wide in all.
pub fn input_parasitic(slice: Option<&SliceParasitics>, fit: &DeviceFit, widths_um: f64) -> f64 {
    slice.map_or(0.0, |s| s.slice.in_ff * 1e-15) + fit.drain_f_per_um * widths_um
}

/// Diffusion on in of one branch cell beside its top switch: the bootstrap plate and kick devices and the top dummy's
/// window gates, in um per um of the width that its driver is drawn for.
pub const INPUT_DEVICES_PER_UM: f64 = 1.8;

/// Width in um of every device on in of a branch cell with a top switch `width_um` wide.
pub fn input_width(width_um: f64) -> f64 {
    width_um + INPUT_DEVICES_PER_UM * width_um.max(tolket_layout::branch::DRIVER_FLOOR as f64 / 1000.0)
}

/// out - outb for an aligned pulse of `peak` volts, with ideal switches and no parasitics.
pub fn aligned_output(template: &Template, peak: f64) -> f64 {
    let total: f64 = (0..template.phases).filter(|&k| k != template.centre).map(|k| f64::from(template.units[k])).sum();
    let sum: f64 = (0..template.phases)
        .filter(|&k| k != template.centre)
        .map(|k| f64::from(template.sign(k)) * f64::from(template.units[k]) * peak * tolket_template::gaussian_derivative(template.instants_ns[k], template.sigma_ns))
        .sum();
    (sum / total).abs()
}

pub fn write(sizing: &Sizing, spec: &Spec, template: &Template, out: &Path) -> Result<(), SizerError> {
    std::fs::create_dir_all(out).map_err(|e| SizerError::Input(format!("cannot create {}: {e}", out.display())))?;
    let design = out.join("design.toml");
    std::fs::write(&design, sizing.design.to_text()).map_err(|e| SizerError::Input(format!("cannot write {}: {e}", design.display())))?;
    let predictions = predict::predict(sizing, spec, template)?;
    let report = out.join("sizing.md");
    std::fs::write(&report, report::sizing_report(sizing, spec, template, &predictions))
        .map_err(|e| SizerError::Input(format!("cannot write {}: {e}", report.display())))
}
