use std::fmt;

use tolket_spec::{Shape, Spec, SpecError};

pub const PEAK_FRACTION: f64 = 0.01;
pub const HALF_WIDTH_TOLERANCE: f64 = 1e-15;
pub const SMALLEST_SHARED_UNITS: u32 = 2;
pub const LARGEST_UNIT_COUNT: u32 = 4096;

// TEMPLATE

#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    pub shape: Shape,
    pub phases: usize,
    /// Index of the parked branch, from zero
    pub centre: usize,
    pub half_width_factor: f64,
    pub sigma_ns: f64,
    pub instants_ns: Vec<f64>,
    /// Signed, relative to the largest magnitude
    pub weights: Vec<f64>,
    pub units: Vec<u32>,
    pub largest_units: u32,
    /// In fraction of the largest weight
    pub largest_error: f64,
}

impl Template {
    pub fn from_spec(spec: &Spec) -> Result<Template, TemplateError> {
        spec.validate().map_err(TemplateError::Spec)?;
        let shape = spec.template.shape;
        let pulse = match shape {
            Shape::GaussianDerivative => gaussian_derivative,
        };

        let half_width_factor = half_width_factor();
        let sigma_ns = spec.template.width_ns / (2.0 * half_width_factor);

        let phases = spec.phases();
        let centre = phases / 2;
        let instants_ns: Vec<f64> = (0..phases)
            .map(|index| (index as f64 - centre as f64) / spec.sample_rate_gsps)
            .collect();

        let samples: Vec<f64> = instants_ns.iter().map(|&t| pulse(t, sigma_ns)).collect();
        let peak = samples.iter().fold(0.0_f64, |peak, s| peak.max(s.abs()));
        let weights: Vec<f64> = samples
            .iter()
            .enumerate()
            .map(|(index, s)| if index == centre { 0.0 } else { s / peak })
            .collect();

        let counts = unit_counts(&weights, centre, spec.template.quantisation_pct)?;

        Ok(Template {
            shape,
            phases,
            centre,
            half_width_factor,
            sigma_ns,
            instants_ns,
            weights,
            units: counts.units,
            largest_units: counts.largest_units,
            largest_error: counts.largest_error,
        })
    }

    pub fn sign(&self, index: usize) -> i32 {
        if index == self.centre {
            0
        } else if self.weights[index] > 0.0 {
            1
        } else {
            -1
        }
    }

    /// Every unit of the bank other than the dummies, the parked one included
    pub fn active_units(&self) -> u32 {
        self.units.iter().sum()
    }

    pub fn shared_units(&self) -> u32 {
        self.active_units() - self.units[self.centre]
    }
}

// PULSE

pub fn gaussian_derivative(t: f64, sigma: f64) -> f64 {
    let u = t / sigma;
    -u * ((1.0 - u * u) / 2.0).exp()
}

/// x > 1 with x exp((1 - x^2) / 2) = PEAK_FRACTION, so that W / 2 = x sigma
pub fn half_width_factor() -> f64 {
    let excess = |x: f64| x * ((1.0 - x * x) / 2.0).exp() - PEAK_FRACTION;
    let (mut low, mut high) = (1.0_f64, 10.0_f64);
    while high - low > HALF_WIDTH_TOLERANCE {
        let middle = 0.5 * (low + high);
        if excess(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

// UNIT COUNTS

#[derive(Debug, Clone, PartialEq)]
pub struct UnitCounts {
    pub units: Vec<u32>,
    pub largest_units: u32,
    pub largest_error: f64,
}

/// The smallest count for the largest weight that meets the tolerance and gives
/// every shared capacitor at least two units. The centre branch is parked with one.
pub fn unit_counts(
    weights: &[f64],
    centre: usize,
    quantisation_pct: f64,
) -> Result<UnitCounts, TemplateError> {
    let tolerance = quantisation_pct / 100.0;
    let peak = weights.iter().fold(0.0_f64, |peak, w| peak.max(w.abs()));
    let ratios: Vec<f64> = weights.iter().map(|w| w.abs() / peak).collect();
    let shared: Vec<usize> = (0..weights.len()).filter(|&i| i != centre).collect();

    let mut tolerance_met = false;
    for largest_units in 1..=LARGEST_UNIT_COUNT {
        let scale = f64::from(largest_units);
        let mut units: Vec<u32> = ratios.iter().map(|r| (r * scale).round() as u32).collect();
        let largest_error = shared
            .iter()
            .map(|&i| (f64::from(units[i]) / scale - ratios[i]).abs())
            .fold(0.0_f64, f64::max);
        if largest_error > tolerance {
            continue;
        }

        // Refuse a weight that the first passing count rounds to zero. A one-unit
        // capacitor is raised by counting on, but a lost weight means the tolerance is too loose.
        if !tolerance_met {
            tolerance_met = true;
            if let Some(&index) = shared.iter().find(|&&i| units[i] == 0) {
                return Err(TemplateError::ZeroUnits {
                    branch: index + 1,
                    weight: weights[index],
                    largest_units,
                    quantisation_pct,
                });
            }
        }

        if shared.iter().all(|&i| units[i] >= SMALLEST_SHARED_UNITS) {
            units[centre] = 1;
            return Ok(UnitCounts {
                units,
                largest_units,
                largest_error,
            });
        }
    }

    Err(TemplateError::NoCount {
        quantisation_pct,
        limit: LARGEST_UNIT_COUNT,
    })
}

// ERRORS

#[derive(Debug)]
pub enum TemplateError {
    Spec(SpecError),
    ZeroUnits {
        branch: usize,
        weight: f64,
        largest_units: u32,
        quantisation_pct: f64,
    },
    NoCount {
        quantisation_pct: f64,
        limit: u32,
    },
}

impl fmt::Display for TemplateError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            TemplateError::Spec(error) => error.fmt(f),
            TemplateError::ZeroUnits {
                branch,
                weight,
                largest_units,
                quantisation_pct,
            } => write!(
                f,
                "template.quantisation_pct = {quantisation_pct} lets weight {branch} = {weight:.5} \
                 of the largest round to zero units at N_max = {largest_units}, \
                 but every weight other than the centre one needs a capacitor"
            ),
            TemplateError::NoCount {
                quantisation_pct,
                limit,
            } => write!(
                f,
                "template.quantisation_pct = {quantisation_pct} is met by no count up to \
                 N_max = {limit} with at least {SMALLEST_SHARED_UNITS} units in every shared capacitor"
            ),
        }
    }
}

impl std::error::Error for TemplateError {}
