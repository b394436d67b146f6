use std::collections::BTreeMap;

use crate::device::{terminals, DeviceKind};
use crate::tile::TileDescription;

fn um(nm: i64) -> String {
    let v = nm as f64 / 1000.0;
    format!("{}u", v)
}

/// The cell as a SPICE subcircuit, one kit device per slot in the slots'
/// emit order, which is the order of every resistor chain. Dummies are
/// repeated like every other unit; no instance carries m.
pub fn spice(tile: &TileDescription) -> String {
    let kind = tile.unit.kind();
    let ports: Vec<&str> = tile.ports.iter().map(|p| p.net.as_str()).collect();
    let mut out = String::new();
    out.push_str(&format!(
        "* {}: {} {}-slot array of {}, pattern {}, written by victile array\n",
        tile.cell,
        tile.kind.name(),
        tile.slot.len(),
        tile.unit.device,
        tile.pattern
    ));
    out.push_str(&format!(".subckt {} {}\n", tile.cell, ports.join(" ")));
    let mut count: BTreeMap<&str, usize> = BTreeMap::new();
    for s in &tile.slot {
        let n = count.entry(s.label.as_str()).or_insert(0);
        *n += 1;
        let nets: Vec<&str> = terminals(kind)
            .iter()
            .map(|t| tile.slot_net(s, t).expect("a validated description"))
            .collect();
        let params = match kind {
            DeviceKind::Mos => format!(
                "w={} l={} ng={}",
                um(tile.unit.w_nm),
                um(tile.unit.l_nm),
                tile.unit.ng
            ),
            DeviceKind::Resistor => format!("w={} l={} b=0", um(tile.unit.w_nm), um(tile.unit.l_nm)),
            DeviceKind::Capacitor => format!("w={} l={}", um(tile.unit.w_nm), um(tile.unit.l_nm)),
        };
        // a MIM capacitor has no body terminal
        let body = if kind == DeviceKind::Capacitor { String::new() } else { format!(" {}", tile.body) };
        out.push_str(&format!(
            "X{}{} {}{} {} {}\n",
            s.label.to_uppercase(),
            n,
            nets.join(" "),
            body,
            tile.unit.device,
            params
        ));
    }
    out.push_str(&format!(".ends {}\n", tile.cell));
    out
}
