use crate::cell::{rows_cell, Group};
use crate::circuit::{Circuit, Device, Kind};
use crate::devices::Mos;
use crate::geometry::Drawing;

pub const PORTS: [&str; 7] = ["in", "t", "b", "vcm", "phi", "vdd", "vss"];

pub const SMALLEST_WIDTH: i64 = 420;
pub const LARGEST_FINGER: i64 = 4000;
pub const LARGEST_CAPACITOR_FINGER: i64 = 5000;
pub const CAPACITOR_FINGERS: i64 = 8;
const GRID: i64 = 10;

/// A transistor's total width: fixed in nm, or a fraction of the switch width with the kit's minimum as a floor.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Width {
    Fixed(i64),
    Scaled(f64),
}

// TOPOLOGY
// Turn-on and turn-off of every gate pass through the same edges of the chain, and each gate's
// pull-down is a stack of one device on its own late signal and one on ckb, so that it lets go one
// stage before its bootstrap starts. The top dummy's capacitor bottom stays on in through gw until
// the window closes, then its gate floats, so the dummy absorbs a charge set at opening and ignores in.
const TRANSISTORS: [(&str, Mos, [&str; 4], Width, i64); 93] = [
    ("xs1_n", Mos::NfetLvt, ["phib", "phi", "vss", "vss"], Width::Fixed(420), 150),
    ("xs1_p", Mos::Pfet, ["phib", "phi", "vdd", "vdd"], Width::Fixed(840), 150),
    // Two stages after phi's minimum inverter, so that no stage of the chain drives more than about five times its own gate
    // At ss -40 C a pfet gives about 25 uA per um against 185 uA for an lvt nfet, so the chain's pfets are wide: the rises of
    // phi_buffer, ck and on must finish within the slot, and those of ckb and the pull-down signals keep turn-off no later than turn-on.
    ("xs1_buffer_n", Mos::NfetLvt, ["phi_buffer", "phib", "vss", "vss"], Width::Fixed(720), 150),
    ("xs1_buffer_p", Mos::Pfet, ["phi_buffer", "phib", "vdd", "vdd"], Width::Fixed(3600), 150),
    ("xs1_bufferb_n", Mos::NfetLvt, ["phib_buffer", "phi_buffer", "vss", "vss"], Width::Scaled(0.055), 150),
    ("xs1_bufferb_p", Mos::Pfet, ["phib_buffer", "phi_buffer", "vdd", "vdd"], Width::Scaled(0.22), 150),
    ("xs2_n", Mos::NfetLvt, ["ck", "phib_buffer", "vss", "vss"], Width::Scaled(0.24), 150),
    ("xs2_p", Mos::Pfet, ["ck", "phib_buffer", "vdd", "vdd"], Width::Scaled(0.60), 150),
    // The delay line sits between ck and ckb, so that ckb, on, pd_top and pd_bottom start next to the gates they drive.
    // Its odd stages are skewed to pull down and its even ones to pull up, for an early rise of delay2 and delay3.
    ("xw1_n", Mos::NfetLvt, ["delay1b", "on", "vss", "vss"], Width::Fixed(1500), 150),
    ("xw1_p", Mos::Pfet, ["delay1b", "on", "vdd", "vdd"], Width::Fixed(1260), 150),
    ("xw2_n", Mos::NfetLvt, ["delay1", "delay1b", "vss", "vss"], Width::Fixed(840), 150),
    ("xw2_p", Mos::Pfet, ["delay1", "delay1b", "vdd", "vdd"], Width::Fixed(3000), 150),
    ("xw3_n", Mos::NfetLvt, ["delay2b", "delay1", "vss", "vss"], Width::Fixed(1500), 150),
    ("xw3_p", Mos::Pfet, ["delay2b", "delay1", "vdd", "vdd"], Width::Fixed(1260), 150),
    ("xw4_n", Mos::NfetLvt, ["delay2", "delay2b", "vss", "vss"], Width::Fixed(840), 150),
    ("xw4_p", Mos::Pfet, ["delay2", "delay2b", "vdd", "vdd"], Width::Fixed(3000), 150),
    ("xw5_n1", Mos::NfetLvt, ["precharge", "ck", "vss", "vss"], Width::Scaled(0.08), 150),
    ("xw5_n2", Mos::NfetLvt, ["precharge", "delay2", "vss", "vss"], Width::Fixed(840), 150),
    ("xw5_p1", Mos::Pfet, ["w5_x", "ck", "vdd", "vdd"], Width::Scaled(0.35), 150),
    ("xw5_p2", Mos::Pfet, ["precharge", "delay2", "w5_x", "vdd"], Width::Scaled(0.35), 150),
    ("xw6_n", Mos::NfetLvt, ["window", "precharge", "vss", "vss"], Width::Scaled(0.10), 150),
    ("xw6_p", Mos::Pfet, ["window", "precharge", "vdd", "vdd"], Width::Scaled(0.30), 150),
    ("xw7_n", Mos::NfetLvt, ["delay3b", "delay2", "vss", "vss"], Width::Fixed(1500), 150),
    ("xw7_p", Mos::Pfet, ["delay3b", "delay2", "vdd", "vdd"], Width::Fixed(1260), 150),
    ("xw8_n", Mos::NfetLvt, ["delay3", "delay3b", "vss", "vss"], Width::Fixed(840), 150),
    ("xw8_p", Mos::Pfet, ["delay3", "delay3b", "vdd", "vdd"], Width::Fixed(3000), 150),
    ("xw9_n1", Mos::NfetLvt, ["precharge_late", "ck", "vss", "vss"], Width::Fixed(840), 150),
    ("xw9_n2", Mos::NfetLvt, ["precharge_late", "delay3", "vss", "vss"], Width::Fixed(420), 150),
    ("xw9_p1", Mos::Pfet, ["w9_x", "ck", "vdd", "vdd"], Width::Scaled(0.15), 150),
    ("xw9_p2", Mos::Pfet, ["precharge_late", "delay3", "w9_x", "vdd"], Width::Scaled(0.15), 150),
    ("xs3_n", Mos::NfetLvt, ["ckb", "ck", "vss", "vss"], Width::Scaled(0.50), 150),
    ("xs3_p", Mos::Pfet, ["ckb", "ck", "vdd", "vdd"], Width::Scaled(1.80), 150),
    ("xs4_n", Mos::NfetLvt, ["on", "ckb", "vss", "vss"], Width::Scaled(0.40), 150),
    ("xs4_p", Mos::Pfet, ["on", "ckb", "vdd", "vdd"], Width::Scaled(1.00), 150),
    ("xs4x_n", Mos::NfetLvt, ["onx", "ckb", "vss", "vss"], Width::Scaled(0.25), 150),
    ("xs4x_p", Mos::Pfet, ["onx", "ckb", "vdd", "vdd"], Width::Scaled(0.64), 150),
    ("xs5_n", Mos::NfetLvt, ["pd_bottom", "onx", "vss", "vss"], Width::Scaled(0.15), 150),
    ("xs5_p", Mos::Pfet, ["pd_bottom", "onx", "vdd", "vdd"], Width::Scaled(1.10), 150),
    ("xs6_n", Mos::NfetLvt, ["pd_top", "onx", "vss", "vss"], Width::Scaled(0.12), 150),
    ("xs6_p", Mos::Pfet, ["pd_top", "onx", "vdd", "vdd"], Width::Scaled(0.84), 150),
    ("xs_top", Mos::NfetLvt, ["t", "gm", "in", "vss"], Width::Scaled(1.00), 150),
    ("xs_top_dummy", Mos::NfetLvt, ["t", "gd", "t", "vss"], Width::Scaled(0.495), 150),
    ("xs_bottom", Mos::NfetLvt, ["b", "gb", "vcm", "vss"], Width::Scaled(1.00), 150),
    ("xs_bottom_dummy", Mos::NfetLvt, ["b", "gbd", "b", "vss"], Width::Scaled(0.36), 150),
    ("xt_gate_p", Mos::Pfet, ["gm", "pgm", "cp", "cp"], Width::Scaled(0.60), 150),
    ("xt_gate_n", Mos::Nfet, ["gm", "pd_top", "xt_stack", "vss"], Width::Scaled(1.15), 150),
    ("xt_gate_e", Mos::NfetLvt, ["xt_stack", "ckb", "vss", "vss"], Width::Scaled(0.90), 150),
    ("xt_pgate_n", Mos::Nfet, ["pgm", "on", "vss", "vss"], Width::Scaled(0.15), 150),
    ("xt_pgate_p", Mos::Pfet, ["pgm", "gb", "xt_series", "cp"], Width::Scaled(0.05), 150),
    ("xt_pgate_s", Mos::Pfet, ["xt_series", "on", "cp", "cp"], Width::Scaled(0.05), 150),
    ("xt_pgate_v", Mos::Pfet, ["pgm", "on", "vdd", "cp"], Width::Scaled(0.06), 150),
    ("xt_window_p", Mos::Pfet, ["gw", "pgw", "cp", "cp"], Width::Scaled(0.08), 150),
    ("xt_window_n", Mos::Nfet, ["gw", "precharge", "vss", "vss"], Width::Fixed(420), 150),
    ("xt_pwindow_n", Mos::Nfet, ["pgw", "window", "vss", "vss"], Width::Fixed(420), 150),
    ("xt_pwindow_o", Mos::Nfet, ["pgw", "on", "vss", "vss"], Width::Scaled(0.04), 150),
    ("xt_pwindow_p", Mos::Pfet, ["pgw", "gw", "xw_series", "cp"], Width::Fixed(420), 150),
    ("xt_pwindow_s", Mos::Pfet, ["xw_series", "window", "cp", "cp"], Width::Fixed(420), 150),
    ("xt_pwindow_v", Mos::Pfet, ["pgw", "window", "vdd", "cp"], Width::Fixed(420), 150),
    ("xt_plate_n", Mos::NfetLvt, ["cn", "gw", "in", "vss"], Width::Scaled(0.25), 150),
    ("xt_plate_m", Mos::NfetLvt, ["cn", "gm", "in", "vss"], Width::Scaled(0.25), 150),
    ("xt_kick_n", Mos::NfetLvt, ["cn", "on", "in", "vss"], Width::Scaled(0.40), 150),
    ("xt_charge_n", Mos::Nfet, ["cn", "precharge_late", "vss", "vss"], Width::Scaled(0.05), 150),
    ("xt_charge_p", Mos::Pfet, ["cp", "gw", "xt_charge", "cp"], Width::Scaled(0.25), 150),
    ("xt_charge_w", Mos::Pfet, ["xt_charge", "window", "vdd", "cp"], Width::Scaled(0.25), 150),
    ("xd_plate_n", Mos::Nfet, ["cnd", "gw", "in", "vss"], Width::Scaled(0.10), 150),
    ("xd_fill_p", Mos::Pfet, ["cpd", "gd", "cp", "cpd"], Width::Scaled(0.10), 150),
    ("xd_gate_p", Mos::Pfet, ["gd", "pgd", "cpd", "cpd"], Width::Scaled(0.35), 150),
    ("xd_pgate_n", Mos::NfetLvt, ["pgd", "pd_top", "xd_stack", "vss"], Width::Scaled(0.25), 150),
    ("xd_pgate_e", Mos::NfetLvt, ["xd_stack", "ckb", "vss", "vss"], Width::Scaled(0.25), 150),
    ("xd_pgate_p", Mos::Pfet, ["pgd", "gd", "xd_upper", "cpd"], Width::Fixed(420), 150),
    ("xd_pgate_s", Mos::Pfet, ["xd_upper", "ckb", "cpd", "cpd"], Width::Fixed(420), 150),
    ("xd_hold_p", Mos::Pfet, ["pgd", "ckb", "cpb", "cpd"], Width::Scaled(0.10), 150),
    ("xd_gate_n", Mos::Nfet, ["gd", "on", "vss", "vss"], Width::Scaled(0.08), 150),
    ("xb_gate_p", Mos::Pfet, ["gb", "pgb", "cpb", "cpb"], Width::Scaled(0.50), 150),
    ("xb_gate_n", Mos::NfetLvt, ["gb", "pd_bottom", "xb_stack", "vss"], Width::Scaled(0.70), 150),
    ("xb_gate_e", Mos::NfetLvt, ["xb_stack", "ckb", "vss", "vss"], Width::Scaled(0.70), 150),
    ("xb_pgate_n", Mos::Nfet, ["pgb", "on", "vss", "vss"], Width::Scaled(0.12), 150),
    ("xb_pgate_p", Mos::Pfet, ["pgb", "gb", "xb_series", "cpb"], Width::Fixed(420), 150),
    ("xb_pgate_s", Mos::Pfet, ["xb_series", "on", "cpb", "cpb"], Width::Fixed(420), 150),
    ("xb_pgate_v", Mos::Pfet, ["pgb", "on", "vdd", "cpb"], Width::Scaled(0.06), 150),
    ("xb_plate_n", Mos::NfetLvt, ["cnb", "gb", "vcm", "vss"], Width::Scaled(0.30), 150),
    ("xb_kick_n", Mos::NfetLvt, ["cnb", "on", "vcm", "vss"], Width::Scaled(0.30), 150),
    ("xb_charge_n", Mos::Nfet, ["cnb", "precharge", "vss", "vss"], Width::Scaled(0.05), 150),
    ("xb_charge_p", Mos::Pfet, ["cpb", "gb", "xb_charge", "cpb"], Width::Scaled(0.20), 150),
    ("xb_charge_w", Mos::Pfet, ["xb_charge", "window", "vdd", "cpb"], Width::Scaled(0.20), 150),
    ("xe_fill_p", Mos::Pfet, ["cpe", "gbd", "cpb", "cpe"], Width::Scaled(0.10), 150),
    ("xe_gate_p", Mos::Pfet, ["gbd", "pge", "cpe", "cpe"], Width::Scaled(0.25), 150),
    ("xe_pgate_n", Mos::NfetLvt, ["pge", "pd_bottom", "xe_stack", "vss"], Width::Scaled(0.20), 150),
    ("xe_pgate_e", Mos::NfetLvt, ["xe_stack", "ckb", "vss", "vss"], Width::Scaled(0.20), 150),
    ("xe_pgate_p", Mos::Pfet, ["pge", "gbd", "xe_upper", "cpe"], Width::Fixed(420), 150),
    ("xe_pgate_s", Mos::Pfet, ["xe_upper", "ckb", "cpe", "cpe"], Width::Fixed(420), 150),
    ("xe_hold_p", Mos::Pfet, ["pge", "ckb", "cpb", "cpe"], Width::Scaled(0.06), 150),
    ("xe_gate_n", Mos::Nfet, ["gbd", "on", "vss", "vss"], Width::Scaled(0.06), 150),
];
// MOS capacitors: pfet_01v8_lvt with the gate on the bottom plate and drain, source and well on the top plate,
// their gate area in um2 per um of switch width.
const CAPACITORS: [(&str, [&str; 2], f64, i64); 4] = [
    ("xc_top", ["cp", "cn"], 8.0, 1000),
    ("xc_top_dummy", ["cpd", "cnd"], 2.0, 1000),
    ("xc_bottom", ["cpb", "cnb"], 5.5, 1000),
    ("xc_bottom_dummy", ["cpe", "vss"], 2.0, 1000),
];

fn on_grid(nm: f64) -> i64 {
    ((nm / GRID as f64).round() as i64) * GRID
}

/// Total width and finger count of a device of `total` nm, in fingers of at most `largest`.
pub fn fingers(total: f64, largest: i64) -> (i64, i64) {
    let count = ((total / largest as f64 - 1e-9).ceil() as i64).max(1);
    let finger = on_grid(total / count as f64).max(SMALLEST_WIDTH);
    (finger * count, count)
}

/// Widths in nm of a branch's sample switches and their dummies, from the design.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BranchSizes {
    pub switch: i64,
    pub top_dummy: i64,
    pub bottom_dummy: i64,
}

/// The schematic of a branch cell at the sizes of the design; every other device follows the switch width.
pub fn circuit(name: &str, sizes: BranchSizes) -> Result<Circuit, String> {
    let switch = sizes.switch;
    if [sizes.switch, sizes.top_dummy, sizes.bottom_dummy].iter().any(|&w| w < SMALLEST_WIDTH) {
        return Err(format!("{name}: a width of {sizes:?} nm is below the kit's {SMALLEST_WIDTH} nm"));
    }
    let mut devices = Vec::new();
    for (device, kind, nets, width, length) in TRANSISTORS.iter() {
        let total = match (*device, width) {
            ("xs_top_dummy", _) => sizes.top_dummy as f64,
            ("xs_bottom_dummy", _) => sizes.bottom_dummy as f64,
            (_, Width::Fixed(nm)) => *nm as f64,
            (_, Width::Scaled(fraction)) => (fraction * switch as f64).max(SMALLEST_WIDTH as f64),
        };
        let (total, count) = fingers(total, LARGEST_FINGER);
        devices.push(Device::mos(*kind, device, *nets, total / count, *length, count));
    }
    // A capacitor is split into devices of at most CAPACITOR_FINGERS fingers, so that a well tap
    // can sit between them within 15 um of every p+ diffusion.
    for (device, [top, bottom], area_per_um, length) in CAPACITORS.iter() {
        let area = area_per_um * switch as f64 / 1000.0;
        let (total, count) = fingers(area / (*length as f64 / 1000.0) * 1000.0, LARGEST_CAPACITOR_FINGER);
        let parts = (count + CAPACITOR_FINGERS - 1) / CAPACITOR_FINGERS;
        for part in 0..parts {
            let share = count / parts + i64::from(part < count % parts);
            let name = if parts == 1 { device.to_string() } else { format!("{device}_{}", part + 1) };
            devices.push(Device::mos(Mos::PfetLvt, &name, [top, bottom, top, top], total / count, *length, share));
        }
    }
    Ok(Circuit { name: name.to_string(), ports: PORTS.iter().map(|p| p.to_string()).collect(), devices })
}

// PLACEMENT

/// Rows from the bottom up, by the prefix of their devices' names: the bottom switch's capacitors,
/// the bottom switch and its drive, the clock chain in two rows, the top switch and its drive, the
/// top dummy's drive and the top switch's capacitors. The chain sits in the middle, so that its
/// signals reach both drives through short spines.
const ROWS: [&[&str]; 7] = [
    &["xc_bottom"],
    &["xs_bottom", "xb_", "xe_"],
    &["xs1", "xs2", "xw1", "xw2", "xw3", "xw4", "xw5"],
    &["xw6", "xw7", "xw8", "xw9", "xs3", "xs4", "xs5", "xs6"],
    &["xs_top", "xt_"],
    &["xd_", "xc_top_dummy"],
    &["xc_top"],
];

/// Groups of one row in the order of the table: each run of nfets a group, and each run of pfets
/// on one body a well, so that the two halves of an inverter sit side by side.
fn groups_of(devices: &[&Device]) -> Vec<Group> {
    let mut groups: Vec<Group> = Vec::new();
    for device in devices {
        let Kind::Mos(kind) = device.kind else { continue };
        let name = device.name.clone();
        let pfet = matches!(kind, Mos::Pfet | Mos::PfetLvt);
        match groups.last_mut() {
            Some(Group::Row(names)) if !pfet => names.push(name),
            Some(Group::Well(names, body)) if pfet && *body == device.nets[3] => names.push(name),
            _ if pfet => groups.push(Group::Well(vec![name], device.nets[3].clone())),
            _ => groups.push(Group::Row(vec![name])),
        }
    }
    groups
}

pub fn layout(circuit: &Circuit) -> Result<Drawing, String> {
    let row_of = |device: &Device| ROWS.iter().position(|prefixes| prefixes.iter().any(|p| device.name.starts_with(p)));
    let mut rows = Vec::new();
    for index in 0..ROWS.len() {
        let devices: Vec<&Device> = circuit.devices.iter().filter(|d| row_of(d) == Some(index)).collect();
        rows.push(groups_of(&devices));
    }
    if let Some(device) = circuit.devices.iter().find(|d| row_of(d).is_none()) {
        return Err(format!("{}: {} belongs to no row", circuit.name, device.name));
    }
    rows_cell(circuit, &rows, &PORTS)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reference_switch_matches_the_rule() {
        let circuit = circuit("branch_c3", BranchSizes { switch: 19250, top_dummy: 9530, bottom_dummy: 6930 }).unwrap();
        let switch = circuit.device("xs_top").unwrap();
        assert_eq!((switch.total_width(), switch.fingers), (19250, 5));
        let parts: Vec<_> = circuit.devices.iter().filter(|d| d.name.starts_with("xc_top_") && !d.name.starts_with("xc_top_dummy")).collect();
        assert_eq!(parts.len(), 4);
        assert_eq!(parts.iter().map(|d| d.fingers).sum::<i64>(), 31);
        assert!(parts.iter().all(|d| d.length == 1000 && d.fingers <= CAPACITOR_FINGERS));
        assert_eq!(circuit.device("xs1_n").unwrap().total_width(), 420);
        assert_eq!(circuit.device("xs_top_dummy").unwrap().total_width(), 9540);
    }

    #[test]
    fn every_device_sits_in_one_row() {
        let circuit = circuit("branch_c3", BranchSizes { switch: 19250, top_dummy: 9530, bottom_dummy: 6930 }).unwrap();
        let drawing = layout(&circuit).unwrap();
        let pins: Vec<&str> = drawing.pins.iter().map(|p| p.name.as_str()).collect();
        for port in PORTS {
            assert_eq!(pins.iter().filter(|&&p| p == port).count(), 1, "pin {port}");
        }

        let mut doubled = Vec::new();
        for index in 0..ROWS.len() {
            let devices: Vec<&Device> = circuit.devices.iter().filter(|d| ROWS[index].iter().any(|p| d.name.starts_with(p))).collect();
            doubled.push(groups_of(&devices));
        }
        doubled[0].push(Group::row(&["xs_top"]));
        assert!(rows_cell(&circuit, &doubled, &PORTS).unwrap_err().contains("xs_top is in 2 groups"));
        doubled[0].pop();
        doubled[4].retain(|g| !g.names().contains(&"xs_top".to_string()));
        assert!(rows_cell(&circuit, &doubled, &PORTS).unwrap_err().contains("xs_top is in 0 groups"));
    }

    #[test]
    fn a_switch_below_the_kit_minimum_is_refused() {
        assert!(circuit("branch_c4", BranchSizes { switch: 400, top_dummy: 420, bottom_dummy: 420 }).is_err());
        assert!(circuit("branch_c4", BranchSizes { switch: 770, top_dummy: 410, bottom_dummy: 420 }).is_err());
    }
}
