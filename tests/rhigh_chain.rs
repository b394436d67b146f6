mod common;

use victile::array::{compile, ArraySpec};
use victile::parse::{parse_pattern, parse_unit};
use victile::netlist::spice;
use victile::tech::Tech;

// rhigh at res_typ and 27 C: rsh over the width less 0.08 um (the kit's
// subcircuit and its model each take 0.04 um off), and 80e-6 ohm m / w at
// each head
fn unit_ohms_by_hand(w_um: f64, l_um: f64) -> f64 {
    1360.0 * l_um / (w_um - 0.08) + 2.0 * 80e-6 / (w_um * 1e-6)
}

fn chain_ohms_in_ngspice(netlist: &str, ports: &str) -> f64 {
    let deck = format!(
        "rhigh chain resistance\n.lib {} res_typ\n.include cell.spice\n.temp 27\n\
         X1 {ports} cmsense\nVdrive drive 0 dc 1\n.control\nop\nlet r = -1/i(Vdrive)\nprint r\n.endc\n.end\n",
        common::kit().join("models/cornerRES.lib").display()
    );
    let text = common::ngspice("rhigh", &[("cell.spice", netlist)], &deck);
    common::figure(&text, "r")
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
        groups: Vec::new(),
    };
    let tile = compile(&tech, &spec).unwrap();
    let netlist = spice(&tile);
    assert!(netlist.contains(".subckt cmsense a1 a2 b1 b2 vdd\n"), "{netlist}");

    // A is three units in series and B two; each chain is driven alone with
    // its far end and the other chain grounded
    let a = chain_ohms_in_ngspice(&netlist, "drive 0 0 0 0");
    let b = chain_ohms_in_ngspice(&netlist, "0 0 drive 0 0");
    let unit = unit_ohms_by_hand(0.5, 8.0);
    println!("chain A {a} ohm, chain B {b} ohm, unit by hand {unit} ohm");
    assert!((unit - 26224.76).abs() < 0.1, "{unit}");
    assert!((a / (3.0 * unit) - 1.0).abs() < 0.002, "A: {a} ohm against {} by hand", 3.0 * unit);
    assert!((b / (2.0 * unit) - 1.0).abs() < 0.002, "B: {b} ohm against {} by hand", 2.0 * unit);
}
