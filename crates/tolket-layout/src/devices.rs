use crate::geometry::{Drawing, Layer, Rect};

// DESIGN RULES (nm)
pub const POLY_END: i64 = 130;
pub const SD: i64 = 300;
pub const LICON: i64 = 170;
pub const LICON_PITCH: i64 = 340;
pub const MCON: i64 = 170;
pub const MCON_PITCH: i64 = 360;
pub const VIA1: i64 = 150;
pub const VIA1_PITCH: i64 = 320;
pub const VIA2: i64 = 200;
pub const VIA2_PITCH: i64 = 400;
pub const VIA3: i64 = 200;
pub const VIA3_PITCH: i64 = 400;
pub const STRIP: i64 = 260;
pub const IMPLANT: i64 = 125;
pub const LVT_MARGIN: i64 = 180;
pub const WELL_MARGIN: i64 = 300;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mos {
    Nfet,
    NfetLvt,
    Pfet,
    PfetLvt,
}

impl Mos {
    pub fn model(self) -> &'static str {
        match self {
            Mos::Nfet => "sky130_fd_pr__nfet_01v8",
            Mos::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            Mos::Pfet => "sky130_fd_pr__pfet_01v8",
            Mos::PfetLvt => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }
}

/// Where a drawn block hands its nets on: a met1 stub whose top edge the router extends.
#[derive(Clone, Debug, PartialEq)]
pub struct Stub {
    pub net: String,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Block {
    pub drawing: Drawing,
    pub stubs: Vec<Stub>,
}

impl Block {
    pub fn shift(&self, dx: i64, dy: i64) -> Block {
        let mut drawing = Drawing::new(&self.drawing.name);
        drawing.merge(&self.drawing, dx, dy);
        Block {
            drawing,
            stubs: self.stubs.iter().map(|s| Stub { net: s.net.clone(), rect: s.rect.shift(dx, dy) }).collect(),
        }
    }

    pub fn bbox(&self) -> Rect {
        self.drawing.bbox().expect("a block has shapes")
    }
}

/// Cuts of size `cut` at `pitch` along a span, centred, at least one.
pub fn cuts_along(lo: i64, hi: i64, cut: i64, pitch: i64) -> Vec<i64> {
    let count = ((hi - lo - cut) / pitch + 1).max(1);
    let span = (count - 1) * pitch + cut;
    // Centred on the 5 nm manufacturing grid, whatever the parity of the span
    let start = lo + (hi - lo - span) / 10 * 5;
    (0..count).map(|i| start + i * pitch).collect()
}

/// Cuts in a rectangle, with the cut's lower-left corners returned.
pub fn cut_array(area: Rect, cut: i64, pitch: i64) -> Vec<Rect> {
    let mut cuts = Vec::new();
    for x in cuts_along(area.x0, area.x1, cut, pitch) {
        for y in cuts_along(area.y0, area.y1, cut, pitch) {
            cuts.push(Rect::new(x, y, x + cut, y + cut));
        }
    }
    cuts
}

/// A via1 with landing pads on met1 and met2, centred on a point.
pub fn via1(drawing: &mut Drawing, cx: i64, cy: i64) {
    drawing.add(Layer::Via1, Rect::centred(cx, cy, VIA1, VIA1));
    drawing.add(Layer::Met1, Rect::centred(cx, cy, STRIP, 320));
    drawing.add(Layer::Met2, Rect::centred(cx, cy, STRIP, 320));
}

/// A via2 with landing pads on met2 and met3.
pub fn via2(drawing: &mut Drawing, cx: i64, cy: i64) {
    drawing.add(Layer::Via2, Rect::centred(cx, cy, VIA2, VIA2));
    drawing.add(Layer::Met2, Rect::centred(cx, cy, 370, 370));
    drawing.add(Layer::Met3, Rect::centred(cx, cy, 370, 370));
}

/// A via3 with landing pads on met3 and met4.
pub fn via3(drawing: &mut Drawing, cx: i64, cy: i64) {
    drawing.add(Layer::Via3, Rect::centred(cx, cy, VIA3, VIA3));
    drawing.add(Layer::Met3, Rect::centred(cx, cy, 400, 400));
    drawing.add(Layer::Met4, Rect::centred(cx, cy, 400, 400));
}

/// A transistor with `fingers` vertical gates of width `width` each, drawn from the lower-left corner
/// of its diffusion. Sources (even diffusion strips) join on a met1 bus below the diffusion and
/// rise on the right; drains (odd strips) join on a met1 bar above the gate bar; the gate is
/// contacted at the left end of a poly bar.
pub fn mosfet(kind: Mos, name: &str, width: i64, length: i64, fingers: i64, nets: [&str; 3]) -> Block {
    let [drain, gate, source] = nets;
    let mut d = Drawing::new(name);
    let pitch = length + SD;
    let diff_right = fingers * length + (fingers + 1) * SD;
    let diff = Rect::new(0, 0, diff_right, width);
    d.add(Layer::Diff, diff);

    // IMPLANTS AND WELL
    match kind {
        Mos::Pfet => {
            d.add(Layer::Psdm, diff.grow(IMPLANT));
            d.add(Layer::Nwell, diff.grow(WELL_MARGIN));
        }
        Mos::PfetLvt => {
            d.add(Layer::Psdm, diff.grow(IMPLANT));
            d.add(Layer::Nwell, diff.grow(WELL_MARGIN));
            d.add(Layer::Lvtn, diff.grow(LVT_MARGIN));
        }
        Mos::Nfet => d.add(Layer::Nsdm, diff.grow(IMPLANT)),
        Mos::NfetLvt => {
            d.add(Layer::Nsdm, diff.grow(IMPLANT));
            d.add(Layer::Lvtn, diff.grow(LVT_MARGIN));
        }
    }

    // GATES
    let bar_y0 = width + 120;
    let bar_y1 = bar_y0 + 350;
    for finger in 0..fingers {
        let x0 = finger * pitch + SD;
        d.add(Layer::Poly, Rect::new(x0, -POLY_END, x0 + length, bar_y1));
    }
    d.add(Layer::Poly, Rect::new(-700, bar_y0, (fingers - 1) * pitch + SD + length, bar_y1));
    let licon = Rect::new(-610, bar_y0 + 90, -440, bar_y0 + 260);
    d.add(Layer::Licon, licon);
    d.add(Layer::Npc, licon.grow(100));
    d.add(Layer::Li, Rect::new(-690, bar_y0 + 10, -440, bar_y0 + 340));
    d.add(Layer::Mcon, Rect::new(-650, bar_y0 + 90, -480, bar_y0 + 260));
    let gate_stub = Rect::new(-710, bar_y0 + 30, -430, bar_y0 + 320);
    d.add(Layer::Met1, gate_stub);

    // SOURCE AND DRAIN STRIPS
    let bus = Rect::new(20, -520, diff_right + 460, -260);
    let drain_bar_y0 = bar_y1 + 50;
    let drain_bar_y1 = drain_bar_y0 + 260;
    let mut drain_strips = Vec::new();
    for region in 0..=fingers {
        let cx = region * pitch + SD / 2;
        let licons = cuts_along(60, width - 60, LICON, LICON_PITCH);
        for &y in &licons {
            d.add(Layer::Licon, Rect::new(cx - LICON / 2, y, cx - LICON / 2 + LICON, y + LICON));
        }
        let li = Rect::new(cx - LICON / 2, licons[0] - 80, cx - LICON / 2 + LICON, licons[licons.len() - 1] + LICON + 80);
        d.add(Layer::Li, li);
        let mcons = cuts_along(li.y0, li.y1, MCON, MCON_PITCH);
        for &y in &mcons {
            d.add(Layer::Mcon, Rect::new(cx - MCON / 2, y, cx - MCON / 2 + MCON, y + MCON));
        }
        let (y0, y1) = (mcons[0] - 60, mcons[mcons.len() - 1] + MCON + 60);
        if region % 2 == 0 {
            d.add(Layer::Met1, Rect::new(cx - STRIP / 2, bus.y0, cx + STRIP / 2, y1));
        } else {
            d.add(Layer::Met1, Rect::new(cx - STRIP / 2, y0, cx + STRIP / 2, drain_bar_y1));
            drain_strips.push(cx);
        }
    }
    let source_riser = Rect::new(diff_right + 200, bus.y0, diff_right + 460, drain_bar_y1);
    d.add(Layer::Met1, bus);
    d.add(Layer::Met1, source_riser);
    let first = drain_strips[0];
    let last = drain_strips[drain_strips.len() - 1];
    let drain_bar = Rect::new(first - STRIP / 2, drain_bar_y0, last + STRIP / 2, drain_bar_y1);
    d.add(Layer::Met1, drain_bar);

    let stubs = vec![
        Stub { net: gate.to_string(), rect: gate_stub },
        Stub { net: drain.to_string(), rect: Rect::new(first - STRIP / 2, drain_bar_y0, first + STRIP / 2, drain_bar_y1) },
        Stub { net: source.to_string(), rect: source_riser },
    ];
    Block { drawing: d, stubs }
}

/// An n+ tap for a well, with its met1 stub.
pub fn ntap(name: &str, net: &str, height: i64) -> Block {
    let mut d = Drawing::new(name);
    let tap = Rect::new(0, 0, 290, height);
    d.add(Layer::Tap, tap);
    d.add(Layer::Nsdm, tap.grow(IMPLANT));
    d.add(Layer::Nwell, tap.grow(WELL_MARGIN));
    let licons = cuts_along(120, height - 120, LICON, LICON_PITCH);
    for &y in &licons {
        d.add(Layer::Licon, Rect::new(60, y, 230, y + LICON));
    }
    let li = Rect::new(60, licons[0] - 80, 230, licons[licons.len() - 1] + LICON + 80);
    d.add(Layer::Li, li);
    let mcons = cuts_along(li.y0, li.y1, MCON, MCON_PITCH);
    for &y in &mcons {
        d.add(Layer::Mcon, Rect::new(60, y, 230, y + MCON));
    }
    let stub = Rect::new(15, mcons[0] - 60, 275, mcons[mcons.len() - 1] + MCON + 60);
    d.add(Layer::Met1, stub);
    Block { drawing: d, stubs: vec![Stub { net: net.to_string(), rect: stub }] }
}

/// A closed p+ tap ring whose inner edge is `inner`, contacted up to met1.
pub fn guard_ring(drawing: &mut Drawing, inner: Rect) {
    let ring = 290;
    let outer = inner.grow(ring);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ];
    for side in sides {
        drawing.add(Layer::Tap, side);
        drawing.add(Layer::Li, side);
        drawing.add(Layer::Met1, side);
    }
    drawing.add(Layer::Psdm, Rect::new(outer.x0 - IMPLANT, outer.y0 - IMPLANT, outer.x1 + IMPLANT, inner.y0 + IMPLANT));
    drawing.add(Layer::Psdm, Rect::new(outer.x0 - IMPLANT, inner.y1 - IMPLANT, outer.x1 + IMPLANT, outer.y1 + IMPLANT));
    drawing.add(Layer::Psdm, Rect::new(outer.x0 - IMPLANT, outer.y0 - IMPLANT, inner.x0 + IMPLANT, outer.y1 + IMPLANT));
    drawing.add(Layer::Psdm, Rect::new(inner.x1 - IMPLANT, outer.y0 - IMPLANT, outer.x1 + IMPLANT, outer.y1 + IMPLANT));

    // CONTACTS ALONG EACH SIDE
    let horizontal = |y0: i64, d: &mut Drawing| {
        for x in cuts_along(outer.x0 + 400, outer.x1 - 400, LICON, 600) {
            d.add(Layer::Licon, Rect::new(x, y0 + 60, x + LICON, y0 + 60 + LICON));
            d.add(Layer::Mcon, Rect::new(x, y0 + 60, x + MCON, y0 + 60 + MCON));
        }
    };
    horizontal(outer.y0, drawing);
    horizontal(inner.y1, drawing);
    let vertical = |x0: i64, d: &mut Drawing| {
        for y in cuts_along(outer.y0 + 400, outer.y1 - 400, LICON, 600) {
            d.add(Layer::Licon, Rect::new(x0 + 60, y, x0 + 60 + LICON, y + LICON));
            d.add(Layer::Mcon, Rect::new(x0 + 60, y, x0 + 60 + MCON, y + MCON));
        }
    };
    vertical(outer.x0, drawing);
    vertical(inner.x1, drawing);
}

/// A horizontal p+ tap strip, contacted to met1 along its length, whose li and met1 run on to
/// `reach` at both ends.
pub fn tap_strip(drawing: &mut Drawing, tap: Rect, reach: (i64, i64)) {
    drawing.add(Layer::Tap, tap);
    drawing.add(Layer::Psdm, tap.grow(IMPLANT));
    let strap = Rect::new(reach.0, tap.y0, reach.1, tap.y1);
    drawing.add(Layer::Li, strap);
    drawing.add(Layer::Met1, strap);
    for x in cuts_along(tap.x0 + 200, tap.x1 - 200, LICON, 600) {
        drawing.add(Layer::Licon, Rect::new(x, tap.y0 + 60, x + LICON, tap.y0 + 60 + LICON));
        drawing.add(Layer::Mcon, Rect::new(x, tap.y0 + 60, x + MCON, tap.y0 + 60 + MCON));
    }
}

/// A via2 on a met2 track of 0.26 um, its met2 pad no taller than the track allows beside its neighbours.
pub fn track_via2(drawing: &mut Drawing, cx: i64, cy: i64) {
    drawing.add(Layer::Via2, Rect::centred(cx, cy, VIA2, VIA2));
    drawing.add(Layer::Met2, Rect::centred(cx, cy, 370, 280));
    drawing.add(Layer::Met3, Rect::centred(cx, cy, 340, 340));
}

/// Where a MIM's plates meet their met2 tracks, relative to the lower-left corner of its capm.
pub struct MimTaps {
    pub bottom_x: i64,
    pub top_x: i64,
    pub right: i64,
}

pub fn mim_taps(side: i64) -> MimTaps {
    let top_x = side + 1340 + 200;
    MimTaps { bottom_x: -640, top_x, right: top_x + 900 }
}

/// A cap_mim_m3_1 of side `side` with its capm's lower-left corner at the origin, drawn over a
/// channel. The bottom plate drops through via2 onto its track at `bottom_y`, to the left of the
/// plate. The top plate reaches out on met4 to a met3 island that keeps 1.34 um from the capm,
/// and drops through via2 onto its track at `top_y`.
pub fn mim(name: &str, side: i64, bottom_y: i64, top_y: i64) -> Drawing {
    let mut d = Drawing::new(name);
    let taps = mim_taps(side);
    let capm = Rect::new(0, 0, side, side);
    d.add(Layer::Capm, capm);
    let plate = capm.grow(140);
    d.add(Layer::Met3, plate);
    for cut in cut_array(capm.grow(-140), VIA3, VIA3_PITCH) {
        d.add(Layer::Via3, cut);
    }
    d.add(Layer::Met4, capm.grow(-75));

    d.add(Layer::Met3, Rect::new(taps.bottom_x - 185, bottom_y - 185, plate.x0 + 10, bottom_y + 185));
    via2(&mut d, taps.bottom_x, bottom_y);

    d.add(Layer::Met4, Rect::new(side - 400, top_y - 200, taps.top_x + 200, top_y + 200));
    via3(&mut d, taps.top_x, top_y);
    d.add(Layer::Met3, Rect::new(taps.top_x - 200, top_y - 200, taps.top_x + 800, top_y + 200));
    via2(&mut d, taps.top_x + 600, top_y);
    d
}
