use std::f64::consts::PI;

use tolket_spec::Corner;

use crate::capacitor::MimKit;

// SIZING CONSTANTS
pub const WEIGHT_MARGIN: f64 = 2.0;
pub const SAMPLE_ALLOWANCE: f64 = 1.2;
pub const SIDE_GRID_UM: f64 = 0.05;
pub const LARGEST_SIDE_UM: f64 = 30.0;
pub const SMALLEST_WIDTH_UM: f64 = 0.42;
pub const WIDTH_GRID_UM: f64 = 0.01;
pub const LARGEST_WIDTH_UM: f64 = 200.0;
pub const TRACK_TARGET_FACTOR: f64 = 1.1;
pub const SETTLING_TIME_CONSTANTS: f64 = 6.0;
pub const SOURCE_OHM: f64 = 50.0;
pub const BOLTZMANN: f64 = 1.380649e-23;
pub const NOISE_TEMPERATURE_K: f64 = 300.15;
pub const NOISE_FRACTION: f64 = 0.01;
pub const FRACTION_RANGE: (f64, f64) = (0.2, 0.8);
pub const FRACTION_GRID: f64 = 0.005;
pub const SHARE_SETTLING: f64 = 1e-3;
pub const SHARE_SLOTS: f64 = 4.0;
pub const RESET_SLOTS: f64 = 2.0;
pub const OVERDRIVE_FLOOR_V: f64 = 1.0;
pub const GATE_LIMIT_V: f64 = 1.95;

fn on_grid(value: f64, grid: f64) -> f64 {
    (value / grid).round() * grid
}

// UNIT SIDE

#[derive(Debug, Clone, PartialEq)]
pub struct UnitChoice {
    pub side_um: f64,
    pub capacitance_f: f64,
    pub unit_sigma_pct: f64,
    /// 3-sigma ratio error of the worst shared branch against the largest, in %
    pub ratio_error_pct: f64,
    pub worst_branch: usize,
    pub pair_noise_v: f64,
    pub binding: &'static str,
}

/// 3-sigma ratio error in % of each shared branch against the reference branch, for a unit sigma in %.
pub fn ratio_errors(units: &[u32], centre: usize, reference: usize, unit_sigma_pct: f64) -> Vec<(usize, f64)> {
    (0..units.len())
        .filter(|&k| k != centre && k != reference)
        .map(|k| {
            let spread = (1.0 / f64::from(units[k]) + 1.0 / f64::from(units[reference])).sqrt();
            (k, 3.0 * unit_sigma_pct * spread)
        })
        .collect()
}

/// The first branch with the greatest value; ties keep the earlier branch.
pub fn worst(values: &[(usize, f64)]) -> (usize, f64) {
    values.iter().copied().fold((usize::MAX, f64::NEG_INFINITY), |best, item| if item.1 > best.1 { item } else { best })
}

/// The smallest unit side on the grid whose worst 3-sigma ratio error stays within the weight limit
/// divided by the margin, and within the limit as a 40-sample estimate may read it; whose nominal
/// capacitance is not below the specification's unit; and whose kT/C noise at the pair stays within
/// `noise_target_v`.
pub fn unit_side(
    units: &[u32],
    centre: usize,
    mim: &MimKit,
    weight_limit_pct: f64,
    smallest_unit_f: f64,
    noise_target_v: f64,
) -> Result<UnitChoice, String> {
    let reference = (0..units.len()).max_by_key(|&k| (units[k], std::cmp::Reverse(k))).ok_or("no branches")?;
    let shared: f64 = units.iter().enumerate().filter(|&(k, _)| k != centre).map(|(_, &n)| f64::from(n)).sum();
    let steps = (LARGEST_SIDE_UM / SIDE_GRID_UM).round() as usize;
    let mut binding = "";
    for step in 1..=steps {
        let side = on_grid(step as f64 * SIDE_GRID_UM, SIDE_GRID_UM);
        let sigma_pct = 100.0 * mim.unit_sigma(side);
        let (branch, error) = worst(&ratio_errors(units, centre, reference, sigma_pct));
        let capacitance = mim.nominal.capacitance(side);
        let noise = (BOLTZMANN * NOISE_TEMPERATURE_K / (shared * capacitance)).sqrt();
        let checks = [
            (error <= weight_limit_pct / WEIGHT_MARGIN, "weight ratio error with a margin of two"),
            (SAMPLE_ALLOWANCE * error <= weight_limit_pct, "weight ratio error as 40 samples may read it"),
            (capacitance >= smallest_unit_f, "specification's unit capacitance"),
            (noise <= noise_target_v, "kT/C noise at the pair"),
        ];
        match checks.iter().find(|(met, _)| !met) {
            Some((_, rule)) => binding = rule,
            None => {
                return Ok(UnitChoice {
                    side_um: side,
                    capacitance_f: capacitance,
                    unit_sigma_pct: sigma_pct,
                    ratio_error_pct: error,
                    worst_branch: branch,
                    pair_noise_v: noise,
                    binding,
                })
            }
        }
    }
    Err(format!("no unit side up to {LARGEST_SIDE_UM} um meets the {binding}"))
}

// TRACKING

/// What one corner gives the track path of the reference branch.
#[derive(Debug, Clone, PartialEq)]
pub struct TrackCorner {
    pub corner: Corner,
    /// Ron times W of the top switch at mid-scale and at the worst level, Ohm um
    pub top_mid_ohm_um: f64,
    pub top_worst_ohm_um: f64,
    pub bottom_ohm_um: f64,
    pub capacitance_f: f64,
    pub top_parasitic_f: f64,
    pub bottom_parasitic_f: f64,
    /// Junction capacitance that each plate gains per um of switch width
    pub junction_f_per_um: f64,
    /// Capacitance of the in node, which the source charges as well
    pub input_parasitic_f: f64,
}

/// Open-circuit time-constant sum of the track path of the reference branch at one corner.
pub fn track_tau(corner: &TrackCorner, width_um: f64, top_ohm_um: f64) -> f64 {
    let junction = corner.junction_f_per_um * width_um;
    TrackPath {
        top_ohm: SOURCE_OHM + top_ohm_um / width_um,
        bottom_ohm: corner.bottom_ohm_um / width_um,
        capacitance_f: corner.capacitance_f,
        top_load_f: corner.top_parasitic_f + junction,
        bottom_load_f: corner.bottom_parasitic_f + junction,
        input_f: corner.input_parasitic_f,
    }
    .tau()
}

/// The track path of one branch: the source and the top switch charge the top plate, the bottom
/// switch holds the bottom plate at vcm, and the capacitor lies between the plates.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TrackPath {
    /// Source and top switch in series
    pub top_ohm: f64,
    pub bottom_ohm: f64,
    pub capacitance_f: f64,
    pub top_load_f: f64,
    pub bottom_load_f: f64,
    /// The in node, between the source and the top switch
    pub input_f: f64,
}

/// Fraction of a step at which the track bench reads its time constant
pub const STEP_FRACTION: f64 = 1.0 - 1.0 / std::f64::consts::E;

impl TrackPath {
    /// Open-circuit time-constant sum: the capacitor sees both resistances, each plate load its own, and the in
    /// node the source alone.
    pub fn tau(&self) -> f64 {
        (self.top_ohm + self.bottom_ohm) * self.capacitance_f
            + self.top_ohm * self.top_load_f
            + self.bottom_ohm * self.bottom_load_f
            + SOURCE_OHM * self.input_f
    }

    /// Voltage across the capacitor at time t after a unit step at the source, from rest.
    pub fn step_response(&self, t: f64) -> f64 {
        let (top, bottom, c) = (self.top_ohm, self.bottom_ohm, self.capacitance_f);
        let (top_load, bottom_load) = (self.top_load_f, self.bottom_load_f);
        let loads = top_load * bottom_load + c * (top_load + bottom_load);
        if loads <= 0.0 {
            return 1.0 - (-t / self.tau()).exp();
        }

        // Two real poles of the plate equations, and the slope of the response at the step
        let trace = ((bottom_load + c) / top + (top_load + c) / bottom) / loads;
        let product = 1.0 / (top * bottom * loads);
        let root = (trace * trace - 4.0 * product).max(0.0).sqrt();
        let (fast, slow) = ((trace + root) / 2.0, (trace - root) / 2.0);
        let slope = bottom_load / (loads * top);
        if fast - slow <= 1e-9 * fast {
            return 1.0 - (1.0 + (slow - slope) * t) * (-slow * t).exp();
        }
        let fast_part = (slope - slow) / (fast - slow);
        1.0 - fast_part * (-fast * t).exp() - (1.0 - fast_part) * (-slow * t).exp()
    }

    /// Time from a step at the source to 63 % of the final voltage across the capacitor, the
    /// track bench's time constant. The in node's pole is added to the plates' 63 % time as a delay, which holds
    /// while it is the faster one.
    pub fn step_time(&self) -> f64 {
        self.plate_step_time() + SOURCE_OHM * self.input_f
    }

    fn plate_step_time(&self) -> f64 {
        let scale = self.tau() - SOURCE_OHM * self.input_f;
        let step = scale / 200.0;
        let mut high = step;
        while self.step_response(high) < STEP_FRACTION && high < 100.0 * scale {
            high += step;
        }
        let mut low = high - step;
        for _ in 0..60 {
            let middle = (low + high) / 2.0;
            if self.step_response(middle) < STEP_FRACTION {
                low = middle;
            } else {
                high = middle;
            }
        }
        (low + high) / 2.0
    }
}

pub fn bandwidth_ghz(tau: f64) -> f64 {
    1e-9 / (2.0 * PI * tau)
}

#[derive(Debug, Clone, PartialEq)]
pub struct WidthChoice {
    pub width_um: f64,
    pub worst_corner: Corner,
    pub bandwidth_ghz: f64,
    pub settling_ps: f64,
    pub binding: &'static str,
}

/// The smallest width on the grid that tracks at `target_ghz` at mid-scale at every corner and
/// settles within the aperture in six time constants at the worst level.
pub fn switch_width(corners: &[TrackCorner], target_ghz: f64, aperture_s: f64) -> Result<WidthChoice, String> {
    if corners.is_empty() {
        return Err("no corners".to_string());
    }
    let steps = ((LARGEST_WIDTH_UM - SMALLEST_WIDTH_UM) / WIDTH_GRID_UM).round() as usize;
    let mut binding = "";
    for step in 0..=steps {
        let width = on_grid(SMALLEST_WIDTH_UM + step as f64 * WIDTH_GRID_UM, WIDTH_GRID_UM);
        let (slowest, bandwidth) = slowest_corner(corners, width);
        let settling = corners
            .iter()
            .map(|c| SETTLING_TIME_CONSTANTS * track_tau(c, width, c.top_worst_ohm_um))
            .fold(0.0, f64::max);
        if bandwidth < target_ghz {
            binding = "track bandwidth at the slowest corner";
        } else if settling > aperture_s {
            binding = "settling within the aperture";
        } else {
            return Ok(WidthChoice { width_um: width, worst_corner: slowest, bandwidth_ghz: bandwidth, settling_ps: settling * 1e12, binding });
        }
    }
    Err(format!("no width up to {LARGEST_WIDTH_UM} um meets the {binding}"))
}

/// The corner with the least mid-scale bandwidth; ties keep the earlier corner.
pub fn slowest_corner(corners: &[TrackCorner], width_um: f64) -> (Corner, f64) {
    corners
        .iter()
        .map(|c| (c.corner, bandwidth_ghz(track_tau(c, width_um, c.top_mid_ohm_um))))
        .fold((corners[0].corner, f64::INFINITY), |best, item| if item.1 < best.1 { item } else { best })
}

/// Width of branch k in proportion to its units, with the kit's minimum as a floor.
pub fn scaled_width(reference_width_um: f64, units: u32, reference_units: u32) -> f64 {
    on_grid(reference_width_um * f64::from(units) / f64::from(reference_units), WIDTH_GRID_UM).max(SMALLEST_WIDTH_UM)
}

/// Width of branch k: in proportion to its units, or wider where its own plates need more to track at the target.
/// A small capacitor's plates carry wiring that does not scale with it, so its proportional switch tracks slowest.
pub fn branch_width(proportional_um: f64, corners: &[TrackCorner], target_ghz: f64, aperture_s: f64) -> Result<f64, String> {
    Ok(switch_width(corners, target_ghz, aperture_s)?.width_um.max(proportional_um))
}

/// The smallest width on the grid, no less than `proportional_um`, at which a branch tracks at `target_ghz` or faster
/// at its slowest corner.
pub fn matched_width(proportional_um: f64, corners: &[TrackCorner], target_ghz: f64) -> Result<f64, String> {
    let mut width = on_grid(proportional_um, WIDTH_GRID_UM).max(proportional_um);
    while slowest_corner(corners, width).1 < target_ghz {
        width = on_grid(width + WIDTH_GRID_UM, WIDTH_GRID_UM);
        if width > LARGEST_WIDTH_UM {
            return Err(format!("no width up to {LARGEST_WIDTH_UM} um tracks at {target_ghz:.3} GHz"));
        }
    }
    Ok(width)
}

// DUMMY FRACTIONS

/// Pedestals of one corner and level at three fraction pairs: the base pair and one step in each.
#[derive(Debug, Clone, PartialEq)]
pub struct PedestalPlane {
    pub corner: Corner,
    pub level: f64,
    pub base: (f64, f64),
    pub step: f64,
    pub base_mv: f64,
    pub top_step_mv: f64,
    pub bottom_step_mv: f64,
}

impl PedestalPlane {
    pub fn at(&self, top: f64, bottom: f64) -> f64 {
        let top_slope = (self.top_step_mv - self.base_mv) / self.step;
        let bottom_slope = (self.bottom_step_mv - self.base_mv) / self.step;
        self.base_mv + top_slope * (top - self.base.0) + bottom_slope * (bottom - self.base.1)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct FractionChoice {
    pub top: f64,
    pub bottom: f64,
    pub worst_mv: f64,
    pub worst_corner: Corner,
    pub worst_level: f64,
}

/// The fraction pair on the grid whose worst |pedestal| over every corner and level, on the planes
/// fitted through the runs, is least; ties keep the pair found first.
pub fn fractions(planes: &[PedestalPlane]) -> Result<FractionChoice, String> {
    if planes.is_empty() {
        return Err("no pedestal runs".to_string());
    }
    let count = ((FRACTION_RANGE.1 - FRACTION_RANGE.0) / FRACTION_GRID).round() as usize;
    let mut best: Option<FractionChoice> = None;
    for i in 0..=count {
        let top = on_grid(FRACTION_RANGE.0 + i as f64 * FRACTION_GRID, FRACTION_GRID);
        for j in 0..=count {
            let bottom = on_grid(FRACTION_RANGE.0 + j as f64 * FRACTION_GRID, FRACTION_GRID);
            let (plane, value) = worst_pedestal(planes, top, bottom);
            if best.as_ref().map_or(true, |b| value.abs() < b.worst_mv.abs()) {
                best = Some(FractionChoice { top, bottom, worst_mv: value, worst_corner: plane.corner, worst_level: plane.level });
            }
        }
    }
    best.ok_or_else(|| "no fraction pair".to_string())
}

/// The plane with the greatest |pedestal| at a fraction pair, and that pedestal; ties keep the earlier plane.
pub fn worst_pedestal(planes: &[PedestalPlane], top: f64, bottom: f64) -> (&PedestalPlane, f64) {
    let mut found = (&planes[0], planes[0].at(top, bottom));
    for plane in &planes[1..] {
        let value = plane.at(top, bottom);
        if value.abs() > found.1.abs() {
            found = (plane, value);
        }
    }
    found
}

/// Linear interpolation in a table sorted by x, held at the end values outside it.
pub fn interpolate(points: &[(f64, f64)], x: f64) -> f64 {
    if x <= points[0].0 {
        return points[0].1;
    }
    for pair in points.windows(2) {
        let ((x0, y0), (x1, y1)) = (pair[0], pair[1]);
        if x <= x1 {
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
        }
    }
    points[points.len() - 1].1
}

// BOOTSTRAP CAPACITOR

/// Least overdrive over the levels against the bootstrap ratio, at one corner, sorted by ratio.
#[derive(Debug, Clone, PartialEq)]
pub struct OverdriveCurve {
    pub corner: Corner,
    pub points: Vec<(f64, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct RatioChoice {
    pub ratio: f64,
    pub worst_corner: Corner,
    pub overdrive_v: f64,
    pub met: bool,
}

/// The smallest ratio of bootstrap capacitor to switch gate capacitance at which the least overdrive
/// at every corner reaches the floor, on the curves from the runs. Where no ratio run reaches it, the
/// largest ratio run is taken and the choice is marked as a miss, so that sizing goes on.
pub fn bootstrap_ratio(curves: &[OverdriveCurve], floor_v: f64) -> Result<RatioChoice, String> {
    if curves.is_empty() || curves.iter().any(|c| c.points.len() < 2) {
        return Err("the overdrive fit needs at least two ratios at every corner".to_string());
    }
    let least_at = |ratio: f64| {
        curves
            .iter()
            .map(|c| (c.corner, interpolate(&c.points, ratio)))
            .fold((curves[0].corner, f64::INFINITY), |best, item| if item.1 < best.1 { item } else { best })
    };
    let needed: Vec<Option<f64>> = curves.iter().map(|c| ratio_for(&c.points, floor_v)).collect();
    if needed.iter().any(Option::is_none) {
        let largest = curves.iter().map(|c| c.points[c.points.len() - 1].0).fold(f64::INFINITY, f64::min);
        let (corner, overdrive) = least_at(largest);
        return Ok(RatioChoice { ratio: largest, worst_corner: corner, overdrive_v: overdrive, met: false });
    }
    let (corner, ratio) = curves
        .iter()
        .zip(&needed)
        .map(|(c, r)| (c.corner, r.expect("found above")))
        .fold((curves[0].corner, f64::NEG_INFINITY), |best, item| if item.1 > best.1 { item } else { best });
    Ok(RatioChoice { ratio, worst_corner: corner, overdrive_v: least_at(ratio).1, met: true })
}

fn ratio_for(points: &[(f64, f64)], floor_v: f64) -> Option<f64> {
    if points[0].1 >= floor_v {
        return Some(points[0].0);
    }
    points.windows(2).find(|p| p[1].1 >= floor_v).map(|p| {
        let ((x0, y0), (x1, y1)) = (p[0], p[1]);
        x0 + (floor_v - y0) * (x1 - x0) / (y1 - y0)
    })
}

// SHARE AND RESET

/// Width of a switch whose `series` copies in series with `capacitance` settle to `accuracy` in `time`.
pub fn settling_width(ron_ohm_um: f64, series: f64, capacitance: f64, time: f64, accuracy: f64) -> f64 {
    let tau = time / (1.0 / accuracy).ln();
    let width = series * ron_ohm_um * capacitance / tau;
    ((width / WIDTH_GRID_UM - 1e-9).ceil() * WIDTH_GRID_UM).max(SMALLEST_WIDTH_UM)
}
