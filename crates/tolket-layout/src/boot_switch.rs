use std::collections::BTreeMap;

use crate::cell::{row_cell, Group};
use crate::circuit::{Circuit, Device};
use crate::devices::Mos;
use crate::geometry::Drawing;

pub const PORTS: [&str; 5] = ["in", "out", "phi", "vdd", "vss"];

/// Total width in nm and finger count of each transistor, by device name.
#[derive(Clone, Debug, PartialEq)]
pub struct BootSwitchSizes {
    pub transistors: BTreeMap<String, (i64, i64)>,
    pub main_cap: i64,
    pub dummy_cap: i64,
}

const L: i64 = 150;

// TOPOLOGY
// The bottom plate of each bootstrap capacitor is pulled toward its source by xmn4 as soon as the
// clock turns, so the capacitor lifts the gate at once; through xmn2 alone it followed only after
// the gate had come up through the pfets, about 2 ns late at 1.2 V.
const TOPOLOGY: [(&str, Mos, [&str; 4], i64, i64); 28] = [
    // The nfets of xi1 and xi5 are lvt, because at ss -40 C the phase pulse does not get through
    // the wiring of phib and phi2 with regular ones.
    ("xi1n", Mos::NfetLvt, ["phib", "phi", "vss", "vss"], 420, 1),
    ("xi1p", Mos::Pfet, ["phib", "phi", "vdd", "vdd"], 840, 1),
    ("xi4n", Mos::Nfet, ["phi2", "phib", "vss", "vss"], 420, 1),
    ("xi4p", Mos::Pfet, ["phi2", "phib", "vdd", "vdd"], 5000, 2),
    ("xi5n", Mos::NfetLvt, ["phib2", "phi2", "vss", "vss"], 1600, 1),
    ("xi5p", Mos::Pfet, ["phib2", "phi2", "vdd", "vdd"], 1600, 1),
    ("xi2n", Mos::Nfet, ["ck", "phib2", "vss", "vss"], 8000, 2),
    ("xi2p", Mos::Pfet, ["ck", "phib2", "vdd", "vdd"], 8400, 3),
    ("xi3n", Mos::Nfet, ["ckb", "ck", "vss", "vss"], 2000, 1),
    ("xi3p", Mos::Pfet, ["ckb", "ck", "vdd", "vdd"], 28000, 7),
    ("xmn1", Mos::Nfet, ["cnm", "ckb", "vss", "vss"], 1200, 1),
    ("xmn2", Mos::Nfet, ["cnm", "gm", "in", "vss"], 6000, 2),
    ("xmn4", Mos::Nfet, ["cnm", "ck", "in", "vss"], 2800, 1),
    ("xmn5", Mos::Nfet, ["pgm", "ck", "vss", "vss"], 1500, 1),
    ("xmn3", Mos::Nfet, ["gm", "ckb", "vss", "vss"], 14400, 4),
    ("xms", Mos::NfetLvt, ["out", "gm", "in", "vss"], 16000, 4),
    ("xmp1", Mos::Pfet, ["cpm", "gm", "vdd", "cpm"], 3000, 1),
    ("xmp2", Mos::Pfet, ["gm", "pgm", "cpm", "cpm"], 4000, 1),
    ("xmp3", Mos::Pfet, ["pgm", "ck", "vdd", "cpm"], 1500, 1),
    ("xmd", Mos::NfetLvt, ["out", "gd", "out", "vss"], 8000, 2),
    ("xmn1d", Mos::Nfet, ["cnd", "ck", "vss", "vss"], 1000, 1),
    ("xmn2d", Mos::Nfet, ["cnd", "gd", "out", "vss"], 1000, 1),
    ("xmn4d", Mos::Nfet, ["cnd", "ckb", "out", "vss"], 8000, 2),
    ("xmn5d", Mos::Nfet, ["pgd", "ckb", "vss", "vss"], 8000, 2),
    ("xmn3d", Mos::Nfet, ["gd", "ck", "vss", "vss"], 2000, 1),
    ("xmp1d", Mos::Pfet, ["cpd", "gd", "vdd", "cpd"], 4200, 2),
    ("xmp2d", Mos::Pfet, ["gd", "pgd", "cpd", "cpd"], 14400, 4),
    ("xmp3d", Mos::Pfet, ["pgd", "ckb", "vdd", "cpd"], 700, 1),
];

impl Default for BootSwitchSizes {
    fn default() -> Self {
        BootSwitchSizes {
            transistors: TOPOLOGY.iter().map(|t| (t.0.to_string(), (t.3, t.4))).collect(),
            main_cap: 17000,
            dummy_cap: 6000,
        }
    }
}

// SCALING
pub const SWITCH: &str = "xms";
pub const DUMMY: &str = "xmd";
pub const SMALLEST_WIDTH: i64 = 420;
pub const LARGEST_FINGER: i64 = 4000;
pub const SMALLEST_CAP: i64 = 2000;
const GRID: i64 = 10;

fn on_grid(nm: f64) -> i64 {
    ((nm / GRID as f64).round() as i64) * GRID
}

impl BootSwitchSizes {
    /// Every transistor of the default cell scaled by `factor`, with the kit's minimum width as a floor
    /// and fingers of at most 4 um, and the two bootstrap capacitors at the given sides in nm.
    pub fn scaled(factor: f64, main_cap: i64, dummy_cap: i64) -> BootSwitchSizes {
        let transistors = TOPOLOGY
            .iter()
            .map(|t| {
                let total = (t.3 as f64 * factor).max(SMALLEST_WIDTH as f64);
                let fingers = ((total / LARGEST_FINGER as f64).ceil() as i64).max(1);
                let finger = on_grid(total / fingers as f64).max(SMALLEST_WIDTH);
                (t.0.to_string(), (finger * fingers, fingers))
            })
            .collect();
        BootSwitchSizes { transistors, main_cap: on_grid(main_cap as f64).max(SMALLEST_CAP), dummy_cap: on_grid(dummy_cap as f64).max(SMALLEST_CAP) }
    }

    pub fn width(&self, name: &str) -> i64 {
        self.transistors.get(name).map_or(0, |&(width, _)| width)
    }
}

/// The schematic: clock buffers, the main bootstrap from `in` with gate `gm`, the sample switch,
/// and the dummy bootstrap from `out` with gate `gd`, driven by the opposite phase.
pub fn circuit(sizes: &BootSwitchSizes) -> Result<Circuit, String> {
    let mut devices = Vec::new();
    for (name, kind, nets, _, _) in TOPOLOGY.iter() {
        let &(width, fingers) = sizes.transistors.get(*name).ok_or_else(|| format!("no size for {name}"))?;
        if width % fingers != 0 {
            return Err(format!("{name}: {width} nm does not split into {fingers} equal fingers"));
        }
        devices.push(Device::mos(*kind, name, *nets, width / fingers, L, fingers));
    }
    devices.push(Device::mim("xcbm", "cpm", "cnm", sizes.main_cap));
    devices.push(Device::mim("xcbd", "cpd", "cnd", sizes.dummy_cap));
    Ok(Circuit { name: "boot_switch".to_string(), ports: PORTS.iter().map(|p| p.to_string()).collect(), devices })
}

// PLACEMENT
// The clock chain alternates nfets and pfet wells, so that each stage's output track stays short.
fn groups() -> Vec<Group> {
    vec![
        Group::row(&["xi1n"]),
        Group::well(&["xi1p", "xi4p"], "vdd"),
        Group::row(&["xi4n", "xi5n"]),
        Group::well(&["xi5p", "xi2p"], "vdd"),
        Group::row(&["xi2n", "xi3n"]),
        Group::well(&["xi3p"], "vdd"),
        Group::row(&["xmn1", "xmn4", "xmn2", "xmn5", "xmn3", "xms"]),
        Group::well(&["xmp1", "xmp2", "xmp3"], "cpm"),
        Group::row(&["xmd", "xmn2d", "xmn4d", "xmn1d", "xmn5d", "xmn3d"]),
        Group::well(&["xmp1d", "xmp2d", "xmp3d"], "cpd"),
    ]
}

pub fn layout(circuit: &Circuit) -> Result<Drawing, String> {
    row_cell(circuit, &groups(), &PORTS)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unit_scale_keeps_the_default_cell() {
        assert_eq!(BootSwitchSizes::scaled(1.0, 17000, 6000), BootSwitchSizes::default());
    }

    #[test]
    fn scaling_keeps_the_floor_and_equal_fingers() {
        let sizes = BootSwitchSizes::scaled(0.1, 5000, 1000);
        for (name, &(width, fingers)) in &sizes.transistors {
            assert!(width / fingers >= SMALLEST_WIDTH, "{name}: {width} nm in {fingers}");
            assert_eq!(width % fingers, 0, "{name}");
        }
        assert_eq!(sizes.width(SWITCH), 1600);
        assert_eq!(sizes.dummy_cap, SMALLEST_CAP);
        assert!(circuit(&sizes).is_ok());
    }
}
