use crate::geom::{half_down, polygon, um_to_nm, Geometry, Point, Rect, Shapes, Trapezoid, GRID_NM};
use crate::tile::draw::{Pin, PinDirection, PinUse};
use crate::prim::via_array;
use crate::tech::Tech;

/// The largest side of a spiral, as of any cell.
pub const MAX_LEN: i64 = crate::array::MAX_SIDE;
pub const MAX_TURNS: f64 = 50.0;

/// The arguments that both spirals share, in nanometres.
#[derive(Clone, Debug, PartialEq)]
pub struct Trace {
    pub len: i64,
    pub w: i64,
    pub s: i64,
    pub metal: String,
    pub exit: String,
    pub org: Point,
}

/// A drawn spiral: its records in emit order, its ports and its DC
/// resistance from end to end.
#[derive(Clone, Debug)]
pub struct Spiral {
    pub shapes: Shapes,
    pub pins: Vec<Pin>,
    /// ohm
    pub resistance: f64,
    /// the squares of each metal and the cuts of each via layer, for the
    /// resistance
    pub squares: Vec<(String, f64)>,
    pub cuts: Vec<(String, i64)>,
    pub note: Option<String>,
}

fn length(argument: &str, um: f64) -> Result<i64, String> {
    let nm = um_to_nm(um).map_err(|e| format!("{argument}: {e}"))?;
    if nm <= 0 {
        return Err(format!("{argument}: {um} um is not a positive length"));
    }
    if nm > MAX_LEN {
        return Err(format!("{argument}: {um} um is over the {} mm of a side", MAX_LEN / 1_000_000));
    }
    Ok(nm)
}

fn coordinate(um: f64) -> Result<i64, String> {
    let nm = um_to_nm(um).map_err(|e| format!("--org: {e}"))?;
    if nm.abs() > MAX_LEN {
        return Err(format!("--org: {um} um is over the {} mm of a side from the origin", MAX_LEN / 1_000_000));
    }
    Ok(nm)
}

/// `X,Y` in micrometres.
pub fn parse_org(text: &str) -> Result<(f64, f64), String> {
    let parts: Vec<&str> = text.split(',').collect();
    let number = |t: &str| t.trim().parse::<f64>().map_err(|_| format!("--org: '{text}' is not X,Y in micrometres"));
    match parts.as_slice() {
        [x, y] => Ok((number(x)?, number(y)?)),
        _ => Err(format!("--org: '{text}' is not X,Y in micrometres")),
    }
}

fn metal_index(tech: &Tech, argument: &str, name: &str) -> Result<usize, String> {
    tech.metal_index(name).ok_or_else(|| {
        let known: Vec<&str> = tech.metals.iter().map(|m| m.name.as_str()).collect();
        format!("{argument}: unknown metal '{name}' (known: {})", known.join(", "))
    })
}

impl Trace {
    /// The shared arguments checked against the kit: a known metal for the
    /// spiral and another for its exit, the trace at least as wide as both
    /// metals allow and spaced as the spiral metal allows.
    pub fn new(tech: &Tech, len: f64, w: f64, s: f64, metal: &str, exit: &str, org: (f64, f64)) -> Result<Trace, String> {
        let trace = Trace {
            len: length("--len", len)?,
            w: length("--w", w)?,
            s: length("--s", s)?,
            metal: metal.to_string(),
            exit: exit.to_string(),
            org: Point::new(coordinate(org.0)?, coordinate(org.1)?),
        };
        let m = metal_index(tech, "--metal", metal)?;
        let e = metal_index(tech, "--exit", exit)?;
        if m == e {
            return Err(format!("--exit: {exit} is the spiral's own metal"));
        }
        for index in [m, e] {
            let rule = &tech.metals[index].rule;
            let least = tech.rule(&format!("{rule}.a"));
            if trace.w < least {
                return Err(format!(
                    "--w: {w:.3} um is under the least {} width of {:.3} um ({rule}.a)",
                    tech.metals[index].name,
                    least as f64 / 1000.0
                ));
            }
        }
        let rule = &tech.metals[m].rule;
        let space = tech.rule(&format!("{rule}.b"));
        if trace.s < space {
            return Err(format!(
                "--s: {s:.3} um is under the least {metal} space of {:.3} um ({rule}.b)",
                space as f64 / 1000.0
            ));
        }
        Ok(trace)
    }

    fn pitch(&self) -> i64 {
        self.w + self.s
    }

    fn half(&self) -> f64 {
        self.w as f64 / 2.0
    }
}

/// A corner in nanometres as computed, rounded to the grid. Every corner of
/// a spiral is a centreline point, on the grid or half a step off it, plus
/// or minus half the width, so it falls on the grid exactly, and each
/// builder holds its records to that before it returns them.
fn snap(x: f64, y: f64) -> Point {
    let g = GRID_NM as f64;
    let at = |v: f64| (v / g).round() as i64 * GRID_NM;
    Point::new(at(x), at(y))
}

/// The square of side 2 half about an exact centre.
fn square_about(x: f64, y: f64, half: f64) -> Rect {
    let (a, b) = (snap(x - half, y - half), snap(x + half, y + half));
    Rect::new(a.x, a.y, b.x, b.y)
}

/// A centre on the grid for a cut array, half a step down and left of a
/// centre that lies between grid points.
fn cut_centre(x: f64, y: f64) -> Point {
    let g = GRID_NM as f64;
    Point::new(((x / g) + 1e-9).floor() as i64 * GRID_NM, ((y / g) + 1e-9).floor() as i64 * GRID_NM)
}

/// One record per segment of a centreline path of perpendicular or
/// straight segments, `half` to each side of it. The outer side is on the
/// left of the path where `outer_left` holds. Two segments meet in a mitre
/// computed from their centrelines; the ends of the path are square.
pub fn path_records(vertices: &[(f64, f64)], half: f64, outer_left: bool) -> Vec<Trapezoid> {
    let segments = vertices.len() - 1;
    let normal = |k: usize| -> (f64, f64) {
        let (x0, y0) = vertices[k];
        let (x1, y1) = vertices[k + 1];
        let len = ((x1 - x0).powi(2) + (y1 - y0).powi(2)).sqrt();
        let (dx, dy) = ((x1 - x0) / len, (y1 - y0) / len);
        if outer_left {
            (-dy, dx)
        } else {
            (dy, -dx)
        }
    };
    let mitre = |a: (f64, f64), b: (f64, f64)| {
        let d = 1.0 + a.0 * b.0 + a.1 * b.1;
        ((a.0 + b.0) / d * half, (a.1 + b.1) / d * half)
    };
    (0..segments)
        .map(|k| {
            let n = normal(k);
            let start = if k == 0 { (n.0 * half, n.1 * half) } else { mitre(normal(k - 1), n) };
            let end = if k + 1 == segments { (n.0 * half, n.1 * half) } else { mitre(n, normal(k + 1)) };
            let (x0, y0) = vertices[k];
            let (x1, y1) = vertices[k + 1];
            Trapezoid {
                corners: [
                    snap(x0 + start.0, y0 + start.1),
                    snap(x1 + end.0, y1 + end.1),
                    snap(x1 - end.0, y1 - end.1),
                    snap(x0 - start.0, y0 - start.1),
                ],
                centreline: [snap(x0, y0), snap(x1, y1)],
            }
        })
        .collect()
}

/// A straight vertical piece from y0 to y1 about centre x, with its outer
/// side towards larger x where `outer_right` holds.
fn vertical(x: f64, y0: f64, y1: f64, half: f64, outer_right: bool) -> Trapezoid {
    path_records(&[(x, y0), (x, y1)], half, (y1 > y0) != outer_right)[0]
}

/// A 45 degree piece that carries a vertical trace from centre x0 at y0 to
/// centre x1 at y0 + |x1 - x0|: both sides run at 45 degrees and the ends
/// stay horizontal, so the trace keeps its width along x.
fn sheared(x0: f64, x1: f64, y0: f64, half: f64, outer_right: bool) -> Trapezoid {
    let y1 = y0 + (x1 - x0).abs();
    let o = if outer_right { half } else { -half };
    Trapezoid {
        corners: [snap(x0 + o, y0), snap(x1 + o, y1), snap(x1 - o, y1), snap(x0 - o, y0)],
        centreline: [snap(x0, y0), snap(x1, y1)],
    }
}

fn centreline_length(t: &Trapezoid) -> f64 {
    let [a, b] = t.centreline;
    (((b.x - a.x) as f64).powi(2) + ((b.y - a.y) as f64).powi(2)).sqrt()
}

/// The trace's width across the centreline of a record: the distance
/// between its outer and inner start corners, taken across the centreline.
fn across(t: &Trapezoid) -> f64 {
    let [a, b] = t.centreline;
    let (dx, dy) = ((b.x - a.x) as f64, (b.y - a.y) as f64);
    let len = dx.hypot(dy);
    let (ex, ey) = ((t.corners[0].x - t.corners[3].x) as f64, (t.corners[0].y - t.corners[3].y) as f64);
    (ex * -dy + ey * dx).abs() / len
}

/// The pad of a via cluster: the first record, in emit order and on any
/// metal, whose bounding box holds the cluster, and in each axis the
/// cluster grown on both sides by its least distance to that box.
pub fn cluster_pad(cluster: Rect, records: &Shapes) -> Option<Rect> {
    records.items.iter().find_map(|s| {
        let pts = polygon(&s.geometry);
        let mut b = Rect::new(pts[0].x, pts[0].y, pts[0].x, pts[0].y);
        for p in &pts {
            b = b.union(&Rect::new(p.x, p.y, p.x, p.y));
        }
        let holds = b.x0 <= cluster.x0 && b.x1 >= cluster.x1 && b.y0 <= cluster.y0 && b.y1 >= cluster.y1;
        holds.then(|| {
            let dx = (cluster.x0 - b.x0).min(b.x1 - cluster.x1);
            let dy = (cluster.y0 - b.y0).min(b.y1 - cluster.y1);
            Rect::new(cluster.x0 - dx, cluster.y0 - dy, cluster.x1 + dx, cluster.y1 + dy)
        })
    })
}

/// The cuts of a cluster, their extent and the number of cuts of each via
/// layer.
type Cluster = (Shapes, Rect, Vec<(String, i64)>);

/// The cut arrays of every via layer between two metals, centred on a
/// square pad of width w.
fn via_cluster(tech: &Tech, a: &str, b: &str, centre: Point, w: i64) -> Result<Cluster, String> {
    let (i, j) = (tech.metal_index(a).unwrap(), tech.metal_index(b).unwrap());
    let mut cuts = Shapes::new();
    let mut counts = Vec::new();
    let mut extent: Option<Rect> = None;
    for m in i.min(j)..i.max(j) {
        let via = tech.metals[m].via.clone().expect("a metal below another has a via");
        let array = via_array(tech, m, centre, w).map_err(|e| format!("--w: {e}"))?;
        for r in &array {
            extent = Some(extent.map_or(*r, |e| e.union(r)));
            cuts.rect(&via, *r);
        }
        counts.push((via, array.len() as i64));
    }
    Ok((cuts, extent.expect("two metals have a via between them"), counts))
}

/// A pad on every metal from a to b.
fn pads(tech: &Tech, a: &str, b: &str, pad: Rect, out: &mut Shapes) {
    let (i, j) = (tech.metal_index(a).unwrap(), tech.metal_index(b).unwrap());
    for m in i.min(j)..=i.max(j) {
        out.rect(&tech.metals[m].name, pad);
    }
}

fn pin(net: &str, layer: &str, rect: Rect) -> Pin {
    Pin {
        net: net.to_string(),
        layer: layer.to_string(),
        rect,
        use_: PinUse::Signal,
        direction: PinDirection::Inout,
    }
}

fn resistance(tech: &Tech, squares: &[(String, f64)], cuts: &[(String, i64)]) -> f64 {
    let mut r = 0.0;
    for (metal, n) in squares {
        r += tech.metals[tech.metal_index(metal).unwrap()].sheet * n;
    }
    for (via, n) in cuts {
        let m = tech.metals.iter().find(|m| m.via.as_deref() == Some(via)).unwrap();
        r += m.via_resistance.unwrap() / *n as f64;
    }
    r
}

fn add_squares(squares: &mut Vec<(String, f64)>, metal: &str, n: f64) {
    match squares.iter_mut().find(|(m, _)| m == metal) {
        Some(e) => e.1 += n,
        None => squares.push((metal.to_string(), n)),
    }
}

/// The wide-line space that the spiral's metal breaks beside its own wide
/// lines outside the inductor marker, said where the kit exempts the marker.
fn wide_space_note(tech: &Tech, t: &Trace, longest: i64) -> Option<String> {
    tech.wide_spaces.iter().find_map(|r| {
        let exempt = r.outside.as_deref() == Some("IND");
        (exempt && r.layer == t.metal && t.s < r.space && t.w > r.width && longest > r.run).then(|| {
            format!(
                "the space of {:.3} um is under {} ({:.3} um beside {} wider than {:.3} um over a run above {:.3} um), which the kit does not check inside the inductor marker that the spiral carries",
                t.s as f64 / 1000.0,
                r.rule,
                r.space as f64 / 1000.0,
                r.layer,
                r.width as f64 / 1000.0,
                r.run as f64 / 1000.0
            )
        })
    })
}

fn marker(shapes: &mut Shapes) {
    if let Some(b) = shapes.bbox() {
        shapes.rect("IND", b);
    }
}

/// The square spiral: one side per record at a pitch of W + S, clockwise
/// from the top-left corner, four sides a turn and round(4 frac(N)) more,
/// the last side trimmed by W, then a via cluster on the last W of the
/// side and a lead on the exit metal that runs on in the last side's
/// direction until it lies one pitch past the spiral's outer edge.
pub fn square(tech: &Tech, t: &Trace, turns: f64) -> Result<Spiral, String> {
    if !turns.is_finite() || !(1.0..=MAX_TURNS).contains(&turns) {
        return Err(format!("--turns: {turns} is outside 1 to {MAX_TURNS}"));
    }
    let count = 4 * turns.floor() as usize + (4.0 * turns.fract()).round() as usize;
    let (l, p, c) = (t.len as f64, t.pitch() as f64, t.half());
    let (x0, y0) = (t.org.x as f64, t.org.y as f64);

    let mut v = vec![(x0, y0 + l - c)];
    for k in 0..count {
        let turn = (k / 4) as f64;
        let (x, y) = *v.last().unwrap();
        v.push(match k % 4 {
            0 => (x0 + l - turn * p - c, y),
            1 => (x, y0 + turn * p + c),
            2 => (x0 + turn * p + c, y),
            _ => (x, y0 + l - (turn + 1.0) * p - c),
        });
    }

    // each side runs its own way by more than W between its mitres, and the
    // last keeps at least W after its trim
    const DIRECTIONS: [(f64, f64); 4] = [(1.0, 0.0), (0.0, -1.0), (-1.0, 0.0), (0.0, 1.0)];
    let wf = t.w as f64;
    for k in 0..count {
        let d = DIRECTIONS[k % 4];
        let len = (v[k + 1].0 - v[k].0) * d.0 + (v[k + 1].1 - v[k].1) * d.1;
        let short = if k + 1 == count { len - wf < wf } else { len <= wf };
        if short {
            return Err(format!(
                "--turns: {turns} turns of pitch {:.3} um do not fit in --len {:.3} um (side {} would be {:.3} um long)",
                p / 1000.0,
                l / 1000.0,
                k + 1,
                len / 1000.0
            ));
        }
    }
    let d = DIRECTIONS[(count - 1) % 4];
    let end = v[count];
    v[count] = (end.0 - d.0 * wf, end.1 - d.1 * wf);

    let mut shapes = Shapes::new();
    let mut squares = Vec::new();
    let mut longest = 0;
    for r in path_records(&v, c, true) {
        add_squares(&mut squares, &t.metal, centreline_length(&r) / across(&r));
        longest = longest.max(centreline_length(&r) as i64);
        shapes.trapezoid(&t.metal, r);
    }

    // the cluster sits on the last W of the side, which the trim left bare,
    // with a W square pad on each metal
    let centre = (end.0 - d.0 * c, end.1 - d.1 * c);
    let (cluster, _, cuts) = via_cluster(tech, &t.metal, &t.exit, cut_centre(centre.0, centre.1), t.w)?;
    pads(tech, &t.metal, &t.exit, square_about(centre.0, centre.1, c), &mut shapes);
    shapes.extend(cluster);
    add_squares(&mut squares, &t.metal, 0.5);

    let far = match (d.0 as i64, d.1 as i64) {
        (1, 0) => x0 + l + p,
        (-1, 0) => x0 - p,
        (0, 1) => y0 + l + p,
        _ => y0 - p,
    };
    let start = centre;
    let lead_end = if d.0 != 0.0 { (far, start.1) } else { (start.0, far) };
    let lead = path_records(&[start, lead_end], c, true)[0];
    add_squares(&mut squares, &t.exit, (centreline_length(&lead) - c) / wf);
    shapes.trapezoid(&t.exit, lead);

    let a = Rect::new(t.org.x, t.org.y + t.len - t.w, t.org.x + t.w, t.org.y + t.len);
    let b = square_about(lead_end.0 - d.0 * c, lead_end.1 - d.1 * c, c);
    marker(&mut shapes);
    edges_are_manhattan_or_45(&shapes)?;
    Ok(Spiral {
        shapes,
        pins: vec![pin("a", &t.metal, a), pin("b", &t.exit, b)],
        resistance: resistance(tech, &squares, &cuts),
        squares,
        cuts,
        note: wide_space_note(tech, t, longest),
    })
}

/// The rings of the symmetric spiral, as the SYMSQ notes give them, for a
/// spiral of L at (X, Y) with its centre gap ILEN: bottom ring k opens at
/// the top, its arms ending at Y + L/2, its bottom side's outer edge at
/// Y + ILEN/2 + k p; top ring k opens at the bottom, its arms ending at
/// Y + L/2 + ILEN, its top side's outer edge at Y + L + ILEN/2 - k p; both
/// span X + k p to X + L - k p.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rings {
    pub gap_bottom: i64,
    pub gap_top: i64,
    pub x0: i64,
    pub x1: i64,
    pub pitch: i64,
    pub bottom: i64,
    pub top: i64,
}

impl Rings {
    pub fn new(t: &Trace, ilen: i64) -> Rings {
        Rings {
            gap_bottom: t.org.y + t.len / 2,
            gap_top: t.org.y + t.len / 2 + ilen,
            x0: t.org.x,
            x1: t.org.x + t.len,
            pitch: t.pitch(),
            bottom: t.org.y + ilen / 2,
            top: t.org.y + t.len + ilen / 2,
        }
    }

    /// the outer edges of bottom ring k: x0, x1 and its bottom
    pub fn bottom_ring(&self, k: i64) -> (i64, i64, i64) {
        (self.x0 + k * self.pitch, self.x1 - k * self.pitch, self.bottom + k * self.pitch)
    }

    /// the outer edges of top ring k: x0, x1 and its top
    pub fn top_ring(&self, k: i64) -> (i64, i64, i64) {
        (self.x0 + k * self.pitch, self.x1 - k * self.pitch, self.top - k * self.pitch)
    }
}

/// The symmetric centre-tapped spiral of the SYMSQ notes, N whole turns.
/// The path runs from port a at the left end of bottom ring 0 through the
/// bottom and top rings of each level in turn, crossing one level inwards
/// in the gap at alternate sides, to the innermost level, where a straight
/// stub joins the two rings, and out again by the other path of each
/// crossover to port b at the left end of top ring 0. Each crossover takes
/// the path from bottom ring k to top ring k + 1 on the spiral metal and
/// the other under it on the exit metal, each as a 45 degree piece across
/// one pitch between two straight pieces that share the rest of the gap.
/// The centre tap leaves the middle of the stub on the exit metal and runs
/// up its column under the top rings to the spiral's top edge.
pub fn symsq(tech: &Tech, t: &Trace, turns: f64, ilen: f64) -> Result<Spiral, String> {
    if turns.fract() != 0.0 || !(2.0..=MAX_TURNS).contains(&turns) {
        return Err(format!("--turns: {turns} is not a whole number of turns from 2 to {MAX_TURNS}"));
    }
    let n = turns as i64;
    let ilen = length("--ilen", ilen)?;
    for (argument, v) in [("--len", t.len), ("--ilen", ilen)] {
        if v % (2 * GRID_NM) != 0 {
            return Err(format!(
                "{argument}: {:.3} um is an odd number of grid steps, and its half must lie on the grid",
                v as f64 / 1000.0
            ));
        }
    }
    let e = tech.metal_index(&t.exit).unwrap();
    let exit_space = tech.rule(&format!("{}.b", tech.metals[e].rule));
    if t.s < exit_space {
        return Err(format!(
            "--s: {:.3} um is under the least {} space of {:.3} um, which the crossings under the spiral need",
            t.s as f64 / 1000.0,
            t.exit,
            exit_space as f64 / 1000.0
        ));
    }
    let (w, s, p) = (t.w, t.s, t.pitch());

    // the 45 degree piece starts `rise` above the gap's bottom, which keeps
    // it S from the arm that ends at each edge of the gap: a + S >= sqrt(2) S
    // below and ILEN - W - a >= sqrt(2) S above
    let rise = half_down(ilen - p);
    let clear = |d: i64| d > 0 && d * d >= 2 * s * s;
    if rise < 0 || !clear(rise + s) || !clear(ilen - w - rise) {
        return Err(format!(
            "--ilen: {:.3} um leaves the crossovers under {:.3} um from the arms; it must be at least W + S + 0.83 S",
            ilen as f64 / 1000.0,
            s as f64 / 1000.0
        ));
    }
    let rings = Rings::new(t, ilen);
    let opening = t.len - 2 * (n - 1) * p - 2 * w;
    let arm = rings.gap_bottom - rings.bottom_ring(n - 1).2;
    if opening < s || arm <= w {
        return Err(format!(
            "--turns: {turns} turns of pitch {:.3} um do not fit in --len {:.3} um with --ilen {:.3} um",
            p as f64 / 1000.0,
            t.len as f64 / 1000.0,
            ilen as f64 / 1000.0
        ));
    }

    let c = t.half();
    let (g0, g1) = (rings.gap_bottom as f64, rings.gap_top as f64);
    let mut shapes = Shapes::new();
    let mut squares = Vec::new();
    let mut put = |shapes: &mut Shapes, metal: &str, r: Trapezoid| {
        add_squares(&mut squares, metal, centreline_length(&r) / across(&r));
        shapes.trapezoid(metal, r);
    };

    // rings, outermost first
    for k in 0..n {
        let (bx0, bx1, by) = rings.bottom_ring(k);
        let (xl, xr) = (bx0 as f64 + c, bx1 as f64 - c);
        let path = [(xl, g0), (xl, by as f64 + c), (xr, by as f64 + c), (xr, g0)];
        for r in path_records(&path, c, false) {
            put(&mut shapes, &t.metal, r);
        }
        let (_, _, ty) = rings.top_ring(k);
        let path = [(xr, g1), (xr, ty as f64 - c), (xl, ty as f64 - c), (xl, g1)];
        for r in path_records(&path, c, false) {
            put(&mut shapes, &t.metal, r);
        }
    }

    // column k on the right (true) or left side: its centre
    let column = |k: i64, right: bool| -> f64 {
        if right {
            (rings.x1 - k * p) as f64 - c
        } else {
            (rings.x0 + k * p) as f64 + c
        }
    };
    // the columns' centres lie half a step off the grid where W is an odd
    // number of steps, and each cluster's cuts then sit half a step down
    // and left
    let a_rise = rise as f64;
    let mut clusters: Vec<Point> = Vec::new();
    for k in 0..n - 1 {
        let right = k % 2 == 0;
        let (outer, inner) = (column(k, right), column(k + 1, right));
        let y = g0 + a_rise;
        let up = y + p as f64;
        // bottom ring k to top ring k + 1 on the spiral metal
        put(&mut shapes, &t.metal, vertical(outer, g0, y, c, right));
        put(&mut shapes, &t.metal, sheared(outer, inner, y, c, right));
        put(&mut shapes, &t.metal, vertical(inner, up, g1, c, right));
        // bottom ring k + 1 to top ring k under it, from the last W of one
        // arm to the first W of the other
        put(&mut shapes, &t.exit, vertical(inner, g0 - w as f64, y, c, right));
        put(&mut shapes, &t.exit, sheared(inner, outer, y, c, right));
        put(&mut shapes, &t.exit, vertical(outer, up, g1 + w as f64, c, right));
        clusters.push(cut_centre(inner, g0 - c));
        clusters.push(cut_centre(outer, g1 + c));
    }

    // the stub of the innermost level, in two halves, and the centre tap
    let right = (n - 1) % 2 == 0;
    let x = column(n - 1, right);
    let middle = g0 + ilen as f64 / 2.0;
    put(&mut shapes, &t.metal, vertical(x, g0, middle, c, right));
    put(&mut shapes, &t.metal, vertical(x, middle, g1, c, right));
    let top = rings.top as f64;
    put(&mut shapes, &t.exit, vertical(x, middle - c, top, c, right));
    clusters.push(cut_centre(x, middle));

    // each pad reaches from its cluster to the nearest edge of the first
    // record that holds it
    let mut cuts: Vec<(String, i64)> = Vec::new();
    let records = shapes.clone();
    for centre in &clusters {
        let (cluster, extent, counts) = via_cluster(tech, &t.metal, &t.exit, *centre, w)?;
        let pad = cluster_pad(extent, &records).ok_or("a via cluster lies in no record of the spiral")?;
        pads(tech, &t.metal, &t.exit, pad, &mut shapes);
        shapes.extend(cluster);
        for (via, count) in counts {
            match cuts.iter_mut().find(|(v, _)| *v == via) {
                Some(e) => e.1 = e.1.min(count),
                None => cuts.push((via, count)),
            }
        }
    }

    // the path from a to b passes the two clusters of each crossover, each
    // counted at the least cluster's cuts
    let crossings = (n - 1) as f64;
    let mut resistance_cuts = 0.0;
    for (via, count) in &cuts {
        let m = tech.metals.iter().find(|m| m.via.as_deref() == Some(via.as_str())).unwrap();
        resistance_cuts += 2.0 * crossings * m.via_resistance.unwrap() / *count as f64;
    }

    // the centre tap's lead is not on the path from a to b
    let tap = (top - (middle - c)) / w as f64;
    add_squares(&mut squares, &t.exit, -tap);

    let (bx0, _, _) = rings.bottom_ring(0);
    let a = Rect::new(bx0, rings.gap_bottom - w, bx0 + w, rings.gap_bottom);
    let b = Rect::new(bx0, rings.gap_top, bx0 + w, rings.gap_top + w);
    let ct = square_about(x, top - c, c);
    marker(&mut shapes);
    edges_are_manhattan_or_45(&shapes)?;
    Ok(Spiral {
        shapes,
        pins: vec![pin("a", &t.metal, a), pin("b", &t.metal, b), pin("ct", &t.exit, ct)],
        resistance: resistance(tech, &squares, &[]) + resistance_cuts,
        squares,
        cuts,
        note: wide_space_note(tech, t, t.len - w),
    })
}

/// Every corner of a record lies on the grid, and every edge that is not
/// Manhattan runs at exactly 45 degrees.
pub fn edges_are_manhattan_or_45(shapes: &Shapes) -> Result<(), String> {
    for s in &shapes.items {
        let pts = polygon(&s.geometry);
        for (i, a) in pts.iter().enumerate() {
            let b = pts[(i + 1) % pts.len()];
            if a.x % GRID_NM != 0 || a.y % GRID_NM != 0 {
                return Err(format!("{} corner ({}, {}) is off the grid", s.layer, a.x, a.y));
            }
            let (dx, dy) = ((b.x - a.x).abs(), (b.y - a.y).abs());
            if dx != 0 && dy != 0 && dx != dy {
                return Err(format!("{} edge ({}, {}) to ({}, {}) is not at 45 degrees", s.layer, a.x, a.y, b.x, b.y));
            }
        }
    }
    Ok(())
}

/// A record's corners are in the order outer start, outer end, inner end,
/// inner start: both long edges run along the centreline from start to
/// end, the outer edge lies on the side that `outer_of` names, the ends
/// meet the centreline's ends, and the four corners make a simple
/// quadrilateral.
pub fn record_order_is_kept(t: &Trapezoid, outer_of: impl Fn(&Trapezoid) -> (i64, i64)) -> bool {
    let [os, oe, ie, is] = t.corners;
    let [cs, ce] = t.centreline;
    let along = (ce.x - cs.x, ce.y - cs.y);
    let dot = |a: Point, b: Point| (b.x - a.x) * along.0 + (b.y - a.y) * along.1;
    let outward = outer_of(t);
    let side = |p: Point, c: Point| (p.x - c.x) * outward.0 + (p.y - c.y) * outward.1;
    let mid = |a: Point, b: Point| Point::new(a.x + b.x, a.y + b.y);
    let cross = |o: Point, a: Point, b: Point| (a.x - o.x) * (b.y - o.y) - (a.y - o.y) * (b.x - o.x);
    let turns = [
        cross(os, oe, ie).signum(),
        cross(oe, ie, is).signum(),
        cross(ie, is, os).signum(),
        cross(is, os, oe).signum(),
    ];
    let convex = turns.iter().all(|&s| s == turns[0]) && turns[0] != 0;
    dot(os, oe) > 0
        && dot(is, ie) > 0
        && side(os, cs) > 0
        && side(is, cs) < 0
        && side(oe, ce) > 0
        && side(ie, ce) < 0
        && mid(os, is) == mid(cs, cs)
        && mid(oe, ie) == mid(ce, ce)
        && convex
}

/// The outward direction of a record: from the cell's centre through the
/// record's centreline midpoint, along the axis across the centreline.
pub fn outward_from(centre: Point) -> impl Fn(&Trapezoid) -> (i64, i64) {
    move |t: &Trapezoid| {
        let [a, b] = t.centreline;
        let m = Point::new((a.x + b.x) / 2, (a.y + b.y) / 2);
        let (ax, ay) = (b.x - a.x, b.y - a.y);
        let n = (-ay, ax);
        let towards = (m.x - centre.x) * n.0 + (m.y - centre.y) * n.1;
        if towards >= 0 {
            n
        } else {
            (-n.0, -n.1)
        }
    }
}

pub fn geometry_records(shapes: &Shapes, layer: &str) -> Vec<Trapezoid> {
    shapes
        .items
        .iter()
        .filter(|s| s.layer == layer)
        .filter_map(|s| match s.geometry {
            Geometry::Trapezoid(t) => Some(t),
            Geometry::Rect(_) => None,
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::for_kit("ihp-sg13g2").unwrap()
    }

    fn trace(len: f64, w: f64, s: f64, org: (f64, f64)) -> Trace {
        Trace::new(&tech(), len, w, s, "TopMetal2", "TopMetal1", org).unwrap()
    }

    fn bbox(records: &[Trapezoid]) -> Rect {
        let mut b: Option<Rect> = None;
        for t in records {
            for p in t.corners {
                let r = Rect::new(p.x, p.y, p.x, p.y);
                b = Some(b.map_or(r, |b| b.union(&r)));
            }
        }
        b.unwrap()
    }

    const UM: f64 = 1000.0;

    #[test]
    fn symsq_rings_follow_the_notes() {
        let (l, w, s, ilen, x, y) = (150.0, 8.0, 2.0, 15.0, 100.0, 100.0);
        let spiral = symsq(&tech(), &trace(l, w, s, (x, y)), 2.0, ilen).unwrap();
        let records = geometry_records(&spiral.shapes, "TopMetal2");
        let p = w + s;
        let nm = |v: f64| (v * UM).round() as i64;
        // the bounding box is X to X + L and Y + ILEN/2 to Y + L + ILEN/2
        assert_eq!(bbox(&records), Rect::new(nm(x), nm(y + ilen / 2.0), nm(x + l), nm(y + l + ilen / 2.0)));
        // rings in emit order: bottom 0, top 0, bottom 1, top 1, three sides each
        let inner_loop = bbox(&records[6..9]);
        assert_eq!(inner_loop, Rect::new(nm(x + p), nm(y + ilen / 2.0 + p), nm(x + l - p), nm(y + l / 2.0)));
        let centre_u = bbox(&records[3..6]);
        assert_eq!(centre_u, Rect::new(nm(x), nm(y + l / 2.0 + ilen), nm(x + l), nm(y + l + ilen / 2.0)));
        let upper_inner = bbox(&records[9..12]);
        assert_eq!(upper_inner, Rect::new(nm(x + p), nm(y + l / 2.0 + ilen), nm(x + l - p), nm(y + l + ilen / 2.0 - p)));
        // the documented case itself: y 117.5 to 175 for the inner loop
        assert_eq!((inner_loop.y0, inner_loop.y1), (117_500, 175_000));
    }

    #[test]
    fn square_sides_follow_the_builder() {
        let (l, w, s) = (150.0, 8.0, 2.0);
        let spiral = square(&tech(), &trace(l, w, s, (0.0, 0.0)), 3.0).unwrap();
        let records = geometry_records(&spiral.shapes, "TopMetal2");
        assert_eq!(records.len(), 12);
        let (p, c) = (w + s, w / 2.0);
        for (k, r) in records.iter().enumerate() {
            let t = (k / 4) as f64;
            let expected = match k % 4 {
                0 if k == 0 => l - c,
                0 => l - (2.0 * t - 1.0) * p - w,
                1 | 2 => l - 2.0 * t * p - w,
                _ => l - (2.0 * t + 1.0) * p - w,
            } - if k == 11 { w } else { 0.0 };
            assert_eq!(centreline_length(r), expected * UM, "side {}", k + 1);
        }
        assert_eq!(bbox(&records), Rect::new(0, 0, 150_000, 150_000));
        // the exit leaves upwards, the last side's way, one pitch past the top
        let lead = geometry_records(&spiral.shapes, "TopMetal1");
        assert_eq!(bbox(&lead).y1, ((l + p) * UM) as i64);
        assert_eq!(spiral.shapes.bbox().unwrap(), Rect::new(0, 0, 150_000, 160_000));
    }

    #[test]
    fn a_fractional_turn_adds_its_sides() {
        let t = trace(150.0, 8.0, 2.0, (0.0, 0.0));
        for (turns, sides) in [(2.0, 8), (2.25, 9), (2.5, 10), (2.75, 11), (2.6, 10)] {
            let spiral = square(&tech(), &t, turns).unwrap();
            assert_eq!(geometry_records(&spiral.shapes, "TopMetal2").len(), sides, "{turns} turns");
        }
    }

    #[test]
    fn every_record_keeps_its_corner_order_and_a_swap_is_caught() {
        let t = trace(150.0, 8.0, 2.0, (100.0, 100.0));
        let shapes = [
            square(&tech(), &t, 3.0).unwrap().shapes,
            square(&tech(), &t, 2.5).unwrap().shapes,
            symsq(&tech(), &t, 2.0, 15.0).unwrap().shapes,
            symsq(&tech(), &trace(200.0, 10.0, 3.0, (0.0, 0.0)), 3.0, 22.0).unwrap().shapes,
        ];
        for s in &shapes {
            let b = s.bbox().unwrap();
            let outward = outward_from(Point::new((b.x0 + b.x1) / 2, (b.y0 + b.y1) / 2));
            for layer in ["TopMetal2", "TopMetal1"] {
                for r in geometry_records(s, layer) {
                    assert!(record_order_is_kept(&r, &outward), "{layer} {r:?}");
                    for (i, j) in [(0, 1), (1, 2), (2, 3), (0, 3), (0, 2), (1, 3)] {
                        let mut swapped = r;
                        swapped.corners.swap(i, j);
                        assert!(!record_order_is_kept(&swapped, &outward), "corners {i} and {j} swapped in {r:?}");
                    }
                }
            }
        }
    }

    #[test]
    fn every_edge_is_on_the_grid_and_manhattan_or_45_degrees() {
        let t = trace(150.0, 8.0, 2.0, (100.0, 100.0));
        let odd = trace(151.005, 8.005, 2.005, (0.0, 0.0));
        let mut all = vec![
            square(&tech(), &t, 3.0).unwrap().shapes,
            square(&tech(), &odd, 2.75).unwrap().shapes,
            symsq(&tech(), &t, 2.0, 15.0).unwrap().shapes,
            symsq(&tech(), &trace(300.0, 12.005, 4.0, (0.0, 0.0)), 3.0, 30.0).unwrap().shapes,
        ];
        for s in &all {
            assert_eq!(edges_are_manhattan_or_45(s), Ok(()));
        }
        let Geometry::Trapezoid(r) = &mut all[2].items.iter_mut().find(|s| matches!(&s.geometry, Geometry::Trapezoid(t) if t.centreline[0].x != t.centreline[1].x && t.centreline[0].y != t.centreline[1].y)).unwrap().geometry else {
            unreachable!()
        };
        r.corners[1].x += GRID_NM;
        assert!(edges_are_manhattan_or_45(&all[2]).unwrap_err().contains("not at 45 degrees"));
    }

    #[test]
    fn a_cluster_pad_reaches_the_nearest_edge_of_the_first_record_that_holds_it() {
        let cluster = Rect::new(10_000, 20_000, 16_000, 26_000);
        let mut long = Shapes::new();
        long.rect("TopMetal2", Rect::new(9_000, 0, 17_000, 100_000));
        long.rect("TopMetal2", Rect::new(0, 0, 40_000, 40_000));
        // 1 um to the nearer side in x, and 20 um down, the nearer of 20 down
        // and 74 up, in y
        assert_eq!(cluster_pad(cluster, &long), Some(Rect::new(9_000, 0, 17_000, 46_000)));
        long.items.reverse();
        assert_eq!(cluster_pad(cluster, &long), Some(Rect::new(0, 6_000, 26_000, 40_000)));
        let mut none = Shapes::new();
        none.rect("TopMetal2", Rect::new(11_000, 0, 17_000, 100_000));
        assert_eq!(cluster_pad(cluster, &none), None);
    }

    #[test]
    fn the_resistance_is_the_squares_by_hand() {
        let (l, w, s) = (150.0, 8.0, 2.0);
        let spiral = square(&tech(), &trace(l, w, s, (0.0, 0.0)), 3.0).unwrap();
        let p = w + s;
        // centreline of the twelve sides: 146 + (142 + 142 + 132) + (132 + 122
        // + 122 + 112) + (112 + 102 + 102 + 92 - 8) = 1450 um, plus half the pad
        let trace_um = 146.0 + 416.0 + 488.0 + 400.0;
        assert_eq!(trace_um, (l - w / 2.0) + (3.0 * l - p - 3.0 * w) + (4.0 * l - 8.0 * p - 4.0 * w) + (4.0 * l - 16.0 * p - 5.0 * w));
        let metal = (trace_um / w + 0.5) * 0.011;
        // the lead runs from the cluster's centre at y = 150 - 3 p - W = 112
        // to y = 160, and is counted to the middle of its port
        let lead = (160.0 - 112.0 - 4.0) / w * 0.018;
        // 4 x 4 TopVia2 cuts of 1.1 ohm in parallel
        let cuts = 1.1 / 16.0;
        assert_eq!(spiral.cuts, vec![("TopVia2".to_string(), 16)]);
        assert!((spiral.resistance - (metal + lead + cuts)).abs() < 1e-9, "{} against {}", spiral.resistance, metal + lead + cuts);
    }

    #[test]
    fn the_symmetric_resistance_is_the_squares_by_hand() {
        let spiral = symsq(&tech(), &trace(150.0, 8.0, 2.0, (100.0, 100.0)), 2.0, 15.0).unwrap();
        // rings: 2 x (63.5 + 142 + 63.5) + 2 x (53.5 + 122 + 53.5) = 996 um;
        // the crossover on TopMetal2: 2.5 um, a 45 degree piece of 2 p / W =
        // 2.5 squares, 2.5 um; the stub 15 um
        let metal = (996.0 / 8.0 + 2.5 / 8.0 + 2.5 + 2.5 / 8.0 + 15.0 / 8.0) * 0.011;
        // the crossover under it on TopMetal1: 10.5 um, 2.5 squares, 10.5 um
        let exit = (10.5 / 8.0 + 2.5 + 10.5 / 8.0) * 0.018;
        // two clusters of 4 x 4 TopVia2 cuts on the path
        let cuts = 2.0 * 1.1 / 16.0;
        assert!((spiral.resistance - (metal + exit + cuts)).abs() < 1e-9, "{} against {}", spiral.resistance, metal + exit + cuts);
    }

    #[test]
    fn spirals_that_cannot_be_drawn_are_refused() {
        let t = tech();
        let tr = |len: f64| trace(len, 8.0, 2.0, (0.0, 0.0));
        // three turns need 5 p + 3 W = 74 um of side
        assert!(square(&t, &tr(74.0), 3.0).is_ok());
        assert!(square(&t, &tr(73.995), 3.0).unwrap_err().starts_with("--turns: 3 turns of pitch 10.000 um do not fit in --len 73.995 um"));
        assert!(square(&t, &tr(150.0), 0.5).unwrap_err().starts_with("--turns"));
        assert!(symsq(&t, &tr(150.0), 2.5, 15.0).unwrap_err().starts_with("--turns: 2.5 is not a whole number"));
        assert!(symsq(&t, &tr(150.0), 1.0, 15.0).unwrap_err().starts_with("--turns"));
        assert!(symsq(&t, &tr(150.01), 2.0, 15.0).is_ok());
        assert!(symsq(&t, &tr(150.005), 2.0, 15.0).unwrap_err().starts_with("--len: 150.005 um is an odd number"));
        // ILEN >= W + S + 0.83 S: the crossover's 45 degree piece must clear both arms
        assert!(symsq(&t, &tr(150.0), 2.0, 11.7).is_ok());
        assert!(symsq(&t, &tr(150.0), 2.0, 11.6).unwrap_err().starts_with("--ilen: 11.600 um leaves the crossovers"));
        assert!(symsq(&t, &tr(60.0), 4.0, 15.0).unwrap_err().starts_with("--turns: 4 turns"));
        let bad = |w: f64, s: f64, metal: &str, exit: &str| Trace::new(&t, 150.0, w, s, metal, exit, (0.0, 0.0)).unwrap_err();
        assert!(bad(1.995, 2.0, "TopMetal2", "TopMetal1").starts_with("--w: 1.995 um is under the least TopMetal2 width of 2.000 um"));
        assert!(bad(8.0, 1.995, "TopMetal2", "TopMetal1").starts_with("--s: 1.995 um is under the least TopMetal2 space of 2.000 um"));
        assert!(bad(8.0, 2.0, "nokit_metal", "TopMetal1").starts_with("--metal: unknown metal 'nokit_metal'"));
        assert!(bad(8.0, 2.0, "TopMetal2", "nokit_metal").starts_with("--exit: unknown metal 'nokit_metal'"));
        assert!(bad(8.0, 2.0, "TopMetal2", "TopMetal2").starts_with("--exit: TopMetal2 is the spiral's own metal"));
        assert!(bad(-8.0, 2.0, "TopMetal2", "TopMetal1").starts_with("--w: -8 um is not a positive length"));
        assert!(Trace::new(&t, f64::NAN, 8.0, 2.0, "TopMetal2", "TopMetal1", (0.0, 0.0)).unwrap_err().starts_with("--len"));
        assert!(parse_org("100").unwrap_err().starts_with("--org"));
        assert_eq!(parse_org("-10.5,20"), Ok((-10.5, 20.0)));
    }
}
