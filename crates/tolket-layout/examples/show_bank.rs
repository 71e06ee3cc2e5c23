fn main() {
    let units: Vec<u32> = std::env::args().skip(1).map(|a| a.parse().unwrap()).collect();
    let p = tolket_layout::placement::place(&units).unwrap();
    for y in (-p.half_lines - 1..=p.half_lines + 1).rev() {
        let row: String = (-p.half_columns - 1..=p.half_columns + 1)
            .map(|x| match p.places[&(x, y)] { tolket_layout::placement::Place::Branch(b) => char::from(b'1' + b as u8), _ => '.' })
            .collect();
        println!("{y:3} {row}");
    }
}
