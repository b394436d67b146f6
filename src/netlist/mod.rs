use std::collections::BTreeMap;

use crate::device::{terminals, DeviceKind};
use crate::tile::{Cap, Slot, TileDescription, DUMMY};

fn um(nm: i64) -> String {
    format!("{}u", crate::geom::um(nm))
}

fn parameters(tile: &TileDescription) -> String {
    let (w, l) = (um(tile.unit.w_nm), um(tile.unit.l_nm));
    match tile.unit.kind() {
        DeviceKind::Mos => format!("w={w} l={l} ng={}", tile.unit.ng),
        DeviceKind::Resistor => format!("w={w} l={l} b=0"),
        DeviceKind::Capacitor => format!("w={w} l={l}"),
    }
}

/// Each slot's instance name, its terminals' nets with the body last, in
/// the slots' emit order.
fn cards(tile: &TileDescription) -> Vec<(&Slot, String, Vec<&str>)> {
    let kind = tile.unit.kind();
    let mut count: BTreeMap<&str, usize> = BTreeMap::new();
    let mut out = Vec::new();
    for s in &tile.slot {
        let n = count.entry(s.label.as_str()).or_insert(0);
        *n += 1;
        let mut nets: Vec<&str> = terminals(kind)
            .iter()
            .map(|t| tile.slot_net(s, t).expect("a validated description"))
            .collect();
        // a MIM capacitor has no body terminal
        if kind != DeviceKind::Capacitor {
            nets.push(tile.body.as_str());
        }
        out.push((s, format!("{}{}", s.label.to_uppercase(), n), nets));
    }
    out
}

/// The cell as a SPICE subcircuit, one kit device per slot in the slots'
/// emit order, which is the order of every resistor chain. Dummies are
/// repeated like every other unit; no instance carries m.
pub fn spice(tile: &TileDescription) -> String {
    let mut out = String::new();
    out.push_str(&format!(
        "* {}: {} {}-slot array of {}, pattern {}, written by victile array\n",
        tile.cell,
        tile.kind.name(),
        tile.slot.len(),
        tile.unit.device,
        tile.pattern
    ));
    out.push_str(&format!(".subckt {} {}\n", tile.cell, port_list(tile)));
    let params = parameters(tile);
    for (_, name, nets) in cards(tile) {
        out.push_str(&format!("X{name} {} {} {params}\n", nets.join(" "), tile.unit.device));
    }
    for c in &tile.cap {
        out.push_str(&format!("X{}\n", cap_card(c)));
    }
    out.push_str(&format!(".ends {}\n", tile.cell));
    out
}

/// A MIM drawn over the units, after its element letter.
fn cap_card(c: &Cap) -> String {
    format!("{} {} {} cap_cmim w={} l={}", c.name, c.top, c.bottom, um(c.mim.width()), um(c.mim.height()))
}

fn port_list(tile: &TileDescription) -> String {
    let ports: Vec<&str> = tile.ports.iter().map(|p| p.net.as_str()).collect();
    ports.join(" ")
}

/// The element letter of a device kind in a CDL netlist.
pub fn element(kind: DeviceKind) -> char {
    match kind {
        DeviceKind::Mos => 'M',
        DeviceKind::Resistor => 'R',
        DeviceKind::Capacitor => 'C',
    }
}

/// A dummy whose every terminal lies on the body net.
pub fn tied_dummy(tile: &TileDescription, s: &Slot) -> bool {
    s.label == DUMMY
        && terminals(tile.unit.kind())
            .iter()
            .all(|t| tile.slot_net(s, t) == Some(tile.body.as_str()))
}

/// The cell as a CDL subcircuit for the kit's KLayout LVS: an `M`, `R` or
/// `C` card of the kit's model for each slot, in the order of `spice`.
/// The deck drops a dummy whose terminals all lie on the body net from the
/// layout but keeps it in the schematic, so such dummies are left out.
pub fn cdl(tile: &TileDescription) -> String {
    let letter = element(tile.unit.kind());
    let params = parameters(tile);
    let cards = cards(tile);
    let dropped = cards.iter().filter(|(s, _, _)| tied_dummy(tile, s)).count();
    let mut out = String::new();
    out.push_str(&format!(
        "* {}: CDL view of the {} {}-slot array of {}, pattern {}, written by victile array; {} dummies on the body net left out\n",
        tile.cell,
        tile.kind.name(),
        tile.slot.len(),
        tile.unit.device,
        tile.pattern,
        dropped
    ));
    out.push_str(&format!(".SUBCKT {} {}\n", tile.cell, port_list(tile)));
    for (_, name, nets) in cards.iter().filter(|(s, _, _)| !tied_dummy(tile, s)) {
        out.push_str(&format!("{letter}{name} {} {} {params}\n", nets.join(" "), tile.unit.device));
    }
    for c in &tile.cap {
        out.push_str(&format!("C{}\n", cap_card(c)));
    }
    out.push_str(&format!(".ENDS {}\n", tile.cell));
    out
}

/// The CDL subcircuit of a cell that holds no device: its ports alone.
pub fn empty_cdl(cell: &str, ports: &[&str], what: &str) -> String {
    format!("* {cell}: CDL view of {what}, written by victile; no device, so no card\n.SUBCKT {cell} {}\n.ENDS {cell}\n", ports.join(" "))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::array::{compile, ArraySpec};
use crate::parse::{parse_pattern, parse_unit};
    use crate::tech::Tech;

    fn tile(unit: &str, pattern: &str, dummies: usize, ring: &str) -> TileDescription {
        let tech = Tech::for_kit("ihp-sg13g2").unwrap();
        let spec = ArraySpec {
            cell: "cell".into(),
            unit: parse_unit(unit).unwrap(),
            pattern: parse_pattern(pattern).unwrap(),
            dummies,
            ring: ring.into(),
            kind: None,
            groups: Vec::new(),
        };
        compile(&tech, &spec).unwrap()
    }

    fn cards_of(text: &str) -> Vec<&str> {
        text.lines().filter(|l| !l.starts_with('*') && !l.starts_with('.')).collect()
    }

    #[test]
    fn mos_units_are_m_cards_of_the_kit_models() {
        let n = cdl(&tile("sg13_lv_nmos:w=2u,l=0.5u", "ABBA/BAAB", 0, "ptap"));
        assert!(n.contains("\n.SUBCKT cell da ga sa db gb sb vss\n"), "{n}");
        assert!(n.ends_with("\n.ENDS cell\n"), "{n}");
        let cards = cards_of(&n);
        assert_eq!(cards.len(), 8, "{n}");
        assert_eq!(cards[0], "MA1 da ga sa vss sg13_lv_nmos w=2u l=0.5u ng=1");
        assert_eq!(cards[1], "MB1 db gb sb vss sg13_lv_nmos w=2u l=0.5u ng=1");
        let p = cdl(&tile("sg13_lv_pmos:w=4u,l=1u,ng=2", "ABAB", 0, "ntap"));
        assert_eq!(cards_of(&p)[0], "MA1 da ga sa vdd sg13_lv_pmos w=4u l=1u ng=2");
        assert!(!n.contains("\nX") && !p.contains("\nX") && !n.contains(" m="));
    }

    #[test]
    fn rhigh_units_are_r_cards_and_mims_c_cards() {
        let r = cdl(&tile("rhigh:w=0.5u,l=8u", "ABAB", 0, "ntap"));
        assert!(r.contains("\n.SUBCKT cell a1 a2 b1 b2 vdd\n"), "{r}");
        assert_eq!(cards_of(&r)[0], "RA1 a1 a_1 vdd rhigh w=0.5u l=8u b=0");
        let c = cdl(&tile("cap_cmim:w=5u,l=5u", "ABAB", 0, "ptap"));
        assert!(c.contains("\n.SUBCKT cell ta ba tb bb vss\n"), "{c}");
        assert_eq!(cards_of(&c), vec![
            "CA1 ta ba cap_cmim w=5u l=5u",
            "CB1 tb bb cap_cmim w=5u l=5u",
            "CA2 ta ba cap_cmim w=5u l=5u",
            "CB2 tb bb cap_cmim w=5u l=5u",
        ]);
    }

    #[test]
    fn dummies_on_the_body_net_are_left_out() {
        let t = tile("sg13_lv_nmos:w=2u,l=0.5u", "ABBA/BAAB", 1, "ptap");
        assert_eq!(spice(&t).matches("XDUMMY").count(), 16);
        let n = cdl(&t);
        assert!(!n.contains("DUMMY"), "{n}");
        assert_eq!(cards_of(&n).len(), 8);
        assert!(n.lines().next().unwrap().ends_with("16 dummies on the body net left out"), "{n}");

        let r = cdl(&tile("rhigh:w=0.5u,l=8u", "ABAB", 1, "ntap"));
        assert!(!r.contains("DUMMY"), "{r}");
        assert_eq!(cards_of(&r).len(), 4);
    }

    #[test]
    fn a_dummy_off_the_body_net_is_kept() {
        let mut t = tile("sg13_lv_nmos:w=2u,l=0.5u", "AB", 1, "ptap");
        let at = t.slot.iter().position(|s| s.label == DUMMY).unwrap();
        let nets = [("d", "da"), ("g", "vss"), ("s", "vss")];
        t.slot[at].nets = Some(nets.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect());
        let n = cdl(&t);
        assert_eq!(n.matches("\nMDUMMY").count(), 1, "{n}");
        assert!(n.contains("\nMDUMMY1 da vss vss vss sg13_lv_nmos"), "{n}");
    }

    #[test]
    fn a_resistor_chain_is_written_in_order() {
        let t = tile("rhigh:w=0.5u,l=8u", "ABAAB", 0, "ntap");
        let n = cdl(&t);
        let chain: Vec<&str> = cards_of(&n).into_iter().filter(|c| c.starts_with("RA")).collect();
        assert_eq!(chain, vec![
            "RA1 a1 a_1 vdd rhigh w=0.5u l=8u b=0",
            "RA2 a_2 a_1 vdd rhigh w=0.5u l=8u b=0",
            "RA3 a_2 a2 vdd rhigh w=0.5u l=8u b=0",
        ]);
        // the same cards as the SPICE view, card for card
        let spice_cards: Vec<String> = cards_of(&spice(&t)).iter().map(|c| c.replacen('X', "R", 1)).collect();
        assert_eq!(cards_of(&n), spice_cards);
    }

    #[test]
    fn a_cell_without_devices_has_its_ports_alone() {
        let n = empty_cdl("coil", &["a", "b"], "a square spiral");
        assert!(n.ends_with("\n.SUBCKT coil a b\n.ENDS coil\n"), "{n}");
        assert!(cards_of(&n).is_empty());
    }
}
