use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::array::{compile, ArraySpec};
use crate::parse::{parse_pattern, parse_unit};
use crate::io::{tile_views, Views};
use crate::tech::Tech;

pub const PORTS: [&str; 8] = ["vdd", "vss", "vinp", "vinn", "voutp", "voutn", "vocm", "ibias"];

/// One sub-array of the OTA: its role names the cell `ota_fd_ROLE`, and
/// each port of the cell is tied to a net of the OTA.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Group {
    pub role: String,
    pub unit: String,
    pub pattern: String,
    #[serde(default)]
    pub dummies: usize,
    pub ring: String,
    pub nets: BTreeMap<String, String>,
}

impl Group {
    pub fn cell(&self) -> String {
        format!("ota_fd_{}", self.role)
    }
}

/// The OTA as sub-arrays and the wiring between them.
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Design {
    pub group: Vec<Group>,
}

/// Every sub-array compiled and drawn, and the OTA's schematic: the
/// sub-arrays' subcircuits followed by `ota_fd`, which instantiates each
/// once. No instance carries m.
pub fn build(tech: &Tech, design: &Design) -> Result<(Vec<(String, Views)>, String), String> {
    let mut cells = Vec::new();
    let mut body = String::new();
    let mut subcircuits = String::new();
    for g in &design.group {
        let context = |e: String| format!("ota_fd: sub-array {}: {e}", g.role);
        let spec = ArraySpec {
            cell: g.cell(),
            unit: parse_unit(&g.unit).map_err(context)?,
            pattern: parse_pattern(&g.pattern).map_err(context)?,
            dummies: g.dummies,
            ring: g.ring.clone(),
            kind: None,
            groups: Vec::new(),
        };
        let tile = compile(tech, &spec).map_err(context)?;
        let mut wires = Vec::new();
        for p in &tile.ports {
            let net = g
                .nets
                .get(&p.net)
                .ok_or_else(|| context(format!("port {} is tied to no net of the OTA", p.net)))?;
            wires.push(net.as_str());
        }
        for port in g.nets.keys() {
            if !tile.ports.iter().any(|p| &p.net == port) {
                return Err(context(format!("the cell has no port {port}")));
            }
        }
        let views = tile_views(tech, &tile).map_err(context)?;
        subcircuits.push_str(&views.spice);
        body.push_str(&format!("X{} {} {}\n", g.role, wires.join(" "), g.cell()));
        if cells.iter().any(|(n, _): &(String, Views)| *n == g.cell()) {
            return Err(format!("ota_fd: two sub-arrays are named {}", g.cell()));
        }
        cells.push((g.cell(), views));
    }
    let netlist = format!(
        "* ota_fd: folded-cascode OTA with continuous-time CMFB, written by victile ota\n\
         {subcircuits}.subckt ota_fd {}\n{body}.ends ota_fd\n",
        PORTS.join(" ")
    );
    Ok((cells, netlist))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair() -> Group {
        Group {
            role: "inpair".into(),
            unit: "sg13_lv_nmos:w=2u,l=0.5u".into(),
            pattern: "ABBA/BAAB".into(),
            dummies: 1,
            ring: "ptap".into(),
            nets: [
                ("da", "foldn"),
                ("ga", "vinp"),
                ("sa", "tail"),
                ("db", "foldp"),
                ("gb", "vinn"),
                ("sb", "tail"),
                ("vss", "vss"),
            ]
            .into_iter()
            .map(|(a, b)| (a.to_string(), b.to_string()))
            .collect(),
        }
    }

    #[test]
    fn a_sub_array_is_wired_by_its_ports() {
        let tech = Tech::for_kit("ihp-sg13g2").unwrap();
        let (cells, netlist) = build(&tech, &Design { group: vec![pair()] }).unwrap();
        assert_eq!(cells[0].0, "ota_fd_inpair");
        assert!(netlist.contains(".subckt ota_fd_inpair da ga sa db gb sb vss\n"));
        assert!(netlist.contains("Xinpair foldn vinp tail foldp vinn tail vss ota_fd_inpair\n"), "{netlist}");
        assert!(netlist.ends_with(".ends ota_fd\n"));
        assert!(!netlist.contains(" m="));
    }

    #[test]
    fn loose_and_unknown_ports_are_refused() {
        let tech = Tech::for_kit("ihp-sg13g2").unwrap();
        let mut g = pair();
        g.nets.remove("gb");
        assert!(build(&tech, &Design { group: vec![g] }).unwrap_err().contains("port gb is tied to no net"));
        let mut g = pair();
        g.nets.insert("dc".into(), "x".into());
        assert!(build(&tech, &Design { group: vec![g] }).unwrap_err().contains("has no port dc"));
        let twice = Design { group: vec![pair(), pair()] };
        assert!(build(&tech, &twice).unwrap_err().contains("two sub-arrays"));
    }
}
