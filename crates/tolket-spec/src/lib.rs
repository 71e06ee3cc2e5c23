use std::fmt;
use std::path::Path;

use serde::{Deserialize, Deserializer, Serialize};

pub const KIT: &str = "sky130A";

pub const LARGEST_SAMPLE_RATE_GSPS: f64 = 5.0;
pub const LARGEST_VDD: f64 = 1.8;
pub const LARGEST_WIDTH_NS: f64 = 100.0;
pub const LARGEST_HOLD_NS: f64 = 1000.0;
pub const LARGEST_UNIT_CAPACITANCE_FF: f64 = 1000.0;
pub const QUANTISATION_PCT_RANGE: (f64, f64) = (0.1, 5.0);
pub const SMALLEST_PHASES: usize = 3;

// One guard, eight share, three reset and one guard slot follow the sampling slots
pub const SLOTS_AFTER_SAMPLING: usize = 1 + 8 + 3 + 1;

// A sampling instant this close to the width's edge, in slots, counts as outside it
pub const EDGE_TOLERANCE: f64 = 1e-9;

// SPECIFICATION

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub sample_rate_gsps: f64,
    pub aperture_ps: f64,
    pub data_rate_mbps: f64,
    #[serde(deserialize_with = "two_numbers")]
    pub band_mhz: [f64; 2],
    pub hold_ns: f64,
    pub template: TemplateSpec,
    pub unit_capacitance_ff: f64,
    pub supply: Supply,
    pub corners: Vec<Corner>,
    pub kit: String,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TemplateSpec {
    pub shape: Shape,
    pub width_ns: f64,
    pub quantisation_pct: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Shape {
    GaussianDerivative,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub vdd: f64,
    pub vcm: f64,
    #[serde(deserialize_with = "two_numbers")]
    pub input: [f64; 2],
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Corner {
    Tt,
    SsCold,
    SsHot,
    FfCold,
    FfHot,
}

impl Corner {
    pub fn name(self) -> &'static str {
        match self {
            Corner::Tt => "tt",
            Corner::SsCold => "ss_cold",
            Corner::SsHot => "ss_hot",
            Corner::FfCold => "ff_cold",
            Corner::FfHot => "ff_hot",
        }
    }
}

impl fmt::Display for Corner {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

// The toml reader fills a fixed array from a longer one and drops the rest,
// so a range is read as a list and its length checked here
fn two_numbers<'de, D: Deserializer<'de>>(deserializer: D) -> Result<[f64; 2], D::Error> {
    let values = Vec::<f64>::deserialize(deserializer)?;
    <[f64; 2]>::try_from(values.as_slice()).map_err(|_| {
        serde::de::Error::invalid_length(values.len(), &"a range of two numbers, [low, high]")
    })
}

// ERRORS

#[derive(Debug)]
pub enum SpecError {
    Read(std::io::Error),
    Parse(String),
    Value {
        field: &'static str,
        value: String,
        reason: String,
    },
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SpecError::Read(error) => write!(f, "cannot read the specification: {error}"),
            SpecError::Parse(message) => f.write_str(message.trim_end()),
            SpecError::Value {
                field,
                value,
                reason,
            } => write!(f, "{field} = {value} {reason}"),
        }
    }
}

impl std::error::Error for SpecError {}

// LOADING

impl Spec {
    pub fn load(path: &Path) -> Result<Spec, SpecError> {
        let text = std::fs::read_to_string(path).map_err(SpecError::Read)?;
        Spec::from_toml(&text)
    }

    pub fn from_toml(text: &str) -> Result<Spec, SpecError> {
        let spec: Spec =
            toml::from_str(text).map_err(|error| SpecError::Parse(error.to_string()))?;
        spec.validate()?;
        Ok(spec)
    }

    pub fn sample_period_ps(&self) -> f64 {
        1000.0 / self.sample_rate_gsps
    }

    pub fn frame_slots(&self) -> usize {
        self.frame_slots_exact().round() as usize
    }

    pub fn phases(&self) -> usize {
        phase_count(self.template.width_ns, self.sample_rate_gsps) as usize
    }

    fn frame_slots_exact(&self) -> f64 {
        self.sample_rate_gsps * 1000.0 / self.data_rate_mbps
    }

    pub fn validate(&self) -> Result<(), SpecError> {
        // Kit
        if self.kit != KIT {
            return Err(SpecError::Value {
                field: "kit",
                value: format!("{:?}", self.kit),
                reason: format!("is not supported, the only kit is {KIT}"),
            });
        }

        // Rates and frame
        within(
            "sample_rate_gsps",
            self.sample_rate_gsps,
            Open(0.0),
            Closed(LARGEST_SAMPLE_RATE_GSPS),
            "GSa/s",
        )?;
        within(
            "aperture_ps",
            self.aperture_ps,
            Open(0.0),
            Closed(self.sample_period_ps()),
            "ps, no longer than the sampling period",
        )?;
        within(
            "data_rate_mbps",
            self.data_rate_mbps,
            Open(0.0),
            Closed(self.sample_rate_gsps * 1000.0),
            "Mb/s, no faster than the sampling rate",
        )?;
        let slots = self.frame_slots_exact();
        if (slots - slots.round()).abs() > 1e-9 * slots {
            return Err(SpecError::Value {
                field: "data_rate_mbps",
                value: number(self.data_rate_mbps),
                reason: format!(
                    "gives a frame of {slots:.3} slots at {} GSa/s, which is not a whole number of slots",
                    number(self.sample_rate_gsps)
                ),
            });
        }

        // Band and hold
        let [low, high] = self.band_mhz;
        let nyquist = self.sample_rate_gsps * 500.0;
        if !(low >= 0.0 && low < high && high <= nyquist) {
            return Err(SpecError::Value {
                field: "band_mhz",
                value: pair(self.band_mhz),
                reason: format!(
                    "is out of range, it needs 0 <= low < high <= {} MHz (half the sampling rate)",
                    number(nyquist)
                ),
            });
        }
        within(
            "hold_ns",
            self.hold_ns,
            Open(0.0),
            Closed(LARGEST_HOLD_NS),
            "ns",
        )?;

        // Template
        let width = self.template.width_ns;
        within(
            "template.width_ns",
            width,
            Open(0.0),
            Closed(LARGEST_WIDTH_NS),
            "ns",
        )?;
        let phases = phase_count(width, self.sample_rate_gsps);
        if phases < SMALLEST_PHASES as i64 {
            return Err(SpecError::Value {
                field: "template.width_ns",
                value: number(width),
                reason: format!(
                    "gives K = {phases} phase at {} GSa/s, but a template needs at least {SMALLEST_PHASES}",
                    number(self.sample_rate_gsps)
                ),
            });
        }
        let needed = phases as usize + SLOTS_AFTER_SAMPLING;
        if needed > self.frame_slots() {
            return Err(SpecError::Value {
                field: "template.width_ns",
                value: number(width),
                reason: format!(
                    "gives K = {phases} phases, which need {needed} slots, but a frame at {} GSa/s and {} Mb/s has {}",
                    number(self.sample_rate_gsps),
                    number(self.data_rate_mbps),
                    self.frame_slots()
                ),
            });
        }
        within(
            "template.quantisation_pct",
            self.template.quantisation_pct,
            Closed(QUANTISATION_PCT_RANGE.0),
            Closed(QUANTISATION_PCT_RANGE.1),
            "% of the largest weight",
        )?;

        // Unit
        within(
            "unit_capacitance_ff",
            self.unit_capacitance_ff,
            Open(0.0),
            Closed(LARGEST_UNIT_CAPACITANCE_FF),
            "fF",
        )?;

        // Supply
        let vdd = self.supply.vdd;
        within("supply.vdd", vdd, Open(0.0), Closed(LARGEST_VDD), "V")?;
        within(
            "supply.vcm",
            self.supply.vcm,
            Open(0.0),
            Open(vdd),
            "V, inside the supply",
        )?;
        let [input_low, input_high] = self.supply.input;
        if !(input_low >= 0.0 && input_low < input_high && input_high <= vdd) {
            return Err(SpecError::Value {
                field: "supply.input",
                value: pair(self.supply.input),
                reason: format!(
                    "is out of range, it needs 0 <= low < high <= {} V (supply.vdd)",
                    number(vdd)
                ),
            });
        }

        // Corners
        if self.corners.is_empty() {
            return Err(SpecError::Value {
                field: "corners",
                value: "[]".to_string(),
                reason: "is empty, it needs at least one corner".to_string(),
            });
        }
        for (index, corner) in self.corners.iter().enumerate() {
            if self.corners[..index].contains(corner) {
                return Err(SpecError::Value {
                    field: "corners",
                    value: corner_list(&self.corners),
                    reason: format!("names {corner} twice"),
                });
            }
        }

        Ok(())
    }
}

// PHASE COUNT

/// Number of sampling instants strictly inside the template width, from W f_s
pub fn phase_count(width_ns: f64, sample_rate_gsps: f64) -> i64 {
    let half_slots = width_ns * sample_rate_gsps / 2.0;
    2 * (half_slots - EDGE_TOLERANCE).ceil() as i64 - 1
}

// RANGE CHECKS

enum Bound {
    Open(f64),
    Closed(f64),
}

use Bound::{Closed, Open};

fn within(
    field: &'static str,
    value: f64,
    low: Bound,
    high: Bound,
    unit: &str,
) -> Result<(), SpecError> {
    let (above, low_text) = match low {
        Open(limit) => (value > limit, format!("({}", number(limit))),
        Closed(limit) => (value >= limit, format!("[{}", number(limit))),
    };
    let (below, high_text) = match high {
        Open(limit) => (value < limit, format!("{})", number(limit))),
        Closed(limit) => (value <= limit, format!("{}]", number(limit))),
    };
    if above && below {
        Ok(())
    } else {
        Err(SpecError::Value {
            field,
            value: number(value),
            reason: format!("is out of range {low_text}, {high_text} {unit}"),
        })
    }
}

fn number(value: f64) -> String {
    format!("{value}")
}

fn pair(values: [f64; 2]) -> String {
    format!("[{}, {}]", number(values[0]), number(values[1]))
}

fn corner_list(corners: &[Corner]) -> String {
    let names: Vec<String> = corners.iter().map(|c| format!("{:?}", c.name())).collect();
    format!("[{}]", names.join(", "))
}
