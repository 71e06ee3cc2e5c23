use tolket_layout::placement::{self, Place};

fn main() {
    let units: Vec<u32> = std::env::args().skip(1).map(|count| count.parse().expect("unit counts")).collect();
    let placement = match placement::place(&units) {
        Ok(placement) => placement,
        Err(reason) => {
            eprintln!("{reason}");
            std::process::exit(1);
        }
    };
    for y in (-placement.half_lines - 1..=placement.half_lines + 1).rev() {
        let line: String = (-placement.half_columns - 1..=placement.half_columns + 1)
            .map(|x| match placement.places[&(x, y)] {
                Place::Branch(branch) => std::char::from_digit(branch as u32 + 1, 36).unwrap_or('?'),
                Place::Dummy => '.',
            })
            .collect();
        println!("{y:3} {line}");
    }
}
