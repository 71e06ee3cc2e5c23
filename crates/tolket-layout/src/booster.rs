use crate::branch::{fingers, CAPACITOR_FINGERS, LARGEST_CAPACITOR_FINGER, LARGEST_FINGER, SMALLEST_WIDTH};
use crate::cell::{row_cell, Group};
use crate::circuit::{Circuit, Device};
use crate::devices::Mos;
use crate::geometry::Drawing;

pub const PORTS: [&str; 6] = ["phi", "vcm", "vdd", "vss", "g", "gd"];

/// Total gate width in nm that a booster moves: the switches on `g` and their dummies on `gd`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BoosterLoad {
    pub main: i64,
    pub dummy: i64,
}

/// A transistor's total width: fixed in nm, or a fraction of the gate width moved on g, on gd or on both,
/// with the kit's minimum as a floor.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Width {
    Fixed(i64),
    Main(f64),
    Dummy(f64),
    Both(f64),
}

// TOPOLOGY
// Each gate is a classic bootstrap from vcm: its capacitor is charged to vdd while the gate is low, then placed
// between vcm and the gate, so the gate rises toward vcm + vdd and never above it. g is on while ck is high and gd
// while ckb is high, so gd rises on the edge of ckb that pulls g down. The pull-down of g acts on ckb, one stage
// before ck starts the bootstrap, so that turn-off comes no later than turn-on at every corner. The pass pfet's
// gate pg is released by buffer, two stages early, so that cp is cut from g before the pull-down starts.
// The pfet that drives ckb is about six times its nfet, because the rise of ckb is on the turn-off path and at
// ss -40 C a pfet gives a fraction of an lvt nfet's current.
const TRANSISTORS: [(&str, Mos, [&str; 4], Width); 25] = [
    ("xi1_n", Mos::NfetLvt, ["phib", "phi", "vss", "vss"], Width::Fixed(420)),
    ("xi2_n", Mos::NfetLvt, ["buffer", "phib", "vss", "vss"], Width::Both(0.02)),
    ("xi3_n", Mos::NfetLvt, ["ckb", "buffer", "vss", "vss"], Width::Both(0.024)),
    ("xi4_n", Mos::NfetLvt, ["ck", "ckb", "vss", "vss"], Width::Both(0.032)),
    ("xi1_p", Mos::Pfet, ["phib", "phi", "vdd", "vdd"], Width::Fixed(840)),
    ("xi2_p", Mos::Pfet, ["buffer", "phib", "vdd", "vdd"], Width::Both(0.045)),
    ("xi3_p", Mos::Pfet, ["ckb", "buffer", "vdd", "vdd"], Width::Both(0.15)),
    ("xi4_p", Mos::Pfet, ["ck", "ckb", "vdd", "vdd"], Width::Both(0.075)),
    ("xm_gate_n", Mos::Nfet, ["g", "ckb", "vss", "vss"], Width::Main(0.16)),
    ("xm_pgate_n", Mos::NfetLvt, ["pg", "ck", "xm_stack", "vss"], Width::Main(0.05)),
    ("xm_pgate_e", Mos::NfetLvt, ["xm_stack", "buffer", "vss", "vss"], Width::Main(0.05)),
    ("xm_plate_n", Mos::NfetLvt, ["cn", "g", "vcm", "vss"], Width::Main(0.10)),
    ("xm_kick_n", Mos::NfetLvt, ["cn", "ck", "vcm", "vss"], Width::Main(0.06)),
    ("xm_charge_n", Mos::Nfet, ["cn", "ckb", "vss", "vss"], Width::Main(0.05)),
    ("xm_gate_p", Mos::Pfet, ["g", "pg", "cp", "cp"], Width::Main(0.20)),
    ("xm_pgate_v", Mos::Pfet, ["pg", "buffer", "vdd", "cp"], Width::Main(0.08)),
    ("xm_charge_p", Mos::Pfet, ["cp", "g", "vdd", "cp"], Width::Main(0.04)),
    ("xd_gate_n", Mos::Nfet, ["gd", "ck", "vss", "vss"], Width::Dummy(0.08)),
    ("xd_pgate_n", Mos::NfetLvt, ["pgd", "ckb", "vss", "vss"], Width::Dummy(0.06)),
    ("xd_plate_n", Mos::NfetLvt, ["cnd", "gd", "vcm", "vss"], Width::Dummy(0.10)),
    ("xd_kick_n", Mos::NfetLvt, ["cnd", "ckb", "vcm", "vss"], Width::Dummy(0.06)),
    ("xd_charge_n", Mos::Nfet, ["cnd", "ck", "vss", "vss"], Width::Dummy(0.10)),
    ("xd_gate_p", Mos::Pfet, ["gd", "pgd", "cpd", "cpd"], Width::Dummy(0.35)),
    ("xd_pgate_v", Mos::Pfet, ["pgd", "ckb", "vdd", "cpd"], Width::Dummy(0.08)),
    ("xd_charge_p", Mos::Pfet, ["cpd", "gd", "vdd", "cpd"], Width::Dummy(0.30)),
];
const LENGTH: i64 = 150;

// MOS capacitors: pfet_01v8_lvt of L 1 um with the gate on the bottom plate and drain, source and well on the top
// plate, their gate area in um2 per um of the gate width they bootstrap. The dummy's is larger, because gd carries
// the longer track and the wide refill pfet xd_charge_p. That pfet is wide because the dummy's capacitor refills
// while the phase is high, which lasts only 1.5 ns for phi_r.
const CAPACITORS: [(&str, [&str; 2], bool, f64); 2] = [("xc_main", ["cp", "cn"], true, 1.6), ("xc_dummy", ["cpd", "cnd"], false, 2.0)];
const CAPACITOR_LENGTH: i64 = 1000;

/// The load of a booster, refused where either line moves less than the kit's smallest switch.
pub fn check_load(name: &str, load: BoosterLoad) -> Result<(), String> {
    if load.main < SMALLEST_WIDTH || load.dummy < SMALLEST_WIDTH {
        return Err(format!("{name}: a load of {load:?} nm is below the kit's {SMALLEST_WIDTH} nm"));
    }
    Ok(())
}

/// The schematic of a booster cell for its load; every device follows the gate width that it moves.
pub fn circuit(name: &str, load: BoosterLoad) -> Result<Circuit, String> {
    check_load(name, load)?;
    let both = load.main + load.dummy;
    let mut devices = Vec::new();
    for (device, kind, nets, width) in TRANSISTORS.iter() {
        let total = match width {
            Width::Fixed(nm) => *nm as f64,
            Width::Main(fraction) => fraction * load.main as f64,
            Width::Dummy(fraction) => fraction * load.dummy as f64,
            Width::Both(fraction) => fraction * both as f64,
        };
        let (total, count) = fingers(total.max(SMALLEST_WIDTH as f64), LARGEST_FINGER);
        devices.push(Device::mos(*kind, device, *nets, total / count, LENGTH, count));
    }

    // A capacitor is split into devices of at most CAPACITOR_FINGERS fingers, so that a well tap can sit between
    // them within 15 um of every p+ diffusion.
    for (device, [top, bottom], main, area_per_um) in CAPACITORS.iter() {
        let moved = if *main { load.main } else { load.dummy };
        let area = area_per_um * moved as f64 / 1000.0;
        let (total, count) = fingers(area / (CAPACITOR_LENGTH as f64 / 1000.0) * 1000.0, LARGEST_CAPACITOR_FINGER);
        let parts = (count + CAPACITOR_FINGERS - 1) / CAPACITOR_FINGERS;
        for part in 0..parts {
            let share = count / parts + i64::from(part < count % parts);
            let name = if parts == 1 { device.to_string() } else { format!("{device}_{}", part + 1) };
            devices.push(Device::mos(Mos::PfetLvt, &name, [top, bottom, top, top], total / count, CAPACITOR_LENGTH, share));
        }
    }
    Ok(Circuit { name: name.to_string(), ports: PORTS.iter().map(|p| p.to_string()).collect(), devices })
}

// PLACEMENT
// The chain sits between the nfets of the two gates, and each gate's pfets sit next to its nfets with the capacitor
// at the outer end of the same well, so that no clock track crosses a capacitor.
const MAIN_WELL: [&str; 3] = ["xm_charge_p", "xm_pgate_v", "xm_gate_p"];
const MAIN_ROW: [&str; 6] = ["xm_gate_n", "xm_plate_n", "xm_kick_n", "xm_charge_n", "xm_pgate_n", "xm_pgate_e"];
const CHAIN_ROW: [&str; 4] = ["xi4_n", "xi3_n", "xi2_n", "xi1_n"];
const CHAIN_WELL: [&str; 4] = ["xi1_p", "xi2_p", "xi3_p", "xi4_p"];
const DUMMY_ROW: [&str; 5] = ["xd_pgate_n", "xd_kick_n", "xd_charge_n", "xd_plate_n", "xd_gate_n"];
const DUMMY_WELL: [&str; 3] = ["xd_gate_p", "xd_pgate_v", "xd_charge_p"];

fn groups(circuit: &Circuit) -> Vec<Group> {
    let parts = |prefix: &str| -> Vec<String> { circuit.devices.iter().filter(|d| d.name.starts_with(prefix)).map(|d| d.name.clone()).collect() };
    let listed = |names: &[&str]| -> Vec<String> { names.iter().map(|n| n.to_string()).collect() };
    let mut main_well = parts("xc_main");
    main_well.extend(listed(&MAIN_WELL));
    let mut dummy_well = listed(&DUMMY_WELL);
    dummy_well.extend(parts("xc_dummy"));
    vec![
        Group::Well(main_well, "cp".to_string()),
        Group::Row(listed(&MAIN_ROW).into_iter().chain(listed(&CHAIN_ROW)).collect()),
        Group::Well(listed(&CHAIN_WELL), "vdd".to_string()),
        Group::Row(listed(&DUMMY_ROW)),
        Group::Well(dummy_well, "cpd".to_string()),
    ]
}

pub fn layout(circuit: &Circuit) -> Result<Drawing, String> {
    row_cell(circuit, &groups(circuit), &PORTS)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SHARE: BoosterLoad = BoosterLoad { main: 62240, dummy: 31120 };

    #[test]
    fn reference_share_load_matches_the_rule() {
        let circuit = circuit("booster_s", SHARE).unwrap();
        assert_eq!(circuit.device("xi1_n").unwrap().total_width(), 420);
        let pass = circuit.device("xm_gate_p").unwrap();
        assert_eq!((pass.total_width(), pass.fingers), (12440, 4));
        assert_eq!(circuit.device("xd_gate_p").unwrap().total_width(), 10890);
        assert_eq!(circuit.device("xi4_p").unwrap().total_width(), 7000);
        let parts: Vec<_> = circuit.devices.iter().filter(|d| d.name.starts_with("xc_main")).collect();
        assert_eq!(parts.len(), 3);
        assert_eq!(parts.iter().map(|d| d.fingers).sum::<i64>(), 20);
        assert!(parts.iter().all(|d| d.length == CAPACITOR_LENGTH && d.fingers <= CAPACITOR_FINGERS));
        assert!(parts.iter().all(|d| d.nets == ["cp", "cn", "cp", "cp"]));
    }

    #[test]
    fn every_transistor_is_placed_once() {
        let circuit = circuit("booster_r", BoosterLoad { main: 62200, dummy: 31100 }).unwrap();
        let placed: Vec<String> = groups(&circuit).iter().flat_map(|g| g.names().to_vec()).collect();
        assert_eq!(placed.len(), circuit.devices.len());
        for device in &circuit.devices {
            assert_eq!(placed.iter().filter(|n| **n == device.name).count(), 1, "{}", device.name);
        }
    }

    #[test]
    fn a_small_load_keeps_the_kit_minimum() {
        let circuit = circuit("booster_small", BoosterLoad { main: 840, dummy: 420 }).unwrap();
        for device in &circuit.devices {
            assert!(device.width >= SMALLEST_WIDTH, "{}: {} nm", device.name, device.width);
        }
        assert!(circuit.device("xc_dummy").is_some());
    }

    #[test]
    fn a_load_below_the_kit_minimum_is_refused() {
        assert!(circuit("booster_s", BoosterLoad { main: 400, dummy: 420 }).is_err());
        assert!(circuit("booster_s", BoosterLoad { main: 840, dummy: 410 }).is_err());
    }
}
