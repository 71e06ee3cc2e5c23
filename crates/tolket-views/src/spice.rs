pub use tolket_layout::circuit::subckt;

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
