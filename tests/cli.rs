use std::fs;
use std::path::PathBuf;
use std::process::Command;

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
fn inpair_writes_four_views() {
    let dir = folder("inpair");
    let (code, stdout, stderr) = victile(&dir, &INPAIR);
    assert_eq!(code, 0, "{stderr}");
    assert!(stdout.starts_with("inpair: common-centroid 24-slot array"), "{stdout}");
    for ext in ["gds", "spice", "lef", "tile.toml"] {
        assert!(dir.join(format!("inpair.{ext}")).is_file(), "{ext}");
    }
    let tile = TileDescription::from_toml(&fs::read_to_string(dir.join("inpair.tile.toml")).unwrap()).unwrap();
    assert_eq!(tile.cell, "inpair");
    let netlist = fs::read_to_string(dir.join("inpair.spice")).unwrap();
    assert!(netlist.contains(".subckt inpair da ga sa db gb sb vss\n"));
    assert_eq!(netlist.matches(" sg13_lv_nmos w=2u l=0.5u ng=1\n").count(), 24);
    assert!(!netlist.contains(" m="));
    assert_eq!(fs::read_dir(&dir).unwrap().count(), 4);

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
    for ext in ["gds", "spice", "lef"] {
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
