use std::collections::BTreeMap;

pub mod assembly;

use crate::array::{compile, place_caps, ArraySpec, CapSpec, GroupSpec};
use crate::io::{tile_views, Views};
use crate::tile::draw::{draw, Drawing};
use crate::tile::TileDescription;
use assembly::{assemble, Assembly};
use crate::parse::{parse_pattern, parse_unit};
use crate::sizing::ota::{Count, ErrorLoad, Sized};
use crate::tech::Tech;
use crate::tile::{Kind, LabelNets};

pub const PORTS: [&str; 8] = ["vdd", "vss", "vinp", "vinn", "voutp", "voutn", "vocm", "ibias"];

/// A tile of the OTA, the cell `ota_fd_NAME`. Its groups' labels carry
/// the OTA's nets, so its ports are nets of the OTA, except those that
/// `joins` ties to another net of the OTA in the schematic.
#[derive(Clone, Debug, PartialEq)]
pub struct Tile {
    pub name: String,
    pub unit: String,
    pub pattern: String,
    pub dummies: usize,
    pub ring: String,
    pub groups: Vec<GroupSpec>,
    pub joins: BTreeMap<String, String>,
    /// MIMs drawn over the bodies of a resistor tile
    pub caps: Vec<CapSpec>,
}

impl Tile {
    pub fn cell(&self) -> String {
        format!("ota_fd_{}", self.name)
    }
}

/// The OTA as tiles and the wiring between them.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Design {
    pub tile: Vec<Tile>,
}

/// Every tile compiled and drawn, and the block assembled from them: the
/// cells `ota_fd_NAME` and `ota_fd`, whose schematic holds the tiles'
/// subcircuits and one instance of each. No instance carries m.
pub fn build(tech: &Tech, design: &Design) -> Result<(Vec<(String, Views)>, Assembly), String> {
    let mut cells: Vec<(String, Views)> = Vec::new();
    let mut compiled = Vec::new();
    for t in &design.tile {
        let context = |e: String| format!("ota_fd: tile {}: {e}", t.name);
        let spec = ArraySpec {
            cell: t.cell(),
            unit: parse_unit(&t.unit).map_err(context)?,
            pattern: parse_pattern(&t.pattern).map_err(context)?,
            dummies: t.dummies,
            ring: t.ring.clone(),
            kind: None,
            groups: t.groups.clone(),
        };
        if t.groups.is_empty() {
            return Err(context("the tile holds no group".into()));
        }
        let mut tile = compile(tech, &spec).map_err(context)?;
        place_caps(tech, &mut tile, &t.caps).map_err(context)?;
        if let Some(port) = t.joins.keys().find(|n| !tile.ports.iter().any(|p| &p.net == *n)) {
            return Err(context(format!("the cell has no port {port}")));
        }
        let views = tile_views(tech, &tile).map_err(context)?;
        let drawing = draw(tech, &tile).map_err(context)?;
        if cells.iter().any(|(n, _)| *n == t.cell()) {
            return Err(format!("ota_fd: two tiles are named {}", t.cell()));
        }
        cells.push((t.cell(), views));
        compiled.push((tile, drawing));
    }
    let placed: Vec<(&Tile, &TileDescription)> = design.tile.iter().zip(&compiled).map(|(t, (d, _))| (t, d)).collect();
    let block = assemble(tech, &placed)?;
    let parts: Vec<(&TileDescription, &Views, &Drawing)> = compiled.iter().zip(&cells).map(|((d, g), (_, v))| (d, v, g)).collect();
    let views = assembly::views(tech, &block, &parts)?;
    cells.push((block.cell.clone(), views));
    Ok((cells, block))
}

/// A role of the OTA in a row tile: its units per label, and the drain,
/// gate and source net of each label.
struct Member<'a> {
    role: &'a str,
    count: usize,
    labels: Vec<[&'a str; 3]>,
}

/// A row tile of one unit in `rows` rows, with `dummies` at each row end.
/// A role of one label is a single bank. A pair of an even count stands in
/// ABBA blocks, each common-centroid on its own. A pair of an odd count
/// stands in AB blocks, whose B lies one pitch right of its A, so the pair
/// is interdigitated wherever its blocks lie. Each block stays in one row,
/// the longest blocks are placed first, each into the shorter row, and
/// within a row every role's blocks are spread in proportion to their
/// number.
fn row_tile(name: &str, unit: &str, ring: &str, rows: usize, dummies: usize, members: &[Member]) -> Result<Tile, String> {
    let mut letters = ('A'..='Z').map(|c| c.to_string());
    let mut groups = Vec::new();
    let mut blocks: Vec<(usize, String)> = Vec::new();
    for (m, member) in members.iter().enumerate() {
        let names: Vec<String> = member.labels.iter().map(|_| letters.next()).collect::<Option<_>>().ok_or_else(|| format!("ota: the row tile {name} holds more than 26 labels"))?;
        let (kind, block, count) = match names.as_slice() {
            [a] => (Kind::Single, a.clone(), member.count),
            [a, b] if member.count.is_multiple_of(2) => (Kind::CommonCentroid, format!("{a}{b}{b}{a}"), member.count / 2),
            [a, b] => (Kind::Interdigitated, format!("{a}{b}"), member.count),
            _ => return Err(format!("ota: {} has {} labels, where a row tile takes one or two", member.role, names.len())),
        };
        blocks.extend((0..count).map(|_| (m, block.clone())));
        let labels = names
            .iter()
            .zip(&member.labels)
            .map(|(name, [d, g, s])| LabelNets::mos(name, d, g, s))
            .collect();
        groups.push(GroupSpec { name: member.role.to_string(), kind, labels });
    }

    let mut split: Vec<Vec<(usize, String)>> = vec![Vec::new(); rows];
    let length = |row: &[(usize, String)]| row.iter().map(|(_, b)| b.len()).sum::<usize>();
    let mut order: Vec<&(usize, String)> = blocks.iter().collect();
    order.sort_by_key(|(_, b)| std::cmp::Reverse(b.len()));
    for block in order {
        let shortest = (0..rows).min_by_key(|&r| length(&split[r])).unwrap();
        split[shortest].push(block.clone());
    }
    let lengths: Vec<usize> = split.iter().map(|r| length(r)).collect();
    if lengths.iter().any(|l| *l != lengths[0]) {
        return Err(format!("ota: the units of the row tile {name} split into rows of {lengths:?} slots, not of one length"));
    }

    let mut pattern = Vec::new();
    for row in &split {
        let share: Vec<usize> = (0..members.len()).map(|m| row.iter().filter(|(k, _)| *k == m).count()).collect();
        let mut placed = vec![0usize; members.len()];
        let mut text = String::new();
        for k in 0..row.len() {
            // the role furthest behind its share of the row so far, the
            // first in role order on a tie
            let along = (k as f64 + 0.5) / row.len() as f64;
            let behind = |m: usize| share[m] as f64 * along - placed[m] as f64;
            let next = (0..members.len())
                .filter(|&m| placed[m] < share[m])
                .max_by(|&i, &j| behind(i).partial_cmp(&behind(j)).unwrap().then(j.cmp(&i)))
                .unwrap();
            let block = row.iter().filter(|(m, _)| *m == next).nth(placed[next]).unwrap();
            placed[next] += 1;
            text.push_str(&block.1);
        }
        pattern.push(text);
    }
    Ok(Tile {
        name: name.to_string(),
        unit: unit.to_string(),
        pattern: pattern.join("/"),
        dummies,
        ring: ring.to_string(),
        groups,
        joins: BTreeMap::new(),
        caps: Vec::new(),
    })
}

/// The error load in two rows, the second the first reversed, so that every
/// label's centroid lies at the tile's centre. Each row takes half of each
/// label's units, spread along it in proportion to their counts.
pub fn load_pattern(load: &ErrorLoad) -> Result<String, String> {
    let labels = [('A', load.a), ('B', load.b), ('C', load.c), ('D', load.d)];
    if let Some((label, count)) = labels.iter().find(|(_, count)| count % 2 == 1) {
        return Err(format!(
            "ota: the error load's {label} has {count} units; two rows, the second the first reversed, share a centroid only with an even count of each label"
        ));
    }
    let half: Vec<usize> = labels.iter().map(|(_, count)| count / 2).collect();
    let slots: usize = half.iter().sum();
    let mut placed = [0usize; 4];
    let mut row = String::new();
    for k in 0..slots {
        // the label furthest behind its share of the row so far, the first
        // in label order on a tie
        let along = (k as f64 + 0.5) / slots as f64;
        let behind = |i: usize| half[i] as f64 * along - placed[i] as f64;
        let next = (0..4)
            .filter(|&i| placed[i] < half[i])
            .max_by(|&i, &j| behind(i).partial_cmp(&behind(j)).unwrap().then(j.cmp(&i)))
            .unwrap();
        placed[next] += 1;
        row.push(labels[next].0);
    }
    let reversed: String = row.chars().rev().collect();
    Ok(format!("{row}/{reversed}"))
}

/// A group of labels A, B, ... with the given nets on each terminal.
fn group(name: &str, kind: Kind, labels: &[&[(&str, &str)]]) -> GroupSpec {
    let labels = labels
        .iter()
        .zip('A'..='Z')
        .map(|(nets, letter)| LabelNets {
            name: letter.to_string(),
            nets: nets.iter().map(|(t, n)| (t.to_string(), n.to_string())).collect(),
        })
        .collect();
    GroupSpec { name: name.to_string(), kind, labels }
}

fn one_group(name: &str, unit: &str, ring: &str, pattern: String, group: GroupSpec) -> Tile {
    Tile {
        name: name.to_string(),
        unit: unit.to_string(),
        pattern,
        dummies: 0,
        ring: ring.to_string(),
        groups: vec![group],
        joins: BTreeMap::new(),
        caps: Vec::new(),
    }
}

/// The OTA's tiles from the sizer's counts: the row tiles of the
/// floorplan, the error load, the two devices of their own size, the sense
/// chains and the feed-forward capacitors.
pub fn design(s: &Sized) -> Result<Design, String> {
    let find = |role: &str| -> Result<&Count, String> {
        s.counts.iter().find(|c| c.role == role).ok_or_else(|| format!("ota: the sizer gave no {role}"))
    };
    let member = |role: &'static str, labels: Vec<[&'static str; 3]>| -> Result<Member<'static>, String> {
        Ok(Member { role, count: find(role)?.count, labels })
    };
    let row = |name: &str, ring: &str, rows: usize, dummies: usize, members: Vec<Member>| -> Result<Tile, String> {
        let unit = &find(members[0].role)?.unit;
        for m in &members {
            if &find(m.role)?.unit != unit {
                return Err(format!("ota: {} and {} share the row tile {name} but not a unit", members[0].role, m.role));
            }
        }
        row_tile(name, unit, ring, rows, dummies, &members)
    };

    let mut tile = vec![
        // the mirrors of ibias, each interleaved with the reference diode
        row("nbias", "ptap", 2, 1, vec![
            member("reference", vec![["ibias", "ibias", "vss"]])?,
            member("tail", vec![["tail", "ibias", "vss"]])?,
            member("errortail", vec![["error_tail", "ibias", "vss"]])?,
            member("vbpsink", vec![["vbp_sink", "ibias", "vss"]])?,
            member("vcpsink", vec![["vcp", "ibias", "vss"]])?,
            member("fixedsink", vec![["sinkp", "ibias", "vss"], ["sinkn", "ibias", "vss"]])?,
        ])?,
        // the boosted cascodes over the CMFB's sinks, and the sinks' diode
        row("nsink", "ptap", 1, 1, vec![
            member("ncascode", vec![["voutp", "boostp", "sinkp"], ["voutn", "boostn", "sinkn"]])?,
            member("cmfbsink", vec![["sinkp", "vcmfb", "vss"], ["sinkn", "vcmfb", "vss"]])?,
            member("cmfbdiode", vec![["vcmfb", "vcmfb", "vss"]])?,
            member("booster", vec![["boostp", "sinkp", "vss"], ["boostn", "sinkn", "vss"]])?,
        ])?,
        row("ninput", "ptap", 1, 1, vec![
            member("inpair", vec![["foldn", "vinp", "tail"], ["foldp", "vinn", "tail"]])?,
            member("errorpair", vec![["error_sense", "cmsense", "error_tail"], ["error_reference", "vocm", "error_tail"]])?,
        ])?,
        // the PMOS mirrors of vbp, interleaved with the vbp branch's top
        row("psource", "ntap", 2, 1, vec![
            member("source", vec![["foldp", "vbp", "vdd"], ["foldn", "vbp", "vdd"]])?,
            member("boosterload", vec![["boostp", "vbp", "vdd"], ["boostn", "vbp", "vdd"]])?,
            member("vbpdiode", vec![["vbp_source", "vbp", "vdd"]])?,
        ])?,
        row("pcascode", "ntap", 1, 1, vec![
            member("pcascode", vec![["voutp", "vcp", "foldp"], ["voutn", "vcp", "foldn"]])?,
            member("vbpcascode", vec![["vbp", "vcp", "vbp_source"]])?,
        ])?,
        // The cascode of the vbp branch copies the input pair at vocm, so
        // the vbp sink sees the tail's own drain voltage at every corner,
        // and the PMOS sources carry the tail's error with it.
        row("vbpcascoden", "ptap", 1, 0, vec![member("vbpcascoden", vec![["vbp", "vocm", "vbp_sink"]])?])?,
        row("vcpdiode", "ntap", 1, 0, vec![member("vcpdiode", vec![["vcp", "vcp", "vdd"]])?])?,
    ];

    // The error load: on the sense side a diode A and a mirror D of the
    // reference diode B, and a mirror C of A into vcmfb. D carries a share s
    // of the sense current, which raises the CMFB's gain to (1 + s) / (1 - s)
    // times that of a plain diode load.
    let mos = |d, g, s| [("d", d), ("g", g), ("s", s)];
    tile.push(one_group(
        "errorload",
        &find("errorload")?.unit,
        "ntap",
        load_pattern(&s.error_load)?,
        group("errorload", Kind::CommonCentroid, &[
            &mos("error_sense", "error_sense", "vdd"),
            &mos("error_reference", "error_reference", "vdd"),
            &mos("vcmfb", "error_sense", "vdd"),
            &mos("error_sense", "error_reference", "vdd"),
        ]),
    ));
    // The two chains end on nets of their own in the tile, which the
    // schematic joins at cmsense, since the own centroid check follows each
    // chain through its bodies and would find both on one net. The
    // feed-forward MIMs lie over the chains' bodies, each across its chain.
    let mut sense = one_group(
        "cmsense",
        &s.sense_unit,
        "ptap",
        "AB".repeat(s.sense_units),
        group("cmsense", Kind::Interdigitated, &[&[("a", "voutp"), ("b", "sense_p")], &[("a", "voutn"), ("b", "sense_n")]]),
    );
    sense.joins = ["sense_p", "sense_n"].iter().map(|n| (n.to_string(), "cmsense".to_string())).collect();
    sense.dummies = 1;
    let side = (s.feedforward_um * 1000.0).round() as i64;
    sense.caps = [("ffp", "voutp", "sense_p"), ("ffn", "voutn", "sense_n")]
        .iter()
        .map(|(name, top, bottom)| CapSpec { name: name.to_string(), w_nm: side, l_nm: side, top: top.to_string(), bottom: bottom.to_string() })
        .collect();
    tile.push(sense);
    Ok(Design { tile })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    fn pair() -> Tile {
        let mos = |d, g, s| [("d", d), ("g", g), ("s", s)];
        one_group(
            "inpair",
            "sg13_lv_nmos:w=2u,l=0.5u",
            "ptap",
            "ABBA/BAAB".into(),
            group("inpair", Kind::CommonCentroid, &[&mos("foldn", "vinp", "tail"), &mos("foldp", "vinn", "tail")]),
        )
    }

    fn tech() -> Tech {
        Tech::for_kit("ihp-sg13g2").unwrap()
    }

    #[test]
    fn a_row_tile_of_more_than_26_labels_is_refused() {
        let roles: Vec<String> = (0..27).map(|k| format!("role{k}")).collect();
        let nets: Vec<[String; 3]> = (0..27).map(|k| [format!("d{k}"), format!("g{k}"), "vss".to_string()]).collect();
        let members = |count: usize| -> Vec<Member> {
            (0..count)
                .map(|k| Member { role: &roles[k], count: 1, labels: vec![[&nets[k][0], &nets[k][1], &nets[k][2]]] })
                .collect()
        };
        assert!(row_tile("wide", "sg13_lv_nmos:w=1u,l=0.5u", "ptap", 1, 1, &members(26)).is_ok());
        assert_eq!(
            row_tile("wide", "sg13_lv_nmos:w=1u,l=0.5u", "ptap", 1, 1, &members(27)).unwrap_err(),
            "ota: the row tile wide holds more than 26 labels"
        );
    }

    pub(crate) fn sized_design() -> Design {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = crate::sizing::ota::load_spec(&root.join("specs/ota_fd.toml")).unwrap();
        let corners = crate::sizing::ota::corners(&root.join("tables")).unwrap();
        design(&crate::sizing::ota::size(&spec, &corners).unwrap()).unwrap()
    }

    fn schematic(design: &Design) -> String {
        let (cells, _) = build(&tech(), design).unwrap();
        cells.into_iter().find(|(name, _)| name == "ota_fd").unwrap().1.spice
    }

    #[test]
    fn a_tile_is_wired_by_its_nets() {
        let netlist = schematic(&sized_design());
        assert!(netlist.contains(".subckt ota_fd_ninput foldn vinp tail foldp vinn error_sense cmsense error_tail error_reference vocm vss\n"), "{netlist}");
        assert!(netlist.contains("Xninput foldn vinp tail foldp vinn error_sense cmsense error_tail error_reference vocm vss ota_fd_ninput\n"), "{netlist}");
        assert!(netlist.ends_with(".ends ota_fd\n"));
        assert!(!netlist.contains(" m="));
    }

    #[test]
    fn a_joined_port_takes_its_net_in_the_schematic() {
        let netlist = schematic(&sized_design());
        assert!(netlist.contains("Xcmsense voutp cmsense voutn cmsense vss ota_fd_cmsense\n"), "{netlist}");
        let mut t = pair();
        t.joins.insert("nothere".into(), "other".into());
        assert_eq!(build(&tech(), &Design { tile: vec![t] }).unwrap_err(), "ota_fd: tile inpair: the cell has no port nothere");
    }

    #[test]
    fn tiles_without_groups_or_under_one_name_are_refused() {
        let mut t = pair();
        t.groups.clear();
        assert_eq!(build(&tech(), &Design { tile: vec![t] }).unwrap_err(), "ota_fd: tile inpair: the tile holds no group");
        let twice = Design { tile: vec![pair(), pair()] };
        assert!(build(&tech(), &twice).unwrap_err().contains("two tiles"));
    }

    #[test]
    fn every_unit_of_the_sizer_stands_in_one_tile() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = crate::sizing::ota::load_spec(&root.join("specs/ota_fd.toml")).unwrap();
        let corners = crate::sizing::ota::corners(&root.join("tables")).unwrap();
        let sized = crate::sizing::ota::size(&spec, &corners).unwrap();
        let design = design(&sized).unwrap();
        for c in &sized.counts {
            let mut homes = design.tile.iter().flat_map(|t| t.groups.iter().filter(|g| g.name == c.role).map(move |g| (t, g)));
            let (t, g) = homes.next().unwrap_or_else(|| panic!("{} stands in no tile", c.role));
            assert!(homes.next().is_none(), "{} stands in two tiles", c.role);
            assert_eq!(t.unit, c.unit, "{}", c.role);
            // a pair's count is of each side, the error load's of all its units
            let wanted = if g.labels.len() == 2 { 2 * c.count } else { c.count };
            let units: usize = g.labels.iter().map(|l| t.pattern.matches(l.name.as_str()).count()).sum();
            assert_eq!(units, wanted, "{}", c.role);
        }
    }

    fn members(pair: usize, bank: usize) -> Vec<Member<'static>> {
        vec![
            Member { role: "pair", count: pair, labels: vec![["outp", "inp", "tail"], ["outn", "inn", "tail"]] },
            Member { role: "bank", count: bank, labels: vec![["sink", "bias", "vss"]] },
        ]
    }

    #[test]
    fn pairs_stand_in_blocks_that_keep_their_kind() {
        let even = row_tile("row", "sg13_lv_nmos:w=2u,l=0.5u", "ptap", 1, 1, &members(4, 4)).unwrap();
        // six blocks, two ABBA among four C, each placed where its role lies
        // furthest behind its share
        assert_eq!(even.pattern, "CABBACCABBAC");
        assert_eq!(even.groups[0].kind, Kind::CommonCentroid);
        assert_eq!(even.groups[1].kind, Kind::Single);
        let odd = row_tile("row", "sg13_lv_nmos:w=2u,l=0.5u", "ptap", 2, 1, &members(3, 4)).unwrap();
        // the AB blocks go first, to rows 0, 1 and 0, then the C to the
        // shorter row, rows 1, 1, 0 and 1
        assert_eq!(odd.pattern, "ABCAB/CABCC");
        assert_eq!(odd.groups[0].kind, Kind::Interdigitated);
        assert_eq!(odd.dummies, 1);
    }

    #[test]
    fn rows_of_unequal_length_are_refused() {
        let e = row_tile("row", "sg13_lv_nmos:w=2u,l=0.5u", "ptap", 2, 1, &members(1, 1)).unwrap_err();
        assert_eq!(e, "ota: the units of the row tile row split into rows of [2, 1] slots, not of one length");
    }

    #[test]
    fn the_error_load_is_common_centroid_or_refused() {
        let load = ErrorLoad { a: 4, b: 10, c: 6, d: 6 };
        let pattern = load_pattern(&load).unwrap();
        assert_eq!(pattern, "BCDABCBDABCDB/BDCBADBCBADCB");
        let (first, second) = pattern.split_once('/').unwrap();
        assert_eq!(second, first.chars().rev().collect::<String>());
        for (label, units) in [('A', 4), ('B', 10), ('C', 6), ('D', 6)] {
            assert_eq!(pattern.matches(label).count(), units);
        }
        assert!(load_pattern(&ErrorLoad { a: 5, b: 10, c: 6, d: 5 }).unwrap_err().contains("A has 5 units"));
        assert!(load_pattern(&ErrorLoad { a: 4, b: 10, c: 7, d: 6 }).unwrap_err().contains("C has 7 units"));
    }
}
