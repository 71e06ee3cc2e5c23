use std::collections::BTreeMap;

use crate::circuit::{Circuit, Device};
use crate::devices::{cuts_along, guard_ring, VIA3, VIA3_PITCH};
use crate::geometry::{Drawing, Layer, Rect};
use crate::placement::{Place, Placement};

/// Geometry of the bank in nm. The x pitch is wider than the y pitch because each bottom plate
/// carries a tab on its right for its via2, and the tab must stay 1.34 um from the next capm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BankGeometry {
    pub side: i64,
    pub pitch_x: i64,
    pub pitch_y: i64,
}

impl BankGeometry {
    pub fn new(side: i64) -> BankGeometry {
        BankGeometry { side, pitch_x: side + 1800, pitch_y: side + 1480 }
    }

    /// Lower-left corner of the capm at a grid place.
    pub fn corner(&self, x: i64, y: i64) -> (i64, i64) {
        (x * self.pitch_x, y * self.pitch_y)
    }

    /// The two track heights over a line, from its capm bottom: the first branch's, then the second's.
    pub fn slots(&self) -> [i64; 2] {
        [350, self.side - 350]
    }
}

const TAB: i64 = 450;
const CUT_X: i64 = 240;
const MET4_TRACK: i64 = 330;
const MET2_TRACK: i64 = 280;
const BUS: i64 = 400;
const BUS_PITCH: i64 = 800;
const VSS_LINE_X: i64 = 600;

pub fn top_net(branch: usize) -> String {
    format!("t{}", branch + 1)
}

pub fn bottom_net(branch: usize) -> String {
    format!("b{}", branch + 1)
}

/// The schematic: one capacitor of N_k units per branch. Dummies have both plates on vss and are
/// left out, as LVS drops shorted devices.
pub fn circuit(units: &[u32], side: i64) -> Circuit {
    let mut ports: Vec<String> = (0..units.len()).map(top_net).collect();
    ports.extend((0..units.len()).map(bottom_net));
    ports.push("vss".to_string());
    let devices = units
        .iter()
        .enumerate()
        .map(|(k, &n)| {
            let mut device = Device::mim(&format!("xc{}", k + 1), &top_net(k), &bottom_net(k), side);
            device.fingers = n as i64;
            device
        })
        .collect();
    Circuit { name: "cap_bank".to_string(), ports, devices }
}

fn via2_at(d: &mut Drawing, cx: i64, cy: i64) {
    d.add(Layer::Via2, Rect::centred(cx, cy, 200, 200));
    d.add(Layer::Met2, Rect::centred(cx, cy, 370, 280));
}

fn via3_at(d: &mut Drawing, cx: i64, cy: i64) {
    d.add(Layer::Via3, Rect::centred(cx, cy, VIA3, VIA3));
    d.add(Layer::Met4, Rect::centred(cx, cy, MET4_TRACK, 330));
}

/// One unit: capm, its bottom plate with the tab, and for a dummy the straps that tie both plates
/// to the vss line under the column gap.
fn unit(d: &mut Drawing, geometry: &BankGeometry, x0: i64, y0: i64, top_slot: Option<i64>) {
    let s = geometry.side;
    let capm = Rect::new(x0, y0, x0 + s, y0 + s);
    d.add(Layer::Capm, capm);
    d.add(Layer::Met3, capm.grow(140));
    let tab_x = x0 + s + CUT_X;
    let middle = y0 + s / 2;
    match top_slot {
        Some(slot) => {
            for x in cuts_along(x0 + 140, x0 + s - 140, VIA3, VIA3_PITCH) {
                d.add(Layer::Via3, Rect::new(x, y0 + slot - VIA3 / 2, x + VIA3, y0 + slot + VIA3 / 2));
            }
            // An active unit's tab keeps to the band between the two met4 tracks, so that no track
            // runs over it, and a met2 jog takes its via2 to the bottom-plate track.
            d.add(Layer::Met3, Rect::new(x0 + s, middle - 250, x0 + s + TAB, middle + 250));
            via2_at(d, tab_x, middle);
            d.add(Layer::Met2, Rect::new(tab_x - MET2_TRACK / 2, middle.min(y0 + slot), tab_x + MET2_TRACK / 2, middle.max(y0 + slot)));
        }
        None => {
            d.add(Layer::Met3, Rect::new(x0 + s, y0 - 140, x0 + s + TAB, y0 + s + 140));
            let strap = y0 + s - 400;
            for x in cuts_along(x0 + 140, x0 + s - 140, VIA3, VIA3_PITCH) {
                d.add(Layer::Via3, Rect::new(x, strap - VIA3 / 2, x + VIA3, strap + VIA3 / 2));
            }
            via3_at(d, tab_x, strap);
            d.add(Layer::Met4, Rect::new(x0 + 80, strap - MET4_TRACK / 2, tab_x + MET4_TRACK / 2, strap + MET4_TRACK / 2));
            via2_at(d, tab_x, middle);
            let via1_x = x0 + s + VSS_LINE_X;
            d.add(Layer::Met2, Rect::new(tab_x - 185, middle - 140, via1_x + 160, middle + 140));
            d.add(Layer::Via1, Rect::centred(via1_x, middle, 150, 150));
        }
    }
}

/// Draws the bank: the unit grid, the line tracks, the buses at the right and the guard ring.
pub fn layout(placement: &Placement, branches: usize, geometry: &BankGeometry) -> Result<Drawing, String> {
    let mut d = Drawing::new("cap_bank");
    let s = geometry.side;
    let slots = geometry.slots();
    let hx = placement.half_columns + 1;

    // UNITS
    let mut slot_of: BTreeMap<(i64, usize), usize> = BTreeMap::new();
    for line in &placement.lines {
        let mut seen: Vec<usize> = Vec::new();
        for &b in &line.branches {
            if !seen.contains(&b) {
                seen.push(b);
            }
        }
        for (i, b) in seen.into_iter().enumerate() {
            slot_of.insert((line.y, b), i);
        }
    }
    for (&(x, y), place) in &placement.places {
        let (x0, y0) = geometry.corner(x, y);
        let slot = match place {
            Place::Branch(b) => Some(slots[slot_of[&(y, *b)]]),
            Place::Dummy => None,
        };
        unit(&mut d, geometry, x0, y0, slot);
    }
    let right = geometry.corner(hx, 0).0;

    // BUSES
    let bus_x0 = right + s + 1340 + BUS / 2;
    let mut bus_x = BTreeMap::new();
    // Top-plate buses first and bottom-plate buses after them, so that no capacitor's two plates
    // run side by side for the height of the bank.
    for k in 0..branches {
        bus_x.insert(top_net(k), bus_x0 + k as i64 * BUS_PITCH);
        bus_x.insert(bottom_net(k), bus_x0 + (branches + k) as i64 * BUS_PITCH);
    }
    let mut bus_span: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let mut touch = |net: &str, y: i64| {
        let span = bus_span.entry(net.to_string()).or_insert((y, y));
        span.0 = span.0.min(y);
        span.1 = span.1.max(y);
    };

    // LINE TRACKS
    for line in &placement.lines {
        let y0 = line.y * geometry.pitch_y;
        let last = line.start + line.branches.len() as i64 - 1;
        let jog_x = geometry.corner(last, 0).0 + s + 1100;
        let mut order: Vec<usize> = Vec::new();
        for &b in &line.branches {
            if !order.contains(&b) {
                order.push(b);
            }
        }
        for (i, &branch) in order.iter().enumerate() {
            let first = line.start + line.branches.iter().position(|&b| b == branch).unwrap() as i64;
            let x_first = geometry.corner(first, 0).0;
            let slot_y = y0 + slots[i];
            let exit_y = if i == 0 { y0 - 460 } else { y0 + s + 300 };
            let top = top_net(branch);
            let bottom = bottom_net(branch);
            let top_bus = bus_x[&top];
            let bottom_bus = bus_x[&bottom];

            d.add(Layer::Met4, Rect::new(x_first + 80, slot_y - MET4_TRACK / 2, jog_x + MET4_TRACK / 2, slot_y + MET4_TRACK / 2));
            d.add(Layer::Met4, Rect::new(jog_x - MET4_TRACK / 2, slot_y.min(exit_y) - MET4_TRACK / 2, jog_x + MET4_TRACK / 2, slot_y.max(exit_y) + MET4_TRACK / 2));
            d.add(Layer::Met4, Rect::new(jog_x - MET4_TRACK / 2, exit_y - MET4_TRACK / 2, top_bus + 200, exit_y + MET4_TRACK / 2));
            d.add(Layer::Via3, Rect::centred(top_bus, exit_y, VIA3, VIA3));
            touch(&top, exit_y);

            let tab_x = x_first + s + CUT_X;
            d.add(Layer::Met2, Rect::new(tab_x - MET2_TRACK / 2, slot_y - MET2_TRACK / 2, bottom_bus + 185, slot_y + MET2_TRACK / 2));
            d.add(Layer::Via2, Rect::centred(bottom_bus, slot_y, 200, 200));
            touch(&bottom, slot_y);
        }
    }
    for (net, (y_low, y_high)) in &bus_span {
        let x = bus_x[net];
        let bus = Rect::new(x - BUS / 2, y_low - 400, x + BUS / 2, y_high + 400);
        d.add(Layer::Met3, bus);
        d.pin(net, Layer::Met3, bus);
    }
    for k in 0..branches {
        if !bus_span.contains_key(&top_net(k)) || !bus_span.contains_key(&bottom_net(k)) {
            return Err(format!("branch {} has no units in the bank", k + 1));
        }
    }

    // VSS LINES AND GUARD RING
    let content = d.bbox().ok_or("empty bank")?;
    let inner = Rect::new(content.x0 - 1000, content.y0 - 1000, content.x1 + 1000, content.y1 + 1000);
    for x in -hx..=hx {
        let line_x = geometry.corner(x, 0).0 + s + VSS_LINE_X;
        d.add(Layer::Met1, Rect::new(line_x - 130, inner.y0 - 100, line_x + 130, inner.y1 + 100));
    }
    guard_ring(&mut d, inner);
    let ring_top = Rect::new(inner.x0, inner.y1, inner.x1, inner.y1 + 290);
    d.pin("vss", Layer::Met1, ring_top);

    let bbox = d.bbox().ok_or("empty bank")?;
    let mut placed = Drawing::new("cap_bank");
    placed.merge(&d, -bbox.x0, -bbox.y0);
    for pin in &d.pins {
        placed.pin(&pin.name, pin.layer, pin.rect.shift(-bbox.x0, -bbox.y0));
    }
    Ok(placed)
}
