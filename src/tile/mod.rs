use std::collections::{BTreeMap, BTreeSet};

use serde::{Deserialize, Serialize};

use crate::device::{kind_of, terminals, UnitParams};
use crate::geom::Rect;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "kebab-case", deny_unknown_fields)]
pub enum Kind {
    CommonCentroid,
    Interdigitated,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::CommonCentroid => "common-centroid",
            Kind::Interdigitated => "interdigitated",
        }
    }
}

/// The net of each terminal of one label's units.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct LabelNets {
    pub name: String,
    pub nets: BTreeMap<String, String>,
}

impl LabelNets {
    pub fn mos(name: &str, d: &str, g: &str, s: &str) -> LabelNets {
        let nets = [("d", d), ("g", g), ("s", s)]
            .into_iter()
            .map(|(t, n)| (t.to_string(), n.to_string()))
            .collect();
        LabelNets {
            name: name.to_string(),
            nets,
        }
    }

    /// The net of a terminal; a description without it fails validation.
    pub fn net(&self, terminal: &str) -> &str {
        self.nets.get(terminal).map(|s| s.as_str()).unwrap_or("")
    }
}

/// One slot: its row and column in the grid, its label, the lower-left
/// corner of its slot box and its transform. `flipv` mirrors the unit about
/// the slot's vertical centreline and `fliph` about its horizontal one.
/// A unit of a resistor chain has nets of its own, which replace its
/// label's.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Slot {
    pub row: usize,
    pub column: usize,
    pub label: String,
    pub x: i64,
    pub y: i64,
    pub flipv: bool,
    pub fliph: bool,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub nets: Option<BTreeMap<String, String>>,
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Ring {
    pub kind: String,
    pub net: String,
    /// the opening of the ring's Activ and Metal1
    pub inner: Rect,
    pub width: i64,
    /// pSD beyond the ring's Activ on each side
    pub implant: i64,
}

/// A Metal2 bus of one net serving the slots of one row from above or
/// below.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Track {
    pub net: String,
    pub row: usize,
    pub above: bool,
    pub y: i64,
    pub x0: i64,
    pub x1: i64,
    pub width: i64,
}

/// A Metal3 vertical joining the tracks of one net, with a Via2 on each.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Riser {
    pub net: String,
    pub x: i64,
    pub y0: i64,
    pub y1: i64,
    pub width: i64,
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Port {
    pub net: String,
    pub layer: String,
    pub x: i64,
    pub y: i64,
}

/// The single record of a compiled cell. Lengths are nanometres in the
/// cell's own frame, whose lower-left corner is the origin.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct TileDescription {
    pub cell: String,
    pub kit: String,
    pub kind: Kind,
    pub pattern: String,
    pub dummies: usize,
    pub unit: UnitParams,
    pub body: String,
    pub pitch_x: i64,
    pub pitch_y: i64,
    pub size: Rect,
    pub ports: Vec<Port>,
    pub label: Vec<LabelNets>,
    pub ring: Option<Ring>,
    pub slot: Vec<Slot>,
    pub track: Vec<Track>,
    pub riser: Vec<Riser>,
}

pub const DUMMY: &str = "dummy";

impl TileDescription {
    pub fn to_toml(&self) -> String {
        let text = toml::to_string(self).expect("a tile description serialises");
        format!(
            "# tile description of {}, written by victile array; do not edit\n{text}",
            self.cell
        )
    }

    pub fn from_toml(text: &str) -> Result<TileDescription, String> {
        let t: TileDescription =
            toml::from_str(text).map_err(|e| format!("tile description: {}", e.message()))?;
        t.validate()?;
        Ok(t)
    }

    pub fn labels(&self, name: &str) -> Option<&LabelNets> {
        self.label.iter().find(|l| l.name == name)
    }

    pub fn track(&self, row: usize, net: &str, above: bool) -> Option<&Track> {
        self.track
            .iter()
            .find(|t| t.row == row && t.net == net && t.above == above)
    }

    /// The net of a slot's terminal: the slot's own, or else its label's.
    pub fn slot_net<'a>(&'a self, s: &'a Slot, terminal: &str) -> Option<&'a str> {
        if let Some(nets) = &s.nets {
            return nets.get(terminal).map(|n| n.as_str());
        }
        let n = self.labels(&s.label)?.net(terminal);
        if n.is_empty() { None } else { Some(n) }
    }

    pub fn rows(&self) -> usize {
        self.slot.iter().map(|s| s.row + 1).max().unwrap_or(0)
    }

    pub fn slot_box(&self, s: &Slot) -> Rect {
        Rect::new(s.x, s.y, s.x + self.pitch_x, s.y + self.pitch_y)
    }

    /// Every reference in the record resolves: each slot's label is listed,
    /// each terminal of each slot has a net and a track in its row, each
    /// port names a net of the cell.
    pub fn validate(&self) -> Result<(), String> {
        let kind = kind_of(&self.unit.device).ok_or_else(|| {
            format!("tile description: unknown device '{}'", self.unit.device)
        })?;
        let mut nets = BTreeSet::new();
        nets.insert(self.body.clone());
        for s in &self.slot {
            if self.labels(&s.label).is_none() {
                return Err(format!(
                    "tile description: slot ({}, {}) has unknown label '{}'",
                    s.row, s.column, s.label
                ));
            }
            for t in terminals(kind) {
                let net = self.slot_net(s, t).ok_or_else(|| {
                    format!(
                        "tile description: slot ({}, {}) has no net for terminal {t}",
                        s.row, s.column
                    )
                })?;
                if !self.track.iter().any(|k| k.row == s.row && k.net == net) {
                    return Err(format!(
                        "tile description: row {} has no track for net '{net}'",
                        s.row
                    ));
                }
                nets.insert(net.to_string());
            }
        }
        for p in &self.ports {
            if !nets.contains(&p.net) {
                return Err(format!("tile description: port '{}' is no net of the cell", p.net));
            }
        }
        if let Some(r) = &self.ring {
            if r.net != self.body {
                return Err("tile description: the ring net is not the body net".into());
            }
        }
        Ok(())
    }
}
