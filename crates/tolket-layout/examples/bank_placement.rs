use std::time::Instant;

use tolket_layout::placement::{self, SEARCH_NODES};

fn main() {
    let banks: [(&str, Vec<u32>); 3] = [
        ("reference, 4.0 ns at 100 Mb/s", vec![3, 15, 25, 1, 25, 15, 3]),
        ("4.01 ns at 50 Mb/s", vec![2, 18, 88, 144, 1, 144, 88, 18, 2]),
        ("fifteen branches", vec![3, 8, 16, 28, 40, 52, 58, 1, 58, 52, 40, 28, 16, 8, 3]),
    ];
    println!("search limit {SEARCH_NODES} nodes");
    for (name, units) in banks {
        let total: u32 = units.iter().sum();
        let started = Instant::now();
        let result = placement::place(&units);
        let seconds = started.elapsed().as_secs_f64();
        match result {
            Ok(placement) => println!(
                "{name}: {} branches, {total} units, placed on {} by {} in {seconds:.3} s and {} nodes",
                units.len(),
                2 * placement.half_columns + 3,
                2 * placement.half_lines + 3,
                placement.nodes
            ),
            Err(reason) => println!("{name}: {} branches, {total} units, refused in {seconds:.3} s: {reason}", units.len()),
        }
    }
}
