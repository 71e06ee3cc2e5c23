use tolket_layout::circuit::{Circuit, Kind};

fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// The schematic as a SPICE subcircuit. Fingers are written as one device of their total width,
/// which is how LVS compares them after it merges parallel fingers.
pub fn subckt(circuit: &Circuit) -> String {
    let mut text = format!(".subckt {} {}\n", circuit.name, circuit.ports.join(" "));
    for device in &circuit.devices {
        let nets = device.nets.join(" ");
        let line = match device.kind {
            Kind::Mos(kind) => format!(
                "{} {} {} W={} L={} nf=1 m=1\n",
                device.name,
                nets,
                kind.model(),
                um(device.total_width()),
                um(device.length)
            ),
            Kind::Mim => format!(
                "{} {} sky130_fd_pr__cap_mim_m3_1 W={} L={} m={}\n",
                device.name,
                nets,
                um(device.width),
                um(device.length),
                device.fingers
            ),
        };
        text.push_str(&line);
    }
    text.push_str(".ends\n");
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use tolket_layout::boot_switch::{circuit, BootSwitchSizes};

    #[test]
    fn switch_line_carries_total_width() {
        let text = subckt(&circuit(&BootSwitchSizes::default()).unwrap());
        assert!(text.starts_with(".subckt boot_switch in out phi vdd vss\n"));
        assert!(text.contains("xms out gm in vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=1 m=1\n"));
        assert!(text.contains("xcbm cpm cnm sky130_fd_pr__cap_mim_m3_1 W=17 L=17 m=1\n"));
        assert!(text.ends_with(".ends\n"));
    }
}
