use std::collections::BTreeMap;

use crate::device::{terminals, unit, DeviceKind, UnitParams};
use crate::parse::parse_pattern;
use crate::geom::{grid_down, grid_up, Geometry, Rect, GRID_NM};
use crate::tech::Tech;
use crate::tile::{Cap, Group, Jumper, Kind, LabelNets, Port, Riser, Ring, Slot, TileDescription, Track, DUMMY};

pub const RINGS: &[&str] = &["ptap", "ntap"];

/// Metal2 bus width and pitch, and the space from a row's slot edge to the
/// centre of its first bus. The pitch is the least at which two Metal1
/// stubs that end on adjacent buses in one column keep M1.b, a via's reach
/// past each bus and 0.18 um between; the width leaves M2.b, 0.21 um, between
/// buses. The first bus lies half a pitch out, so the groups of two rows
/// that face each other keep the pitch.
pub const TRACK_WIDTH: i64 = 260;
pub const TRACK_PITCH: i64 = 470;
pub const TRACK_FIRST: i64 = TRACK_PITCH / 2;
pub const RISER_WIDTH: i64 = 300;
pub const RISER_SPREAD: i64 = 2500;
/// a Via1 or Via2 cut and its endcap: 0.19 / 2 + 0.05
pub const VIA_REACH: i64 = 145;
pub const RING_WIDTH: i64 = 300;
/// The space from the slots and buses to the ring's Activ. Around MOS units
/// it is 0.3 um, which signoff's DRC passes; around an rhigh block 0.3 um
/// put the block's pSD under pSD.b from the ring's, so resistor and MIM
/// tiles keep 0.5 um.
pub const RING_SPACE: i64 = 300;
pub const RING_SPACE_WIDE: i64 = 500;

pub fn ring_space(device: DeviceKind) -> i64 {
    match device {
        DeviceKind::Mos => RING_SPACE,
        DeviceKind::Resistor | DeviceKind::Capacitor => RING_SPACE_WIDE,
    }
}

/// Bounds of one array: its pattern in rows and columns, and the array as
/// drawn, dummies included, in slots, gates and side. A unit of many
/// fingers draws as much as as many slots, so gates are bounded too.
pub const MAX_ROWS: usize = 16;
pub const MAX_COLUMNS: usize = 64;
pub const MAX_SLOTS: usize = 1024;
pub const MAX_GATES: i64 = 4096;
pub const MAX_DUMMIES: usize = 8;
/// The largest side of a cell. 5 mm is far past any matched array, and
/// stops a slip in a unit's size from drawing a ring and a file as large.
pub const MAX_SIDE: i64 = 5_000_000;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ArraySpec {
    pub cell: String,
    pub unit: UnitParams,
    pub pattern: Vec<Vec<char>>,
    pub dummies: usize,
    pub ring: String,
    pub kind: Option<Kind>,
    /// The groups of a tile that holds several, each label with its own
    /// nets; none for a tile of one group whose nets follow its labels.
    pub groups: Vec<GroupSpec>,
}

/// A group of a tile: its role, its kind and its labels with their nets.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GroupSpec {
    pub name: String,
    pub kind: Kind,
    pub labels: Vec<LabelNets>,
}

fn is_net_name(name: &str) -> bool {
    let mut chars = name.chars();
    chars.next().is_some_and(|c| c.is_ascii_alphabetic()) && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// The groups against the pattern: each label of one group only, one
/// letter that the pattern uses, a net on every terminal; a common-centroid
/// or interdigitated group of two labels or more, a single group of one.
fn check_groups(spec: &ArraySpec) -> Result<(), String> {
    let device = spec.unit.kind();
    let mut seen: Vec<&str> = Vec::new();
    let mut names: Vec<&str> = Vec::new();
    for g in &spec.groups {
        if !is_net_name(&g.name) || names.contains(&g.name.as_str()) {
            return Err(format!("--group: '{}' is no name of its own", g.name));
        }
        names.push(&g.name);
        let wanted = if g.kind == Kind::Single { 1..=1 } else { 2..=usize::MAX };
        if !wanted.contains(&g.labels.len()) {
            return Err(format!("--group: {} is {} and has {} labels", g.name, g.kind.name(), g.labels.len()));
        }
        for l in &g.labels {
            let letter = l.name.chars().next().filter(|c| l.name.len() == 1 && c.is_ascii_uppercase());
            if letter.is_none() || seen.contains(&l.name.as_str()) {
                return Err(format!("--group: label '{}' of {} is no letter of its own", l.name, g.name));
            }
            if !spec.pattern.iter().flatten().any(|c| Some(*c) == letter) {
                return Err(format!("--group: label {} of {} stands nowhere in the pattern", l.name, g.name));
            }
            seen.push(&l.name);
            for terminal in terminals(device) {
                match l.nets.get(*terminal) {
                    Some(net) if is_net_name(net) => {}
                    _ => return Err(format!("--group: label {} of {} has no net on its {terminal}", l.name, g.name)),
                }
            }
        }
    }
    if !spec.groups.is_empty() {
        if let Some(c) = spec.pattern.iter().flatten().find(|c| !seen.contains(&c.to_string().as_str())) {
            return Err(format!("--pattern: {c} is a label of no group"));
        }
    }
    // the centroid check tells labels apart by their nets
    let all: Vec<&LabelNets> = spec.groups.iter().flat_map(|g| g.labels.iter()).collect();
    for (i, a) in all.iter().enumerate() {
        if let Some(b) = all[i + 1..].iter().find(|b| b.nets == a.nets) {
            return Err(format!("--group: labels {} and {} have the same nets", a.name, b.name));
        }
    }
    Ok(())
}

pub fn check_cell_name(name: &str) -> Result<(), String> {
    let mut chars = name.chars();
    let first_ok = chars
        .next()
        .is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first_ok || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!(
            "-o: '{name}' is no cell name (a letter or _, then letters, digits or _)"
        ));
    }
    Ok(())
}


/// A length rounded up to an even number of grid steps.
fn even_steps(nm: i64) -> i64 {
    let step = 2 * GRID_NM;
    (nm + step - 1).div_euclid(step) * step
}

/// Which way each slot is mirrored: `flipv` alternates with each label's own
/// occurrence, counted along each row and on from row to row, and `fliph`
/// with the row. Counting on across rows balances a label that has one
/// unit in each row, as in `AB/BA`.
pub fn transforms(grid: &[Vec<String>]) -> Vec<Vec<(bool, bool)>> {
    let mut seen: BTreeMap<&str, usize> = BTreeMap::new();
    grid.iter()
        .enumerate()
        .map(|(r, row)| {
            row.iter()
                .map(|label| {
                    let k = seen.entry(label.as_str()).or_insert(0);
                    let flipv = *k % 2 == 1;
                    *k += 1;
                    (flipv, r % 2 == 1)
                })
                .collect()
        })
        .collect()
}

/// Where a terminal of a slot meets its bus: the row, the side of the row,
/// the strip's x and the net.
struct Reach {
    row: usize,
    above: bool,
    x: i64,
    net: String,
    through: bool,
}

/// Centres of the Metal2 lanes over a row of MOS units, from the slot's
/// bottom edge. Each takes a via inside the source and drain strips, and
/// lies at least TRACK_FIRST inside the slot, which keeps it one track
/// pitch from a bus beside the row and from a lane of the next row.
fn over_lanes(unit: &crate::device::Unit) -> Vec<i64> {
    let Some((y0, y1)) = unit.through else {
        return Vec::new();
    };
    let lo = (y0 + VIA_REACH).max(unit.slot.y0 + TRACK_FIRST) - unit.slot.y0;
    let hi = (y1 - VIA_REACH).min(unit.slot.y1 - TRACK_FIRST) - unit.slot.y0;
    (0..).map(|k| lo + k * TRACK_PITCH).take_while(|y| *y <= hi).collect()
}

/// A net's bus in its group: the track index counted from the row, and the
/// span of an inner net's segment.
struct Bus {
    net: String,
    index: usize,
    x0: i64,
    x1: i64,
}

/// Tracks of one bus group, nearest the row first: a bus of its own for
/// each port net, then the inner nets of resistor chains packed by the
/// left-edge rule, since each spans only the units that it joins.
fn pack_group(ports: &[String], inner: &[(String, i64, i64)], space: i64) -> Vec<Bus> {
    let mut out: Vec<Bus> = ports
        .iter()
        .enumerate()
        .map(|(index, net)| Bus { net: net.clone(), index, x0: i64::MIN, x1: i64::MAX })
        .collect();
    let mut sorted: Vec<&(String, i64, i64)> = inner.iter().collect();
    sorted.sort_by_key(|(n, x0, _)| (*x0, n.clone()));
    let mut ends: Vec<i64> = Vec::new();
    for (net, x0, x1) in sorted {
        let free = ends.iter().position(|&e| e + space <= *x0);
        let index = match free {
            Some(k) => {
                ends[k] = *x1;
                k
            }
            None => {
                ends.push(*x1);
                ends.len() - 1
            }
        };
        out.push(Bus { net: net.clone(), index: ports.len() + index, x0: *x0, x1: *x1 });
    }
    out
}

/// One channel for the buses above a row and below the next, or none. The
/// two groups' nets are ordered so that wherever a stub from the lower row
/// and one from the upper row meet in a column on different nets, the lower
/// row's bus lies nearer its row: nets of the lower row alone first, then
/// those of both, then those of the upper row alone, each in port order
/// unless a column asks otherwise. None where the groups hold inner nets,
/// the columns ask for a cycle, or one channel is no narrower than two.
fn channel(lower: &[Bus], upper: &[Bus], below: &[&Reach], above: &[&Reach], clearance: i64) -> Option<Vec<Bus>> {
    if lower.iter().chain(upper).any(|b| b.x0 != i64::MIN) {
        return None;
    }
    let mut nets: Vec<(usize, usize, &String)> = Vec::new();
    for (b, in_lower) in lower.iter().map(|b| (b, true)).chain(upper.iter().map(|b| (b, false))) {
        if nets.iter().any(|(_, _, n)| *n == &b.net) {
            continue;
        }
        let in_upper = upper.iter().any(|u| u.net == b.net);
        let rank = match (in_lower, in_upper) {
            (true, false) => 0,
            (true, true) => 1,
            _ => 2,
        };
        nets.push((rank, b.index, &b.net));
    }
    if nets.len() == lower.len() + upper.len() {
        return None;
    }
    nets.sort();

    let mut after: BTreeMap<&String, Vec<&String>> = BTreeMap::new();
    for q in below {
        for p in above.iter().filter(|p| p.net != q.net && (p.x - q.x).abs() < clearance) {
            after.entry(&q.net).or_default().push(&p.net);
        }
    }
    let mut order: Vec<&String> = Vec::new();
    while order.len() < nets.len() {
        let blocked = |n: &String| after.iter().any(|(first, then)| !order.contains(first) && then.contains(&n));
        let next = nets.iter().map(|(_, _, n)| *n).find(|n| !order.contains(n) && !blocked(n))?;
        order.push(next);
    }
    Some(order.into_iter().enumerate().map(|(index, net)| Bus { net: net.clone(), index, x0: i64::MIN, x1: i64::MAX }).collect())
}

/// Several rows make a common-centroid tile. One row does too where every
/// label's mean column is the same, as in `ABBA`; otherwise it is
/// interdigitated.
pub fn default_kind(pattern: &[Vec<char>]) -> Kind {
    if pattern.len() > 1 {
        return Kind::CommonCentroid;
    }
    shared_mean_column(pattern)
}

/// Common-centroid where every label's mean column over the whole pattern is
/// the same, otherwise interdigitated: the kind of a resistor or MIM tile,
/// whose rows repeat one another.
pub fn shared_mean_column(pattern: &[Vec<char>]) -> Kind {
    let mut sums: BTreeMap<char, (usize, usize)> = BTreeMap::new();
    for row in pattern {
        for (c, label) in row.iter().enumerate() {
            let e = sums.entry(*label).or_insert((0, 0));
            e.0 += c;
            e.1 += 1;
        }
    }
    let means: Vec<(usize, usize)> = sums.values().copied().collect();
    let shared = means.iter().all(|&(sum, n)| sum * means[0].1 == means[0].0 * n);
    if shared && means.len() > 1 {
        Kind::CommonCentroid
    } else {
        Kind::Interdigitated
    }
}

fn pattern_text(pattern: &[Vec<char>]) -> String {
    pattern.iter().map(|r| r.iter().collect::<String>()).collect::<Vec<_>>().join("/")
}

/// Whether a unit's terminal reaches the top of its slot as the slot is
/// mirrored.
fn unit_strip_side(unit: &crate::device::Unit, t: &crate::device::UnitTerminal, s: &Slot) -> bool {
    unit.strip(t, s.flipv, s.fliph).1
}

/// The grid of slots as drawn: rows, columns and the dummy rows at the
/// bottom and top. A MOS tile is ringed by dummies; a resistor row has
/// them at its ends.
fn drawn_grid(spec: &ArraySpec) -> (usize, usize, usize) {
    let d = spec.dummies;
    let columns = spec.pattern[0].len() + 2 * d;
    match spec.unit.kind() {
        // the dummies of a tile of groups stand at its row ends
        DeviceKind::Mos if !spec.groups.is_empty() => (spec.pattern.len(), columns, 0),
        DeviceKind::Mos => (spec.pattern.len() + 2 * d, columns, d),
        DeviceKind::Resistor | DeviceKind::Capacitor => (spec.pattern.len(), columns, 0),
    }
}

/// Every check of an array's arguments, made before a shape is drawn: the
/// cell name, the unit, the ring and the bounds of the array. Errors name
/// the argument of `victile array`.
pub fn check_spec(tech: &Tech, spec: &ArraySpec) -> Result<(), String> {
    check_cell_name(&spec.cell)?;
    spec.unit.check(tech)?;
    let device = spec.unit.kind();
    if spec.pattern.is_empty() || spec.pattern[0].is_empty() {
        return Err("--pattern: the pattern is empty".into());
    }
    if spec.dummies > MAX_DUMMIES {
        return Err(format!(
            "--dummies: {} is more than {MAX_DUMMIES} rings of dummies",
            spec.dummies
        ));
    }
    if !RINGS.contains(&spec.ring.as_str()) {
        let known = RINGS.join(", ");
        return Err(match spec.ring.as_str() {
            "none" => format!("--ring: an array without a ring is not built yet (known: {known})"),
            other => format!("--ring: unknown ring '{other}' (known: {known})"),
        });
    }
    if device == DeviceKind::Mos {
        let wanted = if spec.unit.is_pmos() { "ntap" } else { "ptap" };
        if spec.ring != wanted {
            return Err(format!(
                "--ring: {} sits in {}, so its ring is {wanted}",
                spec.unit.device,
                if spec.unit.is_pmos() { "NWell" } else { "the substrate" }
            ));
        }
    }
    if device == DeviceKind::Capacitor && spec.dummies > 0 {
        return Err("--dummies: cap_cmim arrays take no dummies".into());
    }
    if spec.pattern.len() > MAX_ROWS {
        return Err(format!(
            "--pattern: {} rows are more than the {MAX_ROWS} of one array",
            spec.pattern.len()
        ));
    }
    if spec.pattern[0].len() > MAX_COLUMNS {
        return Err(format!(
            "--pattern: {} slots in a row are more than the {MAX_COLUMNS} of one array",
            spec.pattern[0].len()
        ));
    }
    check_groups(spec)?;
    let (rows, columns, _) = drawn_grid(spec);
    let slots = rows * columns;
    if slots > MAX_SLOTS {
        return Err(format!(
            "--pattern: the array draws {slots} slots, dummies included, more than the {MAX_SLOTS} of one array"
        ));
    }
    let gates = slots as i64 * spec.unit.ng;
    if device == DeviceKind::Mos && gates > MAX_GATES {
        return Err(format!(
            "--unit: ng={} in {slots} slots draws {gates} gates, more than the {MAX_GATES} of one array",
            spec.unit.ng
        ));
    }
    Ok(())
}

/// The cell's frame against the bound of a side.
pub fn check_side(size: Rect) -> Result<(), String> {
    if size.width() > MAX_SIDE || size.height() > MAX_SIDE {
        return Err(format!(
            "the cell is {:.3} mm by {:.3} mm, over the {} mm of a side",
            size.width() as f64 / 1e6,
            size.height() as f64 / 1e6,
            MAX_SIDE / 1_000_000
        ));
    }
    Ok(())
}

/// The arguments of `victile array` and the fields of a tile description
/// that hold them.
const FIELDS: [(&str, &str); 5] = [
    ("-o: ", "cell: "),
    ("--unit: ", "unit: "),
    ("--pattern: ", "pattern: "),
    ("--dummies: ", "dummies: "),
    ("--ring: ", "ring: "),
];

fn as_field(e: String) -> String {
    for (argument, field) in FIELDS {
        if let Some(rest) = e.strip_prefix(argument) {
            return format!("{field}{rest}");
        }
    }
    e
}

/// The checks of `victile array` on a tile description that is drawn as
/// it stands: its cell name, unit, ring and bounds, a slot for each place
/// of its pattern, and its side. Errors name the description's field.
pub fn check_description(tech: &Tech, tile: &TileDescription) -> Result<(), String> {
    let spec = ArraySpec {
        cell: tile.cell.clone(),
        unit: tile.unit.clone(),
        pattern: parse_pattern(&tile.pattern).map_err(as_field)?,
        dummies: tile.dummies,
        ring: tile.ring.as_ref().map_or("none".to_string(), |r| r.kind.clone()),
        kind: Some(tile.kind),
        groups: tile
            .group
            .iter()
            .map(|g| GroupSpec {
                name: g.name.clone(),
                kind: g.kind,
                labels: g.labels.iter().filter_map(|l| tile.labels(l).cloned()).collect(),
            })
            .collect(),
    };
    check_spec(tech, &spec).map_err(as_field)?;
    let (rows, columns, _) = drawn_grid(&spec);
    if tile.slot.len() != rows * columns {
        return Err(format!(
            "slot: the description holds {} slots where its pattern and dummies give {}",
            tile.slot.len(),
            rows * columns
        ));
    }
    check_side(tile.size).map_err(|e| format!("size: {e}"))?;
    check_latch_up(tech, tile).map_err(as_field)
}

/// Twice the farthest distance, in nm, from any point of the units' Activ
/// to the ring's Activ. The nearest ring point of a point in the opening
/// lies on the opening's edge, so the farthest point of a slot's Activ is
/// its point nearest the opening's centre, taken along each axis apart.
pub fn ring_reach_twice(tech: &Tech, tile: &TileDescription) -> Option<i64> {
    let ring = tile.ring.as_ref()?;
    if tile.unit.kind() != DeviceKind::Mos {
        return None;
    }
    let u = unit(tech, &tile.unit);
    let activ: Vec<Rect> = u
        .shapes
        .items
        .iter()
        .filter(|s| s.layer == "Activ")
        .filter_map(|s| match s.geometry {
            Geometry::Rect(r) => Some(r),
            Geometry::Trapezoid(_) => None,
        })
        .collect();
    let o = ring.inner;
    let along = |lo: i64, hi: i64, o0: i64, o1: i64| {
        let x = (o0 + o1).clamp(2 * lo, 2 * hi);
        (x - 2 * o0).min(2 * o1 - x)
    };
    let (pw, ph) = (tile.pitch_x, tile.pitch_y);
    let mut reach = None;
    for s in &tile.slot {
        for r in &activ {
            let (mut x0, mut x1) = (r.x0 - u.slot.x0, r.x1 - u.slot.x0);
            let (mut y0, mut y1) = (r.y0 - u.slot.y0, r.y1 - u.slot.y0);
            if s.flipv {
                (x0, x1) = (pw - x1, pw - x0);
            }
            if s.fliph {
                (y0, y1) = (ph - y1, ph - y0);
            }
            let here = along(s.x + x0, s.x + x1, o.x0, o.x1).min(along(s.y + y0, s.y + y1, o.y0, o.y1));
            reach = Some(reach.map_or(here, |r: i64| r.max(here)));
        }
    }
    reach
}

/// The units' Activ against the latch-up rule of its well: LU.b for NMOS in
/// the substrate and LU.a for PMOS in NWell. The kit's deck flags only an
/// Activ area that lies wholly past the rule, so it does not flag a large
/// tile whose innermost Activ is too far from the ring.
pub fn check_latch_up(tech: &Tech, tile: &TileDescription) -> Result<(), String> {
    let Some(reach) = ring_reach_twice(tech, tile) else {
        return Ok(());
    };
    let rule = if tile.unit.is_pmos() { "LU.a" } else { "LU.b" };
    let limit = tech.rule(rule);
    if reach > 2 * limit {
        return Err(format!(
            "--pattern: '{}' leaves Activ {:.3} um from the {} ring, past {rule} ({} um); draw fewer rows or columns",
            tile.pattern,
            reach as f64 / 2000.0,
            tile.ring.as_ref().map_or("", |r| r.kind.as_str()),
            limit as f64 / 1000.0
        ));
    }
    Ok(())
}

pub fn compile(tech: &Tech, spec: &ArraySpec) -> Result<TileDescription, String> {
    check_spec(tech, spec)?;
    let device = spec.unit.kind();

    let body = if spec.ring == "ntap" { "vdd" } else { "vss" }.to_string();
    let names = terminals(device);
    let mut letters: Vec<char> = spec.pattern.iter().flatten().copied().collect();
    letters.sort();
    letters.dedup();
    let label_nets = |name: &str, nets: &[String]| LabelNets {
        name: name.to_string(),
        nets: names.iter().map(|t| t.to_string()).zip(nets.iter().cloned()).collect(),
    };
    let mut labels: Vec<LabelNets> = if spec.groups.is_empty() {
        letters
            .iter()
            .map(|c| {
                let n = c.to_ascii_lowercase();
                let nets: Vec<String> = match device {
                    DeviceKind::Mos => vec![format!("d{n}"), format!("g{n}"), format!("s{n}")],
                    DeviceKind::Resistor => vec![format!("{n}1"), format!("{n}2")],
                    DeviceKind::Capacitor => vec![format!("t{n}"), format!("b{n}")],
                };
                label_nets(&c.to_string(), &nets)
            })
            .collect()
    } else {
        spec.groups.iter().flat_map(|g| g.labels.iter().cloned()).collect()
    };
    if spec.dummies > 0 {
        labels.push(label_nets(DUMMY, &vec![body.clone(); names.len()]));
    }
    let mut signal_nets: Vec<String> = Vec::new();
    for l in &labels {
        for t in names {
            let n = l.net(t).to_string();
            if n != body && !signal_nets.contains(&n) {
                signal_nets.push(n);
            }
        }
    }
    let mut port_nets = signal_nets.clone();
    port_nets.push(body.clone());

    let d = spec.dummies;
    let (rows, columns, dummy_rows) = drawn_grid(spec);
    let grid: Vec<Vec<String>> = (0..rows)
        .map(|r| {
            (0..columns)
                .map(|c| {
                    if r < dummy_rows || r >= rows - dummy_rows || c < d || c >= columns - d {
                        DUMMY.to_string()
                    } else {
                        spec.pattern[r - dummy_rows][c - d].to_string()
                    }
                })
                .collect()
        })
        .collect();
    let flips = transforms(&grid);

    let cell_unit = unit(tech, &spec.unit);
    let pitch_x = cell_unit.slot.width();
    let pitch_y = cell_unit.slot.height();
    let column_x = |c: usize| c as i64 * pitch_x;

    // slots in emit order: odd rows run right to left, the serpentine that
    // resistor chains follow
    let mut slots = Vec::new();
    for r in 0..rows {
        let order: Vec<usize> = if r % 2 == 1 {
            (0..columns).rev().collect()
        } else {
            (0..columns).collect()
        };
        for c in order {
            let (flipv, fliph) = flips[r][c];
            slots.push(Slot {
                row: r,
                column: c,
                label: grid[r][c].clone(),
                x: column_x(c),
                y: 0,
                flipv,
                fliph,
                nets: None,
            });
        }
    }

    // each unit of a chain joins the next one head to head, bottom and top
    // heads in turn along a row, so that every joint of a row lies on one
    // side of it; a chain that goes on into the next row leaves its last
    // unit of a row at the top and enters the next row's first at the
    // bottom, in the same column, over a jumper
    let mut jumped: Vec<(String, usize, usize)> = Vec::new();
    if device == DeviceKind::Resistor {
        for l in labels.iter().filter(|l| l.name != DUMMY) {
            let n = l.name.to_ascii_lowercase();
            let members: Vec<usize> = (0..slots.len()).filter(|&i| slots[i].label == l.name).collect();
            let count = members.len();
            let chain_net = |k: usize| -> String {
                if k == 0 {
                    l.net("a").to_string()
                } else if k == count {
                    l.net("b").to_string()
                } else {
                    format!("{n}_{k}")
                }
            };
            let mut in_row = 0;
            for (k, &i) in members.iter().enumerate() {
                if k > 0 && slots[members[k - 1]].row != slots[i].row {
                    let before = &slots[members[k - 1]];
                    let turns = slots[i].row == before.row + 1 && slots[i].column == before.column && in_row % 2 == 1;
                    if !turns {
                        return Err(format!(
                            "--pattern: label {} of '{}' must have an odd number of units in each row, the last of a row in the column of the first of the next, so that its chain runs on from row to row",
                            l.name,
                            pattern_text(&spec.pattern)
                        ));
                    }
                    jumped.push((chain_net(k), members[k - 1], i));
                    in_row = 0;
                }
                let (bottom, top) = if in_row % 2 == 0 {
                    (chain_net(k), chain_net(k + 1))
                } else {
                    (chain_net(k + 1), chain_net(k))
                };
                in_row += 1;
                let (a, b) = if slots[i].fliph { (top, bottom) } else { (bottom, top) };
                slots[i].nets = Some(BTreeMap::from([("a".to_string(), a), ("b".to_string(), b)]));
            }
        }
    }

    // where every terminal meets its bus, in the slot's own x frame for now;
    // the dummies at the row ends are tied to the ring instead
    let mut reaches = Vec::new();
    for s in slots.iter().filter(|s| !(s.label == DUMMY && (s.column < d || s.column >= columns - d))) {
        let l = labels.iter().find(|l| l.name == s.label).unwrap();
        for t in &cell_unit.terminals {
            let (x, above) = cell_unit.strip(t, s.flipv, s.fliph);
            let net = match &s.nets {
                Some(nets) => nets[t.name].clone(),
                None => l.net(t.name).to_string(),
            };
            if jumped.iter().any(|(n, _, _)| *n == net) {
                continue;
            }
            reaches.push(Reach {
                row: s.row,
                above,
                x: s.x + x,
                net,
                through: cell_unit.runs_through(t),
            });
        }
    }

    // the source and drain nets of a MOS row take the lanes over its
    // devices, those that no gate of the row also needs first, and the
    // rest go to buses beside the row
    let lanes = over_lanes(&cell_unit);
    let mut over: Vec<Vec<String>> = vec![Vec::new(); rows];
    for (r, nets) in over.iter_mut().enumerate() {
        let here: Vec<&Reach> = reaches.iter().filter(|q| q.row == r).collect();
        let mut wanted: Vec<&String> = port_nets
            .iter()
            .filter(|n| here.iter().any(|q| q.through && q.net == **n))
            .collect();
        wanted.sort_by_key(|n| here.iter().any(|q| !q.through && q.net == **n));
        *nets = wanted.into_iter().take(lanes.len()).cloned().collect();
    }
    reaches.retain(|q| !(q.through && over[q.row].contains(&q.net)));

    // bus groups: port nets in port order, then inner nets by interval
    let space = tech.rule("M2.b");
    let mut groups: BTreeMap<(usize, bool), Vec<Bus>> = BTreeMap::new();
    for r in 0..rows {
        for above in [false, true] {
            let here: Vec<&Reach> = reaches.iter().filter(|q| q.row == r && q.above == above).collect();
            let ports: Vec<String> = port_nets
                .iter()
                .filter(|n| here.iter().any(|q| q.net == **n))
                .cloned()
                .collect();
            let mut inner: Vec<(String, i64, i64)> = Vec::new();
            for q in &here {
                if port_nets.contains(&q.net) {
                    continue;
                }
                match inner.iter_mut().find(|(n, _, _)| *n == q.net) {
                    Some(e) => {
                        e.1 = e.1.min(q.x - VIA_REACH);
                        e.2 = e.2.max(q.x + VIA_REACH);
                    }
                    None => inner.push((q.net.clone(), q.x - VIA_REACH, q.x + VIA_REACH)),
                }
            }
            let packed = pack_group(&ports, &inner, space);
            if !packed.is_empty() {
                groups.insert((r, above), packed);
            }
        }
    }

    // the buses above a row and those below the next, mirrored, row make one
    // channel where every column's stubs from the two rows keep clear
    let clearance = cell_unit.strip_width + tech.rule("M1.b");
    let mut shared = vec![false; rows];
    for r in 0..rows.saturating_sub(1) {
        let (Some(lower), Some(upper)) = (groups.get(&(r, true)), groups.get(&(r + 1, false))) else {
            continue;
        };
        let from = |row: usize, above: bool| -> Vec<&Reach> { reaches.iter().filter(|q| q.row == row && q.above == above).collect() };
        if let Some(channel) = channel(lower, upper, &from(r, true), &from(r + 1, false), clearance) {
            groups.insert((r, true), channel);
            groups.remove(&(r + 1, false));
            shared[r] = true;
        }
    }
    let group_height = |r: usize, above: bool| -> i64 {
        groups
            .get(&(r, above))
            .map(|g| (g.iter().map(|b| b.index).max().unwrap() as i64 + 1) * TRACK_PITCH)
            .unwrap_or(0)
    };

    let implant = if spec.ring == "ntap" {
        tech.rule("NW.e")
    } else {
        tech.rule("Cnt.g2").max(tech.rule("pSD.c1")) + 2 * GRID_NM
    };
    let ring_gap = ring_space(device);
    let margin = ring_gap + RING_WIDTH + implant;

    // a narrow array is padded on both sides so that one Metal3 riser per
    // signal net fits over its buses
    let array_width = columns as i64 * pitch_x;
    let riser_pitch = RISER_WIDTH + tech.rule("M3.b") + GRID_NM;
    let riser_span = array_width.max(signal_nets.len() as i64 * riser_pitch);
    let pad_x = (riser_span - array_width + 2 * GRID_NM - 1) / (2 * GRID_NM) * GRID_NM;
    // the implants of an rhigh row reach Sal.c past its outer bodies, which
    // is more than the half space at the slot's edge
    let pad_x = match device {
        DeviceKind::Resistor => pad_x.max(tech.rule("Sal.c") - (pitch_x - spec.unit.w_nm) / 2),
        _ => pad_x,
    };
    let region_x0 = margin + pad_x;
    let region_x1 = region_x0 + array_width;
    let bus_x0 = region_x0 - pad_x;
    let bus_x1 = region_x1 + pad_x;

    // rows stacked bottom up, each between its two bus groups
    let mut row_y = vec![0i64; rows];
    let mut y = margin;
    for r in 0..rows {
        y += group_height(r, false);
        row_y[r] = y;
        y += pitch_y + group_height(r, true);
    }
    let region = Rect::new(region_x0, margin, region_x1, y);
    for s in &mut slots {
        s.x += region_x0;
        s.y = row_y[s.row];
    }

    // the ring is swept about the centre of its opening, so an opening of
    // an odd number of grid steps is widened by a step at the right or top,
    // which keeps that centre on the grid
    let opening = Rect::new(bus_x0, region.y0, bus_x1, region.y1).grow(ring_gap);
    let ring = Ring {
        kind: spec.ring.clone(),
        net: body.clone(),
        inner: Rect::new(
            opening.x0,
            opening.y0,
            opening.x0 + even_steps(opening.width()),
            opening.y0 + even_steps(opening.height()),
        ),
        width: RING_WIDTH,
        implant,
    };
    let ring_via_x0 = ring.inner.x0 - RING_WIDTH / 2;
    let ring_via_x1 = ring.inner.x1 + RING_WIDTH / 2;

    let mut tracks = Vec::new();
    for (r, nets) in over.iter().enumerate() {
        let fliph = flips[r][0].1;
        for (net, lane) in nets.iter().zip(&lanes) {
            let (x0, x1) = if *net == body {
                (ring_via_x0 - VIA_REACH, ring_via_x1 + VIA_REACH)
            } else {
                (bus_x0, bus_x1)
            };
            tracks.push(Track {
                net: net.clone(),
                row: r,
                above: false,
                y: row_y[r] + if fliph { pitch_y - lane } else { *lane },
                x0,
                x1,
                width: TRACK_WIDTH,
                over: true,
                shared: false,
            });
        }
    }
    for (&(r, above), group) in &groups {
        for Bus { net, index, x0, x1 } in group {
            let offset = TRACK_FIRST + *index as i64 * TRACK_PITCH;
            let y = if above {
                row_y[r] + pitch_y + offset
            } else {
                row_y[r] - offset
            };
            let (x0, x1) = if *net == body {
                (ring_via_x0 - VIA_REACH, ring_via_x1 + VIA_REACH)
            } else if port_nets.contains(net) {
                (bus_x0, bus_x1)
            } else {
                (x0 + region_x0, x1 + region_x0)
            };
            tracks.push(Track {
                net: net.clone(),
                row: r,
                above,
                y,
                x0,
                x1,
                width: TRACK_WIDTH,
                over: false,
                shared: above && shared[r],
            });
        }
    }

    // one riser per signal net, spread evenly over the buses; a resistor
    // tile's risers stand at most RISER_SPREAD apart about its centre, so
    // that a MIM over its bodies reaches the risers of both its nets
    let n = signal_nets.len() as i64;
    let width = match device {
        DeviceKind::Resistor => (bus_x1 - bus_x0).min(n * RISER_SPREAD),
        _ => bus_x1 - bus_x0,
    };
    let spread_x0 = bus_x0 + grid_down((bus_x1 - bus_x0 - width) / 2);
    let least_riser = (tech.rule("M3.d") + RISER_WIDTH - 1) / RISER_WIDTH;
    let least_riser = grid_up(least_riser);
    let mut risers = Vec::new();
    let mut ports = Vec::new();
    for (k, net) in signal_nets.iter().enumerate() {
        let x = spread_x0 + grid_down((2 * k as i64 + 1) * width / (2 * n));
        let ys: Vec<i64> = tracks.iter().filter(|t| &t.net == net).map(|t| t.y).collect();
        let mut y0 = ys.iter().min().unwrap() - VIA_REACH;
        let mut y1 = ys.iter().max().unwrap() + VIA_REACH;
        if y1 - y0 < least_riser {
            let extra = grid_down((least_riser - (y1 - y0)) / 2 + GRID_NM);
            y0 -= extra;
            y1 += extra;
        }
        ports.push(Port {
            net: net.clone(),
            layer: "Metal3".into(),
            x,
            y: y0 + grid_down((y1 - y0) / 2),
        });
        risers.push(Riser {
            net: net.clone(),
            x,
            y0,
            y1,
            width: RISER_WIDTH,
        });
    }
    ports.push(Port {
        net: body.clone(),
        layer: "Metal1".into(),
        x: ring_via_x0,
        y: ring.inner.y0 + grid_down(ring.inner.height() / 2),
    });

    let mut jumper = Vec::new();
    for (net, lower, upper) in &jumped {
        let (lower, upper) = (&slots[*lower], &slots[*upper]);
        let strip = |s: &Slot, top: bool| {
            let t = cell_unit.terminals.iter().find(|t| unit_strip_side(&cell_unit, t, s) == top).unwrap();
            s.x + cell_unit.strip(t, s.flipv, s.fliph).0
        };
        let (x, x_upper) = (strip(lower, true), strip(upper, false));
        if x != x_upper {
            return Err(format!("--unit: the strips of {net} stand {} nm apart in x, so no jumper joins them", (x - x_upper).abs()));
        }
        jumper.push(Jumper {
            net: net.clone(),
            x,
            y0: lower.y + pitch_y,
            y1: upper.y,
            width: cell_unit.strip_width,
        });
    }

    let outer = ring.inner.grow(RING_WIDTH + implant);
    check_side(outer).map_err(|e| format!("--unit, --pattern: {e}"))?;
    let kind = match (&spec.kind, spec.groups.as_slice()) {
        (Some(k), _) => *k,
        (None, []) => match device {
            DeviceKind::Mos => default_kind(&spec.pattern),
            DeviceKind::Resistor | DeviceKind::Capacitor => shared_mean_column(&spec.pattern),
        },
        (None, groups) if groups.iter().all(|g| g.kind == Kind::CommonCentroid) => Kind::CommonCentroid,
        (None, _) => Kind::Interdigitated,
    };
    let group = spec
        .groups
        .iter()
        .map(|g| Group {
            name: g.name.clone(),
            kind: g.kind,
            labels: g.labels.iter().map(|l| l.name.clone()).collect(),
        })
        .collect();
    let pattern: Vec<String> = spec.pattern.iter().map(|r| r.iter().collect()).collect();
    let tile = TileDescription {
        cell: spec.cell.clone(),
        kit: tech.kit.clone(),
        kind,
        pattern: pattern.join("/"),
        dummies: spec.dummies,
        unit: spec.unit.clone(),
        body,
        pitch_x,
        pitch_y,
        size: outer,
        ports,
        label: labels,
        ring: Some(ring),
        slot: slots,
        track: tracks,
        riser: risers,
        jumper,
        group,
        cap: Vec::new(),
    };
    tile.validate()?;
    check_latch_up(tech, &tile)?;
    Ok(tile)
}

/// A MIM to draw over the bodies of a resistor tile: its name, its sides
/// and the nets of its top and bottom plates.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CapSpec {
    pub name: String,
    pub w_nm: i64,
    pub l_nm: i64,
    pub top: String,
    pub bottom: String,
}

/// The bottom plate's tab, the space from the plate to the top plate's
/// island, the Metal3 and Metal4 pads under tab and island, and the space
/// between two MIMs' stacks and from the bodies' lower end.
pub const MIM_TAB: i64 = 1000;
pub const MIM_ISLAND_SPACE: i64 = 500;
pub const MIM_PAD: i64 = 700;
pub const MIM_GAP: i64 = 1000;

/// The centres of a MIM's two pads with their nets: under the top plate's
/// island, MIM_ISLAND_SPACE below the bottom plate, and under the bottom
/// plate's tab, which hangs from it.
pub fn mim_pads<'a>(tech: &Tech, c: &'a Cap) -> [(&'a str, crate::geom::Point); 2] {
    let below = c.mim.y0 - tech.rule("MIM.c");
    [
        (c.top.as_str(), crate::geom::Point::new(c.top_x, below - MIM_ISLAND_SPACE - tech.rule("TM1.a") / 2)),
        (c.bottom.as_str(), crate::geom::Point::new(c.bottom_x, below - MIM_TAB / 2)),
    ]
}

/// MIMs over the bodies of a resistor tile, one above the other from the
/// lower end of the bodies, each centred between the risers of its two
/// nets, with the top plate's island under the top net's riser and the
/// bottom plate's tab under the bottom net's. The risers of those nets run
/// on up to the pads.
pub fn place_caps(tech: &Tech, tile: &mut TileDescription, caps: &[CapSpec]) -> Result<(), String> {
    if caps.is_empty() {
        return Ok(());
    }
    if tile.unit.kind() != DeviceKind::Resistor {
        return Err("--caps: MIMs are drawn only over the bodies of rhigh units".into());
    }
    let cell_unit = unit(tech, &tile.unit);
    let bodies: Vec<Rect> = tile
        .slot
        .iter()
        .map(|s| {
            let (x0, y0) = (s.x - cell_unit.slot.x0, s.y - cell_unit.slot.y0);
            Rect::new(x0, y0, x0 + tile.unit.w_nm, y0 + tile.unit.l_nm)
        })
        .collect();
    let top_of_bodies = bodies.iter().map(|b| b.y1).max().unwrap();
    let plate = tech.rule("MIM.c");
    let strip = tech.rule("TM1.a");
    let mut y = bodies.iter().map(|b| b.y0).min().unwrap() + MIM_GAP;
    for c in caps {
        let riser_x = |net: &str| {
            tile.riser
                .iter()
                .find(|r| r.net == net)
                .map(|r| r.x)
                .ok_or_else(|| format!("--caps: MIM {}: the tile has no port '{net}'", c.name))
        };
        let (top_x, bottom_x) = (riser_x(&c.top)?, riser_x(&c.bottom)?);
        let x0 = grid_down((top_x + bottom_x) / 2 - c.w_nm / 2);
        let mim_y0 = y + strip + MIM_ISLAND_SPACE + plate;
        let mim = Rect::new(x0, mim_y0, x0 + c.w_nm, mim_y0 + c.l_nm);
        let apart = (top_x - bottom_x).abs();
        let fits = top_x - strip / 2 >= mim.x0
            && top_x + strip / 2 <= mim.x1
            && bottom_x - MIM_TAB / 2 >= mim.x0 - plate
            && bottom_x + MIM_TAB / 2 <= mim.x1 + plate
            && apart >= strip / 2 + MIM_TAB / 2 + MIM_ISLAND_SPACE;
        if !fits {
            return Err(format!(
                "--caps: MIM {}: the risers of {} and {} stand {} nm apart, which a MIM {} nm wide cannot reach from its island and its tab",
                c.name, c.top, c.bottom, apart, c.w_nm
            ));
        }
        // the next island's TopMetal1 keeps TM1.b from this top plate, and
        // its Metal5 MIM_GAP from this bottom plate
        y = mim.y1 + (plate + MIM_GAP).max(tech.rule("TM1.b"));
        if y > top_of_bodies || !tile.size.contains(crate::geom::Point::new(mim.x0 - plate, mim.y0 - plate)) || !tile.size.contains(crate::geom::Point::new(mim.x1 + plate, mim.y1 + plate)) {
            return Err(format!("--caps: MIM {} does not fit over the bodies of the tile", c.name));
        }
        let cap = Cap {
            name: c.name.clone(),
            top: c.top.clone(),
            bottom: c.bottom.clone(),
            mim,
            top_x,
            bottom_x,
        };
        for (net, pad) in mim_pads(tech, &cap) {
            let r = tile.riser.iter_mut().find(|r| r.net == net).unwrap();
            r.y0 = r.y0.min(pad.y - MIM_PAD / 2);
            r.y1 = r.y1.max(pad.y + MIM_PAD / 2);
        }
        tile.cap.push(cap);
    }

    // no riser of another net passes under a pad
    let space = tech.rule("M3.b");
    for c in &tile.cap {
        for (net, pad) in mim_pads(tech, c) {
            let near = tile.riser.iter().find(|r| {
                r.net != net && (r.x - pad.x).abs() < MIM_PAD / 2 + r.width / 2 + space && r.y0 < pad.y + MIM_PAD / 2 && r.y1 > pad.y - MIM_PAD / 2
            });
            if let Some(r) = near {
                return Err(format!("--caps: the riser of {} passes under the pad of MIM {}", r.net, c.name));
            }
        }
    }
    tile.validate()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::parse::parse_unit;

    fn tech() -> Tech {
        Tech::for_kit("ihp-sg13g2").unwrap()
    }

    fn spec(pattern: &str, dummies: usize) -> ArraySpec {
        ArraySpec {
            cell: "inpair".into(),
            unit: parse_unit("sg13_lv_nmos:w=2u,l=0.5u").unwrap(),
            pattern: parse_pattern(pattern).unwrap(),
            dummies,
            ring: "ptap".into(),
            kind: None,
            groups: Vec::new(),
        }
    }

    fn count_flips(tile: &TileDescription, label: &str) -> (usize, usize) {
        let of: Vec<&Slot> = tile.slot.iter().filter(|s| s.label == label).collect();
        let flipped = of.iter().filter(|s| s.flipv).count();
        (of.len() - flipped, flipped)
    }

    #[test]
    fn each_label_is_balanced_in_abab() {
        // flipping by column would give every A one orientation and every B
        // the other; flipping by each label's own occurrence balances both
        let tile = compile(&tech(), &spec("ABAB", 0)).unwrap();
        assert_eq!(count_flips(&tile, "A"), (1, 1));
        assert_eq!(count_flips(&tile, "B"), (1, 1));
        let flips: Vec<bool> = tile.slot.iter().map(|s| s.flipv).collect();
        assert_eq!(flips, vec![false, false, true, true]);
    }

    #[test]
    fn each_label_is_balanced_in_every_row_of_abba_baab() {
        let tile = compile(&tech(), &spec("ABBA/BAAB", 1)).unwrap();
        assert_eq!(count_flips(&tile, "A"), (2, 2));
        assert_eq!(count_flips(&tile, "B"), (2, 2));
        for r in 0..tile.rows() {
            for label in ["A", "B"] {
                let row: Vec<&Slot> =
                    tile.slot.iter().filter(|s| s.row == r && s.label == label).collect();
                let flipped = row.iter().filter(|s| s.flipv).count();
                assert_eq!(2 * flipped, row.len(), "row {r} label {label}");
            }
        }
        // odd rows are mirrored top to bottom
        assert!(tile.slot.iter().all(|s| s.fliph == (s.row % 2 == 1)));
    }

    #[test]
    fn a_label_with_one_unit_a_row_is_balanced() {
        let tile = compile(&tech(), &spec("AB/BA", 0)).unwrap();
        assert_eq!(count_flips(&tile, "A"), (1, 1));
        assert_eq!(count_flips(&tile, "B"), (1, 1));
        let tile = compile(&tech(), &spec("ABA/BAB", 0)).unwrap();
        assert_eq!(count_flips(&tile, "A"), (2, 1));
        assert_eq!(count_flips(&tile, "B"), (2, 1));
    }

    #[test]
    fn inpair_grid_and_ports() {
        let tile = compile(&tech(), &spec("ABBA/BAAB", 1)).unwrap();
        assert_eq!(tile.slot.len(), 24);
        assert_eq!(tile.slot.iter().filter(|s| s.label == DUMMY).count(), 16);
        let ports: Vec<&str> = tile.ports.iter().map(|p| p.net.as_str()).collect();
        assert_eq!(ports, vec!["da", "ga", "sa", "db", "gb", "sb", "vss"]);
        assert_eq!(tile.kind, Kind::CommonCentroid);
        assert_eq!((tile.pitch_x, tile.pitch_y), (1390, 2640));
        // a 2 um unit has five lanes over it: a dummy row puts vss over its
        // devices and beside them for its gates, a pattern row its four
        // source and drain nets over them and its gates beside them, while
        // the dummies at its ends are tied to the ring
        let over = |row: usize| -> Vec<&str> {
            tile.track.iter().filter(|t| t.row == row && t.over).map(|t| t.net.as_str()).collect()
        };
        let beside = |row: usize| -> Vec<&str> {
            tile.track.iter().filter(|t| t.row == row && !t.over).map(|t| t.net.as_str()).collect()
        };
        assert_eq!((over(0), beside(0)), (vec!["vss"], vec!["vss"]));
        assert_eq!((over(1), beside(1)), (vec!["da", "sa", "db", "sb"], vec!["ga", "gb"]));
        assert!(tile.track.iter().filter(|t| !t.over).all(|t| t.above == (t.row % 2 == 0)));
    }

    fn channel_nets(tile: &TileDescription) -> Vec<&str> {
        let mut beside: Vec<&Track> = tile.track.iter().filter(|t| !t.over).collect();
        beside.sort_by_key(|t| t.y);
        beside.iter().map(|t| t.net.as_str()).collect()
    }

    #[test]
    fn facing_rows_share_a_channel_where_their_columns_allow() {
        // Two rows without dummies face each other with their gates, and a
        // 2 um unit's five lanes take all four source and drain nets. Each
        // gate stands at its slot's centre, so the gates of one column meet.
        // AB/AB meets only on one net per column: one channel of two buses,
        // 2 x 0.7 um margin, 2 x 2.64 um rows and 2 x 0.47 um, 7.62 um.
        let tile = compile(&tech(), &spec("AB/AB", 0)).unwrap();
        assert_eq!(channel_nets(&tile), vec!["ga", "gb"]);
        assert!(tile.track.iter().filter(|t| !t.over).all(|t| t.shared && t.row == 0 && t.above));
        assert_eq!(tile.size.height(), 7620);
        // AB/BA asks for ga below gb in one column and above it in the next,
        // so each row keeps its own group, 0.94 um taller
        let tile = compile(&tech(), &spec("AB/BA", 0)).unwrap();
        assert_eq!(channel_nets(&tile), vec!["ga", "gb", "gb", "ga"]);
        assert!(tile.track.iter().all(|t| !t.shared));
        assert_eq!(tile.size.height(), 8560);
        // where one column asks for an order, the channel takes it, against
        // the port order as well as with it
        assert_eq!(channel_nets(&compile(&tech(), &spec("AAB/ABB", 0)).unwrap()), vec!["ga", "gb"]);
        assert_eq!(channel_nets(&compile(&tech(), &spec("ABB/AAB", 0)).unwrap()), vec!["gb", "ga"]);
    }

    #[test]
    fn dummies_at_the_row_ends_are_tied_to_the_ring() {
        // the end dummies of AB's row reach no bus, so vss has none beside
        // the pattern row and none over it
        let tile = compile(&tech(), &spec("AB", 1)).unwrap();
        let row_1: Vec<&str> = tile.track.iter().filter(|t| t.row == 1).map(|t| t.net.as_str()).collect();
        assert!(!row_1.contains(&"vss"), "{row_1:?}");
        let d = crate::tile::draw::draw(&tech(), &tile).unwrap();
        let ring = tile.ring.clone().unwrap();
        let bars = d.shapes.items.iter().filter(|s| match s.geometry {
            Geometry::Rect(r) => s.layer == "Metal1" && (r.x0 == ring.inner.x0 - ring.width / 2 || r.x1 == ring.inner.x1 + ring.width / 2),
            _ => false,
        });
        // one bar for each end dummy: every strip of the pattern row's leaves
        // on its gate side, and the dummy rows' sources and drains take
        // their vss lane
        assert_eq!(bars.count(), 2 + 2 * 2);
        // without its ring a tile's end dummies reach nothing
        let mut ringless = tile.clone();
        ringless.ring = None;
        assert_eq!(ringless.validate().unwrap_err(), "tile description: row 1 has no track for net 'vss'");
    }

    #[test]
    fn lanes_over_a_unit_by_hand() {
        // w = 2 um: six contacts from 0.07 um, so the strips run from 0.02 um
        // to the slot top at 2.37 um, and the slot from -0.27 um; lanes from
        // 0.165 um to 2.11 um in the unit's frame, five at 0.47 um
        let u = crate::device::unit(&tech(), &parse_unit("sg13_lv_nmos:w=2u,l=0.5u").unwrap());
        assert_eq!(over_lanes(&u), vec![435, 905, 1375, 1845, 2315]);
        // w = 0.3 um: one contact row from 0.07 um, one lane, so an AB row
        // puts one of its four source and drain nets over it
        let short = parse_unit("sg13_lv_nmos:w=0.3u,l=0.5u").unwrap();
        assert_eq!(over_lanes(&crate::device::unit(&tech(), &short)), vec![435]);
        let tile = compile(&tech(), &ArraySpec { unit: short, ..spec("AB", 0) }).unwrap();
        let over: Vec<&str> = tile.track.iter().filter(|t| t.over).map(|t| t.net.as_str()).collect();
        assert_eq!(over, vec!["da"]);
        assert_eq!(tile.track.len(), 6);
        // an rhigh unit has no lane
        let rhigh = crate::device::unit(&tech(), &parse_unit("rhigh:w=0.5u,l=8u").unwrap());
        assert!(over_lanes(&rhigh).is_empty());
    }

    #[test]
    fn a_narrow_array_is_padded_for_its_risers() {
        // AB holds six signal nets over two 1.39 um columns, 2.78 um, where
        // six risers at 0.515 um pitch need 3.09 um
        let tile = compile(&tech(), &spec("AB", 0)).unwrap();
        let mut xs: Vec<i64> = tile.riser.iter().map(|r| r.x).collect();
        xs.sort();
        assert_eq!(xs.len(), 6);
        for pair in xs.windows(2) {
            assert!(pair[1] - pair[0] >= RISER_WIDTH + 210, "{pair:?}");
        }
        let bus = tile.track.iter().find(|t| t.net == "da").unwrap();
        assert_eq!(bus.x1 - bus.x0, 3090);
        for r in &tile.riser {
            assert!(r.x - r.width / 2 >= bus.x0 && r.x + r.width / 2 <= bus.x1);
        }
        // a wide array is not padded
        let wide = compile(&tech(), &spec("ABBA/BAAB", 1)).unwrap();
        let bus = wide.track.iter().find(|t| t.net == "da").unwrap();
        assert_eq!(bus.x1 - bus.x0, 6 * 1390);
    }

    #[test]
    fn kind_follows_the_rows() {
        let t = tech();
        assert_eq!(compile(&t, &spec("ABAB", 0)).unwrap().kind, Kind::Interdigitated);
        assert_eq!(compile(&t, &spec("ABBA", 0)).unwrap().kind, Kind::CommonCentroid);
        assert_eq!(compile(&t, &spec("AABBBBAA", 0)).unwrap().kind, Kind::CommonCentroid);
        assert_eq!(compile(&t, &spec("ABBAA", 0)).unwrap().kind, Kind::Interdigitated);
        assert_eq!(compile(&t, &spec("AAAA", 0)).unwrap().kind, Kind::Interdigitated);
        let mut s = spec("AABB/AABB", 0);
        assert_eq!(compile(&t, &s).unwrap().kind, Kind::CommonCentroid);
        s.kind = Some(Kind::Interdigitated);
        assert_eq!(compile(&t, &s).unwrap().kind, Kind::Interdigitated);
    }

    #[test]
    fn bad_arguments_are_named() {
        let t = tech();
        let mut s = spec("ABBA/BAAB", 1);
        s.ring = "nokit_ring".into();
        assert!(compile(&t, &s).unwrap_err().starts_with("--ring: unknown ring 'nokit_ring'"));
        let mut s = spec("ABBA/BAAB", 1);
        s.unit.w_nm = 100;
        assert!(compile(&t, &s).unwrap_err().starts_with("--unit: w=0.1u"));
        let mut s = spec("ABBA/BAAB", 1);
        s.dummies = MAX_DUMMIES + 1;
        assert!(compile(&t, &s).unwrap_err().starts_with("--dummies"));
        let mut s = spec("ABBA/BAAB", 1);
        s.cell = "2pair".into();
        assert!(compile(&t, &s).unwrap_err().starts_with("-o:"));
    }

    fn wide_tile(device: &str, l: &str, columns: usize) -> ArraySpec {
        let row = |odd: bool| if odd { "BA" } else { "AB" }.repeat(columns / 2);
        let pattern: Vec<String> = (0..4).map(|r| row(r % 2 == 1)).collect();
        ArraySpec {
            cell: "wide".into(),
            unit: parse_unit(&format!("{device}:w=10u,l={l}")).unwrap(),
            pattern: parse_pattern(&pattern.join("/")).unwrap(),
            dummies: 0,
            ring: if device.ends_with("pmos") { "ntap" } else { "ptap" }.into(),
            kind: None,
            groups: Vec::new(),
        }
    }

    #[test]
    fn a_tile_just_inside_lu_b_compiles_and_one_just_past_is_refused() {
        let t = tech();
        // checks/latch_up.py measured 19.955 um on this tile as drawn
        let inside = compile(&t, &wide_tile("sg13_lv_nmos", "0.63u", 26)).unwrap();
        assert_eq!(ring_reach_twice(&t, &inside), Some(39_910));
        let past = wide_tile("sg13_lv_nmos", "0.635u", 26);
        let e = compile(&t, &past).unwrap_err();
        assert!(e.starts_with("--pattern: 'ABABABABABABABABABABABABAB/BABA"), "{e}");
        assert!(e.contains("20.020 um from the ptap ring, past LU.b (20 um)"), "{e}");
    }

    fn two_groups() -> ArraySpec {
        let mos = |name: &str, d: &str, g: &str, s: &str| LabelNets::mos(name, d, g, s);
        ArraySpec {
            cell: "pairs".into(),
            unit: parse_unit("sg13_lv_nmos:w=2u,l=0.5u").unwrap(),
            pattern: parse_pattern("ABBACDDC").unwrap(),
            dummies: 1,
            ring: "ptap".into(),
            kind: None,
            groups: vec![
                GroupSpec {
                    name: "inpair".into(),
                    kind: Kind::CommonCentroid,
                    labels: vec![mos("A", "outp", "inp", "tail"), mos("B", "outn", "inn", "tail")],
                },
                GroupSpec {
                    name: "tail".into(),
                    kind: Kind::CommonCentroid,
                    labels: vec![mos("C", "bias", "bias", "vss"), mos("D", "tail", "bias", "vss")],
                },
            ],
        }
    }

    #[test]
    fn groups_share_a_bus_where_they_share_a_net() {
        let tile = compile(&tech(), &two_groups()).unwrap();
        // one row with a dummy at each end, and no dummy rows
        assert_eq!(tile.slot.len(), 10);
        assert!(tile.slot.iter().all(|s| s.row == 0));
        let ports: Vec<&str> = tile.ports.iter().map(|p| p.net.as_str()).collect();
        assert_eq!(ports, vec!["outp", "inp", "tail", "outn", "inn", "bias", "vss"]);
        // the pair's sources and the tail's drains meet on one track
        let tail: Vec<&Track> = tile.track.iter().filter(|t| t.net == "tail").collect();
        assert_eq!(tail.len(), 1, "{tail:?}");
        assert_eq!(tile.group.len(), 2);
        assert_eq!(tile.group[1].labels, vec!["C".to_string(), "D".to_string()]);
        let description = TileDescription::from_toml(&tile.to_toml()).unwrap();
        assert_eq!(check_description(&tech(), &description), Ok(()));
    }

    #[test]
    fn groups_that_do_not_cover_the_pattern_are_refused() {
        let t = tech();
        let refused = |change: &dyn Fn(&mut ArraySpec), says: &str| {
            let mut s = two_groups();
            change(&mut s);
            let e = compile(&t, &s).unwrap_err();
            assert!(e.contains(says), "{e}");
        };
        refused(&|s| s.pattern = parse_pattern("ABBACDDE").unwrap(), "--pattern: E is a label of no group");
        refused(&|s| s.groups[1].labels[0].name = "A".into(), "label 'A' of tail is no letter of its own");
        refused(&|s| s.groups[1].kind = Kind::Single, "tail is single and has 2 labels");
        refused(&|s| s.groups[1].name = "inpair".into(), "'inpair' is no name of its own");
        refused(&|s| {
            s.groups[0].labels[0].nets.remove("g");
        }, "label A of inpair has no net on its g");
        refused(&|s| s.groups[1].labels[1].nets = s.groups[1].labels[0].nets.clone(), "labels C and D have the same nets");
        refused(&|s| s.groups[0].labels.push(LabelNets::mos("E", "x", "y", "z")), "label E of inpair stands nowhere in the pattern");
    }

    fn chains(l: &str) -> TileDescription {
        let spec = ArraySpec {
            cell: "sense".into(),
            unit: parse_unit(&format!("rhigh:w=0.5u,l={l}")).unwrap(),
            pattern: parse_pattern(&"AB".repeat(12)).unwrap(),
            dummies: 0,
            ring: "ptap".into(),
            kind: None,
            groups: Vec::new(),
        };
        compile(&tech(), &spec).unwrap()
    }

    fn cap(name: &str, top: &str, bottom: &str, side: i64) -> CapSpec {
        CapSpec { name: name.into(), w_nm: side, l_nm: side, top: top.into(), bottom: bottom.into() }
    }

    #[test]
    fn mims_stand_over_the_bodies_between_their_risers() {
        let mut t = chains("77u");
        let before = t.riser.clone();
        let x = |net: &str| before.iter().find(|r| r.net == net).unwrap().x;
        place_caps(&tech(), &mut t, &[cap("ffp", "a1", "a2", 7000), cap("ffn", "b1", "b2", 7000)]).unwrap();
        // the first MIM is centred between the risers of a1 and a2; its
        // island starts 1 um above the bodies' lower end and is 1.64 um
        // tall, 0.5 um under the plate, which lies 0.6 um beyond the MIM
        let bodies = t.slot[0].y - crate::device::unit(&tech(), &t.unit).slot.y0;
        let first = &t.cap[0];
        assert_eq!((first.top_x, first.bottom_x), (x("a1"), x("a2")));
        assert_eq!(first.mim.x0, grid_down((x("a1") + x("a2")) / 2 - 3500));
        assert_eq!(first.mim.y0, bodies + 1000 + 1640 + 500 + 600);
        assert_eq!((first.mim.width(), first.mim.height()), (7000, 7000));
        // the second's island TM1.b (1.64 um) above the first's top plate,
        // which leaves 1.04 um from the first's bottom plate
        assert_eq!(t.cap[1].mim.y0, first.mim.y1 + 1640 + 1640 + 500 + 600);
        // the risers run on up to the pads: the island's centre and the
        // tab's centre, 0.5 um under the plate
        let riser = |net: &str| t.riser.iter().find(|r| r.net == net).unwrap().clone();
        assert_eq!(riser("a1").y1, bodies + 1000 + 820 + 350);
        assert_eq!(riser("a2").y1, first.mim.y0 - 600 - 500 + 350);
        assert_eq!(riser("b1").y1, t.cap[1].mim.y0 - 600 - 500 - 1640 + 820 + 350);
        assert!(t.riser.iter().zip(&before).all(|(r, b)| r.x == b.x && r.y0 == b.y0));
        let spice = crate::netlist::spice(&t);
        assert!(spice.contains("\nXffp a1 a2 cap_cmim w=7u l=7u\nXffn b1 b2 cap_cmim w=7u l=7u\n.ends sense\n"), "{spice}");
        assert!(crate::netlist::cdl(&t).contains("\nCffp a1 a2 cap_cmim w=7u l=7u\n"));
        // the description keeps them
        assert_eq!(TileDescription::from_toml(&t.to_toml()).unwrap(), t);
    }

    #[test]
    fn mims_that_cannot_be_drawn_are_refused() {
        let tech = tech();
        let mut mos = compile(&tech, &spec("AB", 0)).unwrap();
        let e = place_caps(&tech, &mut mos, &[cap("c", "da", "sa", 7000)]).unwrap_err();
        assert_eq!(e, "--caps: MIMs are drawn only over the bodies of rhigh units");

        // the top plate's 1.64 um strip must lie inside the MIM, centred
        // between the risers, so the MIM is at least their distance and the
        // strip's width wide
        let t = chains("77u");
        let x = |net: &str| t.riser.iter().find(|r| r.net == net).unwrap().x;
        let least = (x("a2") - x("a1")) + 1640;
        let mut inside = t.clone();
        assert!(place_caps(&tech, &mut inside, &[cap("c", "a1", "a2", least)]).is_ok());
        let mut past = t.clone();
        let e = place_caps(&tech, &mut past, &[cap("c", "a1", "a2", least - 10)]).unwrap_err();
        assert!(e.starts_with("--caps: MIM c: the risers of a1 and a2 stand"), "{e}");
        assert!(past.cap.is_empty());

        let mut unknown = t.clone();
        let e = place_caps(&tech, &mut unknown, &[cap("c", "a1", "nokit_net", 7000)]).unwrap_err();
        assert_eq!(e, "--caps: MIM c: the tile has no port 'nokit_net'");

        // bodies 8 um long hold no 7 um MIM with its island and tab
        let mut short = chains("8u");
        let e = place_caps(&tech, &mut short, &[cap("c", "a1", "a2", 7000)]).unwrap_err();
        assert_eq!(e, "--caps: MIM c does not fit over the bodies of the tile");

        // a riser moved next to the first MIM's island and drawn on up to a
        // wide second MIM passes under the first's pad
        let mut crowded = t.clone();
        let b1 = crowded.riser.iter().position(|r| r.net == "b1").unwrap();
        crowded.riser[b1].x = x("a1") + 600;
        let e = place_caps(&tech, &mut crowded, &[cap("ffp", "a1", "a2", 7000), cap("ffn", "b1", "b2", 13500)]).unwrap_err();
        assert_eq!(e, "--caps: the riser of b1 passes under the pad of MIM ffp");
    }

    #[test]
    fn a_resistor_chain_that_cannot_run_from_row_to_row_is_refused() {
        let t = tech();
        let rows = |pattern: &str, unit: &str| ArraySpec {
            cell: "bank".into(),
            unit: parse_unit(unit).unwrap(),
            pattern: parse_pattern(pattern).unwrap(),
            dummies: 0,
            ring: "ntap".into(),
            kind: None,
            groups: Vec::new(),
        };
        let rhigh = "rhigh:w=0.5u,l=8u";
        assert!(compile(&t, &rows("ABABAB/ABABAB", rhigh)).is_ok());
        for pattern in ["ABAB/ABAB", "ABABAB/BABABA"] {
            let e = compile(&t, &rows(pattern, rhigh)).unwrap_err();
            assert!(e.starts_with(&format!("--pattern: label A of '{pattern}' must have an odd number of units in each row")), "{e}");
        }
        // MIMs join in parallel, so any rows will do
        assert!(compile(&t, &rows("ABAB/BABA", "cap_cmim:w=5u,l=5u")).is_ok());
        // rows that repeat one another are interdigitated, one pitch apart
        assert_eq!(compile(&t, &rows("ABABAB/ABABAB", rhigh)).unwrap().kind, Kind::Interdigitated);
        assert_eq!(compile(&t, &rows("ABBA", rhigh)).unwrap().kind, Kind::CommonCentroid);
    }

    #[test]
    fn the_tile_of_four_rows_of_32_is_refused() {
        // checks/latch_up.py measured 22.435 um on this tile as the compiler
        // draws it without its latch-up check
        let e = compile(&tech(), &wide_tile("sg13_lv_nmos", "0.5u", 32)).unwrap_err();
        assert!(e.contains("22.435 um from the ptap ring, past LU.b"), "{e}");
    }

    #[test]
    fn a_pmos_tile_is_held_to_lu_a() {
        let e = compile(&tech(), &wide_tile("sg13_lv_pmos", "0.635u", 26)).unwrap_err();
        assert!(e.contains("from the ntap ring, past LU.a (20 um)"), "{e}");
    }

    #[test]
    fn the_reach_is_the_greatest_over_the_slots_in_either_order() {
        let t = tech();
        let mut tile = compile(&t, &spec("ABBA/BAAB", 1)).unwrap();
        let reach = ring_reach_twice(&t, &tile).unwrap();
        // the innermost Activ of inpair, measured by checks/latch_up.py
        assert_eq!(reach, 8_730);
        tile.slot.reverse();
        assert_eq!(ring_reach_twice(&t, &tile), Some(reach));
        let one = tile.slot.iter().position(|s| s.row == 0 && s.column == 0).unwrap();
        tile.slot.truncate(one + 1);
        tile.slot.drain(..one);
        assert!(ring_reach_twice(&t, &tile).unwrap() < reach);
    }

    #[test]
    fn a_description_past_lu_b_is_refused() {
        let t = tech();
        let mut tile = compile(&t, &wide_tile("sg13_lv_nmos", "0.63u", 26)).unwrap();
        assert_eq!(check_description(&t, &tile), Ok(()));
        let ring = tile.ring.as_mut().unwrap();
        ring.inner = ring.inner.grow(100);
        tile.size = Rect::new(0, 0, tile.size.x1 + 200, tile.size.y1 + 200);
        let e = check_description(&t, &tile).unwrap_err();
        assert!(e.starts_with("pattern: 'ABAB"), "{e}");
        assert!(e.contains("20.055 um from the ptap ring, past LU.b"), "{e}");
    }

    #[test]
    fn an_odd_opening_is_widened_by_a_step_at_the_right_and_top() {
        // l = 0.355 um gives a pitch of 1.395 um, 279 steps, and three
        // columns give an odd bus span; w = 1.005 um gives an odd row
        let mut s = spec("ABA", 0);
        s.unit = parse_unit("sg13_lv_nmos:w=1.005u,l=0.355u").unwrap();
        let tile = compile(&tech(), &s).unwrap();
        assert_eq!(tile.pitch_x, 1395);
        let ring = tile.ring.as_ref().unwrap();
        let bus = tile.track.iter().find(|t| t.net == "da").unwrap();
        assert_eq!(bus.x0 - ring.inner.x0, RING_SPACE);
        assert_eq!(ring.inner.x1 - bus.x1, RING_SPACE + GRID_NM);
        // an rhigh tile keeps the wider space
        let bank = compile(&tech(), &ArraySpec { unit: parse_unit("rhigh:w=0.5u,l=8u").unwrap(), ring: "ntap".into(), ..spec("ABAB", 0) }).unwrap();
        let bus = bank.track.iter().find(|t| t.net == "a1").unwrap();
        assert_eq!(bus.x0 - bank.ring.as_ref().unwrap().inner.x0, RING_SPACE_WIDE);
        assert_eq!(ring.inner.width() % (2 * GRID_NM), 0);
        assert_eq!(ring.inner.height() % (2 * GRID_NM), 0);
        assert_eq!((tile.size.x0, tile.size.y0), (0, 0));
        // an even opening is left as it is
        let even = compile(&tech(), &spec("ABBA/BAAB", 1)).unwrap();
        let ring = even.ring.as_ref().unwrap();
        let bus = even.track.iter().find(|t| t.net == "da").unwrap();
        assert_eq!(ring.inner.x1 - bus.x1, RING_SPACE);
    }

    #[test]
    fn pattern_bounds_count_rows_columns_and_drawn_slots() {
        let t = tech();
        let rows = |n: usize, m: usize| vec![vec!['A'; m]; n];
        let mut s = spec("AB", 0);
        s.pattern = rows(MAX_ROWS, MAX_COLUMNS);
        assert!(check_spec(&t, &s).is_ok());
        s.pattern = rows(MAX_ROWS + 1, 1);
        assert!(check_spec(&t, &s).unwrap_err().contains("rows are more than"));
        s.pattern = rows(1, MAX_COLUMNS + 1);
        assert!(check_spec(&t, &s).unwrap_err().contains("in a row are more than"));
        // 16 x 64 is the most slots; a ring of dummies takes it past them
        s.pattern = rows(MAX_ROWS, MAX_COLUMNS);
        s.dummies = 1;
        assert!(check_spec(&t, &s).unwrap_err().contains("more than the 1024"));
        // a resistor row counts its dummies at its ends only
        let mut r = spec("AB", 0);
        r.unit = parse_unit("rhigh:w=0.5u,l=2u").unwrap();
        r.pattern = rows(1, MAX_COLUMNS);
        r.dummies = MAX_DUMMIES;
        assert!(check_spec(&t, &r).is_ok());
    }

    #[test]
    fn description_round_trips() {
        let tile = compile(&tech(), &spec("ABBA/BAAB", 1)).unwrap();
        let back = TileDescription::from_toml(&tile.to_toml()).unwrap();
        assert_eq!(back, tile);
        assert!(TileDescription::from_toml("cell = 3").is_err());
        let broken = tile.to_toml().replace("label = \"A\"", "label = \"Q\"");
        assert!(TileDescription::from_toml(&broken).unwrap_err().contains("unknown label 'Q'"));
    }
}
