use std::collections::BTreeMap;

use crate::circuit::{Circuit, Device, Kind};
use crate::devices::{guard_ring, mim, mim_taps, mosfet, ntap, via1, Block, Mos, Stub, WELL_MARGIN};
use crate::geometry::{Drawing, Layer, Rect};
use crate::router::{draw_channel, plan_channel};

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
const DEVICE_GAP: i64 = 800;
const WELL_GAP: i64 = 1400;
const RING_MARGIN: i64 = 900;

fn block_of(device: &Device) -> Block {
    let Kind::Mos(kind) = device.kind else { unreachable!("only transistors sit in the row") };
    let nets = [device.nets[0].as_str(), device.nets[1].as_str(), device.nets[2].as_str()];
    mosfet(kind, &device.name, device.width, device.length, device.fingers, nets)
}

/// Places blocks left to right from `x`, with their diffusion bottoms on y = 0.
fn place_row(row: &mut Vec<Block>, blocks: Vec<Block>, mut x: i64, gap: i64) -> i64 {
    for block in blocks {
        let bbox = block.bbox();
        let placed = block.shift(x - bbox.x0, 0);
        x = placed.bbox().x1 + gap;
        row.push(placed);
    }
    x - gap
}

/// A group of pfets sharing one n-well, tied by its own tap to `well`.
fn well_group(row: &mut Vec<Block>, devices: &[&Device], well: &str, x: i64) -> i64 {
    let start = row.len();
    let mut blocks: Vec<Block> = devices.iter().map(|d| block_of(d)).collect();
    let tallest = devices.iter().map(|d| d.width).max().unwrap_or(420);
    blocks.push(ntap(&format!("tap_{well}"), well, tallest.max(700)));
    let end = place_row(row, blocks, x, DEVICE_GAP);
    let mut extent: Option<Rect> = None;
    for block in &row[start..] {
        if let Some(r) = block.drawing.bbox_of(&[Layer::Nwell]) {
            extent = Some(extent.map_or(r, |e| e.union(&r)));
        }
    }
    let well_rect = extent.expect("a well group has wells");
    row[start].drawing.add(Layer::Nwell, well_rect);
    end.max(well_rect.x1 - WELL_MARGIN)
}

pub fn layout(circuit: &Circuit) -> Result<Drawing, String> {
    let get = |name: &str| circuit.device(name).ok_or_else(|| format!("no device {name}"));
    let mut row: Vec<Block> = Vec::new();

    let mut x = 0;
    let blocks = |names: &[&str]| -> Result<Vec<Block>, String> { names.iter().map(|n| get(n).map(block_of)).collect() };
    let devices = |names: &[&str]| -> Result<Vec<&Device>, String> { names.iter().map(|n| get(n)).collect() };

    // The clock chain alternates nfets and pfet wells, so that each stage's output track stays short.
    x = place_row(&mut row, blocks(&["xi1n"])?, x, DEVICE_GAP) + WELL_GAP;
    x = well_group(&mut row, &devices(&["xi1p", "xi4p"])?, "vdd", x) + WELL_GAP;
    x = place_row(&mut row, blocks(&["xi4n", "xi5n"])?, x, DEVICE_GAP) + WELL_GAP;
    x = well_group(&mut row, &devices(&["xi5p", "xi2p"])?, "vdd", x) + WELL_GAP;
    x = place_row(&mut row, blocks(&["xi2n", "xi3n"])?, x, DEVICE_GAP) + WELL_GAP;
    x = well_group(&mut row, &devices(&["xi3p"])?, "vdd", x) + WELL_GAP;
    x = place_row(&mut row, blocks(&["xmn1", "xmn4", "xmn2", "xmn5", "xmn3", "xms"])?, x, DEVICE_GAP) + WELL_GAP;
    x = well_group(&mut row, &devices(&["xmp1", "xmp2", "xmp3"])?, "cpm", x) + WELL_GAP;
    x = place_row(&mut row, blocks(&["xmd", "xmn2d", "xmn4d", "xmn1d", "xmn5d", "xmn3d"])?, x, DEVICE_GAP) + WELL_GAP;
    well_group(&mut row, &devices(&["xmp1d", "xmp2d", "xmp3d"])?, "cpd", x);

    let mut drawing = Drawing::new(&circuit.name);
    let mut stubs: Vec<Stub> = Vec::new();
    let mut row_top = i64::MIN;
    for block in &row {
        drawing.merge(&block.drawing, 0, 0);
        stubs.extend(block.stubs.iter().cloned());
        row_top = row_top.max(block.bbox().y1);
    }
    let row_box = drawing.bbox().ok_or("empty row")?;

    // CHANNEL AND CAPACITORS
    let ring_inner_x0 = row_box.x0 - RING_MARGIN;
    let mut reach = BTreeMap::new();
    for port in PORTS {
        reach.insert(port.to_string(), (ring_inner_x0 - 290, ring_inner_x0 + 600));
    }
    
    let clear = |x: i64| stubs.iter().all(|s| (s.rect.cx() - x).abs() >= 600);
    let mut cap_x = row_box.x0 + 1000;
    let mut caps = Vec::new();
    for name in ["xcbm", "xcbd"] {
        let device = get(name)?;
        let taps = mim_taps(device.width);
        let x = (cap_x..row_box.x1 + 20000)
            .step_by(100)
            .find(|&x| [taps.bottom_x, taps.top_x + 600].iter().all(|&tap| clear(x + tap)))
            .ok_or("no clear place for a capacitor")?;
        reach.insert(device.nets[1].clone(), (x + taps.bottom_x - 185, x + taps.bottom_x + 185));
        reach.insert(device.nets[0].clone(), (x + taps.top_x + 400, x + taps.top_x + 800));
        caps.push((device, x));
        cap_x = x + taps.right + 1340;
    }
    let channel_y0 = row_top + 400;
    let channel = plan_channel(channel_y0, &stubs, &reach);
    draw_channel(&mut drawing, &channel, &stubs)?;
    let tallest = caps.iter().map(|(d, _)| d.width).max().unwrap_or(0);
    let cell_top = (channel_y0 + channel.height).max(row_box.y0 + tallest + 1000);
    for (device, x) in caps {
        let side = device.width;
        let bottom_y = channel.tracks[&device.nets[1]].cy();
        let top_y = channel.tracks[&device.nets[0]].cy();
        let y = (cell_top - side - 500).min(bottom_y.min(top_y) - 400);
        if bottom_y.max(top_y) > y + side - 400 {
            return Err(format!("the tracks of {} do not fit beside its plate", device.name));
        }
        drawing.merge(&mim(&device.name, side, bottom_y - y, top_y - y), x, y);
    }

    // PORTS AND GUARD RING
    for port in PORTS {
        let track = channel.tracks[port];
        drawing.pin(port, Layer::Met2, track);
    }
    let content = drawing.bbox().ok_or("empty cell")?;
    let inner = Rect::new(ring_inner_x0, row_box.y0 - RING_MARGIN, content.x1 + RING_MARGIN, content.y1 + RING_MARGIN);
    guard_ring(&mut drawing, inner);
    let vss = channel.tracks["vss"];
    via1(&mut drawing, inner.x0 - 145, vss.cy());

    let bbox = drawing.bbox().ok_or("empty cell")?;
    let mut placed = Drawing::new(&circuit.name);
    placed.merge(&drawing, -bbox.x0, -bbox.y0);
    for pin in &drawing.pins {
        placed.pin(&pin.name, pin.layer, pin.rect.shift(-bbox.x0, -bbox.y0));
    }
    Ok(placed)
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
