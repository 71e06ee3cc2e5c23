use std::path::Path;

use tolket_spec::Corner;
use tolket_spice::corner_models;

use crate::SizerError;

/// The kit's cap_mim_m3_1 model at one passive corner: area capacitance and the edge term added to each drawn side.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Mim {
    pub area_f_per_um2: f64,
    pub edge_um: f64,
}

impl Mim {
    pub fn capacitance(&self, side_um: f64) -> f64 {
        self.area_f_per_um2 * (side_um + self.edge_um).powi(2)
    }

    /// Side of a square capacitor of `capacitance`.
    pub fn side_for(&self, capacitance: f64) -> f64 {
        (capacitance / self.area_f_per_um2).sqrt() - self.edge_um
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct MimKit {
    pub nominal: Mim,
    pub high: Mim,
    pub low: Mim,
    /// Pelgrom coefficient of the area capacitance, in fraction times um
    pub mismatch_um: f64,
}

impl MimKit {
    pub fn load(combined: &Path) -> Result<MimKit, SizerError> {
        let read = |name: &str| {
            let path = combined.join("continuous").join(name);
            std::fs::read_to_string(&path).map_err(|e| SizerError::Input(format!("cannot read {}: {e}", path.display())))
        };
        let corner = |passives: &str| -> Result<Mim, SizerError> {
            let text = read(&format!("parameters_cap_{passives}.spice"))?;
            Ok(Mim {
                area_f_per_um2: corner_parameter(&text, "sw_cap_mim_ca")?,
                edge_um: corner_parameter(&text, "sw_cap_mim_dw")? * 1e6,
            })
        };
        let global = read("models_global.spice")?;
        Ok(MimKit {
            nominal: corner("nom")?,
            high: corner("high")?,
            low: corner("low")?,
            mismatch_um: global_parameter(&global, "sw_mm_cmim")?,
        })
    }

    pub fn at(&self, corner: Corner) -> Mim {
        match corner_models(corner).2 {
            "high" => self.high,
            "low" => self.low,
            _ => self.nominal,
        }
    }

    /// Mismatch sigma of one square unit, as a fraction.
    pub fn unit_sigma(&self, side_um: f64) -> f64 {
        self.mismatch_um / (side_um + self.nominal.edge_um)
    }
}

/// `.param NAME = {BASE+corner_factor*DELTA} + ...` read at corner_factor = 1.
pub fn corner_parameter(text: &str, name: &str) -> Result<f64, SizerError> {
    let garbled = || SizerError::Input(format!("the kit's parameter {name} is not of the form {{BASE+corner_factor*DELTA}}"));
    let line = text
        .lines()
        .find(|line| {
            let mut words = line.split_whitespace();
            words.next() == Some(".param") && words.next() == Some(name)
        })
        .ok_or_else(|| SizerError::Input(format!("the kit has no parameter {name}")))?;
    let inside = line.split_once('{').and_then(|(_, rest)| rest.split_once('}')).ok_or_else(garbled)?.0;
    let (base, delta) = inside.split_once("+corner_factor*").ok_or_else(garbled)?;
    let base: f64 = base.trim().parse().map_err(|_| garbled())?;
    let delta: f64 = delta.trim().parse().map_err(|_| garbled())?;
    Ok(base + delta)
}

/// `+ NAME = VALUE ;` of the kit's global model parameters.
pub fn global_parameter(text: &str, name: &str) -> Result<f64, SizerError> {
    for line in text.lines() {
        let body = line.trim_start().trim_start_matches('+').trim();
        if let Some((key, rest)) = body.split_once('=') {
            if key.trim() == name {
                let value = rest.split(';').next().unwrap_or("").trim();
                return value.parse().map_err(|_| SizerError::Input(format!("the kit's parameter {name} = {value} is no number")));
            }
        }
    }
    Err(SizerError::Input(format!("the kit has no parameter {name}")))
}
