use std::collections::BTreeMap;

/// What sits at one place of the bank's grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Place {
    Branch(usize),
    Dummy,
}

/// One line of active units: its contiguous segment and the branch of each place in it. A line
/// holds at most two branches, because each line of units carries two top-plate tracks.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub y: i64,
    pub start: i64,
    pub branches: Vec<usize>,
}

/// The common-centroid placement of a bank. Coordinates are grid steps about the centre unit; the
/// active area spans columns -half_columns..=half_columns and lines -half_lines..=half_lines, and
/// a ring of dummies one place wide surrounds it.
#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub half_columns: i64,
    pub half_lines: i64,
    pub lines: Vec<Line>,
    pub places: BTreeMap<(i64, i64), Place>,
}

impl Placement {
    pub fn units_of(&self, branch: usize) -> Vec<(i64, i64)> {
        self.places.iter().filter(|(_, p)| **p == Place::Branch(branch)).map(|(xy, _)| *xy).collect()
    }
}

const SEARCH_NODES: usize = 20_000_000;
const COLUMN_NODES: usize = 20_000;
const LARGEST_HALF_COLUMNS: i64 = 20;
const LARGEST_HALF_LINES: i64 = 20;

/// Lines of units for each branch: the line sets it may use, and how its units split over them.
struct Lines<'a> {
    counts: &'a [i64],
    half_lines: i64,
    nodes: usize,
}

impl Lines<'_> {
    /// Splits `need` units over `lines`, at least one in each, so that their line-weighted sum is
    /// zero, within each line's room.
    fn splits(lines: &[i64], need: i64, room: &BTreeMap<i64, i64>) -> Vec<Vec<i64>> {
        fn recurse(lines: &[i64], need: i64, weight: i64, room: &BTreeMap<i64, i64>, current: &mut Vec<i64>, out: &mut Vec<Vec<i64>>) {
            let line = lines[current.len()];
            let free = room[&line];
            if current.len() + 1 == lines.len() {
                if need >= 1 && need <= free && weight + line * need == 0 {
                    current.push(need);
                    out.push(current.clone());
                    current.pop();
                }
                return;
            }
            let left = (lines.len() - current.len() - 1) as i64;
            for count in 1..=free.min(need - left) {
                current.push(count);
                recurse(lines, need - count, weight + line * count, room, current, out);
                current.pop();
            }
        }
        let mut out = Vec::new();
        recurse(lines, need, 0, room, &mut Vec::new(), &mut out);
        out
    }

    fn sets(&self) -> Vec<Vec<i64>> {
        let lines: Vec<i64> = (-self.half_lines..=self.half_lines).collect();
        let mut sets = Vec::new();
        fn combinations(lines: &[i64], size: usize, from: usize, chosen: &mut Vec<i64>, out: &mut Vec<Vec<i64>>) {
            if chosen.len() == size {
                out.push(chosen.clone());
                return;
            }
            for i in from..lines.len() {
                chosen.push(lines[i]);
                combinations(lines, size, i + 1, chosen, out);
                chosen.pop();
            }
        }
        for size in 1..=3usize.min(lines.len()) {
            combinations(&lines, size, 0, &mut Vec::new(), &mut sets);
        }
        sets
    }

    /// Gives each branch in `order` its lines, at most two branches a line, until `accept` takes
    /// the whole assignment.
    fn assign(
        &mut self,
        order: &[usize],
        slots: &mut BTreeMap<i64, usize>,
        room: &mut BTreeMap<i64, i64>,
        chosen: &mut BTreeMap<i64, Vec<(usize, i64)>>,
        sets: &[Vec<i64>],
        accept: &mut dyn FnMut(&BTreeMap<i64, Vec<(usize, i64)>>) -> bool,
    ) -> bool {
        let Some((&branch, rest)) = order.split_first() else { return accept(chosen) };
        for set in sets {
            self.nodes += 1;
            if self.nodes > SEARCH_NODES {
                return false;
            }
            if set.iter().any(|y| slots[y] >= 2) {
                continue;
            }
            for split in Self::splits(set, self.counts[branch], room) {
                for (&line, &count) in set.iter().zip(&split) {
                    *slots.get_mut(&line).unwrap() += 1;
                    *room.get_mut(&line).unwrap() -= count;
                    chosen.entry(line).or_default().push((branch, count));
                }
                if self.assign(rest, slots, room, chosen, sets, accept) {
                    return true;
                }
                for (&line, &count) in set.iter().zip(&split) {
                    *slots.get_mut(&line).unwrap() -= 1;
                    *room.get_mut(&line).unwrap() += count;
                    chosen.get_mut(&line).unwrap().pop();
                }
            }
        }
        false
    }
}

/// A way to lay one line: where its segment starts and the column sum of its first branch.
struct Choice {
    start: i64,
    first_sum: i64,
}

/// Every way to lay a line, nearest the centred and evenly spread one first. In line 0 the
/// parked unit keeps column 0 and the line's branch takes the rest of the segment.
fn choices(y: i64, entries: &[(usize, i64)], half_columns: i64) -> Vec<Choice> {
    let length: i64 = entries.iter().map(|e| e.1).sum::<i64>() + if y == 0 { 1 } else { 0 };
    let centre_start = -(length / 2);
    let mut found = Vec::new();
    for start in -half_columns..=(half_columns - length + 1) {
        let segment: i64 = (start..start + length).sum();
        if y == 0 {
            if start > 0 || start + length - 1 < 0 {
                continue;
            }
            found.push(((start - centre_start).abs(), 0, Choice { start, first_sum: segment }));
            continue;
        }
        let first = entries[0].1;
        let low: i64 = (start..start + first).sum();
        let high: i64 = (start + length - first..start + length).sum();
        let spread = (low + high) / 2;
        for sum in low..=high {
            if entries.len() == 1 && sum != low {
                continue;
            }
            found.push(((start - centre_start).abs(), (sum - spread).abs(), Choice { start, first_sum: sum }));
        }
    }
    found.sort_by_key(|c| (c.0, c.1));
    found.into_iter().map(|c| c.2).collect()
}

fn add_sums(choice: &Choice, y: i64, entries: &[(usize, i64)], totals: &mut [i64], sign: i64) {
    let length: i64 = entries.iter().map(|e| e.1).sum::<i64>() + if y == 0 { 1 } else { 0 };
    let segment: i64 = (choice.start..choice.start + length).sum();
    if y == 0 || entries.len() == 1 {
        totals[entries[0].0] += sign * segment;
    } else {
        totals[entries[0].0] += sign * choice.first_sum;
        totals[entries[1].0] += sign * (segment - choice.first_sum);
    }
}

/// Lays every line so that each branch's column sum is zero.
fn columns_for(lines: &BTreeMap<i64, Vec<(usize, i64)>>, half_columns: i64, branches: usize, parked: usize) -> Option<Vec<Line>> {
    let keys: Vec<i64> = lines.keys().copied().collect();
    let options: Vec<Vec<Choice>> = keys.iter().map(|y| choices(*y, &lines[y], half_columns)).collect();

    fn search(index: usize, keys: &[i64], options: &[Vec<Choice>], lines: &BTreeMap<i64, Vec<(usize, i64)>>, totals: &mut Vec<i64>, picked: &mut Vec<usize>, nodes: &mut usize) -> bool {
        if index == keys.len() {
            return totals.iter().all(|&t| t == 0);
        }
        for (i, choice) in options[index].iter().enumerate() {
            *nodes += 1;
            if *nodes > COLUMN_NODES {
                return false;
            }
            let entries = &lines[&keys[index]];
            add_sums(choice, keys[index], entries, totals, 1);
            picked.push(i);
            if search(index + 1, keys, options, lines, totals, picked, nodes) {
                return true;
            }
            picked.pop();
            add_sums(choice, keys[index], entries, totals, -1);
        }
        false
    }

    let mut totals = vec![0i64; branches];
    let mut picked = Vec::new();
    let mut nodes = 0;
    if !search(0, &keys, &options, lines, &mut totals, &mut picked, &mut nodes) {
        return None;
    }

    let mut result = Vec::new();
    for (index, &y) in keys.iter().enumerate() {
        let choice = &options[index][picked[index]];
        let entries = &lines[&y];
        let owners = if y == 0 {
            let length = entries.iter().map(|e| e.1).sum::<i64>() + 1;
            (0..length).map(|i| if choice.start + i == 0 { parked } else { entries[0].0 }).collect()
        } else {
            let length: i64 = entries.iter().map(|e| e.1).sum();
            let mut owners = interleave(entries, length);
            if entries.len() == 2 {
                nudge(&mut owners, entries[0].0, choice.start, choice.first_sum);
            }
            owners
        };
        result.push(Line { y, start: choice.start, branches: owners });
    }
    Some(result)
}

/// Spreads two branches along a segment as evenly as their counts allow.
fn interleave(entries: &[(usize, i64)], length: i64) -> Vec<usize> {
    if entries.len() == 1 {
        return vec![entries[0].0; length as usize];
    }
    let (first, count) = entries[0];
    let second = entries[1].0;
    (0..length).map(|i| if ((i + 1) * count) / length > (i * count) / length { first } else { second }).collect()
}

/// Swaps neighbouring places until the first branch's column sum is `target`.
fn nudge(owners: &mut [usize], first: usize, start: i64, target: i64) {
    let sum = |owners: &[usize]| -> i64 { owners.iter().enumerate().filter(|(_, &b)| b == first).map(|(i, _)| start + i as i64).sum() };
    let mut current = sum(owners);
    while current != target {
        let right = current < target;
        let step = (0..owners.len() - 1).find(|&i| {
            if right {
                owners[i] == first && owners[i + 1] != first
            } else {
                owners[i] != first && owners[i + 1] == first
            }
        });
        let i = step.expect("a reachable sum has a swap toward it");
        owners.swap(i, i + 1);
        current = sum(owners);
    }
}

/// Places the units of a template bank on a common-centroid grid. `units[k]` is the unit count of
/// branch k; the centre branch is parked with one unit at the grid centre. Each line of units
/// holds at most two branches, because a line carries two top-plate tracks.
pub fn place(units: &[u32]) -> Result<Placement, String> {
    let branches = units.len();
    if branches < 3 || branches % 2 == 0 {
        return Err(format!("a bank needs an odd number of branches, not {branches}"));
    }
    let parked = branches / 2;
    if units[parked] != 1 {
        return Err(format!("the parked branch {} has {} units, not 1", parked + 1, units[parked]));
    }
    if let Some(k) = (0..branches).find(|&k| k != parked && units[k] < 2) {
        return Err(format!("branch {} has {} unit, and a shared capacitor needs at least two", k + 1, units[k]));
    }
    let counts: Vec<i64> = units.iter().map(|&n| n as i64).collect();
    let total: i64 = counts.iter().sum();

    let mut sizes = Vec::new();
    for half_columns in 1..=LARGEST_HALF_COLUMNS {
        for half_lines in 1..=LARGEST_HALF_LINES {
            let area = (2 * half_columns + 1) * (2 * half_lines + 1);
            if area >= total && area <= 2 * total && half_lines <= 2 * half_columns && half_columns <= 2 * half_lines {
                sizes.push((area, (half_columns - half_lines).abs(), half_columns, half_lines));
            }
        }
    }
    sizes.sort();

    let mut order: Vec<usize> = (0..branches).filter(|&k| k != parked).collect();
    order.sort_by_key(|&k| (std::cmp::Reverse(counts[k]), k));
    for (_, _, half_columns, half_lines) in sizes {
        let width = 2 * half_columns + 1;
        let mut search = Lines { counts: &counts, half_lines, nodes: 0 };
        let sets = search.sets();
        let mut slots: BTreeMap<i64, usize> = (-half_lines..=half_lines).map(|y| (y, usize::from(y == 0))).collect();
        let mut room: BTreeMap<i64, i64> = (-half_lines..=half_lines).map(|y| (y, width - i64::from(y == 0))).collect();
        let mut chosen = BTreeMap::new();
        let mut placed = None;
        let mut accept = |chosen: &BTreeMap<i64, Vec<(usize, i64)>>| {
            let mut lines: BTreeMap<i64, Vec<(usize, i64)>> =
                chosen.iter().filter(|(_, e)| !e.is_empty()).map(|(y, e)| (*y, e.clone())).collect();
            lines.entry(0).or_default();
            if lines[&0].is_empty() {
                lines.get_mut(&0).unwrap().push((parked, 0));
            }
            placed = columns_for(&lines, half_columns, branches, parked);
            placed.is_some()
        };
        if !search.assign(&order, &mut slots, &mut room, &mut chosen, &sets, &mut accept) {
            continue;
        }
        let placed = placed.expect("an accepted assignment has its columns");

        let mut places = BTreeMap::new();
        for x in -half_columns - 1..=half_columns + 1 {
            for y in -half_lines - 1..=half_lines + 1 {
                places.insert((x, y), Place::Dummy);
            }
        }
        let mut lines = Vec::new();
        for line in placed {
            for (i, &branch) in line.branches.iter().enumerate() {
                places.insert((line.start + i as i64, line.y), Place::Branch(branch));
            }
            lines.push(line);
        }
        lines.sort_by_key(|line| line.y);
        return Ok(Placement { half_columns, half_lines, lines, places });
    }
    Err(format!(
        "no common-centroid placement of the unit counts {units:?} was found on grids of up to twice their {total} units and up to {} by {} places",
        2 * LARGEST_HALF_COLUMNS + 1,
        2 * LARGEST_HALF_LINES + 1
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(placement: &Placement, units: &[u32]) {
        for (branch, &count) in units.iter().enumerate() {
            let places = placement.units_of(branch);
            assert_eq!(places.len() as u32, count, "branch {}", branch + 1);
            let sx: i64 = places.iter().map(|p| p.0).sum();
            let sy: i64 = places.iter().map(|p| p.1).sum();
            assert_eq!((sx, sy), (0, 0), "centroid of branch {}", branch + 1);
        }
        for line in &placement.lines {
            let mut distinct = line.branches.clone();
            distinct.sort();
            distinct.dedup();
            assert!(distinct.len() <= 2, "line {} holds {:?}", line.y, distinct);
        }
        let (hx, hy) = (placement.half_columns, placement.half_lines);
        for (&(x, y), place) in &placement.places {
            if x.abs() == hx + 1 || y.abs() == hy + 1 {
                assert_eq!(*place, Place::Dummy, "edge place ({x}, {y})");
            }
        }
        assert_eq!(placement.places[&(0, 0)], Place::Branch(units.len() / 2));
    }

    #[test]
    fn reference_counts_have_a_common_centroid() {
        let units = [3, 15, 25, 1, 25, 15, 3];
        let placement = place(&units).unwrap();
        check(&placement, &units);
    }

    #[test]
    fn coarser_template_has_a_common_centroid() {
        let units = [2, 5, 8, 1, 8, 5, 2];
        let placement = place(&units).unwrap();
        check(&placement, &units);
    }

    #[test]
    fn one_unit_branch_is_refused() {
        let error = place(&[1, 5, 8, 1, 8, 5, 1]).unwrap_err();
        assert!(error.contains("branch 1 has 1 unit"), "{error}");
    }

    #[test]
    fn unequal_branches_are_placed_in_both_orders() {
        for units in [[3, 15, 25, 1, 25, 13, 3], [3, 13, 25, 1, 25, 15, 3]] {
            let placement = place(&units).unwrap();
            check(&placement, &units);
        }
    }

    #[test]
    fn parked_branch_with_two_units_is_refused() {
        assert!(place(&[3, 15, 25, 2, 25, 15, 3]).unwrap_err().contains("parked branch 4 has 2 units"));
    }
}
