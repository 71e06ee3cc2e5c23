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
// Each gate is a bootstrapped inverter: its pass pfet and pull-down share one drive signal, and its capacitor,
// charged to vdd while the gate is low, sits between the gate and the gate's source side while it is high.
// bottom_off and top_off are parallel inverters on ck. bottom_off has the stronger pfet, so that gb starts to fall
// before gm. The bottom dummy is an inverter on gb itself, so it rises only as gb falls. The top dummy rises on
// dummy_off after gm has fallen, with its capacitor's bottom plate on in through the window, and then floats.
const TRANSISTORS: [(&str, Mos, [&str; 4], Width, i64); 64] = [
    // The pfets of the chain and the window are lvt at L 0.35 um, so that their rises track the falls of the lvt nfets
    // over the corners. With standard pfets every rise lagged at ss -40 C, and the gates turned off later than they
    // turned on. The second stage leans on its nfet, which puts the gates' turn-off ahead of their turn-on.
    ("xs1_n", Mos::NfetLvt, ["phib", "phi", "vss", "vss"], Width::Fixed(420), 150),
    ("xs1_p", Mos::PfetLvt, ["phib", "phi", "vdd", "vdd"], Width::Fixed(840), 350),
    ("xs2_n", Mos::NfetLvt, ["buffer", "phib", "vss", "vss"], Width::Scaled(0.054), 150),
    ("xs2_p", Mos::PfetLvt, ["buffer", "phib", "vdd", "vdd"], Width::Scaled(0.124), 350),
    ("xs3_n", Mos::NfetLvt, ["bufferb", "buffer", "vss", "vss"], Width::Scaled(0.06), 150),
    ("xs3_p", Mos::PfetLvt, ["bufferb", "buffer", "vdd", "vdd"], Width::Scaled(0.35), 350),
    ("xs4_n", Mos::NfetLvt, ["drive", "bufferb", "vss", "vss"], Width::Scaled(0.12), 150),
    ("xs4_p", Mos::PfetLvt, ["drive", "bufferb", "vdd", "vdd"], Width::Scaled(0.6), 350),
    ("xs5_n", Mos::NfetLvt, ["driveb", "drive", "vss", "vss"], Width::Scaled(0.2), 150),
    ("xs5_p", Mos::PfetLvt, ["driveb", "drive", "vdd", "vdd"], Width::Scaled(0.9), 350),
    ("xs6_n", Mos::NfetLvt, ["ck", "driveb", "vss", "vss"], Width::Scaled(0.3), 150),
    ("xs6_p", Mos::PfetLvt, ["ck", "driveb", "vdd", "vdd"], Width::Scaled(1.2), 350),
    ("xk1_n", Mos::NfetLvt, ["kick", "driveb", "vss", "vss"], Width::Scaled(0.15), 150),
    ("xk1_p", Mos::PfetLvt, ["kick", "driveb", "vdd", "vdd"], Width::Scaled(0.75), 350),
    ("xk2_n", Mos::NfetLvt, ["kickb", "kick", "vss", "vss"], Width::Scaled(0.06), 150),
    ("xk2_p", Mos::Pfet, ["kickb", "kick", "vdd", "vdd"], Width::Scaled(0.2), 150),
    // The rise of bottom_off ends the sample, so its pfet is wider than that of top_off
    ("xs7_n", Mos::NfetLvt, ["bottom_off", "ck", "vss", "vss"], Width::Scaled(0.1), 150),
    ("xs7_p", Mos::PfetLvt, ["bottom_off", "ck", "vdd", "vdd"], Width::Scaled(0.9), 350),
    // A weak nfet delays the fall of top_off, so that gm turns on later after phi rises than it turns off after phi falls
    ("xs8_n", Mos::NfetLvt, ["top_off", "ck", "vss", "vss"], Width::Scaled(0.1), 150),
    ("xs8_p", Mos::PfetLvt, ["top_off", "ck", "vdd", "vdd"], Width::Scaled(0.55), 350),
    ("xw1_n", Mos::NfetLvt, ["dummy_off", "top_off", "xw1_stack", "vss"], Width::Scaled(0.15), 150),
    ("xw1_e", Mos::NfetLvt, ["xw1_stack", "driveb", "vss", "vss"], Width::Scaled(0.15), 150),
    ("xw1_p", Mos::PfetLvt, ["dummy_off", "top_off", "vdd", "vdd"], Width::Scaled(0.25), 350),
    ("xw1_q", Mos::PfetLvt, ["dummy_off", "driveb", "vdd", "vdd"], Width::Scaled(0.25), 350),
    ("xw2_n", Mos::NfetLvt, ["delay1", "dummy_off", "vss", "vss"], Width::Scaled(0.05), 150),
    ("xw2_p", Mos::PfetLvt, ["delay1", "dummy_off", "vdd", "vdd"], Width::Scaled(0.12), 350),
    ("xw3_n", Mos::NfetLvt, ["delay2", "delay1", "vss", "vss"], Width::Scaled(0.03), 150),
    ("xw3_p", Mos::PfetLvt, ["delay2", "delay1", "vdd", "vdd"], Width::Scaled(0.08), 350),
    ("xw4_n", Mos::NfetLvt, ["windowb", "top_off", "xw4_stack", "vss"], Width::Scaled(0.1), 150),
    ("xw4_e", Mos::NfetLvt, ["xw4_stack", "delay2", "vss", "vss"], Width::Scaled(0.1), 150),
    ("xw4_p", Mos::PfetLvt, ["windowb", "top_off", "vdd", "vdd"], Width::Scaled(0.1), 350),
    ("xw4_q", Mos::PfetLvt, ["windowb", "delay2", "vdd", "vdd"], Width::Scaled(0.1), 350),
    ("xw5_n", Mos::NfetLvt, ["window", "windowb", "vss", "vss"], Width::Scaled(0.08), 150),
    ("xw5_p", Mos::PfetLvt, ["window", "windowb", "vdd", "vdd"], Width::Scaled(0.2), 350),
    ("xs_top", Mos::NfetLvt, ["t", "gm", "in", "vss"], Width::Scaled(1.00), 150),
    ("xs_top_dummy", Mos::NfetLvt, ["t", "gd", "t", "vss"], Width::Scaled(0.50), 150),
    ("xt_gate_n", Mos::NfetLvt, ["gm", "top_off", "vss", "vss"], Width::Scaled(0.375), 150),
    ("xt_plate_n", Mos::NfetLvt, ["cn", "gm", "in", "vss"], Width::Scaled(0.6), 150),
    ("xt_kick_n", Mos::NfetLvt, ["cn", "kick", "in", "vss"], Width::Scaled(0.5), 150),
    ("xt_charge_n", Mos::NfetLvt, ["cn", "delay1", "xt_charge", "vss"], Width::Scaled(0.04), 150),
    ("xt_charge_e", Mos::NfetLvt, ["xt_charge", "driveb", "vss", "vss"], Width::Scaled(0.04), 150),
    // The lvt pfet kick brings cn up at the top of the input range, where the nfet kick has little gate drive
    ("xt_kick_p", Mos::PfetLvt, ["cn", "kickb", "in", "vdd"], Width::Scaled(0.3), 350),
    ("xt_gate_p", Mos::Pfet, ["gm", "top_off", "cp", "cp"], Width::Scaled(0.8), 150),
    ("xt_charge_p", Mos::Pfet, ["cp", "gm", "vdd", "cp"], Width::Scaled(0.1), 150),
    ("xd_gate_n", Mos::NfetLvt, ["gd", "dummy_off", "vss", "vss"], Width::Scaled(0.1), 150),
    ("xd_window_n", Mos::NfetLvt, ["cnd", "window", "in", "vss"], Width::Scaled(0.2), 150),
    ("xd_charge_n", Mos::NfetLvt, ["cnd", "dummy_off", "vss", "vss"], Width::Scaled(0.15), 150),
    ("xd_window_p", Mos::PfetLvt, ["cnd", "windowb", "in", "vdd"], Width::Scaled(0.2), 350),
    // The top dummy's capacitor refills only while phi is high, so its refill pfet is wide
    ("xd_gate_p", Mos::Pfet, ["gd", "dummy_off", "cpd", "cpd"], Width::Scaled(0.3), 150),
    ("xd_charge_p", Mos::Pfet, ["cpd", "gd", "vdd", "cpd"], Width::Scaled(0.4), 150),
    ("xs_bottom", Mos::NfetLvt, ["b", "gb", "vcm", "vss"], Width::Scaled(1.00), 150),
    ("xs_bottom_dummy", Mos::NfetLvt, ["b", "gbd", "b", "vss"], Width::Scaled(0.36), 150),
    // A weak pull-down slows the fall of gb, so that more of the bottom switch's charge leaves through vcm
    ("xb_gate_n", Mos::NfetLvt, ["gb", "bottom_off", "vss", "vss"], Width::Scaled(0.156), 150),
    ("xb_plate_n", Mos::NfetLvt, ["cnb", "gb", "vcm", "vss"], Width::Scaled(0.2), 150),
    ("xb_kick_n", Mos::NfetLvt, ["cnb", "kick", "vcm", "vss"], Width::Scaled(0.15), 150),
    ("xb_charge_n", Mos::NfetLvt, ["cnb", "delay1", "xb_charge", "vss"], Width::Scaled(0.04), 150),
    ("xb_charge_e", Mos::NfetLvt, ["xb_charge", "driveb", "vss", "vss"], Width::Scaled(0.04), 150),
    // An lvt pass pfet lifts gb to its level within the short on-time at ss -40 C
    ("xb_gate_p", Mos::PfetLvt, ["gb", "bottom_off", "cpb", "cpb"], Width::Scaled(0.65), 350),
    ("xb_charge_p", Mos::Pfet, ["cpb", "gb", "vdd", "cpb"], Width::Scaled(0.08), 150),
    ("xe_gate_n", Mos::NfetLvt, ["gbd", "gb", "vss", "vss"], Width::Scaled(0.08), 150),
    ("xe_plate_n", Mos::NfetLvt, ["cne", "gbd", "vcm", "vss"], Width::Scaled(0.15), 150),
    ("xe_charge_n", Mos::NfetLvt, ["cne", "gb", "vss", "vss"], Width::Scaled(0.15), 150),
    // The bottom dummy's capacitor refills only while gb is high, so its refill pfet is wide
    ("xe_gate_p", Mos::Pfet, ["gbd", "gb", "cpe", "cpe"], Width::Scaled(0.35), 150),
    ("xe_charge_p", Mos::Pfet, ["cpe", "gbd", "vdd", "cpe"], Width::Scaled(0.4), 150),
];
// MOS capacitors: pfet_01v8_lvt with the gate on the bottom plate and drain, source and well on the top plate,
// their gate area in um2 per um of switch width.
const CAPACITORS: [(&str, [&str; 2], f64, i64); 4] = [
    ("xc_top", ["cp", "cn"], 6.0, 1000),
    ("xc_top_dummy", ["cpd", "cnd"], 2.0, 1000),
    ("xc_bottom", ["cpb", "cnb"], 8.0, 1000),
    ("xc_bottom_dummy", ["cpe", "cne"], 2.0, 1000),
];

// The driver of a small branch drives tracks about as long as those of a large one, so its bootstrap devices and
// capacitors are never drawn for less than this switch width. In proportion to branch 1's 2.33 um, its bottom gate
// rose to 1.0 V at ss 85 C. The capacitors stay at this floor, because a larger one lifts the top gate of a small
// switch towards in + vdd.
pub const DRIVER_FLOOR: i64 = 8000;

// The clock chain must pass a 0.5 ns phase at every corner. Drawn for branch 2's 11.63 um, it did not raise the top gate
// past 0.28 V at ss -40 C, and in proportion to branch 1's 2.33 um it took 2.3 ns to raise ck at ss 85 C.
pub const CHAIN_FLOOR: i64 = 16000;

fn is_chain(device: &str) -> bool {
    device.starts_with("xk") || device.starts_with("xw") || (device.starts_with("xs") && device[2..].starts_with(|c: char| c.is_ascii_digit()))
}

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
    let driven = switch.max(DRIVER_FLOOR);
    let chain = switch.max(CHAIN_FLOOR);
    if [sizes.switch, sizes.top_dummy, sizes.bottom_dummy].iter().any(|&w| w < SMALLEST_WIDTH) {
        return Err(format!("{name}: a width of {sizes:?} nm is below the kit's {SMALLEST_WIDTH} nm"));
    }
    let mut devices = Vec::new();
    for (device, kind, nets, width, length) in TRANSISTORS.iter() {
        let total = match (*device, width) {
            ("xs_top_dummy", _) => sizes.top_dummy as f64,
            ("xs_bottom_dummy", _) => sizes.bottom_dummy as f64,
            (_, Width::Fixed(nm)) => *nm as f64,
            ("xs_top" | "xs_bottom", Width::Scaled(fraction)) => (fraction * switch as f64).max(SMALLEST_WIDTH as f64),
            (_, Width::Scaled(fraction)) if is_chain(device) => (fraction * chain as f64).max(SMALLEST_WIDTH as f64),
            (_, Width::Scaled(fraction)) => (fraction * driven as f64).max(SMALLEST_WIDTH as f64),
        };
        let (total, count) = fingers(total, LARGEST_FINGER);
        devices.push(Device::mos(*kind, device, *nets, total / count, *length, count));
    }
    // A capacitor is split into devices of at most CAPACITOR_FINGERS fingers, so that a well tap
    // can sit between them within 15 um of every p+ diffusion.
    for (device, [top, bottom], area_per_um, length) in CAPACITORS.iter() {
        let area = area_per_um * driven as f64 / 1000.0;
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

/// Rows from the bottom up, by the prefix of their devices' names: the bottom capacitors, the bottom switch,
/// its dummy and their drives, the clock chain in two rows, the top switch, its dummy and the top drive, the top
/// dummy's drive with its capacitor, and the top capacitor. The chain sits in the middle, so that its signals
/// reach both drives through short spines.
const ROWS: [&[&str]; 7] = [
    &["xc_bottom"],
    &["xs_bottom", "xb_", "xe_"],
    &["xs1_", "xs2_", "xs3_", "xs4_", "xs5_", "xs6_", "xk1_", "xk2_", "xs7_", "xs8_"],
    &["xw1_", "xw2_", "xw3_", "xw4_", "xw5_"],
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
        assert_eq!(parts.len(), 3);
        assert_eq!(parts.iter().map(|d| d.fingers).sum::<i64>(), 24);
        assert!(parts.iter().all(|d| d.length == 1000 && d.fingers <= CAPACITOR_FINGERS));
        assert_eq!(circuit.device("xs1_n").unwrap().total_width(), 420);
        assert_eq!(circuit.device("xs_top_dummy").unwrap().total_width(), 9540);
    }

    #[test]
    fn a_small_branch_keeps_the_driver_of_the_floor() {
        let small = circuit("branch_c1", BranchSizes { switch: 2330, top_dummy: 1150, bottom_dummy: 830 }).unwrap();
        let floor = circuit("branch_floor", BranchSizes { switch: DRIVER_FLOOR, top_dummy: 3960, bottom_dummy: 2840 }).unwrap();
        let chain = circuit("branch_chain", BranchSizes { switch: CHAIN_FLOOR, top_dummy: 7920, bottom_dummy: 5680 }).unwrap();
        assert_eq!(small.device("xs_top").unwrap().total_width(), 2330);
        assert_eq!(small.device("xs_bottom").unwrap().total_width(), 2330);
        for (name, reference) in [("xs6_n", &chain), ("xs6_p", &chain), ("xk1_n", &chain), ("xw5_p", &chain), ("xt_gate_n", &floor), ("xt_plate_n", &floor), ("xb_gate_p", &floor)] {
            let (a, b) = (small.device(name).unwrap(), reference.device(name).unwrap());
            assert_eq!((a.total_width(), a.fingers), (b.total_width(), b.fingers), "{name}");
        }
        assert!(chain.device("xt_gate_n").unwrap().total_width() > floor.device("xt_gate_n").unwrap().total_width());
        let area = |c: &Circuit, prefix: &str| -> i64 {
            c.devices.iter().filter(|d| d.name.starts_with(prefix) && !d.name.contains("dummy")).map(|d| d.total_width()).sum()
        };
        for prefix in ["xc_top", "xc_bottom"] {
            assert_eq!(area(&small, prefix), area(&floor, prefix), "{prefix}");
        }
        let large = circuit("branch_c3", BranchSizes { switch: 19380, top_dummy: 9590, bottom_dummy: 6880 }).unwrap();
        assert!(large.device("xs6_n").unwrap().total_width() > chain.device("xs6_n").unwrap().total_width());
    }

    #[test]
    fn the_chain_rises_through_lvt_pfets() {
        let circuit = circuit("branch_c3", BranchSizes { switch: 19250, top_dummy: 9530, bottom_dummy: 6930 }).unwrap();
        for name in ["xs1_p", "xs2_p", "xs3_p", "xs4_p", "xs5_p", "xs6_p", "xs7_p", "xs8_p", "xk1_p", "xw1_p", "xw1_q", "xw5_p"] {
            let device = circuit.device(name).unwrap();
            assert_eq!((device.kind, device.length), (Kind::Mos(Mos::PfetLvt), 350), "{name}");
        }
        assert_eq!(circuit.device("xs1_p").unwrap().total_width(), 840);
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
    fn every_device_keeps_the_kit_limits() {
        for sizes in [BranchSizes { switch: 770, top_dummy: 420, bottom_dummy: 420 }, BranchSizes { switch: 19250, top_dummy: 9530, bottom_dummy: 6930 }] {
            let circuit = circuit("branch", sizes).unwrap();
            for device in &circuit.devices {
                assert!(device.width >= SMALLEST_WIDTH, "{}: {} nm", device.name, device.width);
                if device.kind == Kind::Mos(Mos::PfetLvt) {
                    assert!(device.length >= 350, "{}: L {} nm", device.name, device.length);
                }
            }
        }
    }

    #[test]
    fn each_dummy_gate_is_driven_from_its_own_capacitor() {
        let circuit = circuit("branch_c3", BranchSizes { switch: 19250, top_dummy: 9530, bottom_dummy: 6930 }).unwrap();
        let pass = |name: &str| circuit.device(name).unwrap().nets.clone();
        assert_eq!(pass("xe_gate_p"), ["gbd", "gb", "cpe", "cpe"]);
        assert_eq!(pass("xd_gate_p"), ["gd", "dummy_off", "cpd", "cpd"]);
        for device in &circuit.devices {
            let plates = device.nets.iter().any(|n| n == "t" || n == "b");
            assert!(!plates || device.name.starts_with("xs_"), "{} touches a held plate", device.name);
        }
    }

    #[test]
    fn a_switch_below_the_kit_minimum_is_refused() {
        assert!(circuit("branch_c4", BranchSizes { switch: 400, top_dummy: 420, bottom_dummy: 420 }).is_err());
        assert!(circuit("branch_c4", BranchSizes { switch: 770, top_dummy: 410, bottom_dummy: 420 }).is_err());
    }
}
