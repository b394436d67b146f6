use crate::array::{mim_pads, MIM_ISLAND_SPACE, MIM_PAD, MIM_TAB, VIA_REACH};
use crate::device::{mim_plates, rhigh_implant, rhigh_salblock, unit, DeviceKind};
use crate::geom::{Point, Rect, Shapes};
use crate::prim::{tap_ring, TapKind};
use crate::tech::Tech;
use crate::tile::TileDescription;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// The way a port's signal flows, as the LEF states it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
    Inout,
}

/// A port's metal: its net, metal layer and rectangle.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: String,
    pub rect: Rect,
    pub use_: PinUse,
    pub direction: PinDirection,
}

/// A drawn cell and the metal of each port.
#[derive(Clone, Debug)]
pub struct Drawing {
    pub shapes: Shapes,
    pub pins: Vec<Pin>,
}

pub(crate) fn cut(tech: &Tech, layer: &str, rule: &str, at: Point) -> (String, Rect) {
    let a = tech.rule(&format!("{rule}.a"));
    (layer.to_string(), Rect::centred(at.x, at.y, a, a))
}

pub fn draw(tech: &Tech, tile: &TileDescription) -> Result<Drawing, String> {
    let unit = unit(tech, &tile.unit);
    let (pw, ph) = (tile.pitch_x, tile.pitch_y);
    if unit.slot.width() != pw || unit.slot.height() != ph {
        return Err("tile description: the slot pitch differs from the unit's slot".into());
    }
    let mut out = Shapes::new();
    let mut vias = Vec::new();
    let half = unit.strip_width / 2;

    for s in &tile.slot {
        let mut shapes = unit.shapes.clone();
        shapes.translate(-unit.slot.x0, -unit.slot.y0);
        if s.flipv {
            shapes.flipv_about(pw);
        }
        if s.fliph {
            shapes.fliph_about(ph);
        }
        shapes.translate(s.x, s.y);
        out.extend(shapes);

        // a Metal1 stub from each strip's end to its net's bus, where no
        // jumper carries the net to the next row
        let mut ties: Vec<(i64, bool)> = Vec::new();
        for t in &unit.terminals {
            let (x, above) = unit.strip(t, s.flipv, s.fliph);
            let x = x + s.x;
            let net = tile.slot_net(s, t.name).ok_or_else(|| {
                format!("tile description: slot ({}, {}) has no net for {}", s.row, s.column, t.name)
            })?;
            if tile.jumper.iter().any(|j| j.net == net && j.x == x) {
                continue;
            }
            if let Some(track) = tile.over_track(s.row, net).filter(|_| unit.runs_through(t)) {
                vias.push(cut(tech, "Via1", "V1", Point::new(x, track.y)));
                continue;
            }
            if tile.tied(s) && net == tile.body {
                ties.push((x, above));
                continue;
            }
            let track = tile.track(s.row, net, above).ok_or_else(|| {
                let side = if above { "above" } else { "below" };
                format!("tile description: row {} has no track for '{net}' {side} it", s.row)
            })?;
            let stub = if above {
                Rect::new(x - half, s.y + ph, x + half, track.y + VIA_REACH)
            } else {
                Rect::new(x - half, track.y - VIA_REACH, x + half, s.y)
            };
            out.rect("Metal1", stub);
            vias.push(cut(tech, "Via1", "V1", Point::new(x, track.y)));
        }

        // a Metal1 bar along the slot's edge from the ring to the dummy's
        // strips on that side
        if ties.is_empty() {
            continue;
        }
        let ring = tile.ring.as_ref().ok_or("tile description: a dummy at a row end is tied to a ring, and the tile has none")?;
        let left = 2 * s.x + pw < ring.inner.x0 + ring.inner.x1;
        for side in [false, true] {
            let xs: Vec<i64> = ties.iter().filter(|(_, above)| *above == side).map(|(x, _)| *x).collect();
            let (Some(&lo), Some(&hi)) = (xs.iter().min(), xs.iter().max()) else {
                continue;
            };
            let (x0, x1) = if left { (ring.inner.x0 - ring.width / 2, hi + half) } else { (lo - half, ring.inner.x1 + ring.width / 2) };
            let y = if side { s.y + ph } else { s.y - unit.strip_width };
            out.rect("Metal1", Rect::new(x0, y, x1, y + unit.strip_width));
        }
    }

    for j in &tile.jumper {
        out.rect("Metal1", Rect::new(j.x - j.width / 2, j.y0, j.x + j.width / 2, j.y1));
    }

    // the SalBlock strip of each rhigh row, and the implants over the block
    if tile.unit.kind() == DeviceKind::Resistor {
        let bodies: Vec<(usize, Rect)> = tile
            .slot
            .iter()
            .map(|s| {
                let x0 = s.x - unit.slot.x0;
                let y0 = s.y - unit.slot.y0;
                (s.row, Rect::new(x0, y0, x0 + tile.unit.w_nm, y0 + tile.unit.l_nm))
            })
            .collect();
        let union = |rects: Vec<Rect>| rects.iter().skip(1).fold(rects[0], |a, b| a.union(b));
        for r in 0..tile.rows() {
            let row: Vec<Rect> = bodies.iter().filter(|(k, _)| *k == r).map(|(_, b)| *b).collect();
            out.rect("SalBlock", rhigh_salblock(tech, union(row)));
        }
        let block = rhigh_implant(tech, union(bodies.iter().map(|(_, b)| *b).collect()));
        for layer in ["pSD", "nSD", "EXTBlock"] {
            out.rect(layer, block);
        }
    }

    // MIMs over the bodies: the tab hangs from the bottom plate, and the top
    // plate runs down in a strip to its island, which lies MIM_ISLAND_SPACE
    // under the bottom plate
    for c in &tile.cap {
        let plate = tech.rule("MIM.c");
        let strip = tech.rule("TM1.a");
        let mut plates = mim_plates(tech, c.mim.width(), c.mim.height());
        plates.translate(c.mim.x0, c.mim.y0);
        out.extend(plates);
        let below = c.mim.y0 - plate;
        let island = Rect::new(c.top_x - strip / 2, below - MIM_ISLAND_SPACE - strip, c.top_x + strip / 2, below - MIM_ISLAND_SPACE);
        out.rect("Metal5", Rect::new(c.bottom_x - MIM_TAB / 2, below - MIM_TAB, c.bottom_x + MIM_TAB / 2, below));
        out.rect("Metal5", island);
        out.rect("TopMetal1", Rect::new(island.x0, island.y0, island.x1, c.mim.y0));
        let [(_, island_centre), (_, tab_centre)] = mim_pads(tech, c);
        vias.push(cut(tech, "TopVia1", "TV1", island_centre));
        for centre in [island_centre, tab_centre] {
            for m in [2, 3] {
                let metal = &tech.metals[m];
                out.rect(&metal.name, Rect::centred(centre.x, centre.y, MIM_PAD, MIM_PAD));
                let via = metal.via.clone().ok_or("tech: no via above Metal3 or Metal4")?;
                for r in crate::prim::via_array(tech, m, centre, MIM_PAD)? {
                    vias.push((via.clone(), r));
                }
            }
        }
    }

    for t in &tile.track {
        out.rect("Metal2", Rect::new(t.x0, t.y - t.width / 2, t.x1, t.y + t.width / 2));
    }
    let mut pins = Vec::new();
    for r in &tile.riser {
        let rect = Rect::new(r.x - r.width / 2, r.y0, r.x + r.width / 2, r.y1);
        out.rect("Metal3", rect);
        for t in tile.track.iter().filter(|t| t.net == r.net) {
            if t.y - VIA_REACH < r.y0 || t.y + VIA_REACH > r.y1 {
                return Err(format!("tile description: riser of '{}' misses a track", r.net));
            }
            vias.push(cut(tech, "Via2", "V2", Point::new(r.x, t.y)));
        }
        pins.push(Pin {
            net: r.net.clone(),
            layer: "Metal3".into(),
            rect,
            use_: PinUse::Signal,
            direction: PinDirection::Inout,
        });
    }

    if let Some(ring) = &tile.ring {
        let kind = match ring.kind.as_str() {
            "ptap" => TapKind::Ptap,
            "ntap" => TapKind::Ntap,
            other => return Err(format!("tile description: unknown ring '{other}'")),
        };
        let (shapes, metal) = tap_ring(tech, kind, ring.inner, ring.width, ring.implant);
        out.extend(shapes);
        for t in tile.track.iter().filter(|t| t.net == ring.net) {
            for x in [ring.inner.x0 - ring.width / 2, ring.inner.x1 + ring.width / 2] {
                vias.push(cut(tech, "Via1", "V1", Point::new(x, t.y)));
            }
        }
        let use_ = if kind == TapKind::Ntap { PinUse::Power } else { PinUse::Ground };
        for rect in metal {
            pins.push(Pin {
                net: ring.net.clone(),
                layer: "Metal1".into(),
                rect,
                use_,
                direction: PinDirection::Inout,
            });
        }
    }
    for (layer, r) in vias {
        out.rect(&layer, r);
    }

    for p in &tile.ports {
        let on_metal = pins
            .iter()
            .any(|q| q.net == p.net && q.layer == p.layer && q.rect.contains(Point::new(p.x, p.y)));
        if !on_metal {
            return Err(format!("tile description: port '{}' lies on no {} of its net", p.net, p.layer));
        }
        out.label(&format!("{}.text", p.layer), &p.net, Point::new(p.x, p.y));
    }
    for q in &pins {
        out.rect(&format!("{}.pin", q.layer), q.rect);
    }
    Ok(Drawing { shapes: out, pins })
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::array::{compile, place_caps, ArraySpec, CapSpec};
use crate::parse::{parse_pattern, parse_unit};
    use crate::geom::{polygon, Geometry};

    fn tile(pattern: &str, dummies: usize) -> (Tech, TileDescription) {
        let tech = Tech::for_kit("ihp-sg13g2").unwrap();
        let spec = ArraySpec {
            cell: "cell".into(),
            unit: parse_unit("sg13_lv_nmos:w=2u,l=0.5u").unwrap(),
            pattern: parse_pattern(pattern).unwrap(),
            dummies,
            ring: "ptap".into(),
            kind: None,
            groups: Vec::new(),
        };
        let t = compile(&tech, &spec).unwrap();
        (tech, t)
    }

    fn rects(d: &Drawing, layer: &str) -> Vec<Rect> {
        d.shapes
            .items
            .iter()
            .filter(|s| s.layer == layer)
            .filter_map(|s| match s.geometry {
                Geometry::Rect(r) => Some(r),
                _ => None,
            })
            .collect()
    }

    fn bank(pattern: &str, dummies: usize) -> (Tech, TileDescription) {
        let tech = Tech::for_kit("ihp-sg13g2").unwrap();
        let spec = ArraySpec {
            cell: "bank".into(),
            unit: parse_unit("rhigh:w=0.5u,l=8u").unwrap(),
            pattern: parse_pattern(pattern).unwrap(),
            dummies,
            ring: "ntap".into(),
            kind: None,
            groups: Vec::new(),
        };
        let t = compile(&tech, &spec).unwrap();
        (tech, t)
    }

    #[test]
    fn mims_over_the_bodies_are_drawn_with_their_stacks() {
        let tech = Tech::for_kit("ihp-sg13g2").unwrap();
        let spec = ArraySpec {
            cell: "sense".into(),
            unit: parse_unit("rhigh:w=0.5u,l=77u").unwrap(),
            pattern: parse_pattern(&"AB".repeat(12)).unwrap(),
            dummies: 0,
            ring: "ptap".into(),
            kind: None,
            groups: Vec::new(),
        };
        let mut t = compile(&tech, &spec).unwrap();
        let caps: Vec<CapSpec> = [("ffp", "a1", "a2"), ("ffn", "b1", "b2")]
            .iter()
            .map(|(n, top, bottom)| CapSpec { name: n.to_string(), w_nm: 7000, l_nm: 7000, top: top.to_string(), bottom: bottom.to_string() })
            .collect();
        place_caps(&tech, &mut t, &caps).unwrap();
        let d = draw(&tech, &t).unwrap();
        assert_eq!(rects(&d, "MIM").len(), 2);
        assert_eq!(rects(&d, "TopVia1").len(), 2);
        // the plate, the tab and the island of each
        assert_eq!(rects(&d, "Metal5").len(), 6);
        // a 0.7 um pad holds 2 x 2 cuts of 0.19 um at 0.22 um, 0.05 um
        // inside it; four pads on Metal3 and on Metal4
        assert_eq!(rects(&d, "Via3").len(), 16);
        assert_eq!(rects(&d, "Via4").len(), 16);
        // each island lies under its top net's riser, each tab under its
        // bottom net's
        let metal3 = rects(&d, "Metal3");
        for c in &t.cap {
            for (net, x) in [(&c.top, c.top_x), (&c.bottom, c.bottom_x)] {
                let r = t.riser.iter().find(|r| &r.net == net).unwrap();
                assert_eq!(r.x, x);
                assert!(metal3.iter().any(|m| m.x0 == x - 350 && m.y1 <= r.y1 && m.y0 >= r.y0), "{net}");
            }
        }
    }

    #[test]
    fn every_rhigh_contact_lies_exactly_rhi_d_outside_its_rows_salblock() {
        let (tech, t) = bank("ABABAB/ABABAB/ABABAB", 1);
        let d = draw(&tech, &t).unwrap();
        let strips = rects(&d, "SalBlock");
        assert_eq!(strips.len(), 3);
        let contacts = rects(&d, "Cont").into_iter().filter(|c| strips.iter().any(|s| c.x0 >= s.x0 && c.x1 <= s.x1 && c.y1 > s.y0 - 1_000 && c.y0 < s.y1 + 1_000));
        let mut heads = 0;
        for c in contacts {
            let gaps: Vec<i64> = strips
                .iter()
                .filter(|s| c.x0 >= s.x0 && c.x1 <= s.x1)
                .flat_map(|s| [s.y0 - c.y1, c.y0 - s.y1])
                .filter(|g| *g >= 0 && *g < 1_000)
                .collect();
            assert_eq!(gaps, vec![tech.rule("Rhi.d")], "contact {c:?}");
            heads += 1;
        }
        // 3 rows of 8 units, dummies included, a head at each end
        assert_eq!(heads, 3 * 8 * 2);
        // one strip per row, Sal.c past the outer bodies
        let side = tech.rule("Sal.c");
        let bodies = rects(&d, "PolyRes");
        let x0 = bodies.iter().map(|b| b.x0).min().unwrap();
        assert!(strips.iter().all(|s| s.x0 == x0 - side && s.height() == 8_000));
    }

    #[test]
    fn a_chain_runs_on_from_row_to_row_at_alternate_ends() {
        let (_, t) = bank("ABABAB/ABABAB/ABABAB", 1);
        // two joints per chain between three rows, at the right end and
        // then the left
        for n in ["a", "b"] {
            let xs: Vec<i64> = t.jumper.iter().filter(|j| j.net.starts_with(n)).map(|j| j.x).collect();
            assert_eq!(xs.len(), 2, "{n}");
            assert!(xs[0] > xs[1], "{n}: {xs:?}");
        }
        // the netlist joins each chain end to end through every unit
        let spice = crate::netlist::spice(&t);
        for n in ["a", "b"] {
            let mut ends: BTreeMap<String, usize> = BTreeMap::new();
            for line in spice.lines().filter(|l| l.starts_with('X')) {
                let nets: Vec<&str> = line.split_whitespace().skip(1).take(2).collect();
                if nets.iter().all(|net| net.starts_with(n)) {
                    for net in nets {
                        *ends.entry(net.to_string()).or_insert(0) += 1;
                    }
                }
            }
            let once: Vec<&String> = ends.iter().filter(|(_, k)| **k == 1).map(|(net, _)| net).collect();
            assert_eq!(once, vec![&format!("{n}1"), &format!("{n}2")], "{n}: {ends:?}");
            assert!(ends.values().all(|k| *k <= 2));
            assert_eq!(ends.len(), 10, "{n}");
        }
    }

    #[test]
    fn inpair_via_counts_by_hand() {
        let (tech, t) = tile("ABBA/BAAB", 1);
        let d = draw(&tech, &t).unwrap();
        // 24 slots of three terminals less those tied to the ring: every
        // terminal of the four end dummies of the pattern rows, and the gates
        // of the four of the dummy rows, whose sources and drains take the
        // vss bus over their row; and both ends of four vss buses, one over
        // and one beside each dummy row
        assert_eq!(rects(&d, "Via1").len(), 24 * 3 - 4 * 3 - 4 + 4 * 2);
        // six signal nets with a bus in each of the two pattern rows
        assert_eq!(rects(&d, "Via2").len(), 6 * 2);
        assert_eq!(rects(&d, "Metal3").len(), 6);
        assert_eq!(d.shapes.labels.len(), 7);
    }

    #[test]
    fn a_mirrored_unit_has_its_drain_on_the_left() {
        // ABAB: slots 0 and 1 plain, slots 2 and 3 mirrored; the unit's
        // source strip is 0.255 um and its drain strip 1.135 um from the
        // slot's left edge, and the other way round when mirrored
        let (tech, t) = tile("ABAB", 0);
        let d = draw(&tech, &t).unwrap();
        let da = t.over_track(0, "da").unwrap().y;
        let vias: Vec<i64> = rects(&d, "Via1")
            .iter()
            .filter(|r| r.y0 + 95 == da)
            .map(|r| r.x0 + 95)
            .collect();
        let x0 = t.slot[0].x;
        assert_eq!(vias, vec![x0 + 1135, x0 + 2 * 1390 + 255]);
    }

    #[test]
    fn ring_implant_encloses_the_ring_on_both_sides() {
        let (tech, t) = tile("AB", 0);
        let d = draw(&tech, &t).unwrap();
        let ring = t.ring.as_ref().unwrap();
        let frame = |layer: &str| -> Rect {
            let pts: Vec<Point> = d
                .shapes
                .items
                .iter()
                .filter(|s| s.layer == layer)
                .flat_map(|s| polygon(&s.geometry))
                .collect();
            pts.iter().fold(Rect::new(pts[0].x, pts[0].y, pts[0].x, pts[0].y), |b, p| {
                b.union(&Rect::new(p.x, p.y, p.x, p.y))
            })
        };
        let activ_ring = ring.inner.grow(ring.width);
        assert_eq!(frame("pSD"), activ_ring.grow(ring.implant));
        assert_eq!(frame("pSD"), t.size);
        // the pSD opening is the Activ opening shrunk by the enclosure
        let inner_edge = d
            .shapes
            .items
            .iter()
            .filter(|s| s.layer == "pSD")
            .flat_map(|s| polygon(&s.geometry))
            .filter(|p| p.x > t.size.x0 + ring.width && p.x < t.size.x1 - ring.width)
            .map(|p| p.y)
            .filter(|y| *y < t.size.height() / 2)
            .max()
            .unwrap();
        assert_eq!(inner_edge, ring.inner.y0 + ring.implant);
    }

    #[test]
    fn a_port_off_its_metal_is_refused() {
        let (tech, mut t) = tile("AB", 0);
        t.ports[0].x += 10_000;
        assert!(draw(&tech, &t).unwrap_err().contains("lies on no Metal3"));
    }
}
