use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::SizerError;

/// The rows of the specification's limits file that the sizer sizes against.
#[derive(Debug, Clone, PartialEq)]
pub struct Limits {
    pub track_bw_ghz: f64,
    pub pedestal_mv: f64,
    pub weight_pct: f64,
    pub weight_samples: u32,
    pub corr_ratio_pct: f64,
    pub power_uw: f64,
    pub droop_mv: f64,
    pub slice_area_um2: f64,
}

#[derive(Deserialize)]
struct File {
    #[serde(default)]
    spec: Vec<Row>,
}

#[derive(Deserialize)]
struct Row {
    name: String,
    min: Option<f64>,
    max: Option<f64>,
    samples: Option<u32>,
}

impl Limits {
    pub fn load(path: &Path) -> Result<Limits, SizerError> {
        let text = std::fs::read_to_string(path).map_err(|e| SizerError::Input(format!("cannot read {}: {e}", path.display())))?;
        Limits::from_toml(&text).map_err(|e| SizerError::Input(format!("{}: {e}", path.display())))
    }

    pub fn from_toml(text: &str) -> Result<Limits, String> {
        let file: File = toml::from_str(text).map_err(|e| e.to_string().trim_end().to_string())?;
        let rows: BTreeMap<&str, &Row> = file.spec.iter().map(|row| (row.name.as_str(), row)).collect();
        let bound = |name: &str, side: &str| -> Result<f64, String> {
            let row = rows.get(name).ok_or_else(|| format!("no row {name}"))?;
            let value = if side == "min" { row.min } else { row.max };
            value.ok_or_else(|| format!("row {name} has no {side}"))
        };
        let pedestal = bound("pedestal", "max")?;
        if bound("pedestal", "min")? != -pedestal {
            return Err("row pedestal is not symmetric about zero".to_string());
        }
        let weight = bound("weight_c1", "max")?;
        for name in ["weight_c1", "weight_c2", "weight_nc3", "weight_nc2", "weight_nc1", "weight_c0"] {
            if bound(name, "max")? != weight || bound(name, "min")? != -weight {
                return Err(format!("row {name} does not share the limit of weight_c1"));
            }
        }
        let samples = rows["weight_c1"].samples.ok_or("row weight_c1 has no samples")?;
        Ok(Limits {
            track_bw_ghz: bound("track_bw", "min")?,
            pedestal_mv: pedestal,
            weight_pct: weight,
            weight_samples: samples,
            corr_ratio_pct: bound("corr_ratio", "min")?,
            power_uw: bound("power", "max")?,
            droop_mv: bound("droop", "max")?,
            slice_area_um2: bound("slice_area", "max")?,
        })
    }
}
