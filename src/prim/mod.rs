use std::f64::consts::PI;

use crate::geom::{half_down, Point, Rect, Shapes, Trapezoid, GRID_NM};
use crate::tech::Tech;

/// Cuts of a via array on a square pad, with the space used along each axis.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ViaCount {
    pub nx: i64,
    pub space_x: i64,
    pub ny: i64,
    pub space_y: i64,
}

/// Metal enclosure that the generator applies to a cut on every side: the
/// largest of the enclosure rules of the via's two metals, normal and
/// endcap.
pub fn via_overplot(tech: &Tech, below: usize) -> i64 {
    tech.metals[below]
        .enclosure
        .iter()
        .map(|r| tech.rule(r))
        .max()
        .expect("a via with its enclosure rules")
}

fn cuts(w: i64, overplot: i64, size: i64, space: i64) -> i64 {
    ((w - 2 * overplot + space) / (size + space)).max(0)
}

/// n = floor((W - 2 overplot + s) / (a + s)) along each axis; where both axes
/// would hold more than three cuts and the kit sets an array space (Vn.b1),
/// the y axis is counted again at that space.
pub fn via_count(tech: &Tech, below: usize, w: i64) -> Result<ViaCount, String> {
    let metal = &tech.metals[below];
    let vr = metal
        .via_rule
        .clone()
        .ok_or_else(|| format!("{} has no via above it", metal.name))?;
    let size = tech.rule(&format!("{vr}.a"));
    let space = tech.rule(&format!("{vr}.b"));
    let ov = via_overplot(tech, below);
    let n = cuts(w, ov, size, space);
    if n == 0 {
        return Err(format!(
            "a {} pad {:.3} um wide holds no cut ({:.3} um is the least)",
            metal.via.as_deref().unwrap_or("via"),
            w as f64 / 1000.0,
            (size + 2 * ov) as f64 / 1000.0
        ));
    }
    if let (true, Some(rule)) = (n > 3, &metal.array_space) {
        let array_space = tech.rule(rule);
        let ny = cuts(w, ov, size, array_space);
        return Ok(ViaCount {
            nx: n,
            space_x: space,
            ny,
            space_y: array_space,
        });
    }
    Ok(ViaCount {
        nx: n,
        space_x: space,
        ny: n,
        space_y: space,
    })
}

/// Cut rectangles of a via array centred on a square pad.
pub fn via_array(tech: &Tech, below: usize, centre: Point, w: i64) -> Result<Vec<Rect>, String> {
    let count = via_count(tech, below, w)?;
    let vr = tech.metals[below].via_rule.clone().unwrap();
    let size = tech.rule(&format!("{vr}.a"));
    let span_x = count.nx * size + (count.nx - 1) * count.space_x;
    let span_y = count.ny * size + (count.ny - 1) * count.space_y;
    let x0 = centre.x - half_down(span_x);
    let y0 = centre.y - half_down(span_y);
    let mut out = Vec::new();
    for j in 0..count.ny {
        for i in 0..count.nx {
            let x = x0 + i * (size + count.space_x);
            let y = y0 + j * (size + count.space_y);
            out.push(Rect::new(x, y, x + size, y + size));
        }
    }
    Ok(out)
}


/// A ring sweep of `sides - 1` segments around 2 pi - gap, one trapezoid
/// record per segment, on a path of half-sizes hx and hy through the vertices
/// at start + k (2 pi - gap) / (sides - 1). Corners are mitred where two
/// segments meet; the ends of an open ring are square.
pub fn ring_sweep(
    centre: Point,
    hx: f64,
    hy: f64,
    width: f64,
    sides: usize,
    gap: f64,
    start: f64,
) -> Vec<Trapezoid> {
    assert!(sides >= 2);
    let segments = sides - 1;
    let step = (2.0 * PI - gap) / segments as f64;
    let scale = |a: f64| -> (f64, f64) {
        // the vertices of a square path lie at 45 degrees on a circle of
        // radius sqrt(2) times the half-size
        let r = 2f64.sqrt();
        (hx * r * a.cos(), hy * r * a.sin())
    };
    let vertices: Vec<(f64, f64)> = (0..sides)
        .map(|k| scale(start + step * k as f64))
        .collect();
    let closed = gap == 0.0;
    let normal = |k: usize| -> (f64, f64) {
        let (x0, y0) = vertices[k];
        let (x1, y1) = vertices[k + 1];
        let len = ((x1 - x0).powi(2) + (y1 - y0).powi(2)).sqrt();
        // outward for a counter-clockwise sweep
        ((y1 - y0) / len, -(x1 - x0) / len)
    };
    let half = width / 2.0;
    let offset = |k: usize, at_end: bool| -> (f64, f64) {
        // the corner offset where segment k starts (or ends)
        let (nx, ny) = normal(k);
        let neighbour = if at_end {
            if k + 1 < segments {
                Some(k + 1)
            } else if closed {
                Some(0)
            } else {
                None
            }
        } else if k > 0 {
            Some(k - 1)
        } else if closed {
            Some(segments - 1)
        } else {
            None
        };
        match neighbour {
            None => (nx * half, ny * half),
            Some(m) => {
                let (mx, my) = normal(m);
                let denom = 1.0 + nx * mx + ny * my;
                ((nx + mx) / denom * half, (ny + my) / denom * half)
            }
        }
    };
    let snap = |x: f64, y: f64| -> Point {
        let g = GRID_NM as f64;
        Point::new(
            centre.x + ((x * 1000.0) / g).round() as i64 * GRID_NM,
            centre.y + ((y * 1000.0) / g).round() as i64 * GRID_NM,
        )
    };
    (0..segments)
        .map(|k| {
            let (x0, y0) = vertices[k];
            let (x1, y1) = vertices[k + 1];
            let (sx, sy) = offset(k, false);
            let (ex, ey) = offset(k, true);
            Trapezoid {
                corners: [
                    snap(x0 + sx, y0 + sy),
                    snap(x1 + ex, y1 + ey),
                    snap(x1 - ex, y1 - ey),
                    snap(x0 - sx, y0 - sy),
                ],
                centreline: [snap(x0, y0), snap(x1, y1)],
            }
        })
        .collect()
}

/// A guard ring: the sweep of five sides with no gap from 45 degrees, which
/// gives four Manhattan sides, counter-clockwise from the top-right corner.
/// `inner` is the opening and `width` the ring width, both in nanometres.
pub fn guard_ring_sides(inner: Rect, width: i64) -> Vec<Trapezoid> {
    let cx2 = inner.x0 + inner.x1;
    let cy2 = inner.y0 + inner.y1;
    assert!(cx2 % 2 == 0 && cy2 % 2 == 0, "ring centre off the grid");
    let hx = (inner.width() + width) as f64 / 2000.0;
    let hy = (inner.height() + width) as f64 / 2000.0;
    ring_sweep(
        Point::new(cx2 / 2, cy2 / 2),
        hx,
        hy,
        width as f64 / 1000.0,
        5,
        0.0,
        PI / 4.0,
    )
}

/// Which tap a guard ring is.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    Ptap,
    Ntap,
}

/// A guard ring around `inner`: Activ sides, a row of contacts along each
/// side and Metal1 over the Activ. A ptap ring has pSD reaching `implant_enc`
/// beyond its Activ on both sides; an ntap ring sits in an NWell that covers
/// the ring and all it holds, reaching `implant_enc` beyond the ring. Returns
/// the shapes and the Metal1 sides as rectangles.
pub fn tap_ring(
    tech: &Tech,
    kind: TapKind,
    inner: Rect,
    width: i64,
    implant_enc: i64,
) -> (Shapes, Vec<Rect>) {
    let mut s = Shapes::new();
    let sides = guard_ring_sides(inner, width);
    let implant = guard_ring_sides(inner.grow(-implant_enc), width + 2 * implant_enc);
    match kind {
        TapKind::Ptap => {
            for t in &implant {
                s.trapezoid("pSD", *t);
            }
        }
        TapKind::Ntap => {
            s.rect("NWell", inner.grow(width + implant_enc));
        }
    }
    for t in &sides {
        s.trapezoid("Activ", *t);
    }
    for t in &sides {
        s.trapezoid("Metal1", *t);
    }

    // contacts on the straight part of each side, clear of the corners
    let c = tech.rule("Cnt.a");
    let cs = tech.rule("Cnt.b");
    let ce = tech.rule("Cnt.c");
    let outer = inner.grow(width);
    let runs = [
        (Rect::new(inner.x0, outer.y0, inner.x1, inner.y0), true),
        (Rect::new(inner.x0, inner.y1, inner.x1, outer.y1), true),
        (Rect::new(outer.x0, inner.y0, inner.x0, inner.y1), false),
        (Rect::new(inner.x1, inner.y0, outer.x1, inner.y1), false),
    ];
    for (run, horizontal) in runs {
        let len = if horizontal { run.width() } else { run.height() };
        let n = (len - 2 * ce + cs) / (c + cs);
        let span = n * c + (n - 1) * cs;
        let start = half_down(len - span);
        for i in 0..n {
            let along = start + i * (c + cs);
            let r = if horizontal {
                let y = run.y0 + half_down(width - c);
                Rect::new(run.x0 + along, y, run.x0 + along + c, y + c)
            } else {
                let x = run.x0 + half_down(width - c);
                Rect::new(x, run.y0 + along, x + c, run.y0 + along + c)
            };
            s.rect("Cont", r);
        }
    }
    let metal = vec![
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ];
    (s, metal)
}

/// The widest via stack, the side of the kit's bond pad (bondpad_diameter
/// in the technology parameters of its KLayout PCell library).
pub const MAX_VIA_WIDTH: i64 = 80_000;

/// A square via stack of width `w` from metal `from` up to metal `to`: one
/// pad per metal from the origin and one via array per cut layer.
pub fn via_stack(tech: &Tech, from: &str, to: &str, w: i64) -> Result<Shapes, String> {
    let known = || tech.metals.iter().map(|m| m.name.as_str()).collect::<Vec<_>>().join(", ");
    let lower = tech
        .metal_index(from)
        .ok_or_else(|| format!("--from: unknown metal '{from}' (known: {})", known()))?;
    let upper = tech
        .metal_index(to)
        .ok_or_else(|| format!("--to: unknown metal '{to}' (known: {})", known()))?;
    if upper <= lower {
        return Err(format!("--to: {to} is not above {from}"));
    }
    if w > MAX_VIA_WIDTH {
        return Err(format!(
            "--w: {:.3} um is over the {} um of one via stack",
            w as f64 / 1000.0,
            MAX_VIA_WIDTH / 1000
        ));
    }
    let mut s = Shapes::new();
    for m in lower..=upper {
        let metal = &tech.metals[m];
        let least = tech.rule(&format!("{}.a", metal.rule));
        if w < least {
            return Err(format!(
                "--w: {:.3} um is under the least {} width of {:.3} um",
                w as f64 / 1000.0,
                metal.name,
                least as f64 / 1000.0
            ));
        }
        let least_area = metal.area.as_ref().map_or(0, |r| tech.rule(r));
        if w * w < least_area {
            return Err(format!(
                "--w: a {:.3} um pad has {:.4} um2 of {}, under the least area of {:.3} um2",
                w as f64 / 1000.0,
                (w * w) as f64 / 1e6,
                metal.name,
                least_area as f64 / 1e6
            ));
        }
        s.rect(&metal.name, Rect::new(0, 0, w, w));
    }
    for m in lower..upper {
        let via = tech.metals[m].via.clone().expect("a metal below another has a via");
        let centre = Point::new(half_down(w), half_down(w));
        let cuts = via_array(tech, m, centre, w).map_err(|e| format!("--w: {e}"))?;
        for c in cuts {
            s.rect(&via, c);
        }
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::for_kit("ihp-sg13g2").unwrap()
    }

    fn count(w: i64) -> Result<(i64, i64), String> {
        via_count(&tech(), 0, w).map(|c| (c.nx, c.ny))
    }

    // hand calculation for Via1: overplot 0.05, cut 0.19, space 0.22 or 0.29
    // n(0.22) = floor((W - 0.10 + 0.22) / 0.41), n(0.29) = floor((W - 0.10 + 0.29) / 0.48)
    #[test]
    fn via1_counts_at_the_plan_widths() {
        assert!(count(285).unwrap_err().contains("holds no cut"));
        assert_eq!(count(1510).unwrap(), (3, 3));
        assert_eq!(count(1600).unwrap(), (4, 3));
        // 2.12 / 0.41 = 5.17 and 2.19 / 0.48 = 4.56, which round would make 5
        assert_eq!(count(2000).unwrap(), (5, 4));
        // 2.37 / 0.41 = 5.78, which round would make 6
        assert_eq!(count(2250).unwrap(), (5, 5));
    }

    #[test]
    fn via_count_just_past_the_first_cut() {
        // 0.29 is the least pad that holds one cut
        assert!(count(285).is_err());
        assert_eq!(count(290).unwrap(), (1, 1));
    }

    #[test]
    fn via_array_is_centred_and_spaced() {
        let t = tech();
        let cuts = via_array(&t, 0, Point::new(0, 0), 2000).unwrap();
        assert_eq!(cuts.len(), 20);
        let xs: Vec<i64> = cuts.iter().take(5).map(|r| r.x0).collect();
        assert_eq!(xs, vec![-915, -505, -95, 315, 725]);
        let ys: Vec<i64> = cuts.iter().step_by(5).map(|r| r.y0).collect();
        assert_eq!(ys[1] - ys[0], 190 + 290);
        let bbox = cuts.iter().fold(cuts[0], |a, b| a.union(b));
        assert!(bbox.x0 >= -1000 + 50 && bbox.x1 <= 1000 - 50);
        assert!(bbox.y0 >= -1000 + 50 && bbox.y1 <= 1000 - 50);
    }

    #[test]
    fn top_via_counts_by_hand() {
        let t = tech();
        let metal5 = t.metal_index("Metal5").unwrap();
        let top1 = t.metal_index("TopMetal1").unwrap();
        let count = |below: usize, w: i64| via_count(&t, below, w).map(|c| (c.nx, c.ny, c.space_y));
        // TopVia1: overplot 0.42 (TV1.d), n = floor((3.50 - 0.84 + 0.42) / 0.84)
        // = floor(3.67) = 3, where rounding would give 4; no array space
        assert_eq!(count(metal5, 3_500), Ok((3, 3, 420)));
        assert_eq!(count(metal5, 1_260), Ok((1, 1, 420)));
        assert!(count(metal5, 1_255).unwrap_err().contains("holds no cut (1.260 um is the least)"));
        // TopVia2: overplot 0.50, n = floor((9.00 - 1.00 + 1.06) / 1.96) =
        // floor(4.62) = 4, where rounding would give 5
        assert_eq!(count(top1, 9_000), Ok((4, 4, 1_060)));
        assert_eq!(count(top1, 8_000), Ok((4, 4, 1_060)));
        assert_eq!(count(top1, 1_900), Ok((1, 1, 1_060)));
        assert!(count(top1, 1_895).unwrap_err().contains("TopVia2 pad 1.895 um wide holds no cut"));
        assert!(via_count(&t, t.metal_index("TopMetal2").unwrap(), 9_000).unwrap_err().contains("TopMetal2 has no via above it"));
    }

    #[test]
    fn a_stack_reaches_topmetal2() {
        let t = tech();
        let s = via_stack(&t, "Metal1", "TopMetal2", 2_000).unwrap();
        let count = |layer: &str| s.items.iter().filter(|i| i.layer == layer).count();
        assert_eq!((count("Via4"), count("TopVia1"), count("TopVia2")), (20, 1, 1));
        assert_eq!((count("TopMetal1"), count("TopMetal2")), (1, 1));
        // TM2.a is 2 um and TM1.a 1.64 um
        assert!(via_stack(&t, "Metal5", "TopMetal2", 1_995).unwrap_err().contains("least TopMetal2 width of 2.000 um"));
        assert!(via_stack(&t, "Metal5", "TopMetal1", 1_635).unwrap_err().contains("least TopMetal1 width of 1.640 um"));
        assert!(via_stack(&t, "Metal5", "TopMetal1", 1_640).is_ok());
    }

    #[test]
    fn via_stack_by_hand() {
        let t = tech();
        let s = via_stack(&t, "Metal1", "Metal3", 2000).unwrap();
        let count = |layer: &str| s.items.iter().filter(|i| i.layer == layer).count();
        assert_eq!((count("Metal1"), count("Metal2"), count("Metal3")), (1, 1, 1));
        // 5 x 4 on each cut layer, as the Via1 count at 2.00 um
        assert_eq!((count("Via1"), count("Via2")), (20, 20));
        assert!(via_stack(&t, "Metal3", "Metal1", 2000).unwrap_err().starts_with("--to:"));
        assert!(via_stack(&t, "nokit_metal", "Metal3", 2000).unwrap_err().starts_with("--from: unknown metal 'nokit_metal'"));
        assert!(via_stack(&t, "Metal1", "nokit_metal", 2000).unwrap_err().starts_with("--to: unknown metal"));
        // 0.30 um holds a cut (0.29 is the least) but M1.d asks for 0.09 um2
        assert!(via_stack(&t, "Metal1", "Metal2", 295).unwrap_err().contains("under the least area"));
        assert!(via_stack(&t, "Metal1", "Metal2", 300).unwrap_err().contains("Metal2"));
        // Metal2 needs 0.144 um2, which a 0.38 um pad gives and 0.375 does not
        assert!(via_stack(&t, "Metal1", "Metal2", 375).is_err());
        assert!(via_stack(&t, "Metal1", "Metal2", 380).is_ok());
        assert!(via_stack(&t, "Metal1", "Metal3", 380).is_ok());
        assert!(via_stack(&t, "Metal2", "Metal3", 150).unwrap_err().starts_with("--w: 0.150 um is under"));
    }

    #[test]
    fn guard_ring_has_four_manhattan_sides() {
        let sides = guard_ring_sides(Rect::new(0, 0, 10_000, 6_000), 400);
        assert_eq!(sides.len(), 4);
        // first side: the top side, from the top-right corner leftwards
        assert_eq!(sides[0].outer_start(), Point::new(10_400, 6_400));
        assert_eq!(sides[0].outer_end(), Point::new(-400, 6_400));
        assert_eq!(sides[0].inner_end(), Point::new(0, 6_000));
        assert_eq!(sides[0].inner_start(), Point::new(10_000, 6_000));
        assert_eq!(sides[0].centreline, [Point::new(10_200, 6_200), Point::new(-200, 6_200)]);
        // then left, bottom and right
        assert_eq!(sides[1].outer_end(), Point::new(-400, -400));
        assert_eq!(sides[3].inner_start(), Point::new(10_000, 0));
        for t in &sides {
            for k in 0..4 {
                let a = t.corners[k];
                let b = t.corners[(k + 1) % 4];
                let (dx, dy) = ((b.x - a.x).abs(), (b.y - a.y).abs());
                assert!(dx == 0 || dy == 0 || dx == dy, "edge {a:?} {b:?}");
            }
        }
        // the outer corners of consecutive sides meet
        for k in 0..4 {
            assert_eq!(sides[k].outer_end(), sides[(k + 1) % 4].outer_start());
            assert_eq!(sides[k].inner_end(), sides[(k + 1) % 4].inner_start());
        }
    }
}
