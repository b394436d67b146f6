use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsElement, GdsLibrary};
use victile::array::{compile, ArraySpec};
use victile::parse::{parse_pattern, parse_unit};
use victile::tech::Tech;
use victile::tile::TileDescription;

fn folder(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("victile-cli-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn victile(dir: &PathBuf, args: &[&str]) -> (i32, String, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_victile"))
        .args(args)
        .current_dir(dir)
        .output()
        .expect("victile runs");
    (
        out.status.code().unwrap_or(-1),
        String::from_utf8_lossy(&out.stdout).to_string(),
        String::from_utf8_lossy(&out.stderr).to_string(),
    )
}

const INPAIR: [&str; 11] = [
    "array", "--unit", "sg13_lv_nmos:w=2u,l=0.5u", "--pattern", "ABBA/BAAB", "--dummies", "1",
    "--ring", "ptap", "-o", "inpair",
];

fn with(replace: &str, value: &str) -> Vec<String> {
    let mut args: Vec<String> = INPAIR.iter().map(|s| s.to_string()).collect();
    let i = args.iter().position(|a| a == replace).unwrap();
    args[i + 1] = value.to_string();
    args
}

fn refused(name: &str, args: &[String], argument: &str, says: &str) {
    let dir = folder(name);
    let refs: Vec<&str> = args.iter().map(|s| s.as_str()).collect();
    let (code, stdout, stderr) = victile(&dir, &refs);
    assert_ne!(code, 0, "{name}: exit code");
    assert_eq!(stdout, "", "{name}");
    assert_eq!(stderr.lines().count(), 1, "{name}: {stderr}");
    assert!(stderr.contains(argument), "{name}: {stderr}");
    assert!(stderr.contains(says), "{name}: {stderr}");
    let left: Vec<_> = fs::read_dir(&dir).unwrap().collect();
    assert!(left.is_empty(), "{name}: files were written");
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn inpair_writes_five_views() {
    let dir = folder("inpair");
    let (code, stdout, stderr) = victile(&dir, &INPAIR);
    assert_eq!(code, 0, "{stderr}");
    assert!(stdout.starts_with("inpair: common-centroid 24-slot array"), "{stdout}");
    for ext in ["gds", "spice", "cdl", "lef", "tile.toml"] {
        assert!(dir.join(format!("inpair.{ext}")).is_file(), "{ext}");
    }
    let tile = TileDescription::from_toml(&fs::read_to_string(dir.join("inpair.tile.toml")).unwrap()).unwrap();
    assert_eq!(tile.cell, "inpair");
    let netlist = fs::read_to_string(dir.join("inpair.spice")).unwrap();
    assert!(netlist.contains(".subckt inpair da ga sa db gb sb vss\n"));
    assert_eq!(netlist.matches(" sg13_lv_nmos w=2u l=0.5u ng=1\n").count(), 24);
    assert!(!netlist.contains(" m="));
    let cdl = fs::read_to_string(dir.join("inpair.cdl")).unwrap();
    assert!(cdl.contains(".SUBCKT inpair da ga sa db gb sb vss\n"), "{cdl}");
    assert_eq!(cdl.matches(" sg13_lv_nmos w=2u l=0.5u ng=1\n").count(), 8, "{cdl}");
    assert!(!cdl.contains("DUMMY"), "{cdl}");
    assert_eq!(fs::read_dir(&dir).unwrap().count(), 5);

    // a second build of the same description is byte for byte the same
    let first = fs::read(dir.join("inpair.gds")).unwrap();
    let (code, _, _) = victile(&dir, &INPAIR);
    assert_eq!(code, 0);
    assert_eq!(fs::read(dir.join("inpair.gds")).unwrap(), first);
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn unknown_device_is_refused() {
    refused("device", &with("--unit", "nokit_nmos:w=2u,l=0.5u"), "--unit", "unknown device 'nokit_nmos'");
}

#[test]
fn unequal_rows_are_refused() {
    refused("rows", &with("--pattern", "ABBA/BAA"), "--pattern", "row 2 has 3 slots");
}

#[test]
fn width_under_the_minimum_is_refused() {
    refused("width", &with("--unit", "sg13_lv_nmos:w=0.1u,l=0.5u"), "--unit", "under the kit's minimum");
}

#[test]
fn unknown_ring_is_refused() {
    refused("ring", &with("--ring", "nokit_ring"), "--ring", "unknown ring 'nokit_ring'");
}

#[test]
fn unknown_kit_is_refused() {
    let mut args = with("--ring", "ptap");
    args.extend(["--kit".to_string(), "nokit".to_string()]);
    refused("kit", &args, "--kit", "unknown kit 'nokit'");
}

#[test]
fn missing_and_garbled_arguments_are_refused() {
    let args: Vec<String> = INPAIR[..9].iter().map(|s| s.to_string()).collect();
    refused("output", &args, "-o", "required");
    refused("dummies", &with("--dummies", "one"), "--dummies", "invalid value");
    refused("folder", &with("-o", "nofolder/inpair"), "-o", "does not exist");
    refused("name", &with("-o", "in-pair"), "-o", "no cell name");
}

#[test]
fn render_draws_the_same_cell_from_its_description() {
    let dir = folder("render");
    let (code, _, stderr) = victile(&dir, &INPAIR);
    assert_eq!(code, 0, "{stderr}");
    let (code, _, stderr) = victile(&dir, &["render", "--tile", "inpair.tile.toml", "-o", "again"]);
    assert_eq!(code, 0, "{stderr}");
    assert_eq!(fs::read(dir.join("again.gds")).unwrap(), fs::read(dir.join("inpair.gds")).unwrap());
    assert_eq!(fs::read(dir.join("again.spice")).unwrap(), fs::read(dir.join("inpair.spice")).unwrap());
    assert_eq!(fs::read(dir.join("again.cdl")).unwrap(), fs::read(dir.join("inpair.cdl")).unwrap());
    assert!(!dir.join("again.tile.toml").exists());

    fs::write(dir.join("garbled.tile.toml"), "cell = [").unwrap();
    let (code, _, stderr) = victile(&dir, &["render", "--tile", "garbled.tile.toml", "-o", "garbled"]);
    assert_ne!(code, 0);
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("--tile: tile description"), "{stderr}");
    let (code, _, stderr) = victile(&dir, &["render", "--tile", "none.tile.toml", "-o", "none"]);
    assert_ne!(code, 0);
    assert!(stderr.contains("--tile: cannot read"), "{stderr}");
    assert!(!dir.join("garbled.gds").exists() && !dir.join("none.gds").exists());
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn via_stack_is_written_and_bad_input_refused() {
    let dir = folder("vias");
    let (code, stdout, stderr) = victile(&dir, &["vias", "--from", "Metal1", "--to", "Metal3", "--w", "2.0", "-o", "stack"]);
    assert_eq!(code, 0, "{stderr}");
    assert!(stdout.starts_with("stack: Metal1 to Metal3"), "{stdout}");
    for ext in ["gds", "spice", "cdl", "lef"] {
        assert!(dir.join(format!("stack.{ext}")).is_file(), "{ext}");
    }
    fs::remove_dir_all(&dir).unwrap();

    let vias = |from: &str, to: &str, w: &str| -> Vec<String> {
        ["vias", "--from", from, "--to", to, "--w", w, "-o", "stack"].iter().map(|s| s.to_string()).collect()
    };
    refused("vias-metal", &vias("nokit_metal", "Metal3", "2.0"), "--from", "unknown metal 'nokit_metal'");
    refused("vias-order", &vias("Metal3", "Metal1", "2.0"), "--to", "Metal1 is not above Metal3");
    refused("vias-cut", &vias("Metal1", "Metal2", "0.285"), "--w", "under the least area");
    refused("vias-grid", &vias("Metal1", "Metal2", "2.001"), "--w", "grid");
}

#[test]
fn a_cell_list_with_one_name_twice_writes_nothing() {
    let dir = folder("list");
    let list = "[[array]]\nname = \"pair\"\nunit = \"sg13_lv_nmos:w=2u,l=0.5u\"\npattern = \"AB\"\nring = \"ptap\"\n";
    let twice = format!("{list}{}", list.replace("w=2u", "w=3u"));
    fs::write(dir.join("cells.toml"), twice).unwrap();
    let (code, _, stderr) = victile(&dir, &["cells", "--list", "cells.toml", "-o", "."]);
    assert_ne!(code, 0);
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("'pair' is written by two different cells"), "{stderr}");
    assert_eq!(fs::read_dir(&dir).unwrap().count(), 1);
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn cells_and_ota_write_a_cdl_view_of_every_cell() {
    let dir = folder("cdl");
    let list = "[[array]]\nname = \"pair\"\nunit = \"sg13_lv_nmos:w=2u,l=0.5u\"\npattern = \"AB\"\ndummies = 1\nring = \"ptap\"\n\
                [[vias]]\nfrom = \"Metal1\"\nto = \"Metal2\"\nw = 1.0\n";
    fs::write(dir.join("cells.toml"), list).unwrap();
    let (code, _, stderr) = victile(&dir, &["cells", "--list", "cells.toml", "-o", "."]);
    assert_eq!(code, 0, "{stderr}");
    let pair = fs::read_to_string(dir.join("pair.cdl")).unwrap();
    assert!(pair.contains("\nMA1 da ga sa vss sg13_lv_nmos w=2u l=0.5u ng=1\n"), "{pair}");
    assert!(pair.contains("\nMB1 db gb sb vss sg13_lv_nmos w=2u l=0.5u ng=1\n"), "{pair}");
    assert!(!pair.contains("DUMMY"), "{pair}");
    let stack = fs::read_to_string(dir.join("vias_metal1_metal2_1000.cdl")).unwrap();
    assert!(stack.ends_with(".SUBCKT vias_metal1_metal2_1000 a\n.ENDS vias_metal1_metal2_1000\n"), "{stack}");

    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let spec = root.join("specs/ota_fd.toml");
    let tables = root.join("tables");
    let (code, _, stderr) = victile(&dir, &["ota", "--spec", spec.to_str().unwrap(), "--tables", tables.to_str().unwrap(), "-o", "."]);
    assert_eq!(code, 0, "{stderr}");
    let mut cells = 0;
    for entry in fs::read_dir(&dir).unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_name().unwrap().to_string_lossy().to_string();
        if let Some(stem) = name.strip_suffix(".tile.toml") {
            let cdl = fs::read_to_string(dir.join(format!("{stem}.cdl"))).unwrap_or_else(|e| panic!("{stem}.cdl: {e}"));
            assert!(cdl.contains(&format!("\n.SUBCKT {stem} ")), "{cdl}");
            cells += usize::from(stem.starts_with("ota_fd_"));
        }
    }
    assert_eq!(cells, 9, "{cells} tiles of the OTA");
    fs::remove_dir_all(&dir).unwrap();
}

fn args(line: &str) -> Vec<String> {
    line.split_whitespace().map(|s| s.to_string()).collect()
}

/// Every point of every shape and label in a GDS, in nanometres.
fn gds_points(path: &Path) -> Vec<(i32, i32)> {
    let lib = GdsLibrary::load(path).unwrap_or_else(|e| panic!("{}: {e:?}", path.display()));
    assert_eq!(lib.units.db_unit(), 1e-9, "{}", path.display());
    let mut points = Vec::new();
    for s in &lib.structs {
        for e in &s.elems {
            match e {
                GdsElement::GdsBoundary(b) => points.extend(b.xy.iter().map(|p| (p.x, p.y))),
                GdsElement::GdsTextElem(t) => points.push((t.xy.x, t.xy.y)),
                other => panic!("{}: unexpected element {other:?}", path.display()),
            }
        }
    }
    points
}

/// Every number of the LEF's SIZE and RECT statements, in nanometres.
fn lef_numbers(path: &Path) -> Vec<f64> {
    let text = fs::read_to_string(path).unwrap();
    let mut numbers = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.starts_with("SIZE") || line.starts_with("RECT") {
            for word in line.split_whitespace() {
                if let Ok(v) = word.parse::<f64>() {
                    numbers.push(v * 1000.0);
                }
            }
        }
    }
    assert!(!numbers.is_empty(), "{}: no SIZE or RECT", path.display());
    numbers
}

/// Runs a command that must write its cell, and checks that every
/// coordinate written lies on the 5 nm grid.
fn drawn_on_the_grid(dir: &Path, line: &str, stem: &str) {
    let (code, _, stderr) = victile(&dir.to_path_buf(), &args(line).iter().map(|s| s.as_str()).collect::<Vec<_>>());
    assert_eq!(code, 0, "{line}: {stderr}");
    let points = gds_points(&dir.join(format!("{stem}.gds")));
    let off: Vec<&(i32, i32)> = points.iter().filter(|(x, y)| x % 5 != 0 || y % 5 != 0).collect();
    assert!(off.is_empty(), "{line}: {} points off the grid, first {:?}", off.len(), off[0]);
    for v in lef_numbers(&dir.join(format!("{stem}.lef"))) {
        assert!((v / 5.0 - (v / 5.0).round()).abs() < 1e-6, "{line}: LEF {v} nm off the grid");
    }
    let tile = dir.join(format!("{stem}.tile.toml"));
    if tile.exists() {
        // reading a description checks its own lengths against the grid
        let t = TileDescription::from_toml(&fs::read_to_string(&tile).unwrap()).unwrap_or_else(|e| panic!("{line}: {e}"));
        assert_eq!((t.size.x0, t.size.y0), (0, 0), "{line}");
    }
}

#[test]
fn odd_grid_steps_in_odd_counts_are_drawn_on_the_grid() {
    let dir = folder("odd");
    for (i, line) in [
        "array --unit sg13_lv_nmos:w=1.005u,l=0.5u --pattern ABBA",
        "array --unit sg13_lv_nmos:w=2u,l=0.355u --pattern ABA",
        "array --unit rhigh:w=0.5u,l=2.005u --pattern AB",
        "array --unit cap_cmim:w=3.005u,l=3u --pattern ABA",
        "array --unit sg13_lv_pmos:w=1.005u,l=0.5u --pattern AB --ring ntap",
        "vias --from Metal1 --to Metal3 --w 2.005",
    ]
    .iter()
    .enumerate()
    {
        drawn_on_the_grid(&dir, &format!("{line} -o x{i}"), &format!("x{i}"));
        if line.starts_with("array") {
            // the description draws the same cell again
            drawn_on_the_grid(&dir, &format!("render --tile x{i}.tile.toml -o again{i}"), &format!("again{i}"));
            assert_eq!(fs::read(dir.join(format!("again{i}.gds"))).unwrap(), fs::read(dir.join(format!("x{i}.gds"))).unwrap());
        }
    }
    fs::remove_dir_all(&dir).unwrap();
}

/// Units of an odd number of grid steps in w, l or the finger width, with
/// one even unit of each device, in patterns of odd and even rows and
/// columns, with and without dummies.
fn odd_sweep() -> Vec<String> {
    let mos = [
        "w=1.005u,l=0.5u",
        "w=2u,l=0.355u",
        "w=1.005u,l=0.135u",
        "w=1.005u,l=0.355u,ng=3",
        "w=3.015u,l=0.205u,ng=3",
        "w=2u,l=0.5u",
    ];
    let mut lines = Vec::new();
    for (device, ring) in [("sg13_lv_nmos", "ptap"), ("sg13_lv_pmos", "ntap")] {
        for unit in mos {
            for pattern in ["A", "ABA", "ABBA", "AB/BA/AB", "ABA/BAB/ABA"] {
                for dummies in [0, 1] {
                    lines.push(format!("array --unit {device}:{unit} --pattern {pattern} --dummies {dummies} --ring {ring}"));
                }
            }
        }
    }
    for unit in ["w=0.5u,l=2.005u", "w=0.505u,l=2u", "w=0.505u,l=0.965u", "w=1.005u,l=4.005u", "w=0.5u,l=2u"] {
        for pattern in ["A", "AB", "ABA", "ABABA"] {
            for (dummies, ring) in [(0, "ptap"), (1, "ntap")] {
                lines.push(format!("array --unit rhigh:{unit} --pattern {pattern} --dummies {dummies} --ring {ring}"));
            }
        }
    }
    for unit in ["w=3.005u,l=3u", "w=3u,l=3.005u", "w=3.005u,l=4.005u", "w=3u,l=3u"] {
        for pattern in ["A", "AB", "ABA", "ABCBA"] {
            for ring in ["ptap", "ntap"] {
                lines.push(format!("array --unit cap_cmim:{unit} --pattern {pattern} --ring {ring}"));
            }
        }
    }
    lines
}

#[test]
fn the_odd_sweep_exits_cleanly_on_the_grid() {
    let dir = folder("sweep");
    for line in odd_sweep() {
        drawn_on_the_grid(&dir, &format!("{line} -o x"), "x");
    }
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn every_tile_of_the_odd_sweep_has_its_lower_left_corner_at_the_origin() {
    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    for line in odd_sweep() {
        let a = args(&line);
        let value = |key: &str| a[a.iter().position(|s| s == key).unwrap() + 1].clone();
        let spec = ArraySpec {
            cell: "x".into(),
            unit: parse_unit(&value("--unit")).unwrap(),
            pattern: parse_pattern(&value("--pattern")).unwrap(),
            dummies: a.iter().position(|s| s == "--dummies").map_or(0, |_| value("--dummies").parse().unwrap()),
            ring: value("--ring"),
            kind: None,
            groups: Vec::new(),
        };
        let tile = compile(&tech, &spec).unwrap_or_else(|e| panic!("{line}: {e}"));
        assert_eq!((tile.size.x0, tile.size.y0), (0, 0), "{line}");
        let ring = tile.ring.as_ref().unwrap();
        assert_eq!(tile.size, ring.inner.grow(ring.width + ring.implant), "{line}");
        assert_eq!((ring.inner.width() % 10, ring.inner.height() % 10), (0, 0), "{line}");
    }
}

fn written(name: &str, line: &str) {
    let dir = folder(name);
    let (code, _, stderr) = victile(&dir, &args(line).iter().map(|s| s.as_str()).collect::<Vec<_>>());
    assert_eq!(code, 0, "{name}: {line}: {stderr}");
    fs::remove_dir_all(&dir).unwrap();
}

fn repeat(text: &str, n: usize, separator: &str) -> String {
    vec![text; n].join(separator)
}

#[test]
fn via_width_is_bounded() {
    refused("vias-wide", &args("vias --from Metal1 --to Metal3 --w 80.005 -o stack"), "--w", "over the 80 um");
    refused("vias-mm", &args("vias --from Metal1 --to Metal3 --w 2000"), "--w", "over the 80 um");
    refused("vias-negative", &args("vias --from Metal1 --to Metal3 --w -2 -o stack"), "--w", "not a width");
    written("vias-widest", "vias --from Metal1 --to Metal2 --w 80 -o stack");
}

#[test]
fn unit_sizes_are_bounded_by_the_kit() {
    let mos = |unit: &str| args(&format!("array --unit sg13_lv_nmos:{unit} --pattern AB -o pair"));
    refused("mos-l", &mos("w=2u,l=10.005u"), "--unit", "outside the kit's range 0.13 to 10 um");
    refused("mos-w", &mos("w=10.005u,l=0.5u"), "--unit", "finger width 10.005 um is over");
    refused("mos-ng", &mos("w=30.3u,l=0.5u,ng=101"), "--unit", "ng=101 is over the kit's 100 gates");
    written("mos-l-inside", "array --unit sg13_lv_nmos:w=2u,l=10u --pattern AB -o pair");
    written("mos-w-inside", "array --unit sg13_lv_nmos:w=10u,l=0.5u --pattern AB -o pair");
    written("mos-ng-inside", "array --unit sg13_lv_nmos:w=30u,l=0.5u,ng=100 --pattern AB -o pair");
    let one = |unit: &str| args(&format!("array --unit {unit} --pattern A -o one"));
    refused("rhigh-w", &one("rhigh:w=1000.005u,l=2u"), "--unit", "w=1000.005u is outside the kit's range");
    refused("rhigh-l", &one("rhigh:w=0.5u,l=1000.005u"), "--unit", "l=1000.005u is outside the kit's range");
    refused("cmim-w", &one("cap_cmim:w=1000.005u,l=3u"), "--unit", "w=1000.005u is outside the kit's range");
    refused("cmim-l", &one("cap_cmim:w=3u,l=1000.005u"), "--unit", "l=1000.005u is outside the kit's range");
    written("rhigh-inside", "array --unit rhigh:w=1000u,l=1000u --pattern A -o one");
    written("cmim-inside", "array --unit cap_cmim:w=3u,l=1000u --pattern A -o one");
}

#[test]
fn pattern_and_dummies_are_bounded() {
    let array = |pattern: &str, dummies: usize| {
        args(&format!("array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern {pattern} --dummies {dummies} -o big"))
    };
    let row = repeat("A", 64, "");
    refused("rows", &array(&repeat("A", 17, "/"), 0), "--pattern", "17 rows are more than the 16");
    refused("columns", &array(&repeat("A", 65, ""), 0), "--pattern", "65 slots in a row are more than the 64");
    refused("slots", &array(&repeat(&row, 16, "/"), 1), "--pattern", "draws 1188 slots, dummies included, more than the 1024");
    refused("dummies", &array("ABBA/BAAB", 9), "--dummies", "9 is more than 8 rings");
    refused("dummies-negative", &args("array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern AB --dummies -1 -o x"), "--dummies", "'-1'");
    let gates = |columns: usize| {
        args(&format!("array --unit sg13_lv_nmos:w=30u,l=0.13u,ng=100 --pattern {} -o big", repeat("A", columns, "")))
    };
    refused("gates", &gates(41), "--unit", "draws 4100 gates, more than the 4096");
    let side = |pattern: &str| args(&format!("array --unit sg13_lv_nmos:w=1000u,l=10u,ng=100 --pattern {pattern} -o big"));
    refused("side", &side("ABABA"), "--unit, --pattern", "5.194 mm by 0.013 mm, over the 5 mm");

    written("rows-inside", &array(&repeat("A", 16, "/"), 0).join(" "));
    written("columns-inside", &array(&row, 0).join(" "));
    // 1024 slots pass the bound of slots, but no MOS tile so large keeps
    // its innermost Activ within LU.b of its ring
    refused("slots-inside", &array(&repeat(&row, 16, "/"), 0), "--pattern", "past LU.b (20 um)");
    written("dummies-inside", &array("ABBA/BAAB", 8).join(" "));
    written("gates-inside", &gates(40).join(" "));
    written("side-inside", &side("ABAB").join(" "));
}

#[test]
fn a_stem_that_names_a_folder_is_refused() {
    let dir = folder("stem");
    fs::create_dir(dir.join("out")).unwrap();
    for stem in ["out/", "out", "out/.", "new/"] {
        let line = format!("array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern AB -o {stem}");
        let (code, stdout, stderr) = victile(&dir, &args(&line).iter().map(|s| s.as_str()).collect::<Vec<_>>());
        assert_ne!(code, 0, "{stem}");
        assert_eq!(stdout, "", "{stem}");
        assert_eq!(stderr.lines().count(), 1, "{stem}: {stderr}");
        assert!(stderr.contains(&format!("-o: '{stem}' names a folder")), "{stem}: {stderr}");
    }
    let left: Vec<_> = fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(left, vec!["out"]);
    assert_eq!(fs::read_dir(dir.join("out")).unwrap().count(), 0);
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn a_folder_in_the_place_of_a_view_writes_nothing() {
    let dir = folder("inplace");
    fs::create_dir(dir.join("pair.lef")).unwrap();
    let (code, _, stderr) = victile(&dir, &args("array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern AB -o pair").iter().map(|s| s.as_str()).collect::<Vec<_>>());
    assert_ne!(code, 0);
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("-o: cannot write") && stderr.contains("pair.lef: it is a folder"), "{stderr}");
    let left: Vec<_> = fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(left, vec!["pair.lef"]);
    fs::remove_dir_all(&dir).unwrap();
}

/// Renders a description of `AB` changed by `edit`, which must be refused
/// with `says` and leave nothing beside the description.
fn render_refused(name: &str, edit: impl Fn(String) -> String, says: &str) {
    let dir = folder(name);
    let (code, _, stderr) = victile(&dir, &args("array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern AB -o pair").iter().map(|s| s.as_str()).collect::<Vec<_>>());
    assert_eq!(code, 0, "{stderr}");
    let text = fs::read_to_string(dir.join("pair.tile.toml")).unwrap();
    let changed = edit(text.clone());
    assert_ne!(changed, text, "{name}: the edit changed nothing");
    fs::write(dir.join("edited.tile.toml"), changed).unwrap();
    let before = fs::read_dir(&dir).unwrap().count();
    let (code, stdout, stderr) = victile(&dir, &["render", "--tile", "edited.tile.toml", "-o", "again"]);
    assert_ne!(code, 0, "{name}");
    assert_eq!(stdout, "", "{name}");
    assert_eq!(stderr.lines().count(), 1, "{name}: {stderr}");
    assert!(stderr.contains(says), "{name}: {stderr}");
    assert_eq!(fs::read_dir(&dir).unwrap().count(), before, "{name}: files were written");
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn render_runs_the_checks_of_array() {
    render_refused("render-ng", |t| t.replace("\nng = 1\n", "\nng = 0\n"), "--tile: unit: ng must be at least 1");
    render_refused("render-ng-most", |t| t.replace("\nng = 1\n", "\nng = 101\n"), "--tile: unit: ng=101 is over the kit's 100 gates");
    render_refused("render-name", |t| t.replace("cell = \"pair\"", "cell = \"9bad\""), "--tile: cell: '9bad' is no cell name");
    render_refused("render-l", |t| t.replace("l_nm = 500", "l_nm = 10005"), "--tile: unit: l=10.005u is outside the kit's range");
    render_refused("render-rows", |t| t.replace("pattern = \"AB\"", &format!("pattern = \"{}\"", repeat("AB", 17, "/"))), "--tile: pattern: 17 rows are more than the 16");
    render_refused("render-dummies", |t| t.replace("dummies = 0", "dummies = 9"), "--tile: dummies: 9 is more than 8");
    render_refused("render-ring", |t| t.replace("kind = \"ptap\"", "kind = \"ntap\""), "--tile: ring: sg13_lv_nmos sits in the substrate");
    render_refused("render-slots", |t| t.replace("pattern = \"AB\"", "pattern = \"ABA\""), "--tile: slot: the description holds 2 slots where its pattern and dummies give 3");
}

#[test]
fn render_refuses_a_frame_it_cannot_draw_on_the_grid() {
    // the ring's opening one step wider at the right, inside a frame as wide
    let wider = |t: String| {
        let x1 = |key: &str, t: &str| -> i64 {
            let at = t.find(key).unwrap();
            let line = t[at..].lines().find(|l| l.starts_with("x1 = ")).unwrap();
            line[5..].parse().unwrap()
        };
        let (size, inner) = (x1("[size]", &t), x1("[ring.inner]", &t));
        let t = t.replacen(&format!("x1 = {size}\n"), &format!("x1 = {}\n", size + 5), 1);
        t.replacen(&format!("x1 = {inner}\n"), &format!("x1 = {}\n", inner + 5), 1)
    };
    render_refused("render-odd-ring", wider, "--tile: tile description: the ring's opening is an odd number of grid steps");
    let one_nm_right = |t: String| {
        let line = t.lines().find(|l| l.starts_with("x = ")).unwrap().to_string();
        let x: i64 = line[4..].parse().unwrap();
        t.replacen(&format!("\n{line}\n"), &format!("\nx = {}\n", x + 1), 1)
    };
    render_refused("render-off-grid", one_nm_right, "off the 5 nm grid");
    render_refused("render-outside", |t| t.replacen("\ny = ", "\ny = 9", 1), "lies outside the size");
    render_refused("render-huge", |t| t.replacen("\ny = ", "\ny = 900000000000", 1), "does not fit GDS");
}

#[test]
fn an_array_past_lu_b_is_refused_by_its_pattern() {
    let rows: Vec<String> = (0..4).map(|r| if r % 2 == 0 { "AB" } else { "BA" }.repeat(16)).collect();
    let pattern = rows.join("/");
    let line = format!("array --unit sg13_lv_nmos:w=10u,l=0.5u --pattern {pattern} --ring ptap -o wide");
    refused("lu-b", &args(&line), &format!("--pattern: '{pattern}'"), "22.435 um from the ptap ring, past LU.b (20 um)");
}

/// The boundaries of one GDS layer, each as its points without the closing one.
fn gds_boundaries(path: &Path, layer: i16) -> Vec<Vec<(i32, i32)>> {
    let lib = GdsLibrary::load(path).unwrap_or_else(|e| panic!("{}: {e:?}", path.display()));
    let mut out = Vec::new();
    for s in &lib.structs {
        for e in &s.elems {
            if let GdsElement::GdsBoundary(b) = e {
                if b.layer == layer && b.datatype == 0 {
                    out.push(b.xy[..b.xy.len() - 1].iter().map(|p| (p.x, p.y)).collect());
                }
            }
        }
    }
    out
}

fn bounds(polygons: &[Vec<(i32, i32)>]) -> (i32, i32, i32, i32) {
    let points = polygons.iter().flatten();
    let xs: Vec<i32> = points.clone().map(|p| p.0).collect();
    let ys: Vec<i32> = points.map(|p| p.1).collect();
    (*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap())
}

#[test]
fn the_example_spirals_write_four_views() {
    let dir = folder("spirals");
    let (code, stdout, stderr) = victile(&dir, &args("square --len 150 --w 8 --s 2 --turns 3 --metal TopMetal2 --exit TopMetal1").iter().map(|s| s.as_str()).collect::<Vec<_>>());
    assert_eq!(code, 0, "{stderr}");
    assert!(stdout.contains("DC resistance 2.167 ohm"), "{stdout}");
    assert!(stdout.contains("under TM2.bR"), "{stdout}");
    let (code, stdout, stderr) = victile(&dir, &args("symsq --len 150 --w 8 --s 2 --turns 2 --ilen 15 --org 100,100").iter().map(|s| s.as_str()).collect::<Vec<_>>());
    assert_eq!(code, 0, "{stderr}");
    assert!(stdout.contains("DC resistance 1.654 ohm"), "{stdout}");
    for cell in ["square", "symsq"] {
        for ext in ["gds", "spice", "cdl", "lef"] {
            assert!(dir.join("build").join(format!("{cell}.{ext}")).is_file(), "{cell}.{ext}");
        }
    }
    let spice = fs::read_to_string(dir.join("build/symsq.spice")).unwrap();
    assert!(spice.contains(".subckt symsq a b ct\n.ends symsq"), "{spice}");
    assert!(spice.contains("holds no element"), "{spice}");

    // the drawn GDS against the SYMSQ formulas: TopMetal2 spans X to X + L and
    // Y + ILEN/2 to Y + L + ILEN/2, and the inner loop, bottom ring 1, spans
    // X + p to X + L - p and Y + ILEN/2 + p to Y + L/2
    let (l, w, s, ilen, x, y) = (150_000, 8_000, 2_000, 15_000, 100_000, 100_000);
    let p = w + s;
    let metal = gds_boundaries(&dir.join("build/symsq.gds"), 134);
    assert_eq!(bounds(&metal), (x, y + ilen / 2, x + l, y + l + ilen / 2));
    let inner: Vec<Vec<(i32, i32)>> = metal
        .iter()
        .filter(|poly| {
            let (x0, _, x1, y1) = bounds(std::slice::from_ref(poly));
            x0 >= x + p && x1 <= x + l - p && y1 <= y + l / 2 && poly.len() == 4
        })
        .cloned()
        .collect();
    // its three sides and the pad of the crossover's cluster in its arm
    assert_eq!(inner.len(), 4, "{inner:?}");
    assert_eq!(bounds(&inner), (x + p, y + ilen / 2 + p, x + l - p, y + l / 2));
    assert_eq!((y + ilen / 2 + p, y + l / 2), (117_500, 175_000));

    // the square spiral: TopMetal2 fills 0 to L, and its exit lead on
    // TopMetal1 ends one pitch past the top
    let metal = gds_boundaries(&dir.join("build/square.gds"), 134);
    assert_eq!(metal.len(), 12 + 1);
    assert_eq!(bounds(&metal), (0, 0, l, l));
    let exit = gds_boundaries(&dir.join("build/square.gds"), 126);
    assert_eq!(bounds(&exit).3, l + p);
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn spirals_that_cannot_be_drawn_write_nothing() {
    let square = |change: &str| {
        let mut a = args("square --len 150 --w 8 --s 2 --turns 3 -o sq");
        let (key, value) = change.split_once(' ').unwrap();
        let i = a.iter().position(|x| x == key).unwrap();
        a[i + 1] = value.to_string();
        a
    };
    refused("sq-fit", &square("--len 60"), "--turns", "do not fit in --len 60.000 um");
    refused("sq-space", &square("--s 1.995"), "--s", "under the least TopMetal2 space of 2.000 um");
    refused("sq-width", &square("--w 1.995"), "--w", "under the least TopMetal2 width of 2.000 um");
    refused("sq-negative", &square("--w -8"), "--w", "not a positive length");
    refused("sq-turns", &square("--turns 0"), "--turns", "outside 1 to 50");
    refused("sq-metal", &args("square --len 150 --w 8 --s 2 --turns 3 --metal nokit_metal -o sq"), "--metal", "unknown metal 'nokit_metal'");
    refused("sq-exit", &args("square --len 150 --w 8 --s 2 --turns 3 --exit nokit_metal -o sq"), "--exit", "unknown metal 'nokit_metal'");
    refused("sq-missing", &args("square --w 8 --s 2 --turns 3 -o sq"), "--len", "required");
    refused("sq-garbled", &args("square --len many --w 8 --s 2 --turns 3 -o sq"), "--len", "many");
    refused("sym-half", &args("symsq --len 150 --w 8 --s 2 --turns 2.5 --ilen 15 -o sym"), "--turns", "not a whole number");
    refused("sym-ilen", &args("symsq --len 150 --w 8 --s 2 --turns 2 --ilen 11.6 -o sym"), "--ilen", "leaves the crossovers");
    refused("sym-odd", &args("symsq --len 150.005 --w 8 --s 2 --turns 2 --ilen 15 -o sym"), "--len", "odd number of grid steps");
    refused("sym-missing", &args("symsq --len 150 --w 8 --s 2 --turns 2 -o sym"), "--ilen", "required");
    refused("sym-org", &args("symsq --len 150 --w 8 --s 2 --turns 2 --ilen 15 --org 100 -o sym"), "--org", "not X,Y");
}

#[test]
fn a_long_row_folds_into_two_rows() {
    let dir = folder("fold");
    let (code, stdout, stderr) = victile(&dir, &args("array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern ABBAABBA --fold 4 -o folded").iter().map(|s| s.as_str()).collect::<Vec<_>>());
    assert_eq!(code, 0, "{stderr}");
    assert!(stdout.contains("common-centroid 8-slot array"), "{stdout}");
    let tile = TileDescription::from_toml(&fs::read_to_string(dir.join("folded.tile.toml")).unwrap()).unwrap();
    assert_eq!(tile.pattern, "ABAB/BABA");
    fs::remove_dir_all(&dir).unwrap();
    refused("fold-odd", &args("array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern ABBAABBAA --fold 5 -o folded"), "--fold", "a row of 9 slots");
}
