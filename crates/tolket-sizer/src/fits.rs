use std::fs;
use std::path::{Path, PathBuf};

use tolket_spec::{Corner, Spec};
use tolket_spice::{fill, fnv, number, numbers, Figures, Job, Kit, Runner};

use crate::rules::interpolate;
use crate::SizerError;

pub const RON_DECK: &str = include_str!("../decks/ron.sp");
pub const LEAKAGE_DECK: &str = include_str!("../decks/leakage.sp");
pub const DRIVER_DECK: &str = include_str!("../decks/driver.sp");
pub const PEDESTAL_DECK: &str = include_str!("../decks/pedestal.sp");
pub const NOISE_TRANSIENT_DECK: &str = include_str!("../decks/noise_transient.sp");
pub const NOISE_AC_DECK: &str = include_str!("../decks/noise_ac.sp");

// FIT POINTS
pub const RON_WIDTH_UM: f64 = 10.0;
pub const OVERDRIVES_V: [f64; 4] = [0.9, 1.0, 1.1, 1.2];
// The kit changes model bins at 1, 3, 5 and 7 um, and leakage per um is steady only from 7 um up
pub const LEAKAGE_WIDTHS_UM: [f64; 2] = [10.0, 20.0];
pub const LEAKAGE_SOURCE_V: f64 = 0.2;
pub const LEVEL_COUNT: usize = 6;

/// The input levels of every fit: six, evenly over the specification's input range.
pub fn levels(spec: &Spec) -> Vec<f64> {
    let [low, high] = spec.supply.input;
    (0..LEVEL_COUNT).map(|i| low + (high - low) * i as f64 / (LEVEL_COUNT - 1) as f64).collect()
}

pub fn level_name(level: f64) -> String {
    format!("{level:.3} V")
}

// RUNS WITH A CACHE

/// Runs decks through the runner, keeping each run's figures beside its log with a key of its deck
/// text, so that a run whose deck has not changed is read back instead of run again.
pub struct FitRunner {
    pub runner: Runner,
    pub kit: Kit,
    pub ran: usize,
    pub reused: usize,
}

const CACHE: &str = "figures.toml";

impl FitRunner {
    pub fn new(folder: &Path, kit: Kit, workers: usize) -> FitRunner {
        FitRunner { runner: Runner::new(folder).with_workers(workers), kit, ran: 0, reused: 0 }
    }

    pub fn header(&self, corner: Corner) -> Result<String, SizerError> {
        self.kit.header(corner).map_err(SizerError::Spice)
    }

    pub fn run(&mut self, jobs: Vec<Job>) -> Result<Vec<Figures>, SizerError> {
        let mut results: Vec<Option<Figures>> = vec![None; jobs.len()];
        let mut pending = Vec::new();
        for (index, job) in jobs.into_iter().enumerate() {
            let key = format!("{:016x}", fnv(job.deck.as_bytes()));
            let cache = self.runner.folder.join(&job.name).join(CACHE);
            match read_cache(&cache, &key)? {
                Some(figures) if job.expected.iter().all(|n| figures.contains_key(n)) => {
                    self.reused += 1;
                    results[index] = Some(figures);
                }
                _ => pending.push((index, key, job)),
            }
        }
        let jobs: Vec<Job> = pending.iter().map(|(_, _, job)| job.clone()).collect();
        for ((index, key, job), result) in pending.iter().zip(self.runner.run(jobs)) {
            let figures = result.map_err(SizerError::Spice)?;
            write_cache(&self.runner.folder.join(&job.name).join(CACHE), key, &figures)?;
            self.ran += 1;
            results[*index] = Some(figures);
        }
        Ok(results.into_iter().map(|r| r.expect("every job has figures")).collect())
    }
}

fn read_cache(path: &Path, key: &str) -> Result<Option<Figures>, SizerError> {
    let Ok(text) = fs::read_to_string(path) else { return Ok(None) };
    let garbled = |reason: String| SizerError::Fit(format!("{}: {reason}; remove it to run the deck again", path.display()));
    let table: toml::Table = toml::from_str(&text).map_err(|e| garbled(e.to_string().trim_end().to_string()))?;
    if table.get("key").and_then(|k| k.as_str()) != Some(key) {
        return Ok(None);
    }
    let figures = table.get("figures").and_then(|f| f.as_table()).ok_or_else(|| garbled("no [figures]".to_string()))?;
    figures
        .iter()
        .map(|(name, value)| {
            let value = value.as_float().filter(|v| v.is_finite()).ok_or_else(|| garbled(format!("{name} is no number")))?;
            Ok((name.clone(), value))
        })
        .collect::<Result<Figures, SizerError>>()
        .map(Some)
}

fn write_cache(path: &Path, key: &str, figures: &Figures) -> Result<(), SizerError> {
    let mut text = format!("key = \"{key}\"\n\n[figures]\n");
    for (name, value) in figures {
        text.push_str(&format!("{name} = {value:?}\n"));
    }
    fs::write(path, text).map_err(|e| SizerError::Fit(format!("cannot write {}: {e}", path.display())))
}

pub fn figure(figures: &Figures, name: &str, run: &str) -> Result<f64, SizerError> {
    figures.get(name).copied().ok_or_else(|| SizerError::Fit(format!("{run} gave no {name}")))
}

fn expected(names: impl IntoIterator<Item = String>) -> Vec<String> {
    names.into_iter().collect()
}

// DEVICE FIT

/// Ron times W of the sample switch and its capacitances at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceFit {
    pub corner: Corner,
    pub levels: Vec<f64>,
    pub overdrives: Vec<f64>,
    /// [level][overdrive], Ohm um
    pub top_ohm_um: Vec<Vec<f64>>,
    pub bottom_ohm_um: f64,
    pub gate_f_per_um: f64,
    pub junction_f_per_um: f64,
    pub drain_f_per_um: f64,
}

impl DeviceFit {
    /// Ron times W at a level and an overdrive, interpolated in both.
    pub fn top_at(&self, level: f64, overdrive: f64) -> f64 {
        let by_level: Vec<(f64, f64)> = self
            .levels
            .iter()
            .zip(&self.top_ohm_um)
            .map(|(&l, row)| (l, interpolate(&self.overdrives.iter().copied().zip(row.iter().copied()).collect::<Vec<_>>(), overdrive)))
            .collect();
        interpolate(&by_level, level)
    }

    /// The greatest Ron times W over the levels at an overdrive.
    pub fn top_worst(&self, overdrive: f64) -> f64 {
        self.levels.iter().map(|&l| self.top_at(l, overdrive)).fold(f64::NEG_INFINITY, f64::max)
    }

    pub fn from_figures(corner: Corner, levels: &[f64], overdrives: &[f64], figures: &Figures) -> Result<DeviceFit, SizerError> {
        let run = format!("ron_{corner}");
        let mut top = Vec::new();
        for i in 0..levels.len() {
            let mut row = Vec::new();
            for j in 0..overdrives.len() {
                row.push(positive(figure(figures, &format!("ron_top_l{}_o{}_ohm_um", i + 1, j + 1), &run)?, &run)?);
            }
            top.push(row);
        }
        Ok(DeviceFit {
            corner,
            levels: levels.to_vec(),
            overdrives: overdrives.to_vec(),
            top_ohm_um: top,
            bottom_ohm_um: positive(figure(figures, "ron_bottom_ohm_um", &run)?, &run)?,
            gate_f_per_um: positive(figure(figures, "gate_cap_per_um_f", &run)?, &run)?,
            junction_f_per_um: positive(figure(figures, "junction_cap_per_um_f", &run)?, &run)?,
            drain_f_per_um: positive(figure(figures, "drain_cap_per_um_f", &run)?, &run)?,
        })
    }
}

fn positive(value: f64, run: &str) -> Result<f64, SizerError> {
    if value > 0.0 {
        Ok(value)
    } else {
        Err(SizerError::Fit(format!("{run} gave {value}, where only a positive figure makes sense")))
    }
}

fn ron_names(levels: usize, overdrives: usize) -> Vec<String> {
    let mut names = Vec::new();
    for i in 1..=levels {
        for j in 1..=overdrives {
            names.push(format!("ron_top_l{i}_o{j}_ohm_um"));
        }
    }
    names.extend(["ron_bottom_ohm_um", "gate_cap_per_um_f", "junction_cap_per_um_f", "drain_cap_per_um_f"].map(String::from));
    names
}

pub fn device_fits(fits: &mut FitRunner, spec: &Spec) -> Result<Vec<DeviceFit>, SizerError> {
    let levels = levels(spec);
    let mut jobs = Vec::new();
    for &corner in &spec.corners {
        let deck = fill(
            RON_DECK,
            &[
                ("kit", fits.header(corner)?),
                ("width", number(RON_WIDTH_UM)),
                ("vdd", number(spec.supply.vdd)),
                ("vcm", number(spec.supply.vcm)),
                ("levels", numbers(&levels)),
                ("overdrives", numbers(&OVERDRIVES_V)),
            ],
        )
        .map_err(SizerError::Spice)?;
        jobs.push(Job { name: format!("ron_{corner}"), deck, expected: ron_names(levels.len(), OVERDRIVES_V.len()) });
    }
    let results = fits.run(jobs)?;
    spec.corners.iter().zip(results).map(|(&corner, figures)| DeviceFit::from_figures(corner, &levels, &OVERDRIVES_V, &figures)).collect()
}

// LEAKAGE FIT

#[derive(Debug, Clone, PartialEq)]
pub struct LeakageFit {
    pub corner: Corner,
    /// (drain-source voltage, off current per um of W)
    pub per_um: Vec<(f64, f64)>,
}

pub fn leakage_drops(spec: &Spec) -> Vec<f64> {
    let span = spec.supply.input[1] - LEAKAGE_SOURCE_V;
    [0.1, 0.25, 0.5, 0.75, 1.0].iter().map(|f| f * span).collect()
}

pub fn leakage_fits(fits: &mut FitRunner, spec: &Spec) -> Result<Vec<LeakageFit>, SizerError> {
    let drops = leakage_drops(spec);
    let mut jobs = Vec::new();
    for &corner in &spec.corners {
        let deck = fill(
            LEAKAGE_DECK,
            &[
                ("kit", fits.header(corner)?),
                ("widths", numbers(&LEAKAGE_WIDTHS_UM)),
                ("drops", numbers(&drops)),
                ("source", number(LEAKAGE_SOURCE_V)),
            ],
        )
        .map_err(SizerError::Spice)?;
        let names = (1..=LEAKAGE_WIDTHS_UM.len()).flat_map(|i| (1..=drops.len()).map(move |j| format!("leak_w{i}_d{j}_a")));
        jobs.push(Job { name: format!("leakage_{corner}"), deck, expected: expected(names) });
    }
    let results = fits.run(jobs)?;
    let mut fitted = Vec::new();
    for (&corner, figures) in spec.corners.iter().zip(results) {
        let run = format!("leakage_{corner}");
        let mut per_um = Vec::new();
        for (j, &drop) in drops.iter().enumerate() {
            // The larger of the two per-um figures, so the fit bounds the leakage of either width
            let mut largest: f64 = 0.0;
            for (i, &width) in LEAKAGE_WIDTHS_UM.iter().enumerate() {
                let current = figure(&figures, &format!("leak_w{}_d{}_a", i + 1, j + 1), &run)?;
                if !(current >= 0.0) {
                    return Err(SizerError::Fit(format!("{run} gave a leakage of {current} A")));
                }
                largest = largest.max(current / width);
            }
            per_um.push((drop, largest));
        }
        fitted.push(LeakageFit { corner, per_um });
    }
    Ok(fitted)
}

// DRIVER FIT

/// What one driver variant gives at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverRun {
    pub corner: Corner,
    pub overdrive_v: Vec<f64>,
    pub gate_peak_v: Vec<f64>,
    pub energy_fj: f64,
    pub turnon_delay_ps: f64,
    pub turnoff_delay_ps: f64,
    pub rise_ps: f64,
    pub fall_ps: f64,
    pub full_overdrive_ps: f64,
}

impl DriverRun {
    pub fn least_overdrive(&self) -> f64 {
        self.overdrive_v.iter().copied().fold(f64::INFINITY, f64::min)
    }

    pub fn greatest_peak(&self) -> f64 {
        self.gate_peak_v.iter().copied().fold(f64::NEG_INFINITY, f64::max)
    }

    pub fn from_figures(corner: Corner, levels: usize, figures: &Figures, run: &str) -> Result<DriverRun, SizerError> {
        let get = |name: &str| figure(figures, name, run);
        Ok(DriverRun {
            corner,
            overdrive_v: (1..=levels).map(|i| get(&format!("overdrive_l{i}_v"))).collect::<Result<_, _>>()?,
            gate_peak_v: (1..=levels).map(|i| get(&format!("gate_peak_l{i}_v"))).collect::<Result<_, _>>()?,
            energy_fj: positive(get("energy_fj")?, run)?,
            turnon_delay_ps: get("turnon_delay_ps")?,
            turnoff_delay_ps: get("turnoff_delay_ps")?,
            rise_ps: positive(get("rise_ps")?, run)?,
            fall_ps: positive(get("fall_ps")?, run)?,
            full_overdrive_ps: get("full_overdrive_ps")?,
        })
    }
}

pub fn driver_names(levels: usize) -> Vec<String> {
    let mut names: Vec<String> = (1..=levels).flat_map(|i| [format!("overdrive_l{i}_v"), format!("gate_peak_l{i}_v")]).collect();
    names.extend(
        ["energy_fj", "turnon_delay_ps", "turnoff_delay_ps", "rise_ps", "fall_ps", "full_overdrive_ps"].map(String::from),
    );
    names
}

/// Runs the driver deck on one subcircuit at the given corners.
pub fn driver_runs(
    fits: &mut FitRunner,
    spec: &Spec,
    variant: &str,
    subckt: &str,
    load_f: f64,
    corners: &[Corner],
) -> Result<Vec<DriverRun>, SizerError> {
    let levels = levels(spec);
    let mut jobs = Vec::new();
    for &corner in corners {
        let deck = fill(
            DRIVER_DECK,
            &[
                ("kit", fits.header(corner)?),
                ("subckt", subckt.trim_end().to_string()),
                ("vdd", number(spec.supply.vdd)),
                ("vcm", number(spec.supply.vcm)),
                ("levels", numbers(&levels)),
                ("slot", number(spec.sample_period_ps() * 1e-12)),
                ("frame", number(1e-6 / spec.data_rate_mbps)),
                ("load", number(load_f)),
            ],
        )
        .map_err(SizerError::Spice)?;
        jobs.push(Job { name: format!("driver_{variant}_{corner}"), deck, expected: driver_names(levels.len()) });
    }
    let results = fits.run(jobs)?;
    corners
        .iter()
        .zip(results)
        .map(|(&corner, figures)| DriverRun::from_figures(corner, levels.len(), &figures, &format!("driver_{variant}_{corner}")))
        .collect()
}

// PEDESTAL FIT

/// One branch's opening sequence as the pedestal deck takes it.
#[derive(Debug, Clone, PartialEq)]
pub struct Opening {
    pub width_um: f64,
    pub capacitance_f: f64,
    pub top_parasitic_f: f64,
    pub bottom_parasitic_f: f64,
    pub share_width_um: f64,
    pub top_fraction: f64,
    pub bottom_fraction: f64,
    pub overdrive_v: f64,
    pub fall_s: f64,
    pub skew_s: f64,
    pub gap_s: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PedestalRun {
    pub corner: Corner,
    pub pedestal_mv: Vec<f64>,
    pub top_min_v: Vec<f64>,
    pub bottom_min_v: Vec<f64>,
}

impl PedestalRun {
    pub fn lowest_plate(&self) -> f64 {
        self.top_min_v.iter().chain(&self.bottom_min_v).copied().fold(f64::INFINITY, f64::min)
    }
}

pub fn pedestal_runs(fits: &mut FitRunner, spec: &Spec, points: &[(String, Corner, Opening)]) -> Result<Vec<PedestalRun>, SizerError> {
    let levels = levels(spec);
    let names: Vec<String> =
        (1..=levels.len()).flat_map(|i| [format!("pedestal_l{i}_mv"), format!("top_min_l{i}_v"), format!("bottom_min_l{i}_v")]).collect();
    let mut jobs = Vec::new();
    for (name, corner, opening) in points {
        let deck = fill(
            PEDESTAL_DECK,
            &[
                ("kit", fits.header(*corner)?),
                ("vdd", number(spec.supply.vdd)),
                ("vcm", number(spec.supply.vcm)),
                ("levels", numbers(&levels)),
                ("width", number(opening.width_um)),
                ("cap", number(opening.capacitance_f)),
                ("top_parasitic", number(opening.top_parasitic_f)),
                ("bottom_parasitic", number(opening.bottom_parasitic_f)),
                ("share_width", number(opening.share_width_um)),
                ("top_fraction", number(opening.top_fraction)),
                ("bottom_fraction", number(opening.bottom_fraction)),
                ("overdrive", number(opening.overdrive_v)),
                ("fall", number(opening.fall_s)),
                ("skew", number(opening.skew_s)),
                ("gap", number(opening.gap_s)),
                ("slot", number(spec.sample_period_ps() * 1e-12)),
            ],
        )
        .map_err(SizerError::Spice)?;
        jobs.push(Job { name: format!("pedestal_{name}"), deck, expected: names.clone() });
    }
    let results = fits.run(jobs)?;
    points
        .iter()
        .zip(results)
        .map(|((name, corner, _), figures)| {
            let run = format!("pedestal_{name}");
            let series = |stem: &str, unit: &str| -> Result<Vec<f64>, SizerError> {
                (1..=levels.len()).map(|i| figure(&figures, &format!("{stem}_l{i}_{unit}"), &run)).collect()
            };
            Ok(PedestalRun { corner: *corner, pedestal_mv: series("pedestal", "mv")?, top_min_v: series("top_min", "v")?, bottom_min_v: series("bottom_min", "v")? })
        })
        .collect()
}

// NOISE

#[derive(Debug, Clone, PartialEq)]
pub struct NoiseFit {
    pub transient_uv: f64,
    pub samples: f64,
    pub ac_uv: f64,
    pub ron_ohm: f64,
    pub ktc_uv: f64,
}

pub const NOISE_SEED: u32 = 1;
pub const NOISE_SAMPLES: u32 = 4000;

pub fn noise_fit(fits: &mut FitRunner, spec: &Spec, width_um: f64, capacitance_f: f64, overdrive_v: f64) -> Result<NoiseFit, SizerError> {
    let corner = Corner::Tt;
    let (_, temperature_c, _) = tolket_spice::corner_models(corner);
    let kelvin = temperature_c + 273.15;
    let common = |deck: &str, extra: Vec<(&'static str, String)>| -> Result<String, SizerError> {
        let mut values = vec![
            ("kit", fits.header(corner)?),
            ("width", number(width_um)),
            ("cap", number(capacitance_f)),
            ("vcm", number(spec.supply.vcm)),
            ("overdrive", number(overdrive_v)),
        ];
        values.extend(extra);
        fill(deck, &values).map_err(SizerError::Spice)
    };
    let transient = common(NOISE_TRANSIENT_DECK, vec![("seed", NOISE_SEED.to_string()), ("temperature", number(kelvin)), ("samples", NOISE_SAMPLES.to_string())])?;
    let ac = common(NOISE_AC_DECK, vec![])?;
    let results = fits.run(vec![
        Job { name: format!("noise_transient_{corner}"), deck: transient, expected: expected(["noise_uv", "samples"].map(String::from)) },
        Job { name: format!("noise_ac_{corner}"), deck: ac, expected: expected(["noise_uv", "ron_ohm"].map(String::from)) },
    ])?;
    Ok(NoiseFit {
        transient_uv: positive(figure(&results[0], "noise_uv", "noise_transient")?, "noise_transient")?,
        samples: figure(&results[0], "samples", "noise_transient")?,
        ac_uv: positive(figure(&results[1], "noise_uv", "noise_ac")?, "noise_ac")?,
        ron_ohm: positive(figure(&results[1], "ron_ohm", "noise_ac")?, "noise_ac")?,
        ktc_uv: 1e6 * (crate::rules::BOLTZMANN * kelvin / capacitance_f).sqrt(),
    })
}

pub fn fit_folder(build: &Path) -> PathBuf {
    build.join("fits")
}
