use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::array::{check_cell_name, compile, ArraySpec, GroupSpec};
use crate::parse::{fold_pattern, parse_pattern, parse_unit};
use crate::geom::um_to_nm;
use crate::io::{spiral_views, tile_views, via_stack_views, Views};
use crate::spiral::{square, symsq, Trace};
use crate::prim::via_stack;
use crate::tech::Tech;
use crate::tile::{Kind, LabelNets};

/// A list of cells that are built into one folder together.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellList {
    #[serde(default)]
    pub array: Vec<ArrayEntry>,
    #[serde(default)]
    pub vias: Vec<ViasEntry>,
    #[serde(default)]
    pub square: Vec<SpiralEntry>,
    #[serde(default)]
    pub symsq: Vec<SpiralEntry>,
    pub ota: Option<OtaEntry>,
}

/// A spiral of `victile square` or `victile symsq`, with the same
/// arguments; `ilen` is for `symsq` alone.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SpiralEntry {
    pub name: String,
    pub len: f64,
    pub w: f64,
    pub s: f64,
    pub turns: f64,
    pub ilen: Option<f64>,
    #[serde(default = "spiral_metal")]
    pub metal: String,
    #[serde(default = "exit_metal")]
    pub exit: String,
    #[serde(default)]
    pub org: [f64; 2],
}

fn spiral_metal() -> String {
    "TopMetal2".into()
}

fn exit_metal() -> String {
    "TopMetal1".into()
}

/// A spiral entry drawn, with the summary of what it is.
pub fn spiral_entry(tech: &Tech, kind: &str, e: &SpiralEntry) -> Result<Views, String> {
    check_cell_name(&e.name)?;
    let trace = Trace::new(tech, e.len, e.w, e.s, &e.metal, &e.exit, (e.org[0], e.org[1]))?;
    let (drawn, what) = match (kind, e.ilen) {
        ("square", None) => (square(tech, &trace, e.turns)?, format!("square spiral of {} turns on {}", e.turns, e.metal)),
        ("symsq", Some(ilen)) => (symsq(tech, &trace, e.turns, ilen)?, format!("symmetric spiral of {} turns on {}", e.turns, e.metal)),
        ("square", Some(_)) => return Err("--ilen: a square spiral takes no centre gap".into()),
        _ => return Err("--ilen: a symmetric spiral needs its centre gap".into()),
    };
    spiral_views(tech, &e.name, &what, &drawn)
}

/// The sized OTA: its tiles join the list's cells, and its schematic
/// and sizes are written beside them.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OtaEntry {
    pub spec: String,
    pub tables: String,
}

/// The cells of a list, and other files named relative to the output
/// folder.
#[derive(Debug)]
pub struct Built {
    pub cells: Vec<(String, Views)>,
    pub files: Vec<(String, Vec<u8>)>,
    pub report: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayEntry {
    pub name: String,
    pub unit: String,
    pub pattern: String,
    #[serde(default)]
    pub dummies: usize,
    pub fold: Option<usize>,
    pub ring: String,
    pub kind: Option<Kind>,
    #[serde(default)]
    pub group: Vec<GroupEntry>,
}

/// A group of an array entry: its labels, each with the net of every
/// terminal.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GroupEntry {
    pub name: String,
    pub kind: Kind,
    pub labels: Vec<LabelNets>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ViasEntry {
    pub name: Option<String>,
    pub from: String,
    pub to: String,
    pub w: f64,
}

pub fn vias_name(from: &str, to: &str, w_nm: i64) -> String {
    format!("vias_{}_{}_{w_nm}", from.to_lowercase(), to.to_lowercase())
}

/// Every cell of the list drawn in memory. Two different cells under one
/// name are refused; an entry repeated exactly is built once.
/// The OTA sized from its specification and the gm/ID tables: its
/// tiles, its schematic and its sizes, and the table of predictions.
pub fn ota(tech: &Tech, spec: &Path, tables: &Path) -> Result<Built, String> {
    let spec = crate::sizing::ota::load_spec(spec)?;
    let corners = crate::sizing::ota::corners(tables).map_err(|e| format!("--tables: {e}"))?;
    let sized = crate::sizing::ota::size(&spec, &corners)?;
    let (cells, block) = crate::ota::build(tech, &crate::ota::design(&sized)?)?;
    let (sizes, table) = crate::sizing::ota::report(&sized);
    Ok(Built {
        cells,
        files: vec![
            ("ota_fd.assembly.toml".to_string(), block.to_toml().into_bytes()),
            ("ota_fd/sizes.toml".to_string(), sizes.into_bytes()),
        ],
        report: Some(table),
    })
}

pub fn build(tech: &Tech, text: &str) -> Result<Built, String> {
    let list: CellList = toml::from_str(text).map_err(|e| format!("cell list: {}", e.message()))?;
    let mut cells: Vec<(String, Views)> = Vec::new();
    let mut origin: BTreeMap<String, String> = BTreeMap::new();
    let mut add = |name: String, what: String, views: Views| -> Result<(), String> {
        match cells.iter().find(|(n, _)| *n == name) {
            Some((_, earlier)) if *earlier == views => Ok(()),
            Some(_) => Err(format!(
                "cell list: '{name}' is written by two different cells ({} and {what})",
                origin[&name]
            )),
            None => {
                origin.insert(name.clone(), what);
                cells.push((name, views));
                Ok(())
            }
        }
    };
    for (i, a) in list.array.iter().enumerate() {
        let context = |e: String| format!("cell list: array {} ({}): {e}", i + 1, a.name);
        let spec = ArraySpec {
            cell: a.name.clone(),
            unit: parse_unit(&a.unit).map_err(context)?,
            pattern: match a.fold {
                Some(most) => fold_pattern(parse_pattern(&a.pattern).map_err(context)?, most).map_err(context)?,
                None => parse_pattern(&a.pattern).map_err(context)?,
            },
            dummies: a.dummies,
            ring: a.ring.clone(),
            kind: a.kind,
            groups: a
                .group
                .iter()
                .map(|g| GroupSpec {
                    name: g.name.clone(),
                    kind: g.kind,
                    labels: g.labels.clone(),
                })
                .collect(),
        };
        let tile = compile(tech, &spec).map_err(context)?;
        let views = tile_views(tech, &tile).map_err(context)?;
        add(a.name.clone(), format!("array {}", i + 1), views)?;
    }
    for (i, v) in list.vias.iter().enumerate() {
        let context = |e: String| format!("cell list: vias {}: {e}", i + 1);
        let w = um_to_nm(v.w).map_err(|e| context(format!("--w: {e}")))?;
        let name = v.name.clone().unwrap_or_else(|| vias_name(&v.from, &v.to, w));
        check_cell_name(&name).map_err(context)?;
        let shapes = via_stack(tech, &v.from, &v.to, w).map_err(context)?;
        let views = via_stack_views(tech, &name, shapes, &v.from, &v.to).map_err(context)?;
        add(name, format!("vias {}", i + 1), views)?;
    }
    for (kind, entries) in [("square", &list.square), ("symsq", &list.symsq)] {
        for (i, e) in entries.iter().enumerate() {
            let context = |err: String| format!("cell list: {kind} {} ({}): {err}", i + 1, e.name);
            let views = spiral_entry(tech, kind, e).map_err(context)?;
            add(e.name.clone(), format!("{kind} {}", i + 1), views)?;
        }
    }
    let mut files = Vec::new();
    let mut report = None;
    if let Some(o) = &list.ota {
        let sized = ota(tech, Path::new(&o.spec), Path::new(&o.tables))
            .map_err(|e| format!("cell list: ota: {e}"))?;
        for (name, views) in sized.cells {
            add(name, "ota".into(), views)?;
        }
        files = sized.files;
        report = sized.report;
    }
    Ok(Built { cells, files, report })
}

#[cfg(test)]
mod tests {
    use super::*;

    const INPAIR: &str = r#"
[[array]]
name = "inpair"
unit = "sg13_lv_nmos:w=2u,l=0.5u"
pattern = "ABBA/BAAB"
dummies = 1
ring = "ptap"
"#;

    fn tech() -> Tech {
        Tech::for_kit("ihp-sg13g2").unwrap()
    }

    #[test]
    fn one_name_for_two_cells_is_refused() {
        let other = INPAIR.replace("w=2u", "w=4u");
        let e = build(&tech(), &format!("{INPAIR}{other}")).unwrap_err();
        assert_eq!(e, "cell list: 'inpair' is written by two different cells (array 1 and array 2)");
        let vias = "[[vias]]\nname = \"inpair\"\nfrom = \"Metal1\"\nto = \"Metal2\"\nw = 1.0\n";
        assert!(build(&tech(), &format!("{INPAIR}{vias}")).unwrap_err().contains("array 1 and vias 1"));
    }

    #[test]
    fn an_example_under_an_ota_name_is_refused() {
        let list = format!(
            "{}\n[ota]\nspec = \"specs/ota_fd.toml\"\ntables = \"tables\"\n",
            INPAIR.replace("name = \"inpair\"", "name = \"ota_fd_ninput\"")
        );
        let e = build(&tech(), &list).unwrap_err();
        assert_eq!(e, "cell list: 'ota_fd_ninput' is written by two different cells (array 1 and ota)");
        let fine = format!("{INPAIR}\n[ota]\nspec = \"specs/ota_fd.toml\"\ntables = \"tables\"\n");
        let built = build(&tech(), &fine).unwrap();
        assert!(built.cells.iter().any(|(n, _)| n == "ota_fd_ninput"));
        assert!(built.cells.iter().any(|(n, _)| n == "inpair"));
        assert!(built.cells.iter().any(|(n, _)| n == "ota_fd"));
        assert_eq!(built.files[0].0, "ota_fd.assembly.toml");
    }

    #[test]
    fn a_repeated_cell_is_built_once() {
        let built = build(&tech(), &format!("{INPAIR}{INPAIR}")).unwrap();
        assert_eq!(built.cells.len(), 1);
    }

    #[test]
    fn entries_are_checked() {
        let vias = "[[vias]]\nfrom = \"Metal1\"\nto = \"Metal3\"\nw = 2.0\n";
        let built = build(&tech(), vias).unwrap();
        assert_eq!(built.cells[0].0, "vias_metal1_metal3_2000");
        assert!(build(&tech(), "[[array]]\nname = 3\n").is_err());
        assert!(build(&tech(), "[[nokit]]\n").is_err());
        let bad = INPAIR.replace("ptap", "nokit_ring");
        assert!(build(&tech(), &bad).unwrap_err().contains("array 1 (inpair): --ring: unknown ring"));
        let many = INPAIR.replace("l=0.5u", "l=0.5u,ng=101");
        assert!(build(&tech(), &many).unwrap_err().contains("array 1 (inpair): --unit: ng=101 is over"));
        let wide = vias.replace("w = 2.0", "w = 80.005");
        assert!(build(&tech(), &wide).unwrap_err().contains("vias 1: --w: 80.005 um is over the 80 um"));
    }

    #[test]
    fn spiral_entries_are_built_and_checked() {
        let square = "[[square]]\nname = \"coil\"\nlen = 150.0\nw = 8.0\ns = 2.0\nturns = 3.0\n";
        let symsq = "[[symsq]]\nname = \"tapped\"\nlen = 150.0\nw = 8.0\ns = 2.0\nturns = 2.0\nilen = 15.0\norg = [100.0, 100.0]\n";
        let built = build(&tech(), &format!("{square}\n{symsq}")).unwrap();
        let names: Vec<&str> = built.cells.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, vec!["coil", "tapped"]);
        assert!(built.cells[1].1.spice.contains(".subckt tapped a b ct"));
        let with_gap = square.replace("turns = 3.0", "turns = 3.0\nilen = 15.0");
        assert!(build(&tech(), &with_gap).unwrap_err().contains("square 1 (coil): --ilen: a square spiral takes no centre gap"));
        let without = symsq.replace("ilen = 15.0\n", "");
        assert!(build(&tech(), &without).unwrap_err().contains("symsq 1 (tapped): --ilen: a symmetric spiral needs its centre gap"));
        let unknown = square.replace("turns = 3.0", "turns = 3.0\nmetal = \"nokit_metal\"");
        assert!(build(&tech(), &unknown).unwrap_err().contains("--metal: unknown metal 'nokit_metal'"));
    }
}
