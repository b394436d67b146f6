use serde::{Deserialize, Serialize};

use crate::geom::{grid_down, grid_up, half_down, Rect, Shapes, GRID_NM};
use crate::tech::Tech;

pub const DEVICES: &[&str] = &["sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cap_cmim"];

/// The least side of a MIM unit that holds both plates' connections.
pub const MIM_LEAST_SIDE: i64 = 3000;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Mos,
    Resistor,
    Capacitor,
}

pub fn kind_of(device: &str) -> Option<DeviceKind> {
    match device {
        "sg13_lv_nmos" | "sg13_lv_pmos" => Some(DeviceKind::Mos),
        "rhigh" => Some(DeviceKind::Resistor),
        "cap_cmim" => Some(DeviceKind::Capacitor),
        _ => None,
    }
}

/// The terminals of a device's unit: drain, gate and source of a MOS, the
/// two heads of a resistor, the top and bottom plates of a MIM capacitor.
pub fn terminals(kind: DeviceKind) -> &'static [&'static str] {
    match kind {
        DeviceKind::Mos => &["d", "g", "s"],
        DeviceKind::Resistor => &["a", "b"],
        DeviceKind::Capacitor => &["t", "b"],
    }
}

/// A unit device: total width w split over ng fingers, each of length l.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct UnitParams {
    pub device: String,
    pub w_nm: i64,
    pub l_nm: i64,
    pub ng: i64,
}

impl UnitParams {
    pub fn kind(&self) -> DeviceKind {
        kind_of(&self.device).expect("a checked device")
    }

    pub fn is_pmos(&self) -> bool {
        self.device == "sg13_lv_pmos"
    }

    pub fn finger_width(&self) -> i64 {
        self.w_nm / self.ng
    }

    pub fn check(&self, tech: &Tech) -> Result<(), String> {
        let limits = tech.device(&self.device).ok_or_else(|| {
            format!(
                "--unit: unknown device '{}' (known: {})",
                self.device,
                DEVICES.join(", ")
            )
        })?;
        let um = |nm: i64| nm as f64 / 1000.0;
        let range = |name: &str, value: i64, least: i64, most: i64| -> Result<(), String> {
            if value < least || value > most {
                return Err(format!(
                    "--unit: {name}={}u is outside the kit's range {} to {} um for {}",
                    um(value),
                    um(least),
                    um(most),
                    self.device
                ));
            }
            Ok(())
        };
        if self.ng < 1 {
            return Err("--unit: ng must be at least 1".into());
        }
        for (name, value) in [("w", self.w_nm), ("l", self.l_nm)] {
            if value % GRID_NM != 0 {
                return Err(format!("--unit: {name}={}u is not on the {GRID_NM} nm grid", um(value)));
            }
        }
        range("l", self.l_nm, limits.min_l, limits.max_l)?;
        match self.kind() {
            DeviceKind::Resistor | DeviceKind::Capacitor => {
                if self.ng != 1 {
                    return Err(format!("--unit: {} takes no ng", self.device));
                }
                range("w", self.w_nm, limits.min_w, limits.max_w)?;
            }
            DeviceKind::Mos => {
                if self.ng > limits.max_ng {
                    return Err(format!(
                        "--unit: ng={} is over the kit's {} gates for {}",
                        self.ng, limits.max_ng, self.device
                    ));
                }
            }
        }
        if self.kind() == DeviceKind::Capacitor {
            if self.w_nm < MIM_LEAST_SIDE || self.l_nm < MIM_LEAST_SIDE {
                return Err(format!(
                    "--unit: a cap_cmim unit under {} um a side is not built",
                    um(MIM_LEAST_SIDE)
                ));
            }
            let most = tech.rule("MIM.g") as i128;
            if self.w_nm as i128 * self.l_nm as i128 > most {
                return Err(format!(
                    "--unit: w x l is over the {} um2 of one MIM device (MIM.g)",
                    most as f64 / 1e6
                ));
            }
        }
        if self.kind() != DeviceKind::Mos {
            return Ok(());
        }
        if self.w_nm < limits.min_w {
            return Err(format!(
                "--unit: w={}u is under the kit's minimum {} um for {}",
                um(self.w_nm),
                um(limits.min_w),
                self.device
            ));
        }
        if self.w_nm % self.ng != 0 || self.finger_width() % GRID_NM != 0 {
            return Err(format!(
                "--unit: w={}u does not split into {} fingers on the {} nm grid",
                um(self.w_nm),
                self.ng,
                GRID_NM
            ));
        }
        let wf = self.finger_width();
        if wf > limits.max_w {
            return Err(format!(
                "--unit: finger width {} um is over the kit's maximum {} um; raise ng",
                um(wf),
                um(limits.max_w)
            ));
        }
        let least = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c");
        if wf < least {
            return Err(format!(
                "--unit: finger width {} um is under {} um, the least that holds a diffusion contact",
                um(wf),
                um(least)
            ));
        }
        Ok(())
    }
}

/// A terminal's Metal1 strip: its name, the x of its centre, and the slot
/// edge (top or bottom) that it runs to, where routing takes over.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct UnitTerminal {
    pub name: &'static str,
    pub x: i64,
    pub top: bool,
}

/// The drawn unit in its own frame: the slot box, the shapes and the
/// terminal strips, each `strip_width` wide.
#[derive(Clone, Debug)]
pub struct Unit {
    pub slot: Rect,
    pub shapes: Shapes,
    pub terminals: Vec<UnitTerminal>,
    pub strip_width: i64,
    /// The span in y that every source and drain strip of a MOS unit
    /// covers, where a Metal2 bus over the unit can take a via.
    pub through: Option<(i64, i64)>,
}

impl Unit {
    /// Where a terminal's strip leaves a slot of this unit under its
    /// transform: the x from the slot's left edge, and whether it leaves
    /// at the top.
    pub fn strip(&self, t: &UnitTerminal, flipv: bool, fliph: bool) -> (i64, bool) {
        let x = t.x - self.slot.x0;
        let x = if flipv { self.slot.width() - x } else { x };
        (x, t.top != fliph)
    }

    /// Whether a terminal's strip runs through the unit's `through` span:
    /// the source and drain strips of a MOS unit, but not its gate's.
    pub fn runs_through(&self, t: &UnitTerminal) -> bool {
        self.through.is_some() && t.name != "g"
    }
}

pub fn unit(tech: &Tech, p: &UnitParams) -> Unit {
    match p.kind() {
        DeviceKind::Mos => mos_unit(tech, p),
        DeviceKind::Resistor => rhigh_unit(tech, p),
        DeviceKind::Capacitor => mim_unit(tech, p),
    }
}

/// Cuts of `size` at `space` along a side from `from` to `to`, centred and
/// at least `inset` inside both ends.
fn cut_row(from: i64, to: i64, size: i64, space: i64, inset: i64) -> Vec<i64> {
    let n = ((to - from - 2 * inset + space) / (size + space)).max(1);
    let span = n * size + (n - 1) * space;
    let first = from + half_down(to - from - span);
    (0..n).map(|i| first + i * (size + space)).collect()
}

/// A MIM of w by l with its lower-left corner at the origin, its Metal5
/// bottom plate MIM.c beyond it, its TopMetal1 top plate over it and its
/// Vmim cuts.
pub fn mim_plates(tech: &Tech, w: i64, l: i64) -> Shapes {
    let plate = tech.rule("MIM.c");
    let cut = tech.rule("TV1.a");
    let mut s = Shapes::new();
    s.rect("MIM", Rect::new(0, 0, w, l));
    s.rect("Metal5", Rect::new(-plate, -plate, w + plate, l + plate));
    s.rect("TopMetal1", Rect::new(0, 0, w, l));

    // Vmim cuts at twice their size apart, the kit's cmim pitch, and TopMetal1's
    // enclosure of TopVia1 inside the MIM
    let inset = tech.rule("TV1.d");
    for x in cut_row(0, w, cut, 2 * cut, inset) {
        for y in cut_row(0, l, cut, 2 * cut, inset) {
            s.rect("Vmim", Rect::new(x, y, x + cut, y + cut));
        }
    }
    s
}

/// A MIM capacitor of w by l between a Metal5 bottom plate and a TopMetal1
/// top plate, with Vmim cuts over the MIM. Both plates are brought down to
/// Metal1 strips that run to the top of the slot: the bottom plate through
/// a Metal5 tab on the left, the top plate through a TopMetal1 strip and a
/// TopVia1 onto a Metal5 island on the right, each over a via stack.
pub fn mim_unit(tech: &Tech, p: &UnitParams) -> Unit {
    let w = p.w_nm;
    let l = p.l_nm;
    let plate = tech.rule("MIM.c");
    let cut = tech.rule("TV1.a");
    let strip_tm1 = tech.rule("TM1.a");
    // the island sits 0.5 um from the bottom plate, over twice M5.e
    let island_space = 500;
    let m1_end = tech.rule("M1.c1");
    let c = tech.rule("Cnt.a");

    let mut s = mim_plates(tech, w, l);

    let pad = 700;
    let tab = 1000;
    let tab_x = -plate + tab / 2;
    let tab_y = l + plate + tab / 2;
    s.rect("Metal5", Rect::new(-plate, l + plate, -plate + tab, l + plate + tab));

    let island_y0 = l + plate + island_space;
    let island_x = w - strip_tm1 / 2;
    let island_y = island_y0 + strip_tm1 / 2;
    s.rect("Metal5", Rect::new(w - strip_tm1, island_y0, w, island_y0 + strip_tm1));
    s.rect("TopMetal1", Rect::new(w - strip_tm1, l, w, island_y0 + strip_tm1));
    s.rect("TopVia1", Rect::new(island_x - cut / 2, island_y - cut / 2, island_x + cut / 2, island_y + cut / 2));

    let top = island_y0 + strip_tm1 + plate / 2;
    let strip = c + 2 * m1_end;
    for (x, y) in [(tab_x, tab_y), (island_x, island_y)] {
        for m in 0..4 {
            let metal = &tech.metals[m];
            s.rect(&metal.name, Rect::centred(x, y, pad, pad));
            let via = metal.via.clone().expect("a via above Metal1 to Metal4");
            for r in crate::prim::via_array(tech, m, crate::geom::Point::new(x, y), pad)
                .expect("a 0.70 um pad holds cuts")
            {
                s.rect(&via, r);
            }
        }
        s.rect("Metal1", Rect::new(x - strip / 2, y, x + strip / 2, top));
    }

    // TopMetal1 plates of neighbours need TM1.b and Metal5 plates wide-line
    // space, which half of M5.f beyond the bottom plate gives
    let half_x = (tech.rule("M5.f") / 2).max((tech.rule("TM1.b") - 2 * plate + 1) / 2);
    let half_x = plate + grid_up(half_x);
    let slot = Rect::new(-half_x, -half_x, w + half_x, top);
    Unit {
        slot,
        shapes: s,
        terminals: vec![
            UnitTerminal { name: "b", x: tab_x, top: true },
            UnitTerminal { name: "t", x: island_x, top: true },
        ],
        strip_width: strip,
        through: None,
    }
}


fn terminal(name: &'static str, x: i64) -> UnitTerminal {
    UnitTerminal { name, x, top: true }
}

pub fn mos_unit(tech: &Tech, p: &UnitParams) -> Unit {
    let c = tech.rule("Cnt.a");
    let cs = tech.rule("Cnt.b");
    let ce = tech.rule("Cnt.c");
    let m1_end = tech.rule("M1.c1");
    let m1_space = tech.rule("M1.b");
    let poly_ext = tech.rule("Gat.c");
    let poly_to_activ = tech.rule("Gat.d");
    let gate_cont_to_activ = tech.rule("Cnt.e");
    let poly_enc = tech.rule("Cnt.d");
    let l = p.l_nm;
    let wf = p.finger_width();
    let strip = c + 2 * m1_end;
    // the gate contact and strip are centred on the grid, half a step left
    // of the gate's centre where l is an odd number of steps
    let half_l = grid_down(l / 2);

    // the gate's Metal1 strip must clear the source and drain strips
    let gap = tech.rule("Cnt.f").max(grid_up(m1_space + c / 2 + 2 * m1_end - half_l));

    let mut s = Shapes::new();
    let mut cont_x = vec![ce];
    let mut gate_x = Vec::new();
    for k in 0..p.ng as usize {
        let g = cont_x[k] + c + gap;
        gate_x.push(g);
        cont_x.push(g + l + gap);
    }
    let activ_w = cont_x[p.ng as usize] + c + ce;
    s.rect("Activ", Rect::new(0, 0, activ_w, wf));

    let pad_y0 = wf + poly_to_activ;
    let cont_gy0 = wf + gate_cont_to_activ;
    let pad_y1 = cont_gy0 + c + poly_enc;
    let top = pad_y1;
    let pad_w = l.max(c + 2 * poly_enc);
    let mut terminals = Vec::new();
    for (k, &g) in gate_x.iter().enumerate() {
        let gx = g + half_l;
        let pad_x0 = if pad_w == l { g } else { gx - pad_w / 2 };
        s.rect("GatPoly", Rect::new(g, -poly_ext, g + l, pad_y0));
        s.rect("GatPoly", Rect::new(pad_x0, pad_y0, pad_x0 + pad_w, pad_y1));
        s.rect("Cont", Rect::new(gx - c / 2, cont_gy0, gx + c / 2, cont_gy0 + c));
        s.rect(
            "Metal1",
            Rect::new(gx - strip / 2, cont_gy0 - m1_end, gx + strip / 2, top),
        );
        if k == 0 {
            terminals.push(terminal("s", cont_x[0] + c / 2));
        }
        terminals.push(terminal("g", gx));
        let t = if k % 2 == 0 { "d" } else { "s" };
        terminals.push(terminal(t, cont_x[k + 1] + c / 2));
    }

    let n = (wf - 2 * ce + cs) / (c + cs);
    let span = n * c + (n - 1) * cs;
    let y0 = (wf - span).div_euclid(2 * GRID_NM) * GRID_NM;
    for &x in &cont_x {
        for i in 0..n {
            let y = y0 + i * (c + cs);
            s.rect("Cont", Rect::new(x, y, x + c, y + c));
        }
        s.rect("Metal1", Rect::new(x - m1_end, y0 - m1_end, x + c + m1_end, top));
    }

    // pSD over the whole device, past the gate by pSD.i and past the
    // diffusion by pSD.c; it overlaps its neighbours' and merges with them
    if p.is_pmos() {
        let x = tech.rule("pSD.c");
        let y = tech.rule("pSD.i").max(poly_ext);
        s.rect("pSD", Rect::new(-x, -y, activ_w + x, top));
    }

    // half the slot spacing on each side: Activ to Activ across columns, and
    // GatPoly to GatPoly between rows that meet on their non-gate sides
    let half_x = grid_up(tech.rule("Act.b") / 2);
    let half_y = grid_up(tech.rule("Gat.b") / 2);
    let slot = Rect::new(-half_x, -poly_ext - half_y, activ_w + half_x, top);
    Unit {
        slot,
        shapes: s,
        terminals,
        strip_width: strip,
        through: Some((y0 - m1_end, top)),
    }
}

/// The layers that the rhigh units of a tile share, over the bodies of a
/// row or of the whole block: the SalBlock strip of one row, Sal.c past the
/// row's outer bodies and flush with their ends, so that Rhi.d holds its
/// edge 0.2 um from every head contact.
pub fn rhigh_salblock(tech: &Tech, bodies: Rect) -> Rect {
    let side = tech.rule("Sal.c");
    Rect::new(bodies.x0 - side, bodies.y0, bodies.x1 + side, bodies.y1)
}

/// pSD, nSD and EXTBlock over the bodies and heads of a block of rhigh
/// units, because the kit's extraction recognises rhigh only where all
/// five layers overlap.
pub fn rhigh_implant(tech: &Tech, bodies: Rect) -> Rect {
    let head = tech.rule("Cnt.d") + tech.rule("Cnt.a") + tech.rule("Rhi.d");
    let end = head + tech.rule("Rhi.c");
    let side = tech.rule("Sal.c");
    Rect::new(bodies.x0 - side, bodies.y0 - end, bodies.x1 + side, bodies.y1 + end)
}

/// A straight rhigh body from y = 0 to l with a contacted head at each
/// end: head `a` at the bottom, head `b` at the top. The body is PolyRes;
/// SalBlock and the implants belong to the row and the block
/// (`rhigh_salblock`, `rhigh_implant`). Units sit at the least pitch that
/// the kit's deck passes, the body's width and the GatPoly space of their
/// heads (Gat.b).
pub fn rhigh_unit(tech: &Tech, p: &UnitParams) -> Unit {
    let w = p.w_nm;
    let l = p.l_nm;
    let c = tech.rule("Cnt.a");
    let cs = tech.rule("Cnt.b");
    let m1_end = tech.rule("M1.c1");
    let poly_enc = tech.rule("Cnt.d");
    let salblock_to_cont = tech.rule("Rhi.d");
    let implant_end = tech.rule("Rhi.c");
    let poly_space = tech.rule("Gat.b");

    let head = poly_enc + c + salblock_to_cont;
    let implant_y = head + implant_end;
    let mut s = Shapes::new();
    s.rect("PolyRes", Rect::new(0, 0, w, l));
    s.rect("GatPoly", Rect::new(0, -head, w, 0));
    s.rect("GatPoly", Rect::new(0, l, w, l + head));

    // a row of contacts across each head, Metal1 over the head's width
    let n = ((w - 2 * poly_enc + cs) / (c + cs)).max(1);
    let span = n * c + (n - 1) * cs;
    let x0 = half_down(w - span);
    let bottom = -salblock_to_cont - c;
    let top = l + salblock_to_cont;
    for y in [bottom, top] {
        for i in 0..n {
            let x = x0 + i * (c + cs);
            s.rect("Cont", Rect::new(x, y, x + c, y + c));
        }
    }
    // Metal1 as wide as a contact bar's would be, for M1.d
    let m1_x0 = poly_enc - m1_end;
    let m1_x1 = w - m1_x0;
    s.rect("Metal1", Rect::new(m1_x0, bottom - m1_end, m1_x1, bottom + c + m1_end));
    s.rect("Metal1", Rect::new(m1_x0, top - m1_end, m1_x1, top + c + m1_end));

    // the strips run from the heads to the slot edges
    let half_x = grid_up(poly_space / 2);
    let slot = Rect::new(-half_x, -implant_y, w + half_x, l + implant_y);
    let strip = c + 2 * m1_end;
    let xc = grid_down(w / 2);
    s.rect("Metal1", Rect::new(xc - strip / 2, slot.y0, xc + strip / 2, bottom));
    s.rect("Metal1", Rect::new(xc - strip / 2, top + c, xc + strip / 2, slot.y1));
    Unit {
        slot,
        shapes: s,
        terminals: vec![
            UnitTerminal { name: "a", x: xc, top: false },
            UnitTerminal { name: "b", x: xc, top: true },
        ],
        strip_width: strip,
        through: None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn params(w: i64, l: i64, ng: i64) -> UnitParams {
        UnitParams {
            device: "sg13_lv_nmos".into(),
            w_nm: w,
            l_nm: l,
            ng,
        }
    }

    #[test]
    fn single_finger_layout_by_hand() {
        let t = Tech::for_kit("ihp-sg13g2").unwrap();
        let u = mos_unit(&t, &params(2000, 500, 1));
        // 0.07 + 0.16 + 0.11 + 0.5 + 0.11 + 0.16 + 0.07 = 1.18 um of Activ
        assert_eq!(u.shapes.items[0].geometry, crate::geom::Geometry::Rect(Rect::new(0, 0, 1180, 2000)));
        let strips: Vec<(&str, i64)> = u.terminals.iter().map(|t| (t.name, t.x)).collect();
        assert_eq!(strips, vec![("s", 150), ("g", 590), ("d", 1030)]);
        // six contacts fit in 2 um: floor((2 - 0.14 + 0.18) / 0.34)
        let conts = u.shapes.items.iter().filter(|s| s.layer == "Cont").count();
        assert_eq!(conts, 1 + 2 * 6);
        assert_eq!(u.slot, Rect::new(-105, -270, 1285, 2370));
    }

    #[test]
    fn fingers_alternate_source_and_drain() {
        let t = Tech::for_kit("ihp-sg13g2").unwrap();
        let u = mos_unit(&t, &params(4000, 500, 2));
        let kinds: Vec<&str> = u.terminals.iter().map(|t| t.name).collect();
        assert_eq!(kinds, vec!["s", "g", "d", "g", "s"]);
    }

    #[test]
    fn short_gate_widens_the_contact_gap() {
        let t = Tech::for_kit("ihp-sg13g2").unwrap();
        let u = mos_unit(&t, &params(1000, 130, 1));
        let s = u.terminals[0].x;
        let g = u.terminals[1].x;
        // strip edges 0.18 apart: centres 0.26 + 0.18 apart at least
        assert!(g - s >= 440, "{}", g - s);
    }

    fn rect_edges(u: &Unit) -> Vec<i64> {
        u.shapes
            .items
            .iter()
            .flat_map(|s| match s.geometry {
                crate::geom::Geometry::Rect(r) => vec![r.x0, r.y0, r.x1, r.y1],
                _ => vec![],
            })
            .collect()
    }

    #[test]
    fn an_odd_gate_length_keeps_the_gate_on_the_grid_and_its_strips_apart() {
        let t = Tech::for_kit("ihp-sg13g2").unwrap();
        // 0.355 um is wider than the gate contact's pad, 0.135 um narrower
        for l in [355, 135, 500, 130] {
            let u = mos_unit(&t, &params(1005, l, 1));
            assert!(rect_edges(&u).iter().all(|v| v % GRID_NM == 0), "l = {l}");
            let x: Vec<i64> = u.terminals.iter().map(|t| t.x).collect();
            assert!(x.iter().all(|v| v % GRID_NM == 0), "l = {l}");
            // Metal1 strips 0.26 um wide, M1.b apart on both sides of the gate
            assert!(x[1] - x[0] - u.strip_width >= t.rule("M1.b"), "l = {l}: {x:?}");
            assert!(x[2] - x[1] - u.strip_width >= t.rule("M1.b"), "l = {l}: {x:?}");
        }
        let u = mos_unit(&t, &params(2000, 355, 1));
        let g = u.terminals[1].x;
        // the gate runs from 0.07 + 0.16 + 0.185 = 0.415 um, its centre at 0.5925 um
        assert_eq!(g, 415 + 175);
    }

    #[test]
    fn an_odd_resistor_width_keeps_its_strips_on_the_grid() {
        let t = Tech::for_kit("ihp-sg13g2").unwrap();
        let mut p = params(505, 2000, 1);
        p.device = "rhigh".into();
        let u = rhigh_unit(&t, &p);
        assert!(rect_edges(&u).iter().all(|v| v % GRID_NM == 0));
        assert_eq!(u.terminals[0].x, 250);
    }

    #[test]
    fn limits_are_refused_with_the_argument_named() {
        let t = Tech::for_kit("ihp-sg13g2").unwrap();
        assert!(params(2000, 500, 1).check(&t).is_ok());
        let e = params(100, 500, 1).check(&t).unwrap_err();
        assert!(e.starts_with("--unit: w=0.1u is under the kit's minimum 0.15"), "{e}");
        assert!(params(150, 500, 1).check(&t).unwrap_err().contains("diffusion contact"));
        assert!(params(300, 500, 1).check(&t).is_ok());
        assert!(params(2000, 125, 1).check(&t).is_err());
        assert!(params(2000, 130, 1).check(&t).is_ok());
        assert!(params(30_000, 500, 100).check(&t).is_ok());
        assert!(params(30_300, 500, 101).check(&t).unwrap_err().contains("ng=101 is over the kit's 100 gates"));
        assert!(params(2000, 500, 0).check(&t).unwrap_err().contains("ng must be at least 1"));
        assert!(params(2001, 500, 1).check(&t).unwrap_err().contains("w=2.001u is not on the 5 nm grid"));
        assert!(params(2000, 501, 1).check(&t).unwrap_err().contains("l=0.501u is not on the 5 nm grid"));
        let mut p = params(2000, 500, 1);
        p.device = "nokit_nmos".into();
        assert!(p.check(&t).unwrap_err().contains("unknown device 'nokit_nmos'"));
    }
}
