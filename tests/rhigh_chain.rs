use std::fs;
use std::path::PathBuf;
use std::process::Command;

use victile::array::{compile, parse_pattern, parse_unit, ArraySpec};
use victile::netlist::spice;
use victile::tech::Tech;

// rhigh at res_typ and 27 C: rsh over the width less 0.08 um (the kit's
// subcircuit and its model each take 0.04 um off), and 80e-6 ohm m / w at
// each head
fn unit_ohms_by_hand(w_um: f64, l_um: f64) -> f64 {
    1360.0 * l_um / (w_um - 0.08) + 2.0 * 80e-6 / (w_um * 1e-6)
}

fn chain_ohms_in_ngspice(netlist: &str, cell: &str, ports: &str, drive: &str) -> f64 {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    let kit = PathBuf::from(&root).join("ihp-sg13g2/libs.tech/ngspice");
    let dir = std::env::temp_dir().join(format!("victile-rhigh-{}-{drive}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    fs::copy(kit.join(".spiceinit"), dir.join(".spiceinit")).expect("the kit's .spiceinit");
    fs::write(dir.join("cell.spice"), netlist).unwrap();
    let deck = format!(
        "rhigh chain resistance\n.lib {} res_typ\n.include cell.spice\n.temp 27\n\
         X1 {ports} {cell}\nVdrive {drive} 0 dc 1\n.control\nop\nprint -1/i(Vdrive)\n.endc\n.end\n",
        kit.join("models/cornerRES.lib").display()
    );
    fs::write(dir.join("chain.cir"), deck).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", "chain.cir"])
        .current_dir(&dir)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice runs");
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    let line = text
        .lines()
        .find(|l| l.starts_with("-1/i(vdrive) = "))
        .unwrap_or_else(|| panic!("ngspice printed no resistance:\n{text}{}", String::from_utf8_lossy(&out.stderr)));
    fs::remove_dir_all(&dir).unwrap();
    line["-1/i(vdrive) = ".len()..].trim().parse().expect("a number")
}

#[test]
fn chain_resistance_against_hand_and_ngspice() {
    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    let spec = ArraySpec {
        cell: "cmsense".into(),
        unit: parse_unit("rhigh:w=0.5u,l=8u").unwrap(),
        pattern: parse_pattern("ABAAB").unwrap(),
        dummies: 0,
        ring: "ntap".into(),
        kind: None,
    };
    let tile = compile(&tech, &spec).unwrap();
    let netlist = spice(&tile);
    assert!(netlist.contains(".subckt cmsense a1 a2 b1 b2 vdd\n"), "{netlist}");

    // A is three units in series and B two; each chain is driven alone with
    // its far end and the other chain grounded
    let a = chain_ohms_in_ngspice(&netlist, "cmsense", "drive 0 0 0 0", "drive");
    let b = chain_ohms_in_ngspice(&netlist, "cmsense", "0 0 drive 0 0", "drive");
    let unit = unit_ohms_by_hand(0.5, 8.0);
    println!("chain A {a} ohm, chain B {b} ohm, unit by hand {unit} ohm");
    assert!((unit - 26224.76).abs() < 0.1, "{unit}");
    assert!((a / (3.0 * unit) - 1.0).abs() < 0.002, "A: {a} ohm against {} by hand", 3.0 * unit);
    assert!((b / (2.0 * unit) - 1.0).abs() < 0.002, "B: {b} ohm against {} by hand", 2.0 * unit);
}
