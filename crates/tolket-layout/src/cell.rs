use std::collections::{BTreeMap, BTreeSet};

use crate::circuit::{Circuit, Device, Kind};
use crate::devices::{IMPLANT, guard_ring, mim, mim_taps, mosfet, ntap, tap_strip, track_via2, via1, Block, Stub, WELL_MARGIN};
use crate::geometry::{Drawing, Layer, Rect};
use crate::router::{draw_channel, plan_channel};

// PLACEMENT
const DEVICE_GAP: i64 = 800;
const WELL_GAP: i64 = 1400;
const RING_MARGIN: i64 = 900;
const TAP_REACH: i64 = 12000;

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

/// A group of pfets sharing one n-well, tied to `well` by a tap after every stretch of devices
/// up to TAP_REACH long, so that no p+ diffusion lies 15 um or more from a tap (LU.3).
fn well_group(row: &mut Vec<Block>, devices: &[&Device], well: &str, x: i64) -> i64 {
    let start = row.len();
    let tallest = devices.iter().map(|d| d.width).max().unwrap_or(420);
    let tap = || ntap(&format!("tap_{well}"), well, tallest.max(700));
    let mut blocks: Vec<Block> = Vec::new();
    let mut stretch = 0;
    for device in devices {
        let block = block_of(device);
        let width = block.bbox().width() + DEVICE_GAP;
        if stretch > 0 && stretch + width > TAP_REACH {
            blocks.push(tap());
            stretch = 0;
        }
        stretch += width;
        blocks.push(block);
    }
    blocks.push(tap());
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

/// A group of the device row: transistors side by side, or pfets in one n-well tied to a net.
#[derive(Clone, Debug)]
pub enum Group {
    Row(Vec<String>),
    Well(Vec<String>, String),
}

impl Group {
    pub fn row(names: &[&str]) -> Group {
        Group::Row(names.iter().map(|n| n.to_string()).collect())
    }

    pub fn well(names: &[&str], net: &str) -> Group {
        Group::Well(names.iter().map(|n| n.to_string()).collect(), net.to_string())
    }

    pub fn names(&self) -> &[String] {
        match self {
            Group::Row(names) | Group::Well(names, _) => names,
        }
    }
}

/// A cell of one row of transistors in its groups, a met2 channel above it with one track a net,
/// every MIM capacitor over the channel, port pins on their tracks and a p+ guard ring tied to vss.
pub fn row_cell(circuit: &Circuit, groups: &[Group], ports: &[&str]) -> Result<Drawing, String> {
    let get = |name: &str| circuit.device(name).ok_or_else(|| format!("no device {name}"));
    let blocks = |names: &[String]| -> Result<Vec<Block>, String> { names.iter().map(|n| get(n).map(block_of)).collect() };
    let devices = |names: &[String]| -> Result<Vec<&Device>, String> { names.iter().map(|n| get(n)).collect() };

    let placed: Vec<&String> = groups.iter().flat_map(|g| g.names()).collect();
    for device in &circuit.devices {
        let count = placed.iter().filter(|&&n| *n == device.name).count();
        if matches!(device.kind, Kind::Mos(_)) && count != 1 {
            return Err(format!("{} is in {count} groups of the row, not one", device.name));
        }
    }
    let mut row: Vec<Block> = Vec::new();
    let mut x = 0;
    for (index, group) in groups.iter().enumerate() {
        let gap = if index + 1 < groups.len() { WELL_GAP } else { 0 };
        x = match group {
            Group::Row(names) => place_row(&mut row, blocks(names)?, x, DEVICE_GAP) + gap,
            Group::Well(names, net) => well_group(&mut row, &devices(names)?, net, x) + gap,
        };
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
    for port in ports {
        reach.insert(port.to_string(), (ring_inner_x0 - 290, ring_inner_x0 + 600));
    }
    
    let clear = |x: i64| stubs.iter().all(|s| (s.rect.cx() - x).abs() >= 600);
    let mut cap_x = row_box.x0 + 1000;
    let mut caps = Vec::new();
    for device in circuit.devices.iter().filter(|d| d.kind == Kind::Mim) {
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
    for port in ports {
        let track = channel.tracks.get(*port).ok_or_else(|| format!("port {port} has no track"))?;
        drawing.pin(port, Layer::Met2, *track);
    }
    let content = drawing.bbox().ok_or("empty cell")?;
    let inner = Rect::new(ring_inner_x0, row_box.y0 - RING_MARGIN, content.x1 + RING_MARGIN, content.y1 + RING_MARGIN);
    guard_ring(&mut drawing, inner);
    let vss = *channel.tracks.get("vss").ok_or("the cell has no vss track")?;
    via1(&mut drawing, inner.x0 - 145, vss.cy());

    drawing.at_origin().ok_or_else(|| "empty cell".to_string())
}


// STACKED ROWS
const STRIP_CLEARANCE: i64 = 600;
const STRIP_HEIGHT: i64 = 290;
const SPINE: i64 = 340;
const SPINE_PITCH: i64 = 800;
const SPINE_CLEARANCE: i64 = 500;

/// Places one row's groups from x = 0, with the diffusion bottoms on y = 0.
fn place_groups(circuit: &Circuit, groups: &[Group]) -> Result<Vec<Block>, String> {
    let get = |name: &str| circuit.device(name).ok_or_else(|| format!("no device {name}"));
    let mut row: Vec<Block> = Vec::new();
    let mut x = 0;
    for (index, group) in groups.iter().enumerate() {
        let gap = if index + 1 < groups.len() { WELL_GAP } else { 0 };
        x = match group {
            Group::Row(names) => {
                let blocks = names.iter().map(|n| get(n).map(block_of)).collect::<Result<Vec<_>, _>>()?;
                place_row(&mut row, blocks, x, DEVICE_GAP) + gap
            }
            Group::Well(names, net) => {
                let devices = names.iter().map(|n| get(n)).collect::<Result<Vec<_>, _>>()?;
                well_group(&mut row, &devices, net, x) + gap
            }
        };
    }
    Ok(row)
}

fn union(blocks: &[Block]) -> Rect {
    blocks.iter().map(|b| b.bbox()).reduce(|a, b| a.union(&b)).expect("a row has blocks")
}

/// A met3 spine of each net that more than one row uses, near the median of its stubs, at least
/// SPINE_PITCH from the next spine. Its via2 pads keep clear of every via1, whose pads would
/// otherwise leave a notch in the met2 between them.
fn spine_places(rows: &[Vec<Block>]) -> BTreeMap<String, i64> {
    let mut rows_of: BTreeMap<&str, BTreeSet<usize>> = BTreeMap::new();
    let mut places: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
    for (index, row) in rows.iter().enumerate() {
        for stub in row.iter().flat_map(|b| &b.stubs) {
            rows_of.entry(&stub.net).or_default().insert(index);
            places.entry(&stub.net).or_default().push(stub.rect.cx());
        }
    }
    let mut wanted: Vec<(i64, &str)> = Vec::new();
    for (net, rows) in &rows_of {
        if rows.len() > 1 {
            let mut xs = places[net].clone();
            xs.sort();
            wanted.push((xs[xs.len() / 2], net));
        }
    }
    wanted.sort();
    let vias: Vec<i64> = rows.iter().flatten().flat_map(|b| &b.stubs).map(|s| s.rect.cx()).collect();
    let clear = |x: i64| vias.iter().all(|v| (v - x).abs() >= SPINE_CLEARANCE);
    let mut spines = BTreeMap::new();
    let mut last = i64::MIN / 2;
    for (x, net) in wanted {
        let mut x = x.max(last + SPINE_PITCH);
        while !clear(x) {
            x += 100;
        }
        spines.insert(net.to_string(), x);
        last = x;
    }
    spines
}

/// A cell of rows of transistors stacked upward, each row with its met2 channel above it and a p+
/// tap strip between it and the next row. A net that several rows use joins its tracks through a
/// met3 spine. Each port has its pin on the track of the lowest row that uses it.
pub fn rows_cell(circuit: &Circuit, rows: &[Vec<Group>], ports: &[&str]) -> Result<Drawing, String> {
    if circuit.devices.iter().any(|d| d.kind == Kind::Mim) {
        return Err(format!("{}: a cell of stacked rows takes no MIM capacitors", circuit.name));
    }
    let placed: Vec<&String> = rows.iter().flatten().flat_map(|g| g.names()).collect();
    for device in &circuit.devices {
        let count = placed.iter().filter(|&&n| *n == device.name).count();
        if count != 1 {
            return Err(format!("{} is in {count} groups of the rows, not one", device.name));
        }
    }
    let mut blocks: Vec<Vec<Block>> = rows.iter().map(|groups| place_groups(circuit, groups)).collect::<Result<_, _>>()?;
    if blocks.iter().any(|row| row.is_empty()) {
        return Err(format!("{}: a row has no devices", circuit.name));
    }
    let spines = spine_places(&blocks);
    let left = blocks.iter().map(|row| union(row).x0).min().expect("rows");
    let ring_inner_x0 = left - RING_MARGIN;
    let edge = (ring_inner_x0 - 290, ring_inner_x0 + 600);

    let mut pin_row: BTreeMap<&str, usize> = BTreeMap::new();
    for port in ports {
        let row = blocks.iter().position(|row| row.iter().flat_map(|b| &b.stubs).any(|s| s.net == *port));
        pin_row.insert(port, row.ok_or_else(|| format!("port {port} has no device"))?);
    }

    // ROWS AND CHANNELS
    let mut drawing = Drawing::new(&circuit.name);
    let mut channels = Vec::new();
    let mut strips = Vec::new();
    let mut base = 0;
    for (index, row) in blocks.iter_mut().enumerate() {
        if index > 0 {
            let strip_y = channels.last().map(|c: &crate::router::Channel| c.y0 + c.height).expect("a channel below") + STRIP_CLEARANCE;
            strips.push(strip_y);
            base = strip_y + STRIP_HEIGHT + STRIP_CLEARANCE - union(row).y0;
        }
        *row = row.iter().map(|b| b.shift(0, base)).collect();
        let stubs: Vec<Stub> = row.iter().flat_map(|b| b.stubs.iter().cloned()).collect();
        let nets: BTreeSet<&str> = stubs.iter().map(|s| s.net.as_str()).collect();
        let mut reach = BTreeMap::new();
        for (net, &x) in &spines {
            if nets.contains(net.as_str()) {
                reach.insert(net.clone(), (x - SPINE / 2, x + SPINE / 2));
            }
        }
        for (port, &row_index) in &pin_row {
            if row_index == index || (*port == "vss" && nets.contains("vss")) {
                let span = reach.entry(port.to_string()).or_insert(edge);
                *span = (span.0.min(edge.0), span.1.max(edge.1));
            }
        }
        for block in row.iter() {
            drawing.merge(&block.drawing, 0, 0);
        }
        let channel = plan_channel(union(row).y1 + 400, &stubs, &reach);
        draw_channel(&mut drawing, &channel, &stubs)?;
        channels.push(channel);
    }

    // SPINES
    for (net, &x) in &spines {
        let ys: Vec<i64> = channels.iter().filter_map(|c| c.tracks.get(net)).map(|t| t.cy()).collect();
        let (low, high) = (*ys.iter().min().expect("a spine has tracks"), *ys.iter().max().expect("tracks"));
        drawing.add(Layer::Met3, Rect::new(x - SPINE / 2, low - SPINE / 2, x + SPINE / 2, high + SPINE / 2));
        for y in ys {
            track_via2(&mut drawing, x, y);
        }
    }

    // PORTS, STRIPS AND GUARD RING
    for (port, &row_index) in &pin_row {
        drawing.pin(port, Layer::Met2, channels[row_index].tracks[*port]);
    }
    let content = drawing.bbox().ok_or("empty cell")?;
    let bottom = union(&blocks[0]).y0;
    let inner = Rect::new(ring_inner_x0, bottom - RING_MARGIN, content.x1 + RING_MARGIN, content.y1 + RING_MARGIN);
    guard_ring(&mut drawing, inner);
    for y in strips {
        tap_strip(&mut drawing, Rect::new(inner.x0 + 600, y, inner.x1 - 600, y + STRIP_HEIGHT), (inner.x0 - 145, inner.x1 + 145));
        drawing.add(Layer::Psdm, Rect::new(inner.x0, y - IMPLANT, inner.x1, y + STRIP_HEIGHT + IMPLANT));
    }
    for channel in &channels {
        if let Some(vss) = channel.tracks.get("vss") {
            via1(&mut drawing, inner.x0 - 145, vss.cy());
        }
    }

    drawing.at_origin().ok_or_else(|| "empty cell".to_string())
}
