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

// NETLIST

fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// The schematic as a SPICE subcircuit. Fingers are written as one device of their total width,
/// which is how LVS compares them after it merges parallel fingers.
pub fn subckt(circuit: &Circuit) -> String {
    netlist(circuit, false)
}

/// The subcircuit for simulation before extraction: as `subckt`, with each transistor's drain and
/// source areas and perimeters from its drawn diffusion strips, which the kit's models otherwise take as zero.
pub fn simulation_subckt(circuit: &Circuit) -> String {
    netlist(circuit, true)
}

fn netlist(circuit: &Circuit, diffusions: bool) -> String {
    let mut text = format!(".subckt {} {}\n", circuit.name, circuit.ports.join(" "));
    text.push_str(&device_lines(circuit, diffusions));
    text.push_str(".ends\n");
    text
}

/// One SPICE line for each device of the circuit, without the subcircuit around them.
pub fn device_lines(circuit: &Circuit, diffusions: bool) -> String {
    let strip = crate::devices::SD as f64 / 1000.0;
    let mut text = String::new();
    for device in &circuit.devices {
        let nets = device.nets.join(" ");
        match device.kind {
            Kind::Mos(kind) => {
                text.push_str(&format!("{} {} {} W={} L={} nf=1 m=1", device.name, nets, kind.model(), um(device.total_width()), um(device.length)));
                if diffusions {
                    let finger = device.width as f64 / 1000.0;
                    let drains = ((device.fingers + 1) / 2) as f64;
                    let sources = (device.fingers / 2 + 1) as f64;
                    text.push_str(&format!(
                        " ad={:.4} as={:.4} pd={:.4} ps={:.4}",
                        drains * strip * finger,
                        sources * strip * finger,
                        drains * 2.0 * (finger + strip),
                        sources * 2.0 * (finger + strip)
                    ));
                }
                text.push('\n');
            }
            Kind::Mim => text.push_str(&format!(
                "{} {} sky130_fd_pr__cap_mim_m3_1 W={} L={} m={}\n",
                device.name,
                nets,
                um(device.width),
                um(device.length),
                device.fingers
            )),
        }
    }
    text
}
