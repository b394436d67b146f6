use std::fs;
use std::path::{Path, PathBuf};

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geom::{half_down, polygon, Point, Rect, Shapes};
use crate::tech::Tech;
use crate::tile::draw::{draw, Drawing, Pin, PinDirection, PinUse};
use crate::tile::TileDescription;

/// The files of one cell, and its tile description where it is a tile.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Views {
    pub gds: Vec<u8>,
    pub spice: String,
    pub cdl: String,
    pub lef: String,
    pub description: Option<String>,
}

impl Views {
    /// The files under `folder` named after `stem`.
    pub fn files(&self, folder: &Path, stem: &str) -> Vec<(PathBuf, Vec<u8>)> {
        let path = |ext: &str| folder.join(format!("{stem}.{ext}"));
        let mut files = Vec::new();
        if let Some(d) = &self.description {
            files.push((path("tile.toml"), d.clone().into_bytes()));
        }
        files.push((path("gds"), self.gds.clone()));
        files.push((path("spice"), self.spice.clone().into_bytes()));
        files.push((path("cdl"), self.cdl.clone().into_bytes()));
        files.push((path("lef"), self.lef.clone().into_bytes()));
        files
    }
}

pub fn tile_views(tech: &Tech, tile: &TileDescription) -> Result<Views, String> {
    let drawing = draw(tech, tile)?;
    Ok(Views {
        gds: gds_bytes(tech, &tile.cell, &drawing)?,
        spice: crate::netlist::spice(tile),
        cdl: crate::netlist::cdl(tile),
        lef: lef_text(&tile.cell, tile.size, &drawing)?,
        description: Some(tile.to_toml()),
    })
}

/// A via stack is one net, labelled `a` on its lowest and highest metal.
pub fn via_stack_views(tech: &Tech, cell: &str, mut shapes: Shapes, from: &str, to: &str) -> Result<Views, String> {
    let size = shapes.bbox().ok_or("a via stack with no shape")?;
    let mut pins = Vec::new();
    for metal in [from, to] {
        pins.push(Pin {
            net: "a".into(),
            layer: metal.to_string(),
            rect: size,
            use_: PinUse::Signal,
            direction: PinDirection::Inout,
        });
        shapes.rect(&format!("{metal}.pin"), size);
        let centre = Point::new(size.x0 + half_down(size.width()), size.y0 + half_down(size.height()));
        shapes.label(&format!("{metal}.text"), "a", centre);
    }
    let d = Drawing { shapes, pins };
    Ok(Views {
        gds: gds_bytes(tech, cell, &d)?,
        spice: format!("* {cell}: via stack from {from} to {to}, written by victile vias\n.subckt {cell} a\n.ends {cell}\n"),
        cdl: crate::netlist::empty_cdl(cell, &["a"], &format!("the via stack from {from} to {to}")),
        lef: lef_text(cell, size, &d)?,
        description: None,
    })
}

/// A spiral's views: its ports as pins with labels on their metals, and a
/// subcircuit of its ports with no element, since the spiral is drawn as
/// geometry only.
pub fn spiral_views(tech: &Tech, cell: &str, what: &str, spiral: &crate::spiral::Spiral) -> Result<Views, String> {
    let mut shapes = spiral.shapes.clone();
    for p in &spiral.pins {
        shapes.rect(&format!("{}.pin", p.layer), p.rect);
        let centre = Point::new(p.rect.x0 + half_down(p.rect.width()), p.rect.y0 + half_down(p.rect.height()));
        shapes.label(&format!("{}.text", p.layer), &p.net, centre);
    }
    let size = shapes.bbox().ok_or("a spiral with no shape")?;
    let d = Drawing {
        shapes,
        pins: spiral.pins.clone(),
    };
    let ports: Vec<&str> = spiral.pins.iter().map(|p| p.net.as_str()).collect();
    Ok(Views {
        gds: gds_bytes(tech, cell, &d)?,
        spice: format!(
            "* {cell}: {what}, written by victile; geometry only, so the subcircuit holds no element\n.subckt {cell} {}\n.ends {cell}\n",
            ports.join(" ")
        ),
        cdl: crate::netlist::empty_cdl(cell, &ports, &format!("the {what}")),
        lef: lef_text(cell, size, &d)?,
        description: None,
    })
}

fn fixed_dates() -> GdsDateTimes {
    // a fixed stamp keeps two builds of one description byte-identical
    let epoch = NaiveDate::from_ymd_opt(1970, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid date");
    GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

fn to_i32(v: i64) -> Result<i32, String> {
    i32::try_from(v).map_err(|_| format!("coordinate {v} nm does not fit GDS"))
}

pub fn gds_bytes(tech: &Tech, cell: &str, d: &Drawing) -> Result<Vec<u8>, String> {
    library_bytes(vec![gds_struct(tech, cell, d)?])
}

/// A library of the given structures, the top cell last.
pub fn library_bytes(structs: Vec<GdsStruct>) -> Result<Vec<u8>, String> {
    let mut lib = GdsLibrary::new("victile");
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = structs;
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| format!("GDS: {e}"))?;
    Ok(bytes)
}

/// A structure placed at a point, unrotated.
pub fn gds_reference(cell: &str, at: Point) -> Result<GdsElement, String> {
    Ok(GdsElement::GdsStructRef(GdsStructRef {
        name: cell.to_string(),
        xy: GdsPoint::new(to_i32(at.x)?, to_i32(at.y)?),
        ..Default::default()
    }))
}

pub fn gds_struct(tech: &Tech, cell: &str, d: &Drawing) -> Result<GdsStruct, String> {
    let mut s = GdsStruct::new(cell);
    s.dates = fixed_dates();
    for shape in &d.shapes.items {
        let (layer, datatype) = tech.layer(&shape.layer)?;
        let mut xy = Vec::new();
        for p in polygon(&shape.geometry) {
            xy.push(GdsPoint::new(to_i32(p.x)?, to_i32(p.y)?));
        }
        xy.push(xy[0].clone());
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy,
            ..Default::default()
        }));
    }
    for l in &d.shapes.labels {
        let (layer, texttype) = tech.layer(&l.layer)?;
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(to_i32(l.at.x)?, to_i32(l.at.y)?),
            ..Default::default()
        }));
    }
    Ok(s)
}

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn lef_rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0), um(r.y0)),
        LefPoint::new(um(r.x1), um(r.y1)),
    ))
}

/// The parts of `r` outside `hole`, those below and above it across the
/// whole width first and then those left and right of it.
fn cut_out(r: Rect, hole: &Rect) -> Vec<Rect> {
    if r.x1 <= hole.x0 || hole.x1 <= r.x0 || r.y1 <= hole.y0 || hole.y1 <= r.y0 {
        return vec![r];
    }
    let mut parts = Vec::new();
    if r.y0 < hole.y0 {
        parts.push(Rect::new(r.x0, r.y0, r.x1, hole.y0));
    }
    if hole.y1 < r.y1 {
        parts.push(Rect::new(r.x0, hole.y1, r.x1, r.y1));
    }
    let (y0, y1) = (r.y0.max(hole.y0), r.y1.min(hole.y1));
    if r.x0 < hole.x0 {
        parts.push(Rect::new(r.x0, y0, hole.x0, y1));
    }
    if hole.x1 < r.x1 {
        parts.push(Rect::new(hole.x1, y0, r.x1, y1));
    }
    parts
}

/// The obstructions of each metal layer, in name order. A layer without a
/// pin is obstructed by one rectangle around all its shapes. On a layer
/// with a pin, each shape that is not a pin's own metal is obstructed by
/// its own rectangle, a polygon by its bounding box, with every pin of the
/// layer cut out of it, so that no obstruction covers a pin. The part cut
/// out can hold only metal of the pin's own net, since other metal there
/// would short the pin, and the pin itself covers that part.
fn obstructions(d: &Drawing) -> Vec<(String, Vec<Rect>)> {
    let mut metals: Vec<&str> = Vec::new();
    for shape in &d.shapes.items {
        let metal = shape.layer.starts_with("Metal") || shape.layer.starts_with("TopMetal");
        if metal && !shape.layer.contains('.') && !metals.contains(&shape.layer.as_str()) {
            metals.push(&shape.layer);
        }
    }
    metals.sort();
    let mut obs = Vec::new();
    for layer in metals {
        let pins: Vec<Rect> = d.pins.iter().filter(|p| p.layer == layer).map(|p| p.rect).collect();
        let mut rects: Vec<Rect> = Vec::new();
        for shape in d.shapes.items.iter().filter(|s| s.layer == layer) {
            let points = polygon(&shape.geometry);
            if pins.iter().any(|p| points.iter().all(|q| p.contains(*q))) {
                continue;
            }
            let bbox = points
                .iter()
                .map(|q| Rect::new(q.x, q.y, q.x, q.y))
                .reduce(|a, b| a.union(&b))
                .expect("a shape has corners");
            if pins.is_empty() {
                match rects.first_mut() {
                    Some(all) => *all = all.union(&bbox),
                    None => rects.push(bbox),
                }
                continue;
            }
            let mut parts = vec![bbox];
            for pin in &pins {
                parts = parts.into_iter().flat_map(|r| cut_out(r, pin)).collect();
            }
            rects.extend(parts);
        }
        if !rects.is_empty() {
            obs.push((layer.to_string(), rects));
        }
    }
    obs
}

/// A CLASS BLOCK abstract: every port as a pin on its own metal with its
/// direction, and the metal layers' obstructions.
pub fn lef_text(cell: &str, size: Rect, d: &Drawing) -> Result<String, String> {
    let mut nets: Vec<&str> = Vec::new();
    for p in &d.pins {
        if !nets.contains(&p.net.as_str()) {
            nets.push(&p.net);
        }
    }
    let mut pins = Vec::new();
    for net in nets {
        let of_net: Vec<&Pin> = d.pins.iter().filter(|p| p.net == net).collect();
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for p in &of_net {
            match layers.iter_mut().find(|l| l.layer_name == p.layer) {
                Some(l) => l.geometries.push(lef_rect(&p.rect)),
                None => layers.push(LefLayerGeometries {
                    layer_name: p.layer.clone(),
                    geometries: vec![lef_rect(&p.rect)],
                    ..Default::default()
                }),
            }
        }
        pins.push(LefPin {
            name: net.to_string(),
            direction: Some(match of_net[0].direction {
                PinDirection::Input => LefPinDirection::Input,
                PinDirection::Output => LefPinDirection::Output { tristate: false },
                PinDirection::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match of_net[0].use_ {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            ..Default::default()
        });
    }

    let obs = obstructions(d)
        .into_iter()
        .map(|(layer, rects)| LefLayerGeometries {
            layer_name: layer,
            geometries: rects.iter().map(lef_rect).collect(),
            ..Default::default()
        })
        .collect();

    let lib = LefLibrary {
        version: Some(LefDecimal::new(58, 1)),
        macros: vec![LefMacro {
            name: cell.to_string(),
            class: Some(LefMacroClass::Block { tp: None }),
            // a cell drawn away from the origin is placed by its lower-left corner
            origin: Some(LefPoint::new(um(-size.x0), um(-size.y0))),
            size: Some((um(size.width()), um(size.height()))),
            pins,
            obs,
            ..Default::default()
        }],
        ..Default::default()
    };
    lib.to_string().map_err(|e| format!("LEF: {e}"))
}

/// Writes every file beside its final name first and renames them only when
/// all are written, so a failure leaves no partial view behind.
pub fn write_all(files: &[(PathBuf, Vec<u8>)]) -> Result<(), String> {
    // a folder in a file's place would fail its rename after others had
    // been renamed
    if let Some((path, _)) = files.iter().find(|(path, _)| path.is_dir()) {
        return Err(format!("-o: cannot write {}: it is a folder", path.display()));
    }
    let mut staged = Vec::new();
    for (path, bytes) in files {
        let tmp = temp_name(path);
        if let Err(e) = fs::write(&tmp, bytes) {
            for t in &staged {
                let _ = fs::remove_file(t);
            }
            return Err(format!("-o: cannot write {}: {e}", path.display()));
        }
        staged.push(tmp);
    }
    for ((path, _), tmp) in files.iter().zip(&staged) {
        if let Err(e) = fs::rename(tmp, path) {
            for t in &staged {
                let _ = fs::remove_file(t);
            }
            return Err(format!("-o: cannot write {}: {e}", path.display()));
        }
    }
    Ok(())
}

fn temp_name(path: &Path) -> PathBuf {
    let name = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    path.with_file_name(format!(".{name}.{}.tmp", std::process::id()))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::array::{compile, ArraySpec};
use crate::parse::{parse_pattern, parse_unit};
    use crate::geom::Trapezoid;

    /// What a LEF text states: each pin's direction, each pin rectangle
    /// with its net and layer, and each obstruction with its layer.
    #[derive(Default)]
    pub(crate) struct Abstract {
        pub directions: Vec<(String, String)>,
        pub pins: Vec<(String, String, Rect)>,
        pub obs: Vec<(String, Rect)>,
    }

    pub(crate) fn read_lef(text: &str) -> Abstract {
        let nm = |word: &str| (word.parse::<f64>().unwrap() * 1000.0).round() as i64;
        let mut a = Abstract::default();
        let (mut pin, mut layer, mut in_obs) = (String::new(), String::new(), false);
        for line in text.lines() {
            match line.split_whitespace().collect::<Vec<_>>().as_slice() {
                ["PIN", name, ..] => pin = name.to_string(),
                ["DIRECTION", way, ..] => a.directions.push((pin.clone(), way.to_string())),
                ["OBS", ..] => in_obs = true,
                ["LAYER", name, ..] => layer = name.to_string(),
                ["RECT", x0, y0, x1, y1, ..] => {
                    let r = Rect::new(nm(x0), nm(y0), nm(x1), nm(y1));
                    if in_obs {
                        a.obs.push((layer.clone(), r));
                    } else {
                        a.pins.push((pin.clone(), layer.clone(), r));
                    }
                }
                _ => {}
            }
        }
        a
    }

    pub(crate) fn overlap(a: &Rect, b: &Rect) -> bool {
        a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
    }

    fn pin(net: &str, rect: Rect, direction: PinDirection) -> Pin {
        Pin {
            net: net.into(),
            layer: "Metal5".into(),
            rect,
            use_: PinUse::Signal,
            direction,
        }
    }

    #[test]
    fn a_pin_layer_is_obstructed_shape_by_shape_around_its_pins() {
        let a = Rect::new(0, 0, 300, 2000);
        let b = Rect::new(1400, 0, 1700, 2000);
        let mut shapes = Shapes::new();
        shapes.rect("Metal5", a);
        // a 45 degree jog of another net, 212 nm from a, whose bounding box
        // reaches over a's top right corner
        shapes.trapezoid(
            "Metal5",
            Trapezoid {
                corners: [Point::new(0, 2600), Point::new(300, 2600), Point::new(1000, 1900), Point::new(700, 1900)],
                centreline: [Point::new(150, 2600), Point::new(850, 1900)],
            },
        );
        // b's own trunk runs on above its pin
        shapes.rect("Metal5", Rect::new(1400, 0, 1700, 3000));
        shapes.rect("Metal4", Rect::new(0, 500, 1700, 760));
        shapes.rect("Metal4", Rect::new(0, 1500, 900, 1760));
        let d = Drawing {
            shapes,
            pins: vec![pin("a", a, PinDirection::Input), pin("b", b, PinDirection::Output)],
        };

        let lef = read_lef(&lef_text("cell", Rect::new(0, 0, 1700, 3000), &d).unwrap());
        let directions: Vec<(&str, &str)> = lef.directions.iter().map(|(p, w)| (p.as_str(), w.as_str())).collect();
        assert_eq!(directions, vec![("a", "INPUT"), ("b", "OUTPUT")]);
        // a's trunk is its pin and no obstruction, the jog's box loses the
        // corner over a, and b's trunk is obstructed above its pin only
        let expected = vec![
            ("Metal4", Rect::new(0, 500, 1700, 1760)),
            ("Metal5", Rect::new(0, 2000, 1000, 2600)),
            ("Metal5", Rect::new(300, 1900, 1000, 2000)),
            ("Metal5", Rect::new(1400, 2000, 1700, 3000)),
        ];
        let obs: Vec<(&str, Rect)> = lef.obs.iter().map(|(l, r)| (l.as_str(), *r)).collect();
        assert_eq!(obs, expected);
    }

    #[test]
    fn a_rectangle_is_cut_around_a_hole_into_four_parts() {
        let r = Rect::new(0, 0, 1000, 1000);
        assert_eq!(
            cut_out(r, &Rect::new(400, 300, 600, 700)),
            vec![
                Rect::new(0, 0, 1000, 300),
                Rect::new(0, 700, 1000, 1000),
                Rect::new(0, 300, 400, 700),
                Rect::new(600, 300, 1000, 700),
            ]
        );
        assert_eq!(cut_out(r, &Rect::new(1000, 0, 1200, 1000)), vec![r]);
        assert!(cut_out(r, &Rect::new(-5, -5, 1005, 1005)).is_empty());
    }

    #[test]
    fn lef_lists_every_port() {
        let tech = Tech::for_kit("ihp-sg13g2").unwrap();
        let spec = ArraySpec {
            cell: "cell".into(),
            unit: parse_unit("sg13_lv_nmos:w=2u,l=0.5u").unwrap(),
            pattern: parse_pattern("ABBA/BAAB").unwrap(),
            dummies: 1,
            ring: "ptap".into(),
            kind: None,
            groups: Vec::new(),
        };
        let t = compile(&tech, &spec).unwrap();
        let d = draw(&tech, &t).unwrap();
        let lef = lef_text(&t.cell, t.size, &d).unwrap();
        for p in ["da", "ga", "sa", "db", "gb", "sb", "vss"] {
            assert!(lef.contains(&format!("PIN {p} ")), "{p}");
        }
        assert!(lef.contains("USE GROUND"));
        // a tile's ports are not a block's, so each stays INOUT
        let a = read_lef(&lef);
        assert_eq!(a.directions.len(), 7);
        assert!(a.directions.iter().all(|(_, way)| way == "INOUT"));
        // the dummies' Metal1 bars reach onto the ring, the vss pin, and are
        // obstructed only up to its edge
        for (net, layer, pin) in &a.pins {
            for (_, r) in a.obs.iter().filter(|(l, _)| l == layer) {
                assert!(!overlap(pin, r), "{net} {r:?}");
            }
        }
        // six 1.39 um columns and four 2.64 um rows, six 0.47 um buses beside
        // them, and 0.7 um to the ring's outer edge on each side
        assert!(lef.contains("SIZE 9.740 BY 14.780"), "{lef}");
    }
}
