use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::array::{mim_pads, MIM_PAD, VIA_REACH};
use crate::device::DeviceKind;
use crate::geom::{Point, Rect, Shapes, GRID_NM};
use crate::io::{gds_reference, gds_struct, lef_text, library_bytes, Views};
use crate::tech::Tech;
use crate::tile::draw::{Drawing, Pin, PinDirection, PinUse};
use crate::tile::TileDescription;

use super::{Tile, PORTS};

/// The space between the resistor column and the row column, between two
/// tiles of one row or of one well, and between the PMOS and NMOS tiles.
/// PMOS tiles abut, so that their NWells merge instead of standing under
/// NW.b apart.
pub const COLUMN_GAP: i64 = 350;
pub const TILE_GAP: i64 = 350;
pub const NWELL_GAP: i64 = 0;
pub const WELL_GAP: i64 = 350;

/// Metal4 wires on lines one pitch apart across the whole block, which
/// keeps M4.b between two wires and V3.b between their vias; Metal5 trunks
/// one pitch apart over the row column.
pub const WIRE_WIDTH: i64 = 260;
pub const WIRE_PITCH: i64 = 470;
pub const TRUNK_WIDTH: i64 = 300;
pub const TRUNK_PITCH: i64 = 520;
/// The Metal2 and Metal3 pads of the via stack on a ring side.
pub const PAD_WIDTH: i64 = 300;
pub const PAD_HEIGHT: i64 = 500;

/// The rows of the row column from the bottom up, each left to right. The
/// sense chains' tile stands alone in the column on the left.
const LEFT: &str = "cmsense";
const ROWS: &[&[&str]] = &[
    &["nbias"],
    &["nsink"],
    &["ninput", "vbpcascoden"],
    &["errorload", "vcpdiode"],
    &["pcascode"],
    &["psource"],
];

/// A tile placed in the block, unrotated, with the OTA's net on each of its
/// ports in the order of its subcircuit.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub nets: Vec<String>,
}

/// A rectangle of one net on one layer of the top cell.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Figure {
    pub net: String,
    pub layer: String,
    pub rect: Rect,
}

/// The assembled block: the tiles' placements and the nets they join, and
/// the top cell's own metal, cuts and pins. The GDS writer and the
/// netlister both read it.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Assembly {
    pub cell: String,
    pub kit: String,
    pub size: Rect,
    pub ports: Vec<String>,
    pub instance: Vec<Instance>,
    pub metal: Vec<Figure>,
    pub cut: Vec<Figure>,
    pub pin: Vec<Figure>,
}

impl Assembly {
    pub fn to_toml(&self) -> String {
        let text = toml::to_string(self).expect("an assembly serialises");
        format!("# assembly of {}, written by victile ota; do not edit\n{text}", self.cell)
    }
}

/// The space between two tiles side by side or two rows one above the
/// other: none between PMOS tiles, so that their NWells merge instead of
/// standing under NW.b apart, TILE_GAP between NMOS tiles and WELL_GAP
/// between the two.
fn gap(a: &[&str], b: &[&str]) -> i64 {
    let all = |kinds: &[&str], k: &str| kinds.iter().all(|x| *x == k);
    if all(a, "ntap") && all(b, "ntap") {
        NWELL_GAP
    } else if all(a, "ptap") && all(b, "ptap") {
        TILE_GAP
    } else {
        WELL_GAP
    }
}

/// The lower-left corner of every tile: the sense chains on the left, the
/// rows bottom up on the right, the NMOS rows below the PMOS rows.
fn place(tiles: &[(&Tile, &TileDescription)]) -> Result<Vec<Point>, String> {
    let find = |name: &str| tiles.iter().position(|(t, _)| t.name == name).ok_or_else(|| format!("ota: the floorplan's tile {name} was not built"));
    let ring = |i: usize| tiles[i].1.ring.as_ref().map(|r| r.kind.as_str()).unwrap_or("");
    let mut at: Vec<Option<Point>> = vec![None; tiles.len()];
    let left = find(LEFT)?;
    at[left] = Some(Point::new(0, 0));
    let x0 = tiles[left].1.size.width() + COLUMN_GAP;
    let mut y = 0;
    let mut below: Vec<&str> = Vec::new();
    for row in ROWS {
        let members: Vec<usize> = row.iter().map(|n| find(n)).collect::<Result<_, _>>()?;
        let kinds: Vec<&str> = members.iter().map(|&i| ring(i)).collect();
        if !below.is_empty() {
            y += gap(&below, &kinds);
        }
        let mut x = x0;
        let mut height = 0;
        for (k, &i) in members.iter().enumerate() {
            if at[i].is_some() {
                return Err(format!("ota: the floorplan places {} twice", tiles[i].0.name));
            }
            if k > 0 {
                x += gap(&kinds[k - 1..k], &kinds[k..k + 1]);
            }
            at[i] = Some(Point::new(x, y));
            x += tiles[i].1.size.width();
            height = height.max(tiles[i].1.size.height());
        }
        y += height;
        below = kinds;
    }
    at.iter()
        .zip(tiles)
        .map(|(p, (t, _))| p.ok_or_else(|| format!("ota: the floorplan has no place for the tile {}", t.name)))
        .collect()
}

/// Which Metal4 line spans are taken, by net.
#[derive(Default)]
struct Lines {
    taken: BTreeMap<i64, Vec<(i64, i64, String)>>,
}

impl Lines {
    fn free(&self, line: i64, x0: i64, x1: i64, net: &str, space: i64) -> bool {
        self.taken
            .get(&line)
            .is_none_or(|spans| spans.iter().all(|(a, b, n)| n == net || *b + space <= x0 || x1 + space <= *a))
    }

    fn take(&mut self, line: i64, x0: i64, x1: i64, net: &str) {
        self.taken.entry(line).or_default().push((x0, x1, net.to_string()));
    }
}

fn cut(tech: &Tech, layer: &str, rule: &str, net: &str, at: Point) -> Figure {
    let (layer, rect) = crate::tile::draw::cut(tech, layer, rule, at);
    Figure { net: net.to_string(), layer, rect }
}

fn figure(net: &str, layer: &str, rect: Rect) -> Figure {
    Figure {
        net: net.to_string(),
        layer: layer.to_string(),
        rect,
    }
}

/// Places the tiles and joins their ports. Each port's Metal3 riser takes
/// a Via3 to a Metal4 wire on a free line, which runs to its net's Metal5
/// trunk over the row column; each ring takes a via stack on a side to a
/// wire to the trunk of its net. A riser of a MOS tile is lengthened on
/// Metal3 inside its tile where its own span holds no free line.
pub fn assemble(tech: &Tech, tiles: &[(&Tile, &TileDescription)]) -> Result<Assembly, String> {
    let corners = place(tiles)?;
    let space = tech.rule("M4.b");
    let wire_net = |t: &Tile, net: &str| t.joins.get(net).cloned().unwrap_or_else(|| net.to_string());

    let mut instance = Vec::new();
    let mut nets: Vec<String> = PORTS.iter().map(|p| p.to_string()).collect();
    for ((t, d), at) in tiles.iter().zip(&corners) {
        let joined: Vec<String> = d.ports.iter().map(|p| wire_net(t, &p.net)).collect();
        for n in &joined {
            if !nets.contains(n) {
                nets.push(n.clone());
            }
        }
        instance.push(Instance {
            name: format!("X{}", t.name),
            cell: d.cell.clone(),
            x: at.x,
            y: at.y,
            nets: joined,
        });
    }

    // one trunk per net over the row column, left to right in net order
    let left = tiles.iter().position(|(t, _)| t.name == LEFT).unwrap();
    let column_x0 = tiles[left].1.size.width() + COLUMN_GAP;
    let column_x1 = tiles.iter().zip(&corners).map(|((_, d), at)| at.x + d.size.width()).max().unwrap_or(0);
    let first = column_x0 + 2 * TRUNK_PITCH;
    let trunk_x: BTreeMap<&str, i64> = nets.iter().enumerate().map(|(k, n)| (n.as_str(), first + k as i64 * TRUNK_PITCH)).collect();
    if first + nets.len() as i64 * TRUNK_PITCH > column_x1 - TRUNK_PITCH {
        return Err(format!("ota: {} trunks do not fit over the row column", nets.len()));
    }

    let mut lines = Lines::default();
    let mut metal = Vec::new();
    let mut cuts = Vec::new();
    let mut ends: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let line_of = |k: i64| WIRE_PITCH / 2 + k * WIRE_PITCH;
    for ((t, d), at) in tiles.iter().zip(&corners) {
        let inner = d.ring.as_ref().map(|r| r.inner).unwrap_or(d.size);
        let (lo, hi) = (at.y + inner.y0 + VIA_REACH, at.y + inner.y1 - VIA_REACH);
        // no wire or Via3 of the top cell near a MIM's pads, which carry
        // Via3 arrays of their own
        let pads: Vec<Point> = d.cap.iter().flat_map(|c| mim_pads(tech, c).map(|(_, p)| Point::new(at.x + p.x, at.y + p.y))).collect();
        let clear = MIM_PAD / 2 + WIRE_PITCH;
        let near_pad = |line: i64, x0: i64, x1: i64| pads.iter().any(|p| (line - p.y).abs() < clear && x0 < p.x + clear && x1 > p.x - clear);
        let mut wants: Vec<(String, i64, i64, i64, bool)> = Vec::new();
        for r in &d.riser {
            let stretch = d.unit.kind() == DeviceKind::Mos;
            wants.push((wire_net(t, &r.net), at.x + r.x, at.y + r.y0 + VIA_REACH, at.y + r.y1 - VIA_REACH, stretch));
        }
        // the longest span last, since it has the most lines to choose from
        wants.sort_by_key(|(_, _, y0, y1, _)| y1 - y0);
        for (net, x, y0, y1, stretch) in wants {
            let tx = trunk_x[net.as_str()];
            let (x0, x1) = (x.min(tx) - VIA_REACH, x.max(tx) + VIA_REACH);
            let mut candidates: Vec<i64> = (0..).map(line_of).take_while(|y| *y <= hi).filter(|y| *y >= lo).collect();
            candidates.retain(|y| stretch || (*y >= y0 && *y <= y1));
            candidates.sort_by_key(|y| (if *y < y0 { y0 - y } else if *y > y1 { y - y1 } else { 0 }, *y));
            let line = candidates
                .into_iter()
                .find(|y| lines.free(*y, x0, x1, &net, space) && !near_pad(*y, x0, x1))
                .ok_or_else(|| format!("ota: no free Metal4 line for {net} from the tile {}", t.name))?;
            lines.take(line, x0, x1, &net);
            if line < y0 || line > y1 {
                let half = d.riser.iter().map(|r| r.width).max().unwrap_or(0) / 2;
                metal.push(figure(&net, "Metal3", Rect::new(x - half, line.min(y0) - VIA_REACH, x + half, line.max(y1) + VIA_REACH)));
            }
            metal.push(figure(&net, "Metal4", Rect::new(x0, line - WIRE_WIDTH / 2, x1, line + WIRE_WIDTH / 2)));
            cuts.push(cut(tech, "Via3", "V3", &net, Point::new(x, line)));
            cuts.push(cut(tech, "Via4", "V4", &net, Point::new(tx, line)));
            let e = ends.entry(net).or_insert((line, line));
            *e = (e.0.min(line), e.1.max(line));
        }

        // the ring's via stack, on the side nearer its net's trunk
        if let Some(ring) = &d.ring {
            let net = wire_net(t, &ring.net);
            let tx = trunk_x[net.as_str()];
            let centre = 2 * at.x + ring.inner.x0 + ring.inner.x1;
            let x = if 2 * tx > centre { at.x + ring.inner.x1 + ring.width / 2 } else { at.x + ring.inner.x0 - ring.width / 2 };
            let (x0, x1) = (x.min(tx) - VIA_REACH, x.max(tx) + VIA_REACH);
            // clear of the Via1 where the body's own buses drop onto the ring
            let drops: Vec<i64> = d.track.iter().filter(|k| k.net == ring.net).map(|k| at.y + k.y).collect();
            let line = (0..)
                .map(line_of)
                .take_while(|y| *y + PAD_HEIGHT / 2 <= at.y + ring.inner.y1)
                .filter(|y| *y - PAD_HEIGHT / 2 >= at.y + ring.inner.y0)
                .filter(|y| drops.iter().all(|k| (k - y).abs() >= WIRE_PITCH))
                .find(|y| lines.free(*y, x0, x1, &net, space) && !near_pad(*y, x0, x1))
                .ok_or_else(|| format!("ota: no free Metal4 line for the ring of the tile {}", t.name))?;
            lines.take(line, x0, x1, &net);
            cuts.push(cut(tech, "Via1", "V1", &net, Point::new(x, line)));
            for layer in ["Metal2", "Metal3"] {
                metal.push(figure(&net, layer, Rect::centred(x, line, PAD_WIDTH, PAD_HEIGHT)));
            }
            cuts.push(cut(tech, "Via2", "V2", &net, Point::new(x, line)));
            cuts.push(cut(tech, "Via3", "V3", &net, Point::new(x, line)));
            metal.push(figure(&net, "Metal4", Rect::new(x0, line - WIRE_WIDTH / 2, x1, line + WIRE_WIDTH / 2)));
            cuts.push(cut(tech, "Via4", "V4", &net, Point::new(tx, line)));
            let e = ends.entry(net).or_insert((line, line));
            *e = (e.0.min(line), e.1.max(line));
        }
    }

    let mut pin = Vec::new();
    for net in &nets {
        let Some(&(y0, y1)) = ends.get(net) else {
            return Err(format!("ota: the net {net} reaches no tile"));
        };
        // a trunk of one wire is lengthened to M5.d
        let x = trunk_x[net.as_str()];
        let least = (tech.rule("M5.d") + TRUNK_WIDTH - 1) / TRUNK_WIDTH / GRID_NM * GRID_NM + GRID_NM;
        let extra = (least - (y1 - y0 + 2 * VIA_REACH)).max(0) / 2 / GRID_NM * GRID_NM + GRID_NM;
        let rect = Rect::new(x - TRUNK_WIDTH / 2, y0 - VIA_REACH - extra, x + TRUNK_WIDTH / 2, y1 + VIA_REACH + extra);
        metal.push(figure(net, "Metal5", rect));
        if PORTS.contains(&net.as_str()) {
            pin.push(figure(net, "Metal5", rect));
        }
    }

    let size = tiles
        .iter()
        .zip(&corners)
        .map(|((_, d), at)| Rect::new(at.x, at.y, at.x + d.size.width(), at.y + d.size.height()))
        .reduce(|a, b| a.union(&b))
        .ok_or("ota: no tile to assemble")?;
    Ok(Assembly {
        cell: "ota_fd".into(),
        kit: tech.kit.clone(),
        size,
        ports: PORTS.iter().map(|p| p.to_string()).collect(),
        instance,
        metal,
        cut: cuts,
        pin,
    })
}

fn pin_use(net: &str) -> PinUse {
    match net {
        "vdd" => PinUse::Power,
        "vss" => PinUse::Ground,
        _ => PinUse::Signal,
    }
}

fn pin_direction(net: &str) -> PinDirection {
    match net {
        "vinp" | "vinn" | "vocm" | "ibias" => PinDirection::Input,
        "voutp" | "voutn" => PinDirection::Output,
        _ => PinDirection::Inout,
    }
}

/// The block's views from its record and its tiles' own: the GDS holds
/// every tile as a structure of its own under the top cell, the schematic
/// and the CDL view the tiles' subcircuits and one instance of each.
pub fn views(tech: &Tech, a: &Assembly, tiles: &[(&TileDescription, &Views, &Drawing)]) -> Result<Views, String> {
    let mut top = Shapes::new();
    for f in a.metal.iter().chain(&a.cut) {
        top.rect(&f.layer, f.rect);
    }
    let mut pins = Vec::new();
    for p in &a.pin {
        top.rect(&format!("{}.pin", p.layer), p.rect);
        let centre = Point::new(p.rect.x0 + p.rect.width() / 2, p.rect.y0 + p.rect.height() / 2);
        top.label(&format!("{}.text", p.layer), &p.net, centre);
        pins.push(Pin {
            net: p.net.clone(),
            layer: p.layer.clone(),
            rect: p.rect,
            use_: pin_use(&p.net),
            direction: pin_direction(&p.net),
        });
    }
    let drawing = Drawing { shapes: top, pins };

    let mut structs = Vec::new();
    let mut flat = drawing.clone();
    for i in &a.instance {
        let (d, _, tile_drawing) = tiles.iter().find(|(d, _, _)| d.cell == i.cell).ok_or_else(|| format!("ota: no tile {} to place", i.cell))?;
        if d.ports.len() != i.nets.len() {
            return Err(format!("ota: {} has {} ports, and its instance {} nets", i.cell, d.ports.len(), i.nets.len()));
        }
        structs.push(gds_struct(tech, &i.cell, tile_drawing)?);
        let mut shapes = tile_drawing.shapes.clone();
        shapes.translate(i.x, i.y);
        flat.shapes.items.extend(shapes.items);
    }
    let mut own = gds_struct(tech, &a.cell, &drawing)?;
    for i in &a.instance {
        own.elems.push(gds_reference(&i.cell, Point::new(i.x, i.y))?);
    }
    structs.push(own);

    let mut spice = format!("* {}: folded-cascode OTA with continuous-time CMFB, written by victile ota\n", a.cell);
    let mut cdl = format!("* {}: CDL view of the folded-cascode OTA, written by victile ota\n", a.cell);
    for i in &a.instance {
        let (_, v, _) = tiles.iter().find(|(d, _, _)| d.cell == i.cell).unwrap();
        spice.push_str(&v.spice);
        cdl.push_str(&v.cdl);
    }
    spice.push_str(&format!(".subckt {} {}\n", a.cell, a.ports.join(" ")));
    cdl.push_str(&format!(".SUBCKT {} {}\n", a.cell, a.ports.join(" ")));
    for i in &a.instance {
        let card = format!("{} {} {}\n", i.name, i.nets.join(" "), i.cell);
        spice.push_str(&card);
        cdl.push_str(&card);
    }
    spice.push_str(&format!(".ends {}\n", a.cell));
    cdl.push_str(&format!(".ENDS {}\n", a.cell));

    Ok(Views {
        gds: library_bytes(structs)?,
        spice,
        cdl,
        lef: lef_text(&a.cell, a.size, &flat)?,
        description: None,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::io::tests::{overlap, read_lef};
    use crate::ota::tests::sized_design;
    use crate::ota::{build, Design};
    use crate::tile::{Port, Riser};

    fn tech() -> Tech {
        Tech::for_kit("ihp-sg13g2").unwrap()
    }

    fn assembled(design: &Design) -> (Assembly, BTreeMap<String, TileDescription>) {
        let (cells, block) = build(&tech(), design).unwrap();
        let tiles = cells
            .iter()
            .filter_map(|(name, v)| v.description.as_ref().map(|d| (name.clone(), TileDescription::from_toml(d).unwrap())))
            .collect();
        (block, tiles)
    }

    #[test]
    fn the_floorplan_by_hand() {
        let (a, tiles) = assembled(&sized_design());
        let size = |name: &str| tiles[&format!("ota_fd_{name}")].size;
        let at = |name: &str| a.instance.iter().find(|i| i.name == format!("X{name}")).map(|i| (i.x, i.y)).unwrap();
        // the sense chains on the left, the NMOS rows 0.35 um apart, then
        // 0.35 um to the PMOS rows, which abut
        let x0 = size("cmsense").width() + 350;
        assert_eq!(at("cmsense"), (0, 0));
        assert_eq!(at("nbias"), (x0, 0));
        let nsink = size("nbias").height() + 350;
        assert_eq!(at("nsink"), (x0, nsink));
        let ninput = nsink + size("nsink").height() + 350;
        assert_eq!(at("ninput"), (x0, ninput));
        assert_eq!(at("vbpcascoden"), (x0 + size("ninput").width() + 350, ninput));
        let errorload = ninput + size("ninput").height().max(size("vbpcascoden").height()) + 350;
        assert_eq!(at("errorload"), (x0, errorload));
        assert_eq!(at("vcpdiode"), (x0 + size("errorload").width(), errorload));
        let pcascode = errorload + size("errorload").height();
        assert_eq!(at("pcascode"), (x0, pcascode));
        assert_eq!(at("psource"), (x0, pcascode + size("pcascode").height()));
        let width = x0 + size("ninput").width() + 350 + size("vbpcascoden").width();
        let height = (pcascode + size("pcascode").height() + size("psource").height()).max(size("cmsense").height());
        assert_eq!((a.size.width(), a.size.height()), (width, height));
        // no two frames overlap
        let frames: Vec<Rect> = a.instance.iter().map(|i| {
            let s = tiles[&i.cell].size;
            Rect::new(i.x, i.y, i.x + s.width(), i.y + s.height())
        }).collect();
        for (k, f) in frames.iter().enumerate() {
            for g in &frames[k + 1..] {
                assert!(f.x1 <= g.x0 || g.x1 <= f.x0 || f.y1 <= g.y0 || g.y1 <= f.y0, "{f:?} {g:?}");
            }
        }
    }

    #[test]
    fn wells_set_the_gaps_in_either_order() {
        assert_eq!(gap(&["ntap"], &["ntap", "ntap"]), NWELL_GAP);
        assert_eq!(gap(&["ptap"], &["ptap"]), TILE_GAP);
        assert_eq!(gap(&["ptap"], &["ntap"]), WELL_GAP);
        assert_eq!(gap(&["ntap"], &["ptap"]), WELL_GAP);
        assert_eq!(gap(&["ntap", "ptap"], &["ntap"]), WELL_GAP);
        assert_eq!(gap(&["ntap"], &["ntap", "ptap"]), WELL_GAP);
    }

    #[test]
    fn wires_keep_their_lines_and_meet_their_own_nets() {
        let (a, tiles) = assembled(&sized_design());
        let space = tech().rule("M4.b");
        let wires: Vec<&Figure> = a.metal.iter().filter(|f| f.layer == "Metal4").collect();
        for w in &wires {
            assert_eq!(w.rect.height(), WIRE_WIDTH);
            assert_eq!((w.rect.y0 + WIRE_WIDTH / 2 - WIRE_PITCH / 2) % WIRE_PITCH, 0, "{w:?}");
        }
        for (k, v) in wires.iter().enumerate() {
            for w in wires[k + 1..].iter().filter(|w| w.rect.y0 == v.rect.y0 && w.net != v.net) {
                assert!(v.rect.x1 + space <= w.rect.x0 || w.rect.x1 + space <= v.rect.x0, "{v:?} {w:?}");
            }
        }
        // every Via3 stands on Metal3 of its own net: a tile's riser, or the
        // top cell's lengthening of one or pad on a ring
        let metal3: Vec<(String, Rect)> = a
            .instance
            .iter()
            .flat_map(|i| {
                let d = &tiles[&i.cell];
                d.riser.iter().map(move |r| (i.nets[d.ports.iter().position(|p| p.net == r.net).unwrap()].clone(), Rect::new(i.x + r.x - r.width / 2, i.y + r.y0, i.x + r.x + r.width / 2, i.y + r.y1)))
            })
            .chain(a.metal.iter().filter(|f| f.layer == "Metal3").map(|f| (f.net.clone(), f.rect)))
            .collect();
        for c in a.cut.iter().filter(|c| c.layer == "Via3") {
            let under: Vec<&String> = metal3.iter().filter(|(_, r)| r.x0 <= c.rect.x0 && r.x1 >= c.rect.x1 && r.y0 <= c.rect.y0 && r.y1 >= c.rect.y1).map(|(n, _)| n).collect();
            assert!(!under.is_empty() && under.iter().all(|n| **n == c.net), "{c:?} on {under:?}");
        }
        // the block's ports have their pins on their trunks
        let pins: Vec<&str> = a.pin.iter().map(|p| p.net.as_str()).collect();
        assert_eq!(pins, PORTS.to_vec());
    }

    #[test]
    fn the_block_lef_gives_directions_and_leaves_its_pins_clear() {
        let (cells, a) = build(&tech(), &sized_design()).unwrap();
        let lef = read_lef(&cells.iter().find(|(name, _)| name == "ota_fd").unwrap().1.lef);
        let directions: Vec<(&str, &str)> = lef.directions.iter().map(|(p, w)| (p.as_str(), w.as_str())).collect();
        assert_eq!(
            directions,
            vec![
                ("vdd", "INOUT"),
                ("vss", "INOUT"),
                ("vinp", "INPUT"),
                ("vinn", "INPUT"),
                ("voutp", "OUTPUT"),
                ("voutn", "OUTPUT"),
                ("vocm", "INPUT"),
                ("ibias", "INPUT"),
            ]
        );
        // every pin is cut out of its layer's obstructions, so none can
        // cover a pin, and the other nets' trunks are obstructed each by
        // itself
        for (net, layer, pin) in &lef.pins {
            for (_, r) in lef.obs.iter().filter(|(l, _)| l == layer) {
                assert!(!overlap(pin, r), "{net} {r:?}");
            }
        }
        for f in a.metal.iter().filter(|f| f.layer == "Metal5" && !PORTS.contains(&f.net.as_str())) {
            assert!(lef.obs.contains(&("Metal5".to_string(), f.rect)), "{f:?}");
        }
    }

    /// A copy of the sized block's tiles with `extra` nets added to the
    /// tile `name`, each as a port and a riser at the tile's first riser.
    fn with_nets(name: &str, extra: usize) -> Result<Assembly, String> {
        let design = sized_design();
        let (_, mut tiles) = assembled(&design);
        let d = tiles.get_mut(&format!("ota_fd_{name}")).unwrap();
        let first = d.riser[0].clone();
        for k in 0..extra {
            let net = format!("extra{k}");
            d.ports.push(Port { net: net.clone(), ..d.ports[0].clone() });
            d.riser.push(Riser { net, ..first.clone() });
        }
        let placed: Vec<(&Tile, &TileDescription)> = design.tile.iter().map(|t| (t, &tiles[&t.cell()])).collect();
        assemble(&tech(), &placed)
    }

    #[test]
    fn more_nets_than_trunks_or_lines_are_refused() {
        // 24 nets and 60 more make 84 trunks at 0.52 um, which the row
        // column just holds
        assert!(!with_nets("vcpdiode", 60).is_err_and(|e| e.contains("trunks")));
        assert_eq!(with_nets("vcpdiode", 61).unwrap_err(), "ota: 85 trunks do not fit over the row column");
        // the vcpdiode tile is about 3.8 um tall, and its wires all run to
        // the right, so two more nets still find lines and three do not
        assert!(with_nets("vcpdiode", 2).is_ok());
        let lines = with_nets("vcpdiode", 3).unwrap_err();
        assert!(lines.starts_with("ota: no free Metal4 line for ") && lines.ends_with("the tile vcpdiode"), "{lines}");
    }

    #[test]
    fn a_tile_out_of_the_floorplan_is_refused() {
        let mut design = sized_design();
        let extra = Tile { name: "extra".into(), ..design.tile.iter().find(|t| t.name == "vcpdiode").unwrap().clone() };
        design.tile.push(extra);
        assert_eq!(build(&tech(), &design).unwrap_err(), "ota: the floorplan has no place for the tile extra");
        design.tile.retain(|t| t.name != "vcpdiode" && t.name != "extra");
        assert_eq!(build(&tech(), &design).unwrap_err(), "ota: the floorplan's tile vcpdiode was not built");
    }
}
