use std::collections::BTreeMap;

use crate::circuit::{Circuit, Device};
use crate::devices::{cuts_along, guard_ring, VIA3, VIA3_PITCH};
use crate::geometry::{Drawing, Layer, Rect};
use crate::placement::{Line, Place, Placement};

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
const TOP_PITCH: i64 = 1340;
const TRIM: i64 = 340;
const SHIELD: i64 = 340;
// The vss lines run in the middle of the column gaps, so that units drawn turned share them.
const VSS_LINE_X: i64 = 900;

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

/// A drawing turned half a turn about the centre of the centre unit.
fn turned(d: &Drawing, side: i64) -> Drawing {
    let turn = |r: &Rect| Rect::new(side - r.x1, side - r.y1, side - r.x0, side - r.y0);
    let mut out = Drawing::new(&d.name);
    for (layer, rects) in &d.shapes {
        for rect in rects {
            out.add(*layer, turn(rect));
        }
    }
    for pin in &d.pins {
        out.pin(&pin.name, pin.layer, turn(&pin.rect));
    }
    out
}

/// Distances of the bus columns from the edge of the ring: the top-plate buses of the half's
/// branches, the bottom-plate buses of the other half's (drawn turned), two vss buses and the
/// parked branch's buses between them.
struct Columns {
    top: Vec<i64>,
    bottom: Vec<i64>,
    shields: [i64; 2],
    parked_top: i64,
    parked_bottom: i64,
}

impl Columns {
    fn new(pairs: usize) -> Columns {
        let first = 1340 + BUS / 2;
        let top: Vec<i64> = (0..pairs as i64).map(|i| first + i * TOP_PITCH).collect();
        let bottom_first = first + pairs as i64 * TOP_PITCH;
        let bottom: Vec<i64> = (0..pairs as i64).map(|i| bottom_first + i * BUS_PITCH).collect();
        let shield = bottom_first + pairs as i64 * BUS_PITCH;
        Columns { top, bottom, shields: [shield, shield + 2 * BUS_PITCH], parked_top: shield + BUS_PITCH, parked_bottom: shield + 3 * BUS_PITCH }
    }
}

/// One half of the bank, drawn as if its lines ran east: the units of `places`, the tracks of
/// `lines`, the top-plate buses east and the bottom-plate buses west. The other half is drawn the
/// same way and turned.
struct Half<'a> {
    geometry: &'a BankGeometry,
    branches: usize,
    half_columns: i64,
    columns: &'a Columns,
    trim: &'a [i64],
}

impl Half<'_> {
    fn pair(&self, branch: usize) -> usize {
        branch.min(self.branches - 1 - branch)
    }

    /// Draws a half. The parked unit and its tracks belong to the positive half alone.
    fn draw(&self, d: &mut Drawing, places: &[((i64, i64), Place)], lines: &[Line], parked_unit: bool) -> Result<(), String> {
        let s = self.geometry.side;
        let slots = self.geometry.slots();
        let parked = self.branches / 2;
        let east = self.geometry.corner(self.half_columns + 1, 0).0 + s;
        let west = self.geometry.corner(-self.half_columns - 1, 0).0;

        // UNITS
        let mut slot_of: BTreeMap<(i64, usize), usize> = BTreeMap::new();
        for line in lines {
            for (i, b) in line.order().into_iter().enumerate() {
                slot_of.insert((line.y, b), i);
            }
        }
        slot_of.insert((0, parked), 0);
        for &((x, y), place) in places {
            let (x0, y0) = self.geometry.corner(x, y);
            match place {
                Place::Branch(b) => unit(d, self.geometry, x0, y0, Some(slots[slot_of[&(y, b)]])),
                Place::Dummy => unit(d, self.geometry, x0, y0, None),
            }
        }

        // LINE TRACKS
        let mut spans: BTreeMap<(String, i64), (i64, i64)> = BTreeMap::new();
        let mut touch = |net: String, x: i64, y: i64| {
            let span = spans.entry((net, x)).or_insert((y, y));
            span.0 = span.0.min(y);
            span.1 = span.1.max(y);
        };
        let mut tracks: Vec<(Line, bool)> = lines.iter().map(|l| (l.clone(), true)).collect();
        if parked_unit {
            tracks.push((Line { y: 0, start: 0, branches: vec![parked] }, false));
        }
        for (line, exits) in &tracks {
            let y0 = line.y * self.geometry.pitch_y;
            let last = line.start + line.branches.len() as i64 - 1;
            let jog_x = self.geometry.corner(last, 0).0 + s + 1100;
            for (i, branch) in line.order().into_iter().enumerate() {
                let first = line.start + line.branches.iter().position(|&b| b == branch).unwrap() as i64;
                let final_unit = line.start + line.branches.iter().rposition(|&b| b == branch).unwrap() as i64;
                let x_first = self.geometry.corner(first, 0).0;
                let slot_y = y0 + slots[i];
                let (top_bus, bottom_bus) = if branch == parked {
                    (east + self.columns.parked_top, west - self.columns.parked_bottom)
                } else {
                    (east + self.columns.top[self.pair(branch)], west - self.columns.bottom[self.pair(branch)])
                };

                // Top plate east, through the gap beside the line
                if *exits {
                    let exit_y = if i == 0 { y0 - 460 } else { y0 + s + 300 };
                    d.add(Layer::Met4, Rect::new(x_first + 80, slot_y - MET4_TRACK / 2, jog_x + MET4_TRACK / 2, slot_y + MET4_TRACK / 2));
                    d.add(Layer::Met4, Rect::new(jog_x - MET4_TRACK / 2, slot_y.min(exit_y) - MET4_TRACK / 2, jog_x + MET4_TRACK / 2, slot_y.max(exit_y) + MET4_TRACK / 2));
                    d.add(Layer::Met4, Rect::new(jog_x - MET4_TRACK / 2, exit_y - MET4_TRACK / 2, top_bus + 200, exit_y + MET4_TRACK / 2));
                    d.add(Layer::Via3, Rect::centred(top_bus, exit_y, VIA3, VIA3));
                    touch(top_net(branch), top_bus, exit_y);
                } else {
                    d.add(Layer::Met4, Rect::new(x_first + 80, slot_y - MET4_TRACK / 2, top_bus + 200, slot_y + MET4_TRACK / 2));
                    d.add(Layer::Via3, Rect::centred(top_bus, slot_y, VIA3, VIA3));
                    touch(top_net(branch), top_bus, slot_y);
                }

                // Bottom plate west, under the line
                let tab_x = self.geometry.corner(final_unit, 0).0 + s + CUT_X;
                d.add(Layer::Met2, Rect::new(bottom_bus - 185, slot_y - MET2_TRACK / 2, tab_x + MET2_TRACK / 2, slot_y + MET2_TRACK / 2));
                d.add(Layer::Via2, Rect::centred(bottom_bus, slot_y, 200, 200));
                touch(bottom_net(branch), bottom_bus, slot_y);
            }
        }

        // BUSES
        for ((net, x), (y_low, y_high)) in &spans {
            let bus = Rect::new(x - BUS / 2, y_low - 400, x + BUS / 2, y_high + 400);
            d.add(Layer::Met3, bus);
            d.pin(net, Layer::Met3, bus);
        }
        Ok(())
    }

    /// Vss buses, grounded trim lines beside the top-plate buses and the met1 lines under them,
    /// once the ring is known.
    fn draw_ground(&self, d: &mut Drawing, inner: Rect, lines: &[Line]) {
        let s = self.geometry.side;
        let east = self.geometry.corner(self.half_columns + 1, 0).0 + s;
        let (low, high) = (inner.y0 - 400, inner.y1 + 400);
        let ring_stack = |d: &mut Drawing, x: i64, y: i64| {
            d.add(Layer::Via2, Rect::centred(x, y, 200, 200));
            d.add(Layer::Met2, Rect::centred(x, y, 370, 370));
            d.add(Layer::Via1, Rect::centred(x, y, 150, 150));
        };
        for shield in self.columns.shields {
            let x = east + shield;
            d.add(Layer::Met3, Rect::new(x - BUS / 2, low, x + BUS / 2, high));
            ring_stack(d, x, inner.y0 - 145);
            ring_stack(d, x, inner.y1 + 145);
        }

        // TRIM
        // A trim line hangs from a gap between lines, where no bottom-plate track runs under
        // its via stack, and reaches down beside its top-plate bus.
        for line in lines {
            for branch in line.order() {
                let length = self.trim[branch];
                if length <= 0 || lines.iter().filter(|l| l.branches.contains(&branch)).map(|l| l.y).max() != Some(line.y) {
                    continue;
                }
                let x = east + self.columns.top[self.pair(branch)] + BUS / 2 + 300 + TRIM / 2;
                let top = line.y * self.geometry.pitch_y + s + 740;
                let bottom = (top - length).max(inner.y0 + 300);
                d.add(Layer::Met3, Rect::new(x - TRIM / 2, bottom, x + TRIM / 2, top + 200));
                ring_stack(d, x, top);
                d.add(Layer::Met1, Rect::new(x - 130, low, x + 130, high));
            }
        }
    }
}

/// Draws the bank. The positive branches' half runs east with its top-plate buses at the east and
/// its bottom-plate buses at the west, so that every plate that joins out is wired at the east and
/// every plate that joins outb at the west. The negative branches' half is drawn the same way and
/// turned half a turn about the centre unit, which makes it the mirror image of the positive half
/// in both axes when the counts are odd-symmetric. The parked unit is wired from the positive half
/// alone: a second top-plate track and tab in the turned half balanced the parked leak but made
/// the parked capacitor 6 to 7 % large. `trim[k]` is the length in nm of the grounded
/// trim line beside branch k's top-plate bus.
pub fn layout(placement: &Placement, branches: usize, geometry: &BankGeometry, trim: &[i64]) -> Result<Drawing, String> {
    let s = geometry.side;
    let parked = branches / 2;
    let hx = placement.half_columns + 1;
    let hy = placement.half_lines + 1;
    if trim.len() != branches {
        return Err(format!("the trim gives {} lengths for {branches} branches", trim.len()));
    }

    // HALVES
    let positive_line = |y: i64| placement.lines.iter().find(|l| l.y == y).map(|l| l.branches[0] < parked);
    let in_east_half = |x: i64, y: i64| match positive_line(y) {
        Some(positive) => positive,
        None => y > 0 || (y == 0 && x >= 0),
    };
    let mut east_places = Vec::new();
    let mut turned_places = Vec::new();
    for (&(x, y), &place) in &placement.places {
        if in_east_half(x, y) {
            east_places.push(((x, y), place));
        } else {
            turned_places.push(((-x, -y), place));
        }
    }
    let east_lines: Vec<Line> = placement.lines.iter().filter(|l| l.branches[0] < parked).cloned().collect();
    let turned_lines: Vec<Line> = placement
        .lines
        .iter()
        .filter(|l| l.branches[0] > parked)
        .map(|l| Line { y: -l.y, start: -(l.start + l.branches.len() as i64 - 1), branches: l.branches.iter().rev().copied().collect() })
        .collect();

    let columns = Columns::new(parked);
    let half = Half { geometry, branches, half_columns: placement.half_columns, columns: &columns, trim };
    let mut d = Drawing::new("cap_bank");
    half.draw(&mut d, &east_places, &east_lines, true)?;
    let mut other = Drawing::new("cap_bank");
    half.draw(&mut other, &turned_places, &turned_lines, false)?;
    let other = turned(&other, s);
    d.merge(&other, 0, 0);
    d.pins.extend(other.pins.iter().cloned());
    d.labels.extend(other.labels.iter().cloned());
    for k in 0..branches {
        if !d.pins.iter().any(|p| p.name == top_net(k)) || !d.pins.iter().any(|p| p.name == bottom_net(k)) {
            return Err(format!("branch {} has no units in the bank", k + 1));
        }
    }

    // VSS LINES, GROUP SHIELDS AND GUARD RING
    let content = d.bbox().ok_or("empty bank")?;
    let inner = Rect::new(content.x0 - 1000, content.y0 - 1000, content.x1 + 1000, content.y1 + 1000);
    let mut ground = Drawing::new("cap_bank");
    half.draw_ground(&mut ground, inner, &east_lines);
    let mut turned_ground = Drawing::new("cap_bank");
    half.draw_ground(&mut turned_ground, turned_rect(inner, s), &turned_lines);
    d.merge(&ground, 0, 0);
    d.merge(&turned(&turned_ground, s), 0, 0);

    let line_xs: Vec<i64> = (-hx - 1..=hx).map(|x| geometry.corner(x, 0).0 + s + VSS_LINE_X).collect();
    for &line_x in &line_xs {
        d.add(Layer::Met1, Rect::new(line_x - 130, inner.y0 - 100, line_x + 130, inner.y1 + 100));
    }
    // A met2 shield under the gap between lines of different groups, tied to every vss line it crosses
    let group = |y: i64| if y == 0 { Some(None) } else { positive_line(y).map(Some) };
    for y in -hy..hy {
        let (Some(a), Some(b)) = (group(y), group(y + 1)) else { continue };
        if a == b {
            continue;
        }
        let shield_y = y * geometry.pitch_y + s + 740;
        let (x_low, x_high) = (line_xs[0] - 300, line_xs[line_xs.len() - 1] + 300);
        d.add(Layer::Met2, Rect::new(x_low, shield_y - SHIELD / 2, x_high, shield_y + SHIELD / 2));
        for &line_x in &line_xs {
            d.add(Layer::Via1, Rect::centred(line_x, shield_y, 150, 150));
        }
    }
    guard_ring(&mut d, inner);
    let ring_top = Rect::new(inner.x0, inner.y1, inner.x1, inner.y1 + 290);
    d.pin("vss", Layer::Met1, ring_top);

    d.at_origin().ok_or_else(|| "empty bank".to_string())
}

fn turned_rect(r: Rect, side: i64) -> Rect {
    Rect::new(side - r.x1, side - r.y1, side - r.x0, side - r.y0)
}
