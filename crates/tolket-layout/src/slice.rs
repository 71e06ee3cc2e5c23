use std::collections::{BTreeMap, BTreeSet};

use crate::bank::{bottom_net, top_net};
use crate::branch::{self, fingers, LARGEST_FINGER, SMALLEST_WIDTH};
use crate::booster;
use crate::cell::{row_cell, Group};
use crate::circuit::{device_lines, Circuit, Device};
use crate::devices::{track_via2, via1, Mos};
use crate::geometry::{Drawing, Label, Layer, Rect};

pub const NAME: &str = "corr_slice";
const LENGTH: i64 = 150;

/// Widths in nm of one branch's two share switches and of the dummy beside each. The parked branch has none.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Share {
    pub sign: i32,
    pub units: u32,
    pub switch: i64,
    pub dummy: i64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SliceSizes {
    pub branches: Vec<Share>,
    pub reset: i64,
    pub reset_dummy: i64,
}

/// A cell placed in the slice, with the slice's net on each of its ports, in the cell's port order.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<(String, String)>,
}

impl Instance {
    fn new(name: &str, cell: &str, ports: &[&str], nets: &[&str]) -> Instance {
        let nets = ports.iter().zip(nets).map(|(p, n)| (p.to_string(), n.to_string())).collect();
        Instance { name: name.to_string(), cell: cell.to_string(), nets }
    }
}

/// The slice's schematic: its cells, and the share and reset switches of each output node drawn in
/// the slice itself, one group of switches for out and one for outb.
#[derive(Clone, Debug, PartialEq)]
pub struct Slice {
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub switches: Vec<Circuit>,
    pub parked: usize,
    pub signs: Vec<i32>,
    pub units: Vec<u32>,
}

pub fn phase_net(branch: usize) -> String {
    format!("phi{}", branch + 1)
}

/// The cell that draws branch k: the mirrored negative branches use the cells of the positive ones.
pub fn branch_cell(branch: usize, branches: usize) -> String {
    format!("branch_c{}", branch.min(branches - 1 - branch) + 1)
}

// SCHEMATIC

/// The plate of branch k that joins `node` in the share, for a branch of sign `sign`.
fn plate(branch: usize, sign: i32, node: &str) -> String {
    if (node == "out") == (sign > 0) {
        top_net(branch)
    } else {
        bottom_net(branch)
    }
}

fn switch(name: &str, nets: [&str; 4], total: i64) -> Result<Device, String> {
    if total < SMALLEST_WIDTH {
        return Err(format!("{name}: a width of {total} nm is below the kit's {SMALLEST_WIDTH} nm"));
    }
    let (total, count) = fingers(total as f64, LARGEST_FINGER);
    Ok(Device::mos(Mos::NfetLvt, name, nets, total / count, LENGTH, count))
}

/// The share switches of one half's plates that join `node`, each with a dummy on the node, and where `reset` is
/// set the node's reset switch to vcm with its dummy. The positive half's groups stand above the bank and the
/// negative half's below it, so that no plate runs past the bank to its switch.
pub fn switch_group(node: &str, positive: bool, reset: bool, sizes: &SliceSizes) -> Result<Circuit, String> {
    let mut devices = Vec::new();
    let mut ports = Vec::new();
    for (k, share) in sizes.branches.iter().enumerate() {
        if share.sign == 0 || (share.sign > 0) != positive {
            continue;
        }
        let plate = plate(k, share.sign, node);
        devices.push(switch(&format!("xshare_{plate}"), [&plate, "share_gate", node, "vss"], share.switch)?);
        devices.push(switch(&format!("xshare_{plate}_dummy"), [node, "share_dummy_gate", node, "vss"], share.dummy)?);
        ports.push(plate);
    }
    let mut nets = vec![node, "share_gate", "share_dummy_gate"];
    if reset {
        devices.push(switch(&format!("xreset_{node}"), [node, "reset_gate", "vcm", "vss"], sizes.reset)?);
        devices.push(switch(&format!("xreset_{node}_dummy"), [node, "reset_dummy_gate", node, "vss"], sizes.reset_dummy)?);
        nets.extend(["vcm", "reset_gate", "reset_dummy_gate"]);
    }
    nets.push("vss");
    ports.extend(nets.iter().map(|n| n.to_string()));
    let half = if positive { "positive" } else { "negative" };
    Ok(Circuit { name: format!("switches_{node}_{half}"), ports, devices })
}

pub fn circuit(sizes: &SliceSizes) -> Result<Slice, String> {
    let count = sizes.branches.len();
    let parked = sizes.branches.iter().position(|b| b.sign == 0).ok_or("the slice has no parked branch")?;
    if count % 2 == 0 || parked != count / 2 {
        return Err(format!("the slice needs an odd number of branches with the parked one at the centre, not {count} with branch {}", parked + 1));
    }
    let mut ports: Vec<String> = vec!["in".to_string()];
    ports.extend((0..count).map(phase_net));
    for net in ["phi_s", "phi_r", "out", "outb", "vcm", "vdd", "vss"] {
        ports.push(net.to_string());
    }

    let mut instances = Vec::new();
    for k in 0..count {
        let (phase, top, bottom) = (phase_net(k), top_net(k), bottom_net(k));
        let nets = ["in", top.as_str(), bottom.as_str(), "vcm", phase.as_str(), "vdd", "vss"];
        instances.push(Instance::new(&format!("xbranch{}", k + 1), &branch_cell(k, count), &branch::PORTS, &nets));
    }
    let mut bank_ports: Vec<String> = (0..count).map(top_net).collect();
    bank_ports.extend((0..count).map(bottom_net));
    bank_ports.push("vss".to_string());
    let bank_ports: Vec<&str> = bank_ports.iter().map(|s| s.as_str()).collect();
    instances.push(Instance::new("xbank", "cap_bank", &bank_ports, &bank_ports));
    instances.push(Instance::new("xshare_booster", "booster_s", &booster::PORTS, &["phi_s", "vcm", "vdd", "vss", "share_gate", "share_dummy_gate"]));
    instances.push(Instance::new("xreset_booster", "booster_r", &booster::PORTS, &["phi_r", "vcm", "vdd", "vss", "reset_gate", "reset_dummy_gate"]));

    // out resets with the positive half and outb with the negative one, so that the halves are alike in size
    let switches = vec![
        switch_group("outb", true, false, sizes)?,
        switch_group("out", true, true, sizes)?,
        switch_group("out", false, false, sizes)?,
        switch_group("outb", false, true, sizes)?,
    ];
    Ok(Slice {
        ports,
        instances,
        switches,
        parked,
        signs: sizes.branches.iter().map(|b| b.sign).collect(),
        units: sizes.branches.iter().map(|b| b.units).collect(),
    })
}

/// The slice as a SPICE subcircuit that instantiates the other cells by name.
pub fn subckt(slice: &Slice) -> String {
    let mut text = format!(".subckt {NAME} {}\n", slice.ports.join(" "));
    for instance in &slice.instances {
        let nets: Vec<&str> = instance.nets.iter().map(|(_, n)| n.as_str()).collect();
        text.push_str(&format!("{} {} {}\n", instance.name, nets.join(" "), instance.cell));
    }
    for group in &slice.switches {
        text.push_str(&device_lines(group, false));
    }
    text.push_str(".ends\n");
    text
}

// FLOORPLAN
// The cells stand in two columns on either side of a vertical channel of met3 trunks, one trunk a net. The right
// column holds the bank with a switch group above and below it and the branches beyond them, the left column the
// parked branch beside the bank with the boosters and the other branches beyond. Every cell faces the channel
// with its port tracks, and each track runs on in met2 to its trunk.
const GAP: i64 = 2000;
const TRUNK: i64 = 340;
const TRUNK_PITCH: i64 = 800;
const STUB: i64 = 260;
const VIA_PITCH: i64 = 400;
const PAD: i64 = 185;
const SPACING: i64 = 140;
const PLATE_PITCH: i64 = 1600;
const PLATE_TRACK_PITCH: i64 = 1200;
const NUDGE: i64 = 230;
const NUDGES: usize = 40;
const GRID: i64 = 10;
// A trunk of one port alone would be a pad below the least met3 area (m3.6)
const SHORTEST_TRUNK: i64 = 1000;

fn snap(nm: i64) -> i64 {
    nm.div_euclid(GRID) * GRID
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Left,
    Right,
}

/// A cell as placed, reflected so that its ports face the channel, with the slice's net on each port.
struct Part {
    drawing: Drawing,
    nets: BTreeMap<String, String>,
    side: Side,
}

/// A met2 run from a cell's port to the trunk of its net, at height `y`, ending at `end` on the cell's side.
#[derive(Clone, Debug)]
struct Stub {
    net: String,
    y: i64,
    end: i64,
    side: Side,
}

impl Stub {
    fn rect(&self, trunk: i64) -> Rect {
        Rect::new(trunk.min(self.end), self.y - STUB / 2, trunk.max(self.end), self.y + STUB / 2)
    }

    /// The stub with its via pad on the trunk, as far as spacing goes.
    fn extent(&self, trunk: i64) -> Rect {
        let pad = Rect::centred(trunk, self.y, 2 * PAD, 280);
        self.rect(trunk).union(&pad)
    }
}

fn spaced(a: &Rect, b: &Rect) -> bool {
    !a.grow(SPACING).overlaps(b)
}

fn part(drawing: &Drawing, instance: Option<&Instance>, side: Side, flip_y: bool) -> Part {
    let drawing = drawing.reflected(side == Side::Left, flip_y).at_origin().expect("a cell has shapes");
    let nets = match instance {
        Some(instance) => instance.nets.iter().cloned().collect(),
        None => drawing.pins.iter().map(|p| (p.name.clone(), p.name.clone())).collect(),
    };
    Part { drawing, nets, side }
}

fn height(part: &Part) -> i64 {
    part.drawing.bbox().map_or(0, |b| b.height())
}

/// The met2 stubs of a placed cell: one at each port pin on the side that faces the channel.
fn stubs_of(part: &Part, dx: i64, dy: i64) -> Result<Vec<Stub>, String> {
    let bbox = part.drawing.bbox().ok_or("a cell has no shapes")?;
    let mut stubs = Vec::new();
    for pin in &part.drawing.pins {
        let Some(net) = part.nets.get(&pin.name) else { continue };
        if pin.layer != Layer::Met2 {
            return Err(format!("{}: pin {} is not on met2", part.drawing.name, pin.name));
        }
        let end = match part.side {
            Side::Right if pin.rect.x0 - bbox.x0 <= 1000 => pin.rect.x0 + 100,
            Side::Left if bbox.x1 - pin.rect.x1 <= 1000 => pin.rect.x1 - 100,
            _ => return Err(format!("{}: pin {} does not reach the side of the channel", part.drawing.name, pin.name)),
        };
        stubs.push(Stub { net: net.clone(), y: pin.rect.cy() + dy, end: end + dx, side: part.side });
    }
    Ok(stubs)
}

/// The order of the trunks from the left column to the right one: the nets of the boosters and the parked branch,
/// the phases of the other branches, the plates that join outb, vss, and the plates that join out.
fn trunk_order(slice: &Slice, left_branches: &[usize]) -> Vec<String> {
    let count = slice.signs.len();
    let mut order: Vec<String> = ["vdd", "vcm", "in", "phi_s", "phi_r", "share_gate", "share_dummy_gate", "reset_gate", "reset_dummy_gate"]
        .iter()
        .map(|s| s.to_string())
        .collect();
    order.extend(left_branches.iter().map(|&k| phase_net(k)));
    order.push(top_net(slice.parked));
    order.push(bottom_net(slice.parked));
    order.extend((0..count).filter(|k| !left_branches.contains(k)).map(phase_net));
    order.push("outb".to_string());
    order.extend((0..count).filter(|&k| slice.signs[k] != 0).map(|k| plate(k, slice.signs[k], "outb")));
    order.push("vss".to_string());
    order.extend((0..count).filter(|&k| slice.signs[k] != 0).map(|k| plate(k, slice.signs[k], "out")));
    order.push("out".to_string());
    order
}

/// Draws the slice from the drawings of its cells. Every cell keeps its own guard ring and taps.
pub fn layout(slice: &Slice, cells: &BTreeMap<String, Drawing>) -> Result<Drawing, String> {
    let count = slice.signs.len();
    let parked = slice.parked;
    let cell = |name: &str| cells.get(name).ok_or_else(|| format!("the slice needs the drawing of {name}"));
    let instance = |name: &str| slice.instances.iter().find(|i| i.name == name).ok_or_else(|| format!("no instance {name}"));
    let branch_part = |k: usize, side: Side| -> Result<Part, String> {
        let inst = instance(&format!("xbranch{}", k + 1))?;
        Ok(part(cell(&inst.cell)?, Some(inst), side, k > parked))
    };

    // COLUMNS
    // The positive branches, smallest first, stand alternately right and left, each nearer the bank than the
    // larger ones, and every negative branch is the image of its positive one across the bank's centre line.
    let mut positive: Vec<usize> = (0..parked).collect();
    positive.sort_by_key(|&k| (slice.units[k], k));
    let (mut right_up, mut left_up) = (Vec::new(), Vec::new());
    for (i, &k) in positive.iter().enumerate() {
        if i % 2 == 0 { right_up.push(k) } else { left_up.push(k) }
    }
    let left_branches: Vec<usize> = left_up.iter().flat_map(|&k| [k, count - 1 - k]).chain([parked]).collect();

    let bank = part(cell("cap_bank")?, None, Side::Right, false);
    let group = |circuit: &Circuit| -> Result<Part, String> {
        let names = circuit.devices.iter().map(|d| d.name.clone()).collect();
        Ok(part(&row_cell(circuit, &[Group::Row(names)], &port_names(circuit))?, None, Side::Right, false))
    };
    let (upper, lower): (Vec<&Circuit>, Vec<&Circuit>) = slice.switches.iter().partition(|c| c.name.ends_with("_positive"));

    // BANK CHANNELS
    let bank_box = bank.drawing.bbox().ok_or("empty bank")?;
    let buses: Vec<(String, Rect, bool)> = bank
        .drawing
        .pins
        .iter()
        .filter(|p| p.layer == Layer::Met3)
        .map(|p| {
            let branch: usize = p.name[1..].parse().map_err(|_| format!("bank pin {} names no branch", p.name))?;
            Ok((p.name.clone(), p.rect, branch - 1 <= parked))
        })
        .collect::<Result<_, String>>()?;
    let up = buses.iter().filter(|b| b.2).count() as i64;
    let down = buses.len() as i64 - up;
    let channel_height = |n: i64| 2 * GAP + n * PLATE_TRACK_PITCH;

    // Right column, from the bank outward
    let mut right: Vec<(Part, i64)> = Vec::new();
    let bank_y = 0;
    let mut y_up = bank_y + bank_box.height() + channel_height(up);
    let mut y_down = bank_y - channel_height(down);
    let above: Vec<Part> = upper.into_iter().map(group).chain(right_up.iter().map(|&k| branch_part(k, Side::Right))).collect::<Result<_, String>>()?;
    let below: Vec<Part> = lower.into_iter().map(group).chain(right_up.iter().map(|&k| branch_part(count - 1 - k, Side::Right))).collect::<Result<_, String>>()?;
    for p in above {
        let h = height(&p);
        right.push((p, y_up));
        y_up += h + GAP;
    }
    for p in below {
        let h = height(&p);
        y_down -= h;
        right.push((p, y_down));
        y_down -= GAP;
    }

    // Left column, from the parked branch beside the bank outward
    let centre = snap(bank_y + bank_box.height() / 2);
    let mut left: Vec<(Part, i64)> = Vec::new();
    let parked_part = branch_part(parked, Side::Left)?;
    let parked_y = snap(centre - height(&parked_part) / 2);
    let mut y_up = parked_y + height(&parked_part) + GAP + NUDGES as i64 * NUDGE;
    let mut y_down = parked_y - GAP;
    left.push((parked_part, parked_y));
    let share_booster = instance("xshare_booster")?;
    let reset_booster = instance("xreset_booster")?;
    let above: Vec<Part> = std::iter::once(Ok(part(cell(&share_booster.cell)?, Some(share_booster), Side::Left, false)))
        .chain(left_up.iter().map(|&k| branch_part(k, Side::Left)))
        .collect::<Result<_, String>>()?;
    let below: Vec<Part> = std::iter::once(Ok(part(cell(&reset_booster.cell)?, Some(reset_booster), Side::Left, true)))
        .chain(left_up.iter().map(|&k| branch_part(count - 1 - k, Side::Left)))
        .collect::<Result<_, String>>()?;
    for p in above {
        let h = height(&p);
        left.push((p, y_up));
        y_up += h + GAP + NUDGES as i64 * NUDGE;
    }
    for p in below {
        let h = height(&p);
        y_down -= h + NUDGES as i64 * NUDGE;
        left.push((p, y_down));
        y_down -= GAP;
    }

    // TRUNKS
    let order = trunk_order(slice, &left_branches);
    // Plate trunks stand wider apart, because their coupling loads the track and moves the weights
    let is_plate = |net: &str| (0..count).any(|k| net == top_net(k) || net == bottom_net(k));
    let mut trunk_x: BTreeMap<String, i64> = BTreeMap::new();
    let mut x = -GAP - TRUNK / 2;
    for (i, net) in order.iter().enumerate().rev() {
        trunk_x.insert(net.clone(), x);
        if let Some(next) = i.checked_sub(1).map(|j| &order[j]) {
            x -= if is_plate(net) || is_plate(next) { PLATE_PITCH } else { TRUNK_PITCH };
        }
    }
    let channel_x0 = x - TRUNK / 2 - GAP;
    let left_x = |p: &Part| channel_x0 - p.drawing.bbox().map_or(0, |b| b.width());

    let mut right_stubs = Vec::new();
    for (p, y) in &right {
        right_stubs.extend(stubs_of(p, 0, *y)?);
    }
    // Bank plates run out of the bank on their buses, the positive half and the parked branch upward and the
    // negative half downward, onto tracks ordered by bus so that no bus crosses another's track.
    let mut bank_vias = Vec::new();
    let mut bank_tracks: Vec<(String, Rect, bool)> = buses.clone();
    bank_tracks.sort_by_key(|(_, rect, _)| rect.x0);
    let (mut next_up, mut next_down) = (bank_y + bank_box.height() + GAP + PLATE_TRACK_PITCH / 2, bank_y - GAP - PLATE_TRACK_PITCH / 2);
    let mut extensions = Vec::new();
    for (net, rect, upward) in &bank_tracks {
        let bus = rect.shift(0, bank_y);
        let y = if *upward {
            let y = next_up;
            next_up += PLATE_TRACK_PITCH;
            extensions.push(Rect::new(bus.x0, bus.y1 - 200, bus.x1, y + TRUNK / 2));
            y
        } else {
            let y = next_down;
            next_down -= PLATE_TRACK_PITCH;
            extensions.push(Rect::new(bus.x0, y - TRUNK / 2, bus.x1, bus.y0 + 200));
            y
        };
        bank_vias.push((bus.cx(), y));
        right_stubs.push(Stub { net: net.clone(), y, end: bus.cx() + PAD, side: Side::Right });
    }
    let bank_vss_y = centre;
    let ring_x = bank.drawing.bbox_of(&[Layer::Met1]).ok_or("the bank has no ring")?.x0 + 145;
    right_stubs.push(Stub { net: "vss".to_string(), y: bank_vss_y, end: ring_x + 130, side: Side::Right });

    // Nudge each left cell until its stubs keep clear of the right column's
    let trunk = |net: &str| trunk_x.get(net).copied().ok_or_else(|| format!("net {net} has no trunk"));
    let mut left_stubs = Vec::new();
    for (p, y) in left.iter_mut() {
        let mut placed = None;
        for _ in 0..NUDGES {
            let stubs = stubs_of(p, left_x(p), *y)?;
            let mut clear = true;
            for a in &stubs {
                for b in &right_stubs {
                    if a.net != b.net && !spaced(&a.extent(trunk(&a.net)?), &b.extent(trunk(&b.net)?)) {
                        clear = false;
                    }
                }
            }
            if clear {
                placed = Some(stubs);
                break;
            }
            *y += NUDGE;
        }
        left_stubs.extend(placed.ok_or_else(|| format!("{}: its ports cross the right column's within {NUDGES} nudges", p.drawing.name))?);
    }

    // DRAWING
    let mut drawing = Drawing::new(NAME);
    for (p, y) in &right {
        drawing.merge(&p.drawing, 0, *y);
    }
    for (p, y) in &left {
        drawing.merge(&p.drawing, left_x(p), *y);
    }
    drawing.merge(&bank.drawing, 0, bank_y);
    for rect in extensions {
        drawing.add(Layer::Met3, rect);
    }
    for (x, y) in bank_vias {
        track_via2(&mut drawing, x, y);
    }
    via1(&mut drawing, ring_x, bank_vss_y);

    let stubs: Vec<Stub> = right_stubs.into_iter().chain(left_stubs).collect();
    for (i, a) in stubs.iter().enumerate() {
        for b in &stubs[i + 1..] {
            if a.net != b.net && a.side == b.side && !spaced(&a.extent(trunk(&a.net)?), &b.extent(trunk(&b.net)?)) {
                return Err(format!("the stubs of {} and {} at {} and {} nm come too close", a.net, b.net, a.y, b.y));
            }
        }
    }
    // Stubs of one net that meet its trunk closer than two via pitches share the lower one's via, and a met2 bar joins
    // them, because two via2 cuts that close merge into one too long or stand too near.
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let mut vias: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    let mut ordered: Vec<&Stub> = stubs.iter().collect();
    ordered.sort_by_key(|stub| (stub.net.clone(), stub.y));
    for stub in ordered {
        let x = trunk(&stub.net)?;
        drawing.add(Layer::Met2, stub.rect(x));
        let placed = vias.entry(stub.net.clone()).or_default();
        match placed.last() {
            Some(&last) if stub.y - last < 2 * VIA_PITCH => {
                drawing.add(Layer::Met2, Rect::new(x - PAD, last - STUB / 2, x + PAD, stub.y + STUB / 2));
            }
            _ => {
                track_via2(&mut drawing, x, stub.y);
                placed.push(stub.y);
            }
        }
        let span = spans.entry(stub.net.clone()).or_insert((stub.y, stub.y));
        *span = (span.0.min(stub.y), span.1.max(stub.y));
    }
    let used: BTreeSet<&str> = spans.keys().map(|s| s.as_str()).collect();
    for port in &slice.ports {
        if !used.contains(port.as_str()) {
            return Err(format!("port {port} reaches no cell"));
        }
    }

    // PINS AND LABELS
    for (net, (low, high)) in &spans {
        let x = trunk(net)?;
        let rect = Rect::new(x - TRUNK / 2, low - TRUNK / 2, x + TRUNK / 2, (high + TRUNK / 2).max(low + SHORTEST_TRUNK));
        drawing.add(Layer::Met3, rect);
        if slice.ports.contains(net) {
            drawing.pin(net, Layer::Met3, rect);
        } else if (0..count).any(|k| *net == top_net(k) || *net == bottom_net(k)) {
            drawing.label(net, Layer::Met3, x, snap((low + high) / 2));
        }
    }
    let bbox = drawing.bbox().ok_or("empty slice")?;
    let mut placed = drawing.at_origin().ok_or("empty slice")?;
    placed.labels = drawing.labels.iter().map(|l| Label { x: l.x - bbox.x0, y: l.y - bbox.y0, ..l.clone() }).collect();
    Ok(placed)
}

fn port_names(circuit: &Circuit) -> Vec<&str> {
    circuit.ports.iter().map(|s| s.as_str()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bank::{self, BankGeometry};
    use crate::booster::{self, BoosterLoad};
    use crate::branch::BranchSizes;
    use crate::placement;

    const UNITS: [u32; 7] = [3, 15, 25, 1, 25, 15, 3];
    const SIGNS: [i32; 7] = [1, 1, 1, 0, -1, -1, -1];
    const SHARE: [i64; 7] = [1090, 5430, 9040, 0, 9040, 5430, 1090];

    fn sizes() -> SliceSizes {
        let branches = (0..7).map(|k| Share { sign: SIGNS[k], units: UNITS[k], switch: SHARE[k], dummy: SHARE[k] / 2 }).collect();
        SliceSizes { branches, reset: 31100, reset_dummy: 15550 }
    }

    fn cells() -> BTreeMap<String, Drawing> {
        let mut cells = BTreeMap::new();
        let widths = [(2330, 1150, 830), (11630, 5760, 4130), (19380, 9590, 6880), (780, 420, 420)];
        for (k, (switch, top_dummy, bottom_dummy)) in widths.into_iter().enumerate() {
            let name = format!("branch_c{}", k + 1);
            let circuit = branch::circuit(&name, BranchSizes { switch, top_dummy, bottom_dummy }).unwrap();
            cells.insert(name, branch::layout(&circuit).unwrap());
        }
        let bank = bank::layout(&placement::place(&UNITS).unwrap(), 7, &BankGeometry::new(1600), &[0; 7]).unwrap();
        cells.insert("cap_bank".to_string(), bank);
        for (name, load) in [("booster_s", BoosterLoad { main: 62240, dummy: 31120 }), ("booster_r", BoosterLoad { main: 62200, dummy: 31100 })] {
            cells.insert(name.to_string(), booster::layout(&booster::circuit(name, load).unwrap()).unwrap());
        }
        cells
    }

    #[test]
    fn every_plate_shares_onto_its_node_by_sign() {
        let slice = circuit(&sizes()).unwrap();
        let names: Vec<&str> = slice.switches.iter().map(|g| g.name.as_str()).collect();
        assert_eq!(names, ["switches_outb_positive", "switches_out_positive", "switches_out_negative", "switches_outb_negative"]);
        let device = |name: &str| slice.switches.iter().find_map(|g| g.device(name)).unwrap_or_else(|| panic!("no {name}"));
        for (node, plates) in [("out", ["t1", "t2", "t3", "b5", "b6", "b7"]), ("outb", ["b1", "b2", "b3", "t5", "t6", "t7"])] {
            for plate in plates {
                assert_eq!(device(&format!("xshare_{plate}")).nets, [plate, "share_gate", node, "vss"]);
                assert_eq!(device(&format!("xshare_{plate}_dummy")).nets, [node, "share_dummy_gate", node, "vss"]);
            }
            assert_eq!(device(&format!("xreset_{node}")).nets, [node, "reset_gate", "vcm", "vss"]);
        }
        let group_of = |name: &str| slice.switches.iter().find(|g| g.device(name).is_some()).unwrap().name.clone();
        assert_eq!(group_of("xshare_t1"), "switches_out_positive");
        assert_eq!(group_of("xshare_b5"), "switches_out_negative");
        assert_eq!(group_of("xreset_outb"), "switches_outb_negative");
        assert_eq!(slice.switches.iter().map(|g| g.devices.len()).sum::<usize>(), 28);
        assert!(slice.switches.iter().all(|g| g.devices.iter().all(|d| !d.nets.contains(&"t4".to_string()) && !d.nets.contains(&"b4".to_string()))));
        assert_eq!(device("xshare_t3").total_width(), 9030);
        assert_eq!(device("xreset_out").fingers, 8);
    }

    #[test]
    fn negative_branches_use_the_cells_of_their_images() {
        let slice = circuit(&sizes()).unwrap();
        let cells: Vec<&str> = slice.instances.iter().filter(|i| i.name.starts_with("xbranch")).map(|i| i.cell.as_str()).collect();
        assert_eq!(cells, ["branch_c1", "branch_c2", "branch_c3", "branch_c4", "branch_c3", "branch_c2", "branch_c1"]);
        let text = subckt(&slice);
        assert!(text.starts_with(".subckt corr_slice in phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi_s phi_r out outb vcm vdd vss\n"));
        assert!(text.contains("\nxbranch6 in t6 b6 vcm phi6 vdd vss branch_c2\n"));
        assert!(text.contains("\nxshare_booster phi_s vcm vdd vss share_gate share_dummy_gate booster_s\n"));
        assert!(text.contains("\nxbank t1 t2 t3 t4 t5 t6 t7 b1 b2 b3 b4 b5 b6 b7 vss cap_bank\n"));
    }

    #[test]
    fn a_slice_without_a_parked_centre_is_refused() {
        let mut even = sizes();
        even.branches.pop();
        assert!(circuit(&even).is_err());
        let mut off_centre = sizes();
        off_centre.branches.swap(2, 3);
        assert!(circuit(&off_centre).is_err());
    }

    #[test]
    fn a_share_switch_below_the_kit_minimum_is_refused() {
        let mut narrow = sizes();
        narrow.branches[0].dummy = 410;
        let error = circuit(&narrow).unwrap_err();
        assert!(error.contains("xshare_b1_dummy") || error.contains("xshare_t1_dummy"), "{error}");
        let mut reset = sizes();
        reset.reset_dummy = 400;
        assert!(circuit(&reset).is_err());
    }

    #[test]
    fn the_drawn_slice_has_every_port_and_plate_on_its_trunk() {
        let slice = circuit(&sizes()).unwrap();
        let drawing = layout(&slice, &cells()).unwrap();
        for port in &slice.ports {
            let pins: Vec<_> = drawing.pins.iter().filter(|p| p.name == *port).collect();
            assert_eq!(pins.len(), 1, "{port}");
            assert_eq!(pins[0].layer, Layer::Met3);
            assert!(pins[0].rect.height() >= SHORTEST_TRUNK, "{port}");
        }
        for k in 0..7 {
            for net in [top_net(k), bottom_net(k)] {
                assert_eq!(drawing.labels.iter().filter(|l| l.text == net && l.layer == Layer::Met3).count(), 1, "{net}");
            }
        }
        let bbox = drawing.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        assert!(drawing.labels.iter().all(|l| l.x % 5 == 0 && l.y % 5 == 0));
    }

    #[test]
    fn trunks_keep_their_pitch_and_order() {
        let slice = circuit(&sizes()).unwrap();
        let order = trunk_order(&slice, &[1, 5, 3]);
        let unique: BTreeSet<&String> = order.iter().collect();
        assert_eq!(unique.len(), order.len());
        assert_eq!(order.len(), 33);
        let position = |net: &str| order.iter().position(|n| n == net).unwrap();
        assert!(position("b3") < position("vss") && position("vss") < position("t1"));
        assert!(position("t7") < position("vss") && position("vss") < position("b7"));
        assert!(position("outb") < position("vss") && position("out") == order.len() - 1);
    }

    #[test]
    fn a_missing_cell_is_named() {
        let slice = circuit(&sizes()).unwrap();
        let mut cells = cells();
        cells.remove("booster_r");
        let error = layout(&slice, &cells).unwrap_err();
        assert!(error.contains("booster_r"), "{error}");
    }
}
