mod common;

use victile::array::{compile, ArraySpec};
use victile::parse::{parse_pattern, parse_unit};
use victile::netlist::spice;
use victile::tech::Tech;

// cap_cmim at cap_typ: 1.5 fF/um2 of area and 0.04 fF/um of perimeter
fn unit_farads_by_hand(w_um: f64, l_um: f64) -> f64 {
    1.5e-15 * w_um * l_um + 40e-18 * 2.0 * (w_um + l_um)
}

fn farads_in_ngspice(netlist: &str, ports: &str) -> f64 {
    let deck = format!(
        "cap_cmim array capacitance\n.lib {} cap_typ\n.include cell.spice\n.temp 27\n\
         X1 {ports} capmim\nVdrive drive 0 dc 0 ac 1\n.control\nac lin 1 1meg 1meg\n\
         let c = -imag(i(Vdrive)) / (2 * pi * 1e6)\nprint c\n.endc\n.end\n",
        common::kit().join("models/cornerCAP.lib").display()
    );
    let text = common::ngspice("cmim", &[("cell.spice", netlist)], &deck);
    common::figure(&text, "c")
}

#[test]
fn array_capacitance_against_hand_and_ngspice() {
    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    let spec = ArraySpec {
        cell: "capmim".into(),
        unit: parse_unit("cap_cmim:w=5u,l=4u").unwrap(),
        pattern: parse_pattern("ABAAB").unwrap(),
        dummies: 0,
        ring: "ptap".into(),
        kind: None,
        groups: Vec::new(),
    };
    let tile = compile(&tech, &spec).unwrap();
    let netlist = spice(&tile);
    assert!(netlist.contains(".subckt capmim ta ba tb bb vss\n"), "{netlist}");

    // A is three units in parallel and B two, each measured from its top
    // plate with every other port grounded
    let a = farads_in_ngspice(&netlist, "drive 0 0 0 0");
    let b = farads_in_ngspice(&netlist, "0 0 drive 0 0");
    let unit = unit_farads_by_hand(5.0, 4.0);
    println!("A {a} F, B {b} F, unit by hand {unit} F");
    assert!((unit - 30.72e-15).abs() < 1e-18, "{unit}");
    assert!((a / (3.0 * unit) - 1.0).abs() < 0.002, "A: {a} F against {} by hand", 3.0 * unit);
    assert!((b / (2.0 * unit) - 1.0).abs() < 0.002, "B: {b} F against {} by hand", 2.0 * unit);
}
