use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Nsdm,
    Psdm,
    Lvtn,
    Npc,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Capm => (89, 44),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Npc => (95, 20),
        }
    }

    /// Routing layers carry labels and pins on datatypes 5 and 16.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }
}

/// A rectangle in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }

    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

/// A label that names a net, placed on a routing layer in the top cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

/// A port of a cell: its name and the metal that carries it.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A flat drawing: shapes by layer, net labels and ports.
#[derive(Clone, Debug, Default)]
pub struct Drawing {
    pub name: String,
    pub shapes: BTreeMap<Layer, Vec<Rect>>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
}

impl Drawing {
    pub fn new(name: &str) -> Drawing {
        Drawing { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.entry(layer).or_default().push(rect);
    }

    pub fn label(&mut self, text: &str, layer: Layer, x: i64, y: i64) {
        self.labels.push(Label { text: text.to_string(), layer, x, y });
    }

    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.label(name, layer, rect.cx(), rect.cy());
        self.pins.push(Pin { name: name.to_string(), layer, rect });
    }

    pub fn merge(&mut self, other: &Drawing, dx: i64, dy: i64) {
        for (layer, rects) in &other.shapes {
            for rect in rects {
                self.add(*layer, rect.shift(dx, dy));
            }
        }
    }

    /// The shapes and pins moved so that the bounding box starts at the origin, as a cell is written.
    pub fn at_origin(&self) -> Option<Drawing> {
        let bbox = self.bbox()?;
        let mut placed = Drawing::new(&self.name);
        placed.merge(self, -bbox.x0, -bbox.y0);
        for pin in &self.pins {
            placed.pin(&pin.name, pin.layer, pin.rect.shift(-bbox.x0, -bbox.y0));
        }
        Some(placed)
    }

    /// The drawing reflected about its own bounding box, across the vertical axis, the horizontal one or both.
    pub fn reflected(&self, across_x: bool, across_y: bool) -> Drawing {
        let Some(bbox) = self.bbox() else { return self.clone() };
        let flip = |r: &Rect| {
            let (x0, x1) = if across_x { (bbox.x0 + bbox.x1 - r.x1, bbox.x0 + bbox.x1 - r.x0) } else { (r.x0, r.x1) };
            let (y0, y1) = if across_y { (bbox.y0 + bbox.y1 - r.y1, bbox.y0 + bbox.y1 - r.y0) } else { (r.y0, r.y1) };
            Rect::new(x0, y0, x1, y1)
        };
        let mut out = Drawing::new(&self.name);
        for (layer, rects) in &self.shapes {
            for rect in rects {
                out.add(*layer, flip(rect));
            }
        }
        for pin in &self.pins {
            out.pin(&pin.name, pin.layer, flip(&pin.rect));
        }
        out
    }

    /// The shapes and pins moved by (dx, dy), without the labels.
    pub fn shifted(&self, dx: i64, dy: i64) -> Drawing {
        let mut out = Drawing::new(&self.name);
        out.merge(self, dx, dy);
        out.pins = self.pins.iter().map(|p| Pin { name: p.name.clone(), layer: p.layer, rect: p.rect.shift(dx, dy) }).collect();
        out
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.values().flatten().fold(None, |acc: Option<Rect>, r| Some(acc.map_or(*r, |a| a.union(r))))
    }

    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        layers
            .iter()
            .filter_map(|layer| self.shapes.get(layer))
            .flatten()
            .fold(None, |acc: Option<Rect>, r| Some(acc.map_or(*r, |a| a.union(r))))
    }
}
