use std::collections::BTreeMap;

use crate::circuit::{Circuit, Device, Kind};
use crate::devices::{guard_ring, mim, mim_taps, mosfet, ntap, via1, Block, Mos, Stub, WELL_MARGIN};
use crate::geometry::{Drawing, Layer, Rect};
use crate::router::{draw_channel, plan_channel};

pub const PORTS: [&str; 5] = ["in", "out", "phi", "vdd", "vss"];

/// Sizes of the bootstrapped sample switch, in nm. Widths are per finger.
#[derive(Clone, Debug, PartialEq)]
pub struct BootSwitchSizes {
    pub switch_width: i64,
    pub switch_fingers: i64,
    pub switch_length: i64,
    pub dummy_width: i64,
    pub dummy_fingers: i64,
    pub cap_side: i64,
    pub inverter: [(i64, i64, i64, i64); 3],
    pub boot: BootSizes,
}

/// Width and fingers of each device of one bootstrap circuit.
#[derive(Clone, Debug, PartialEq)]
pub struct BootSizes {
    pub mn1: (i64, i64),
    pub mp1: (i64, i64),
    pub mn2: (i64, i64),
    pub mp2: (i64, i64),
    pub mp3: (i64, i64),
    pub mn5: (i64, i64),
    pub mn3: (i64, i64),
}

impl Default for BootSwitchSizes {
    fn default() -> Self {
        BootSwitchSizes {
            switch_width: 4000,
            switch_fingers: 4,
            switch_length: 150,
            dummy_width: 4000,
            dummy_fingers: 2,
            cap_side: 12000,
            inverter: [(420, 1, 840, 1), (1000, 1, 2000, 1), (2000, 1, 2000, 2)],
            boot: BootSizes {
                mn1: (1000, 1),
                mp1: (1000, 1),
                mn2: (2000, 1),
                mp2: (2000, 2),
                mp3: (420, 1),
                mn5: (1000, 1),
                mn3: (2000, 2),
            },
        }
    }
}

const L: i64 = 150;

fn boot_devices(sizes: &BootSizes, suffix: &str, source: &str, on: &str, off: &str) -> Vec<Device> {
    let n = |s: &str| format!("{s}{suffix}");
    let (cp, cn, g, pg) = (n("cp"), n("cn"), n("g"), n("pg"));
    vec![
        Device::mos(Mos::Nfet, &format!("xmn1{suffix}"), [&cn, off, "vss", "vss"], sizes.mn1.0, L, sizes.mn1.1),
        Device::mos(Mos::Nfet, &format!("xmn2{suffix}"), [&cn, &g, source, "vss"], sizes.mn2.0, L, sizes.mn2.1),
        Device::mos(Mos::Nfet, &format!("xmn5{suffix}"), [&pg, on, "vss", "vss"], sizes.mn5.0, L, sizes.mn5.1),
        Device::mos(Mos::Nfet, &format!("xmn3{suffix}"), [&g, off, "vss", "vss"], sizes.mn3.0, L, sizes.mn3.1),
        Device::mos(Mos::Pfet, &format!("xmp1{suffix}"), [&cp, &g, "vdd", &cp], sizes.mp1.0, L, sizes.mp1.1),
        Device::mos(Mos::Pfet, &format!("xmp2{suffix}"), [&g, &pg, &cp, &cp], sizes.mp2.0, L, sizes.mp2.1),
        Device::mos(Mos::Pfet, &format!("xmp3{suffix}"), [&pg, &g, &cp, &cp], sizes.mp3.0, L, sizes.mp3.1),
    ]
}

/// The schematic: clock buffers, the main bootstrap from `in` with gate `gm`, the sample switch,
/// and the dummy bootstrap from `out` with gate `gd`, driven by the opposite phase.
pub fn circuit(sizes: &BootSwitchSizes) -> Circuit {
    let mut devices = Vec::new();
    let stages = [("phi", "phib"), ("phib", "ck"), ("ck", "ckb")];
    for (i, ((wn, fnn, wp, fp), (input, output))) in sizes.inverter.iter().zip(stages).enumerate() {
        devices.push(Device::mos(Mos::Nfet, &format!("xi{}n", i + 1), [output, input, "vss", "vss"], *wn, L, *fnn));
        devices.push(Device::mos(Mos::Pfet, &format!("xi{}p", i + 1), [output, input, "vdd", "vdd"], *wp, L, *fp));
    }
    devices.extend(boot_devices(&sizes.boot, "m", "in", "ck", "ckb"));
    devices.push(Device::mim("xcbm", "cpm", "cnm", sizes.cap_side));
    devices.push(Device::mos(
        Mos::NfetLvt,
        "xms",
        ["out", "gm", "in", "vss"],
        sizes.switch_width,
        sizes.switch_length,
        sizes.switch_fingers,
    ));
    devices.push(Device::mos(
        Mos::NfetLvt,
        "xmd",
        ["out", "gd", "out", "vss"],
        sizes.dummy_width,
        sizes.switch_length,
        sizes.dummy_fingers,
    ));
    devices.extend(boot_devices(&sizes.boot, "d", "out", "ckb", "ck"));
    devices.push(Device::mim("xcbd", "cpd", "cnd", sizes.cap_side));
    Circuit { name: "boot_switch".to_string(), ports: PORTS.iter().map(|p| p.to_string()).collect(), devices }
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

pub fn layout(circuit: &Circuit, sizes: &BootSwitchSizes) -> Result<Drawing, String> {
    let get = |name: &str| circuit.device(name).ok_or_else(|| format!("no device {name}"));
    let mut row: Vec<Block> = Vec::new();

    let mut x = 0;
    let nfets: Vec<Block> = ["xi1n", "xi2n", "xi3n"].iter().map(|n| get(n).map(block_of)).collect::<Result<_, _>>()?;
    x = place_row(&mut row, nfets, x, DEVICE_GAP) + WELL_GAP;
    let clock_p = [get("xi1p")?, get("xi2p")?, get("xi3p")?];
    x = well_group(&mut row, &clock_p, "vdd", x) + WELL_GAP;

    for (suffix, core) in [("m", vec!["xms"]), ("d", vec!["xmd"])] {
        let mut names: Vec<String> = ["xmn1", "xmn2", "xmn5", "xmn3"].iter().map(|n| format!("{n}{suffix}")).collect();
        if suffix == "m" {
            names.extend(core.iter().map(|s| s.to_string()));
        } else {
            names.splice(0..0, core.iter().map(|s| s.to_string()));
        }
        let blocks: Vec<Block> = names.iter().map(|n| get(n).map(block_of)).collect::<Result<_, _>>()?;
        x = place_row(&mut row, blocks, x, DEVICE_GAP) + WELL_GAP;
        let pfets: Vec<&Device> =
            ["xmp1", "xmp2", "xmp3"].iter().map(|n| get(&format!("{n}{suffix}"))).collect::<Result<_, _>>()?;
        x = well_group(&mut row, &pfets, &format!("cp{suffix}"), x) + WELL_GAP;
    }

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
    let taps = mim_taps(sizes.cap_side);
    let clear = |x: i64| stubs.iter().all(|s| (s.rect.cx() - x).abs() >= 600);
    let mut cap_x = row_box.x0 + 1000;
    let mut caps = Vec::new();
    for name in ["xcbm", "xcbd"] {
        let device = get(name)?;
        let x = (cap_x..cap_x + 20000)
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
    let cell_top = (channel_y0 + channel.height).max(row_box.y0 + sizes.cap_side + 1000);
    for (device, x) in caps {
        let bottom_y = channel.tracks[&device.nets[1]].cy();
        let top_y = channel.tracks[&device.nets[0]].cy();
        let y = (cell_top - sizes.cap_side - 500).min(bottom_y.min(top_y) - 400);
        if bottom_y.max(top_y) > y + sizes.cap_side - 400 {
            return Err(format!("the tracks of {} do not fit beside its plate", device.name));
        }
        drawing.merge(&mim(&device.name, device.width, bottom_y - y, top_y - y), x, y);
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
