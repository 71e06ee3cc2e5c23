use crate::devices::Mos;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    Mos(Mos),
    Mim,
}

/// One device of a cell's schematic. Transistor nets are drain, gate, source and body; a MIM's are
/// its top plate then its bottom plate. Widths and lengths are in nm, `width` per finger.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub nets: Vec<String>,
    pub width: i64,
    pub length: i64,
    pub fingers: i64,
}

impl Device {
    pub fn mos(kind: Mos, name: &str, nets: [&str; 4], width: i64, length: i64, fingers: i64) -> Device {
        Device {
            name: name.to_string(),
            kind: Kind::Mos(kind),
            nets: nets.iter().map(|n| n.to_string()).collect(),
            width,
            length,
            fingers,
        }
    }

    pub fn mim(name: &str, top: &str, bottom: &str, side: i64) -> Device {
        Device {
            name: name.to_string(),
            kind: Kind::Mim,
            nets: vec![top.to_string(), bottom.to_string()],
            width: side,
            length: side,
            fingers: 1,
        }
    }

    pub fn total_width(&self) -> i64 {
        self.width * self.fingers
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl Circuit {
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }
}
