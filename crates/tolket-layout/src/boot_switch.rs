use std::collections::BTreeMap;

use crate::circuit::{Circuit, Device, Kind};
use crate::devices::{guard_ring, mim, mosfet, ntap, via1, Block, Mos, Stub, WELL_MARGIN};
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
const CAP_GAP: i64 = 2600;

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
    let row_right = x - WELL_GAP;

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
    let channel_y0 = row_top + 400;
    let caps = [("xcbm", row_box.x0 + 6000), ("xcbd", row_right - sizes.cap_side - 6000)];
    let mut cap_blocks = Vec::new();
    for (name, cap_x) in caps {
        let device = get(name)?;
        cap_blocks.push((mim(name, device.width, &device.nets[0], &device.nets[1]), cap_x));
    }
    let mut shifts = Vec::new();
    for (block, cap_x) in &cap_blocks {
        let clear = |dx: i64| {
            block.stubs.iter().all(|cap| stubs.iter().all(|s| (s.rect.cx() - cap.rect.cx() - dx).abs() >= 600))
        };
        let dx = (0..200).map(|step| cap_x + step * 100).find(|&dx| clear(dx)).ok_or("no clear place for a capacitor")?;
        shifts.push(dx);
    }
    let mut all_stubs = stubs.clone();
    for ((block, _), dx) in cap_blocks.iter().zip(&shifts) {
        all_stubs.extend(block.shift(*dx, 0).stubs);
    }
    let channel = plan_channel(channel_y0, &all_stubs, &reach);
    let cap_y = channel_y0 + channel.height + CAP_GAP;
    let mut all_stubs = stubs.clone();
    let mut placed_caps = Vec::new();
    for ((block, _), dx) in cap_blocks.iter().zip(&shifts) {
        let placed = block.shift(*dx, cap_y);
        all_stubs.extend(placed.stubs.iter().cloned());
        placed_caps.push(placed);
    }
    draw_channel(&mut drawing, &channel, &all_stubs)?;
    for cap in &placed_caps {
        drawing.merge(&cap.drawing, 0, 0);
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
