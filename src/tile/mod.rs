pub mod draw;

use std::collections::{BTreeMap, BTreeSet};

use serde::{Deserialize, Serialize};

use crate::device::{kind_of, terminals, DeviceKind, UnitParams};
use crate::geom::{Point, Rect, GRID_NM};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "kebab-case", deny_unknown_fields)]
pub enum Kind {
    CommonCentroid,
    Interdigitated,
    /// a bank of one label, which no centroid binds
    Single,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::CommonCentroid => "common-centroid",
            Kind::Interdigitated => "interdigitated",
            Kind::Single => "single",
        }
    }
}

/// One group of a tile: a role with its own labels, whose units the
/// centroid check holds to the group's kind.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Group {
    pub name: String,
    pub kind: Kind,
    pub labels: Vec<String>,
}

/// The net of each terminal of one label's units.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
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
/// below, or over the row, where it takes a via on each source and drain
/// strip of its net.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Track {
    pub net: String,
    pub row: usize,
    pub above: bool,
    pub y: i64,
    pub x0: i64,
    pub x1: i64,
    pub width: i64,
    #[serde(default, skip_serializing_if = "is_false")]
    pub over: bool,
    /// a bus above its row that the next row, mirrored, also reaches from
    /// below
    #[serde(default, skip_serializing_if = "is_false")]
    pub shared: bool,
}

impl Track {
    /// Whether the slots of a row reach this bus.
    pub fn serves(&self, row: usize) -> bool {
        self.row == row || (self.shared && self.row + 1 == row)
    }
}

fn is_false(value: &bool) -> bool {
    !value
}

/// A Metal1 vertical from one row's slot edge to the next row's, which
/// joins two rhigh units of a chain that stand in one column of adjacent
/// rows, so that the chain runs from row to row without a bus.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Jumper {
    pub net: String,
    pub x: i64,
    pub y0: i64,
    pub y1: i64,
    pub width: i64,
}

/// A MIM capacitor drawn over the bodies of a resistor tile. Its Metal5
/// bottom plate has a tab under it at `bottom_x`, and its TopMetal1 top
/// plate runs down in a strip to a Metal5 island at `top_x`; a Metal4 and
/// a Metal3 pad under the tab and under the island join them to the risers
/// of the two nets, which stand at those x.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Cap {
    pub name: String,
    pub top: String,
    pub bottom: String,
    pub mim: Rect,
    pub top_x: i64,
    pub bottom_x: i64,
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
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub jumper: Vec<Jumper>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub group: Vec<Group>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub cap: Vec<Cap>,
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
        self.track.iter().find(|t| {
            let beside = (t.row == row && t.above == above) || (!above && t.shared && t.row + 1 == row);
            beside && t.net == net && !t.over
        })
    }

    pub fn over_track(&self, row: usize, net: &str) -> Option<&Track> {
        self.track.iter().find(|t| t.row == row && t.net == net && t.over)
    }

    /// The net of a slot's terminal: the slot's own, or else its label's.
    pub fn slot_net<'a>(&'a self, s: &'a Slot, terminal: &str) -> Option<&'a str> {
        if let Some(nets) = &s.nets {
            return nets.get(terminal).map(|n| n.as_str());
        }
        let n = self.labels(&s.label)?.net(terminal);
        if n.is_empty() { None } else { Some(n) }
    }

    /// Whether a slot is a dummy at a row end, whose terminals are tied to
    /// the ring by Metal1 where no bus over its row carries the body net.
    pub fn tied(&self, s: &Slot) -> bool {
        let columns = self.slot.iter().map(|s| s.column + 1).max().unwrap_or(0);
        s.label == DUMMY && (s.column < self.dummies || s.column + self.dummies >= columns)
    }

    pub fn rows(&self) -> usize {
        self.slot.iter().map(|s| s.row + 1).max().unwrap_or(0)
    }

    pub fn slot_box(&self, s: &Slot) -> Rect {
        Rect::new(s.x, s.y, s.x + self.pitch_x, s.y + self.pitch_y)
    }

    /// Every reference in the record resolves: each slot's label is listed,
    /// each terminal of each slot has a net and a track in its row, each
    /// port names a net of the cell. Every length is on the grid and every
    /// shape inside the cell's frame, whose lower-left corner is the origin.
    pub fn validate(&self) -> Result<(), String> {
        let kind = kind_of(&self.unit.device).ok_or_else(|| {
            format!("tile description: unknown device '{}'", self.unit.device)
        })?;
        self.check_frame()?;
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
                let jumped = self.jumper.iter().any(|j| j.net == net);
                let tied = self.tied(s) && net == self.body && self.ring.is_some();
                if !jumped && !tied && !self.track.iter().any(|k| k.net == net && k.serves(s.row)) {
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
        for c in &self.cap {
            if kind != DeviceKind::Resistor {
                return Err(format!("tile description: MIM {} lies over units that are no resistors", c.name));
            }
            for (net, x) in [(&c.top, c.top_x), (&c.bottom, c.bottom_x)] {
                if !self.riser.iter().any(|r| &r.net == net && r.x == x) {
                    return Err(format!("tile description: MIM {} has no riser of '{net}' under its pad", c.name));
                }
            }
        }
        Ok(())
    }

    fn check_frame(&self) -> Result<(), String> {
        // every number fits a GDS coordinate before any sum of two is taken
        let mut numbers = vec![self.pitch_x, self.pitch_y, self.size.x0, self.size.y0, self.size.x1, self.size.y1];
        numbers.extend(self.slot.iter().flat_map(|s| [s.x, s.y]));
        numbers.extend(self.track.iter().flat_map(|t| [t.y, t.x0, t.x1, t.width]));
        numbers.extend(self.riser.iter().flat_map(|r| [r.x, r.y0, r.y1, r.width]));
        numbers.extend(self.jumper.iter().flat_map(|j| [j.x, j.y0, j.y1, j.width]));
        numbers.extend(self.ports.iter().flat_map(|p| [p.x, p.y]));
        numbers.extend(self.cap.iter().flat_map(|c| [c.mim.x0, c.mim.y0, c.mim.x1, c.mim.y1, c.top_x, c.bottom_x]));
        if let Some(r) = &self.ring {
            numbers.extend([r.inner.x0, r.inner.y0, r.inner.x1, r.inner.y1, r.width, r.implant]);
        }
        if let Some(v) = numbers.iter().find(|v| i32::try_from(**v).is_err()) {
            return Err(format!("tile description: {v} nm does not fit GDS"));
        }

        let size = self.size;
        if (size.x0, size.y0) != (0, 0) || size.x1 <= 0 || size.y1 <= 0 {
            return Err("tile description: the size does not run from the origin".into());
        }
        let mut widths = vec![("pitch_x".to_string(), self.pitch_x), ("pitch_y".to_string(), self.pitch_y)];
        let mut rects = Vec::new();
        for s in &self.slot {
            rects.push((format!("slot ({}, {})", s.row, s.column), self.slot_box(s)));
        }
        for t in &self.track {
            widths.push((format!("track of '{}'", t.net), t.width));
            rects.push((format!("track of '{}'", t.net), Rect::new(t.x0, t.y - t.width / 2, t.x1, t.y + t.width / 2)));
        }
        for r in &self.riser {
            widths.push((format!("riser of '{}'", r.net), r.width));
            rects.push((format!("riser of '{}'", r.net), Rect::new(r.x - r.width / 2, r.y0, r.x + r.width / 2, r.y1)));
        }
        for j in &self.jumper {
            widths.push((format!("jumper of '{}'", j.net), j.width));
            rects.push((format!("jumper of '{}'", j.net), Rect::new(j.x - j.width / 2, j.y0, j.x + j.width / 2, j.y1)));
        }
        for p in &self.ports {
            rects.push((format!("port '{}'", p.net), Rect::new(p.x, p.y, p.x, p.y)));
        }
        for c in &self.cap {
            rects.push((format!("MIM {}", c.name), c.mim));
        }
        if let Some(r) = &self.ring {
            widths.push(("ring".into(), r.width));
            widths.push(("ring implant".into(), r.implant));
            widths.push(("ring opening".into(), r.inner.width()));
            widths.push(("ring opening".into(), r.inner.height()));
            rects.push(("ring".into(), r.inner.grow(r.width + r.implant)));
        }
        for (what, w) in &widths {
            if *w <= 0 || w % GRID_NM != 0 {
                return Err(format!("tile description: the {what} is {w} nm wide, not a length on the {GRID_NM} nm grid"));
            }
        }
        for (what, r) in &rects {
            if [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % GRID_NM != 0) {
                return Err(format!("tile description: the {what} has an edge off the {GRID_NM} nm grid"));
            }
            if !size.contains(Point::new(r.x0, r.y0)) || !size.contains(Point::new(r.x1, r.y1)) {
                return Err(format!("tile description: the {what} lies outside the size"));
            }
        }
        if let Some(r) = &self.ring {
            // the ring is swept about the centre of its opening
            if r.inner.width() % (2 * GRID_NM) != 0 || r.inner.height() % (2 * GRID_NM) != 0 {
                return Err("tile description: the ring's opening is an odd number of grid steps across, which puts its centre off the grid".into());
            }
        }
        Ok(())
    }
}
