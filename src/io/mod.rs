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
use crate::tile::draw::{draw, Drawing, Pin, PinUse};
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

/// A CLASS BLOCK abstract: every port as a pin on its own metal, and every
/// other metal layer's shapes under one obstruction per layer.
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
            direction: Some(LefPinDirection::Inout),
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

    let mut obs = Vec::new();
    let mut metals: Vec<&str> = Vec::new();
    for shape in &d.shapes.items {
        let metal = shape.layer.starts_with("Metal") || shape.layer.starts_with("TopMetal");
        if metal && !shape.layer.contains('.') && !metals.contains(&shape.layer.as_str()) {
            metals.push(&shape.layer);
        }
    }
    metals.sort();
    for layer in metals {
        let mut bbox: Option<Rect> = None;
        for shape in d.shapes.items.iter().filter(|s| s.layer == layer) {
            let pts = polygon(&shape.geometry);
            let is_pin = d
                .pins
                .iter()
                .any(|p| p.layer == layer && pts.iter().all(|q| p.rect.contains(*q)));
            if is_pin {
                continue;
            }
            for q in pts {
                let r = Rect::new(q.x, q.y, q.x, q.y);
                bbox = Some(bbox.map_or(r, |b| b.union(&r)));
            }
        }
        if let Some(b) = bbox {
            obs.push(LefLayerGeometries {
                layer_name: layer.to_string(),
                geometries: vec![lef_rect(&b)],
                ..Default::default()
            });
        }
    }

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
mod tests {
    use super::*;
    use crate::array::{compile, ArraySpec};
use crate::parse::{parse_pattern, parse_unit};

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
        // six 1.39 um columns and four 2.64 um rows, six 0.47 um buses beside
        // them, and 0.7 um to the ring's outer edge on each side
        assert!(lef.contains("SIZE 9.740 BY 14.780"), "{lef}");
    }
}
