use std::collections::BTreeMap;

/// What sits at one place of the bank's grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Place {
    Branch(usize),
    Dummy,
}

/// One line of active units: its contiguous segment and the branch of each place in it. A line
/// holds the units of one share group and at most two branches, because each line of units
/// carries two top-plate tracks.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub y: i64,
    pub start: i64,
    pub branches: Vec<usize>,
}

impl Line {
    /// The branches of the line in the order of their first unit, which is the order of their tracks.
    pub fn order(&self) -> Vec<usize> {
        let mut order = Vec::new();
        for &branch in &self.branches {
            if !order.contains(&branch) {
                order.push(branch);
            }
        }
        order
    }
}

/// The common-centroid placement of a bank. Coordinates are grid steps about the centre unit; the
/// active area spans columns -half_columns..=half_columns and lines -half_lines..=half_lines, and
/// a ring of dummies one place wide surrounds it. Line 0 holds the parked unit and dummies. Every
/// other line holds the positive branches or the negative ones, and line -y holds the other group
/// of line y. When `mirrored`, branch n-1-k sits at (-x, -y) wherever branch k sits at (x, y).
#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub half_columns: i64,
    pub half_lines: i64,
    pub lines: Vec<Line>,
    pub places: BTreeMap<(i64, i64), Place>,
    pub mirrored: bool,
    pub nodes: usize,
}

impl Placement {
    pub fn units_of(&self, branch: usize) -> Vec<(i64, i64)> {
        self.places.iter().filter(|(_, p)| **p == Place::Branch(branch)).map(|(xy, _)| *xy).collect()
    }
}

pub const SEARCH_NODES: usize = 4_000_000;
const LARGEST_HALF_COLUMNS: i64 = 20;
const LARGEST_HALF_LINES: i64 = 20;
const PATTERNS: usize = 16;
const ATTEMPT_NODES: usize = 200_000;
const EXTRA_LINES: usize = 2;

/// The search's shared count of nodes; every step of every stage spends one.
struct Budget {
    nodes: usize,
    limit: usize,
}

impl Budget {
    fn spend(&mut self) -> bool {
        self.nodes += 1;
        self.nodes <= self.limit
    }
}

// LINES OF ONE GROUP

/// Splits `need` units over `lines`, at least one in each and within each line's room, so that
/// their line-weighted sum is zero. Larger first counts come first, which fills lines.
fn splits(lines: &[i64], need: i64, room: &BTreeMap<i64, i64>, budget: &mut Budget, out: &mut Vec<Vec<i64>>, limit: usize) {
    fn recurse(lines: &[i64], need: i64, moment: i64, room: &BTreeMap<i64, i64>, current: &mut Vec<i64>, out: &mut Vec<Vec<i64>>, budget: &mut Budget, limit: usize) {
        if out.len() >= limit || !budget.spend() {
            return;
        }
        let index = current.len();
        let line = lines[index];
        let free = room[&line];
        if index + 1 == lines.len() {
            if need >= 1 && need <= free && moment + line * need == 0 {
                current.push(need);
                out.push(current.clone());
                current.pop();
            }
            return;
        }
        let rest = &lines[index + 1..];
        let rest_room: i64 = rest.iter().map(|y| room[y]).sum();
        let low = 1.max(need - rest_room);
        let high = free.min(need - rest.len() as i64);
        for count in (low..=high).rev() {
            // Moment bound of the lines left, each holding between one unit and its room
            let moment = moment + line * count;
            let reach_low: i64 = rest.iter().map(|y| (y * 1).min(y * room[y])).sum();
            let reach_high: i64 = rest.iter().map(|y| (y * 1).max(y * room[y])).sum();
            if -moment < reach_low || -moment > reach_high {
                continue;
            }
            current.push(count);
            recurse(lines, need - count, moment, room, current, out, budget, limit);
            current.pop();
        }
    }
    recurse(lines, need, 0, room, &mut Vec::new(), out, budget, limit);
}

/// Every set of `size` lines that holds lines on both sides of the centre, in order.
fn line_sets(lines: &[i64], size: usize) -> Vec<Vec<i64>> {
    fn combinations(lines: &[i64], size: usize, from: usize, chosen: &mut Vec<i64>, out: &mut Vec<Vec<i64>>) {
        if chosen.len() == size {
            if chosen.iter().any(|&y| y > 0) && chosen.iter().any(|&y| y < 0) {
                out.push(chosen.clone());
            }
            return;
        }
        for i in from..lines.len() {
            chosen.push(lines[i]);
            combinations(lines, size, i + 1, chosen, out);
            chosen.pop();
        }
    }
    let mut out = Vec::new();
    combinations(lines, size, 0, &mut Vec::new(), &mut out);
    out
}

struct Group<'a> {
    caps: &'a [(usize, i64)],
    lines: &'a [i64],
    half_columns: i64,
}

impl Group<'_> {
    fn width(&self) -> i64 {
        2 * self.half_columns + 1
    }

    /// Gives each capacitor its lines, at most two capacitors a line, until the columns of the
    /// whole assignment are found.
    fn assign(&self, index: usize, slots: &mut BTreeMap<i64, usize>, room: &mut BTreeMap<i64, i64>, chosen: &mut BTreeMap<i64, Vec<(usize, i64)>>, budget: &mut Budget) -> Option<Vec<Line>> {
        let Some(&(branch, count)) = self.caps.get(index) else {
            let lines: BTreeMap<i64, Vec<(usize, i64)>> = chosen.iter().filter(|(_, e)| !e.is_empty()).map(|(y, e)| (*y, e.clone())).collect();
            return columns_for(&lines, self.half_columns, budget);
        };
        let fewest = 2usize.max(((count + self.width() - 1) / self.width()) as usize);
        let most = self.lines.len().min(fewest + EXTRA_LINES);
        for size in fewest..=most {
            for set in line_sets(self.lines, size) {
                if !budget.spend() {
                    return None;
                }
                if set.iter().any(|y| slots[y] >= 2) {
                    continue;
                }
                let mut found = Vec::new();
                splits(&set, count, room, budget, &mut found, 4);
                for split in found {
                    for (&line, &units) in set.iter().zip(&split) {
                        *slots.get_mut(&line).unwrap() += 1;
                        *room.get_mut(&line).unwrap() -= units;
                        chosen.entry(line).or_default().push((branch, units));
                    }
                    if let Some(lines) = self.assign(index + 1, slots, room, chosen, budget) {
                        return Some(lines);
                    }
                    for (&line, &units) in set.iter().zip(&split) {
                        *slots.get_mut(&line).unwrap() -= 1;
                        *room.get_mut(&line).unwrap() += units;
                        chosen.get_mut(&line).unwrap().pop();
                    }
                }
                if budget.nodes > budget.limit {
                    return None;
                }
            }
        }
        None
    }

    fn place(&self, budget: &mut Budget) -> Option<Vec<Line>> {
        let mut slots: BTreeMap<i64, usize> = self.lines.iter().map(|&y| (y, 0)).collect();
        let mut room: BTreeMap<i64, i64> = self.lines.iter().map(|&y| (y, self.width())).collect();
        self.assign(0, &mut slots, &mut room, &mut BTreeMap::new(), budget)
    }
}

// COLUMNS

/// A way to lay one line: where its segment starts and the column sum of each of its branches.
struct Choice {
    start: i64,
    sums: Vec<(usize, i64)>,
}

/// Every way to lay a line, nearest the centred and evenly spread one first.
fn choices(entries: &[(usize, i64)], half_columns: i64) -> Vec<Choice> {
    let length: i64 = entries.iter().map(|e| e.1).sum();
    let centre_start = -(length / 2);
    let mut found = Vec::new();
    for start in -half_columns..=(half_columns - length + 1) {
        let segment: i64 = (start..start + length).sum();
        let first = entries[0].1;
        if entries.len() == 1 {
            found.push(((start - centre_start).abs(), 0, Choice { start, sums: vec![(entries[0].0, segment)] }));
            continue;
        }
        let low: i64 = (start..start + first).sum();
        let high: i64 = (start + length - first..start + length).sum();
        let spread = (low + high) / 2;
        for sum in low..=high {
            let sums = vec![(entries[0].0, sum), (entries[1].0, segment - sum)];
            found.push(((start - centre_start).abs(), (sum - spread).abs(), Choice { start, sums }));
        }
    }
    found.sort_by_key(|c| (c.0, c.1));
    found.into_iter().map(|c| c.2).collect()
}

/// Lays every line so that each branch's column sum is zero, pruning on the sums that the lines
/// left can still reach.
fn columns_for(lines: &BTreeMap<i64, Vec<(usize, i64)>>, half_columns: i64, budget: &mut Budget) -> Option<Vec<Line>> {
    let keys: Vec<i64> = lines.keys().copied().collect();
    let options: Vec<Vec<Choice>> = keys.iter().map(|y| choices(&lines[y], half_columns)).collect();
    let branches: Vec<usize> = {
        let mut all: Vec<usize> = lines.values().flatten().map(|e| e.0).collect();
        all.sort();
        all.dedup();
        all
    };
    let slot = |branch: usize| branches.iter().position(|&b| b == branch).unwrap();

    // Reach of the lines from each index on
    let mut reach = vec![vec![(0i64, 0i64); branches.len()]; keys.len() + 1];
    for index in (0..keys.len()).rev() {
        reach[index] = reach[index + 1].clone();
        let mut line_low = vec![i64::MAX; branches.len()];
        let mut line_high = vec![i64::MIN; branches.len()];
        let mut present = vec![false; branches.len()];
        for choice in &options[index] {
            for &(branch, sum) in &choice.sums {
                let s = slot(branch);
                present[s] = true;
                line_low[s] = line_low[s].min(sum);
                line_high[s] = line_high[s].max(sum);
            }
        }
        for s in 0..branches.len() {
            if present[s] {
                reach[index][s].0 += line_low[s];
                reach[index][s].1 += line_high[s];
            }
        }
    }

    fn search(index: usize, options: &[Vec<Choice>], reach: &[Vec<(i64, i64)>], slot: &dyn Fn(usize) -> usize, totals: &mut Vec<i64>, picked: &mut Vec<usize>, budget: &mut Budget) -> bool {
        if index == options.len() {
            return totals.iter().all(|&t| t == 0);
        }
        for (i, choice) in options[index].iter().enumerate() {
            if !budget.spend() {
                return false;
            }
            for &(branch, sum) in &choice.sums {
                totals[slot(branch)] += sum;
            }
            let open = totals.iter().zip(&reach[index + 1]).all(|(&t, &(low, high))| t + low <= 0 && t + high >= 0);
            picked.push(i);
            if open && search(index + 1, options, reach, slot, totals, picked, budget) {
                return true;
            }
            picked.pop();
            for &(branch, sum) in &choice.sums {
                totals[slot(branch)] -= sum;
            }
        }
        false
    }

    let mut totals = vec![0i64; branches.len()];
    let mut picked = Vec::new();
    if !search(0, &options, &reach, &slot, &mut totals, &mut picked, budget) {
        return None;
    }

    let mut result = Vec::new();
    for (index, &y) in keys.iter().enumerate() {
        let choice = &options[index][picked[index]];
        let entries = &lines[&y];
        let length: i64 = entries.iter().map(|e| e.1).sum();
        let mut owners = interleave(entries, length);
        if entries.len() == 2 {
            nudge(&mut owners, entries[0].0, choice.start, choice.sums[0].1);
        }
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

// GROUP LINES

/// Line signs for the positive group, one for each distance from the centre: +1 puts the positive
/// group above the centre at that distance. Patterns with the fewest changes of side come first,
/// because every change is a boundary between the groups.
fn patterns(half_lines: i64) -> Vec<Vec<i64>> {
    let count = half_lines as u32;
    let mut all: Vec<(u32, Vec<i64>)> = (0..1u64 << (count - 1))
        .map(|bits| {
            let signs: Vec<i64> = (0..count).map(|i| if i == 0 || bits >> (i - 1) & 1 == 0 { 1 } else { -1 }).collect();
            let changes = signs.windows(2).filter(|w| w[0] != w[1]).count() as u32;
            (changes, signs)
        })
        .filter(|(changes, _)| *changes > 0)
        .collect();
    all.sort();
    all.into_iter().take(PATTERNS).map(|(_, signs)| signs).collect()
}

fn reflect(lines: &[Line], branches: usize) -> Vec<Line> {
    lines
        .iter()
        .map(|line| {
            let length = line.branches.len() as i64;
            Line { y: -line.y, start: -(line.start + length - 1), branches: line.branches.iter().rev().map(|&b| branches - 1 - b).collect() }
        })
        .collect()
}

/// Places the units of a template bank on a common-centroid grid in two share groups. `units[k]`
/// is the unit count of branch k; the centre branch is parked with one unit at the grid centre.
/// The positive branches take lines of their own, and the negative branches the lines opposite,
/// as the mirror image of the positive ones when the counts are odd-symmetric.
pub fn place(units: &[u32]) -> Result<Placement, String> {
    let branches = units.len();
    if branches < 3 || branches % 2 == 0 {
        return Err(format!("a bank needs an odd number of branches, not {branches}"));
    }
    let parked = branches / 2;
    if units[parked] != 1 {
        return Err(format!("the parked branch {} has {} units, not 1", parked + 1, units[parked]));
    }
    if let Some(k) = (0..branches).find(|&k| k != parked && units[k] < 3) {
        let noun = if units[k] == 1 { "unit" } else { "units" };
        return Err(format!(
            "branch {} has {} {noun}, and a shared capacitor needs at least three: two units centred on the grid sit at (x, y) and (-x, -y), which are lines of opposite share groups",
            k + 1,
            units[k]
        ));
    }
    let counts: Vec<i64> = units.iter().map(|&n| n as i64).collect();
    let mirrored = (0..parked).all(|k| counts[k] == counts[branches - 1 - k]);
    let mut positive: Vec<(usize, i64)> = (0..parked).map(|k| (k, counts[k])).collect();
    let mut negative: Vec<(usize, i64)> = (parked + 1..branches).map(|k| (k, counts[k])).collect();
    // The smallest capacitors choose their lines first, so that each takes as few lines as its
    // count allows: their tracks and buses weigh most against their few units.
    positive.sort_by_key(|&(k, n)| (n, k));
    negative.sort_by_key(|&(k, n)| (n, std::cmp::Reverse(k)));
    let group_total = positive.iter().map(|e| e.1).sum::<i64>().max(negative.iter().map(|e| e.1).sum());
    let total: i64 = counts.iter().sum();

    let mut sizes = Vec::new();
    for half_columns in 1..=LARGEST_HALF_COLUMNS {
        for half_lines in 2..=LARGEST_HALF_LINES {
            let width = 2 * half_columns + 1;
            let area = width * (2 * half_lines + 1);
            if half_lines * width >= group_total && area <= 2 * total + 2 * width && half_lines <= 2 * half_columns && half_columns <= 2 * half_lines {
                sizes.push((area, (half_columns - half_lines).abs(), half_columns, half_lines));
            }
        }
    }
    sizes.sort();

    // Each grid and pattern gets an equal share of what is left, so that one hard grid cannot
    // spend the whole search.
    let mut budget = Budget { nodes: 0, limit: 0 };
    for &(_, _, half_columns, half_lines) in &sizes {
        let width = 2 * half_columns + 1;
        let fewest: i64 = positive.iter().chain(&negative).map(|&(_, n)| 2.max((n + width - 1) / width)).max().unwrap_or(2);
        let tracks: i64 = positive.iter().map(|&(_, n)| 2.max((n + width - 1) / width)).sum();
        if fewest > half_lines || tracks > 2 * half_lines {
            continue;
        }
        for signs in patterns(half_lines) {
            if budget.nodes >= SEARCH_NODES {
                return Err(refusal(units, budget.nodes));
            }
            budget.limit = budget.nodes + (SEARCH_NODES - budget.nodes).min(ATTEMPT_NODES);
            let up: Vec<i64> = signs.iter().enumerate().map(|(i, s)| s * (i as i64 + 1)).collect();
            let down: Vec<i64> = up.iter().map(|y| -y).collect();
            let Some(upper) = (Group { caps: &positive, lines: &up, half_columns }).place(&mut budget) else {
                continue;
            };
            let lower = if mirrored {
                reflect(&upper, branches)
            } else {
                match (Group { caps: &negative, lines: &down, half_columns }).place(&mut budget) {
                    Some(lines) => lines,
                    None => continue,
                }
            };

            let mut places = BTreeMap::new();
            for x in -half_columns - 1..=half_columns + 1 {
                for y in -half_lines - 1..=half_lines + 1 {
                    places.insert((x, y), Place::Dummy);
                }
            }
            places.insert((0, 0), Place::Branch(parked));
            let mut lines: Vec<Line> = upper.into_iter().chain(lower).collect();
            for line in &lines {
                for (i, &branch) in line.branches.iter().enumerate() {
                    places.insert((line.start + i as i64, line.y), Place::Branch(branch));
                }
            }
            lines.sort_by_key(|line| line.y);
            return Ok(Placement { half_columns, half_lines, lines, places, mirrored, nodes: budget.nodes });
        }
    }
    Err(format!(
        "no common-centroid placement of the unit counts {units:?} in two share groups was found on grids of up to twice their {total} units and up to {} by {} places",
        2 * LARGEST_HALF_COLUMNS + 1,
        2 * LARGEST_HALF_LINES + 1
    ))
}

fn refusal(units: &[u32], nodes: usize) -> String {
    format!("no common-centroid placement of the unit counts {units:?} in two share groups was found within {nodes} search nodes")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(placement: &Placement, units: &[u32]) {
        let parked = units.len() / 2;
        for (branch, &count) in units.iter().enumerate() {
            let places = placement.units_of(branch);
            assert_eq!(places.len() as u32, count, "branch {}", branch + 1);
            let sx: i64 = places.iter().map(|p| p.0).sum();
            let sy: i64 = places.iter().map(|p| p.1).sum();
            assert_eq!((sx, sy), (0, 0), "centroid of branch {}", branch + 1);
        }
        for line in &placement.lines {
            let order = line.order();
            assert!(order.len() <= 2, "line {} holds {:?}", line.y, order);
            assert!(line.y != 0, "line 0 holds {:?}", order);
            let positive = order.iter().filter(|&&b| b < parked).count();
            assert!(positive == 0 || positive == order.len(), "line {} mixes the groups: {:?}", line.y, order);
        }
        for y in 1..=placement.half_lines {
            let group = |y: i64| placement.lines.iter().find(|l| l.y == y).map(|l| l.branches[0] < parked);
            if let (Some(a), Some(b)) = (group(y), group(-y)) {
                assert_ne!(a, b, "lines {y} and -{y} hold one group");
            }
        }
        let (hx, hy) = (placement.half_columns, placement.half_lines);
        for (&(x, y), place) in &placement.places {
            if x.abs() == hx + 1 || y.abs() == hy + 1 {
                assert_eq!(*place, Place::Dummy, "edge place ({x}, {y})");
            }
        }
        assert_eq!(placement.places[&(0, 0)], Place::Branch(parked));
    }

    fn check_mirror(placement: &Placement, units: &[u32]) {
        assert!(placement.mirrored);
        for (&(x, y), place) in &placement.places {
            let image = placement.places[&(-x, -y)];
            match place {
                Place::Branch(b) => assert_eq!(image, Place::Branch(units.len() - 1 - b), "image of ({x}, {y})"),
                Place::Dummy => assert_eq!(image, Place::Dummy, "image of ({x}, {y})"),
            }
        }
    }

    #[test]
    fn reference_counts_are_mirrored_with_a_common_centroid() {
        let units = [3, 15, 25, 1, 25, 15, 3];
        let placement = place(&units).unwrap();
        check(&placement, &units);
        check_mirror(&placement, &units);
    }

    #[test]
    fn coarser_template_is_mirrored_with_a_common_centroid() {
        let units = [3, 5, 8, 1, 8, 5, 3];
        let placement = place(&units).unwrap();
        check(&placement, &units);
        check_mirror(&placement, &units);
    }

    #[test]
    fn unequal_branches_are_placed_in_both_orders() {
        for units in [[3, 15, 25, 1, 25, 13, 3], [3, 13, 25, 1, 25, 15, 3]] {
            let placement = place(&units).unwrap();
            check(&placement, &units);
            assert!(!placement.mirrored);
        }
    }

    #[test]
    fn unequal_counts_within_a_line_in_both_orders() {
        for units in [[4, 9, 1, 9, 4], [9, 4, 1, 4, 9]] {
            let placement = place(&units).unwrap();
            check(&placement, &units);
            check_mirror(&placement, &units);
        }
    }

    #[test]
    fn fifteen_branches_of_about_four_hundred_units_end_within_the_search_limit() {
        let units = [3, 8, 16, 28, 40, 52, 58, 1, 58, 52, 40, 28, 16, 8, 3];
        match place(&units) {
            Ok(placement) => {
                check(&placement, &units);
                check_mirror(&placement, &units);
                assert!(placement.nodes <= SEARCH_NODES);
            }
            Err(reason) => assert!(reason.contains("search nodes"), "{reason}"),
        }
    }

    #[test]
    fn one_unit_branch_is_refused() {
        let error = place(&[1, 5, 8, 1, 8, 5, 1]).unwrap_err();
        assert!(error.contains("branch 1 has 1 unit,"), "{error}");
    }

    #[test]
    fn two_unit_branch_is_refused_with_its_reason() {
        let error = place(&[2, 18, 88, 144, 1, 144, 88, 18, 2]).unwrap_err();
        assert!(error.contains("branch 1 has 2 units") && error.contains("opposite share groups"), "{error}");
    }

    #[test]
    fn parked_branch_with_two_units_is_refused() {
        assert!(place(&[3, 15, 25, 2, 25, 15, 3]).unwrap_err().contains("parked branch 4 has 2 units"));
    }
}
