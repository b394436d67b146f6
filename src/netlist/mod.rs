use std::collections::BTreeMap;

use crate::device::Terminal;
use crate::tile::TileDescription;

fn um(nm: i64) -> String {
    let v = nm as f64 / 1000.0;
    format!("{}u", v)
}

/// The cell as a SPICE subcircuit, one kit device per slot in slot order.
/// Dummies are repeated like every other unit; no instance carries m.
pub fn spice(tile: &TileDescription) -> String {
    let ports: Vec<&str> = tile.ports.iter().map(|p| p.net.as_str()).collect();
    let mut out = String::new();
    out.push_str(&format!(
        "* {}: {} {} array of {}, pattern {}, written by victile array\n",
        tile.cell,
        tile.kind.name(),
        tile.slot.len(),
        tile.unit.device,
        tile.pattern
    ));
    out.push_str(&format!(".subckt {} {}\n", tile.cell, ports.join(" ")));
    let mut count: BTreeMap<&str, usize> = BTreeMap::new();
    let mut slots: Vec<_> = tile.slot.iter().collect();
    slots.sort_by_key(|s| (s.row, s.column));
    for s in slots {
        let label = tile.labels(&s.label).expect("validated label");
        let n = count.entry(s.label.as_str()).or_insert(0);
        *n += 1;
        out.push_str(&format!(
            "X{}{} {} {} {} {} {} w={} l={} ng={}\n",
            s.label.to_uppercase(),
            n,
            label.net(Terminal::D),
            label.net(Terminal::G),
            label.net(Terminal::S),
            tile.body,
            tile.unit.device,
            um(tile.unit.w_nm),
            um(tile.unit.l_nm),
            tile.unit.ng
        ));
    }
    out.push_str(&format!(".ends {}\n", tile.cell));
    out
}
