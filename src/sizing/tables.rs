use std::fs;
use std::path::Path;

const HEADER: &str = "l_um,vsb_v,vds_v,vgs_v,id_w_ua_um,gm_id,gm_gds,ft_ghz,cgg_w_ff_um,gmb_gm";

/// One bias point of a device of unit width.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub id_w_ua_um: f64,
    pub gm_id: f64,
    pub gm_gds: f64,
    pub ft_ghz: f64,
    pub cgg_w_ff_um: f64,
    pub gmb_gm: f64,
}

impl Point {
    fn mix(a: &Point, b: &Point, t: f64) -> Point {
        let m = |x: f64, y: f64| x + (y - x) * t;
        Point {
            vgs: m(a.vgs, b.vgs),
            id_w_ua_um: m(a.id_w_ua_um, b.id_w_ua_um),
            gm_id: m(a.gm_id, b.gm_id),
            gm_gds: m(a.gm_gds, b.gm_gds),
            ft_ghz: m(a.ft_ghz, b.ft_ghz),
            cgg_w_ff_um: m(a.cgg_w_ff_um, b.cgg_w_ff_um),
            gmb_gm: m(a.gmb_gm, b.gmb_gm),
        }
    }
}

/// A gm/ID table of one device at one corner: a full grid over length,
/// source-bulk, drain-source and gate-source voltage.
#[derive(Clone, Debug)]
pub struct Table {
    pub name: String,
    lengths: Vec<f64>,
    vsbs: Vec<f64>,
    vdss: Vec<f64>,
    vgss: Vec<f64>,
    points: Vec<Point>,
}

fn axis(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut v: Vec<f64> = values.collect();
    v.sort_by(|a, b| a.partial_cmp(b).unwrap());
    v.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    v
}

/// The bracketing pair of grid indices of `x` and the weight of the upper;
/// None when `x` lies outside the axis.
fn bracket(axis: &[f64], x: f64) -> Option<(usize, usize, f64)> {
    let eps = 1e-9;
    if axis.is_empty() || x < axis[0] - eps || x > axis[axis.len() - 1] + eps {
        return None;
    }
    if axis.len() == 1 {
        return Some((0, 0, 0.0));
    }
    let i = axis.iter().rposition(|&a| a <= x + eps).unwrap_or(0).min(axis.len() - 2);
    let t = ((x - axis[i]) / (axis[i + 1] - axis[i])).clamp(0.0, 1.0);
    Some((i, i + 1, t))
}

/// Linear interpolation that leaves out an end of no weight, so that a grid
/// point is found even where the neighbouring line does not reach it.
fn blend(
    t: f64,
    low: impl Fn() -> Result<Point, String>,
    high: impl Fn() -> Result<Point, String>,
) -> Result<Point, String> {
    if t <= 1e-12 {
        low()
    } else if t >= 1.0 - 1e-12 {
        high()
    } else {
        Ok(Point::mix(&low()?, &high()?, t))
    }
}

impl Table {
    pub fn load(path: &Path) -> Result<Table, String> {
        let text = fs::read_to_string(path)
            .map_err(|e| format!("gm/ID table {}: {e}", path.display()))?;
        let name = path
            .file_stem()
            .map(|s| s.to_string_lossy().to_string())
            .unwrap_or_default();
        Table::parse(&name, &text).map_err(|e| format!("gm/ID table {}: {e}", path.display()))
    }

    pub fn parse(name: &str, text: &str) -> Result<Table, String> {
        let mut lines = text.lines().enumerate().filter(|(_, l)| !l.starts_with('#'));
        match lines.next() {
            Some((_, h)) if h.trim() == HEADER => {}
            Some((n, h)) => return Err(format!("line {}: header '{h}' is not '{HEADER}'", n + 1)),
            None => return Err("no header".into()),
        }
        let mut rows: Vec<([f64; 4], Point)> = Vec::new();
        for (n, line) in lines {
            if line.trim().is_empty() {
                continue;
            }
            let fields: Vec<&str> = line.split(',').collect();
            if fields.len() != 10 {
                return Err(format!("line {}: {} fields where 10 are meant", n + 1, fields.len()));
            }
            let mut v = [0.0; 10];
            for (k, f) in fields.iter().enumerate() {
                v[k] = f
                    .trim()
                    .parse::<f64>()
                    .ok()
                    .filter(|x| x.is_finite())
                    .ok_or_else(|| format!("line {}: '{f}' is not a number", n + 1))?;
            }
            rows.push((
                [v[0], v[1], v[2], v[3]],
                Point {
                    vgs: v[3],
                    id_w_ua_um: v[4],
                    gm_id: v[5],
                    gm_gds: v[6],
                    ft_ghz: v[7],
                    cgg_w_ff_um: v[8],
                    gmb_gm: v[9],
                },
            ));
        }
        let lengths = axis(rows.iter().map(|r| r.0[0]));
        let vsbs = axis(rows.iter().map(|r| r.0[1]));
        let vdss = axis(rows.iter().map(|r| r.0[2]));
        let vgss = axis(rows.iter().map(|r| r.0[3]));
        let size = lengths.len() * vsbs.len() * vdss.len() * vgss.len();
        if rows.is_empty() || rows.len() != size {
            return Err(format!("{} rows do not fill a grid of {size} points", rows.len()));
        }
        let mut points = vec![None; size];
        let find = |axis: &[f64], x: f64| axis.iter().position(|&a| (a - x).abs() < 1e-9).unwrap();
        for (key, p) in rows {
            let i = ((find(&lengths, key[0]) * vsbs.len() + find(&vsbs, key[1])) * vdss.len()
                + find(&vdss, key[2]))
                * vgss.len()
                + find(&vgss, key[3]);
            if points[i].replace(p).is_some() {
                return Err(format!("the point {key:?} is given twice"));
            }
        }
        Ok(Table {
            name: name.to_string(),
            lengths,
            vsbs,
            vdss,
            vgss,
            points: points.into_iter().map(|p| p.unwrap()).collect(),
        })
    }

    fn point(&self, l: usize, vsb: usize, vds: usize, vgs: usize) -> &Point {
        &self.points[((l * self.vsbs.len() + vsb) * self.vdss.len() + vds) * self.vgss.len() + vgs]
    }

    /// The point on one grid line where gm/ID equals `gm_id`, searched from
    /// weak inversion upwards, where gm/ID falls with VGS.
    fn on_line(&self, l: usize, vsb: usize, vds: usize, gm_id: f64) -> Option<Point> {
        let n = self.vgss.len();
        let start = (0..n)
            .max_by(|&a, &b| {
                let ga = self.point(l, vsb, vds, a).gm_id;
                let gb = self.point(l, vsb, vds, b).gm_id;
                ga.partial_cmp(&gb).unwrap()
            })
            .unwrap();
        for k in start..n.saturating_sub(1) {
            let a = self.point(l, vsb, vds, k);
            let b = self.point(l, vsb, vds, k + 1);
            if a.gm_id >= gm_id && b.gm_id <= gm_id && a.gm_id != b.gm_id {
                let t = (a.gm_id - gm_id) / (a.gm_id - b.gm_id);
                let mut p = Point::mix(a, b, t);
                p.gm_id = gm_id;
                return Some(p);
            }
        }
        None
    }

    /// The point on one grid line that carries `id_w` of current per width,
    /// which rises with VGS.
    fn on_line_by_current(&self, l: usize, vsb: usize, vds: usize, id_w: f64) -> Option<Point> {
        for k in 0..self.vgss.len().saturating_sub(1) {
            let a = self.point(l, vsb, vds, k);
            let b = self.point(l, vsb, vds, k + 1);
            if a.id_w_ua_um <= id_w && b.id_w_ua_um >= id_w && a.id_w_ua_um != b.id_w_ua_um {
                let t = (id_w - a.id_w_ua_um) / (b.id_w_ua_um - a.id_w_ua_um);
                let mut p = Point::mix(a, b, t);
                p.id_w_ua_um = id_w;
                return Some(p);
            }
        }
        None
    }

    fn range_error(&self, what: &str, x: f64, axis: &[f64]) -> String {
        format!(
            "{}: {what} = {x} is outside {} to {}",
            self.name,
            axis[0],
            axis[axis.len() - 1]
        )
    }

    /// A point found on each grid line by `on_line`, interpolated linearly
    /// between the lines around `l_um`, `vds` and `vsb`.
    fn across_lines(
        &self,
        l_um: f64,
        vds: f64,
        vsb: f64,
        on_line: impl Fn(usize, usize, usize) -> Option<Point>,
        wanted: &str,
    ) -> Result<Point, String> {
        let (l0, l1, tl) = bracket(&self.lengths, l_um).ok_or_else(|| self.range_error("L", l_um, &self.lengths))?;
        let (s0, s1, ts) = bracket(&self.vsbs, vsb).ok_or_else(|| self.range_error("VSB", vsb, &self.vsbs))?;
        let (d0, d1, td) = bracket(&self.vdss, vds).ok_or_else(|| self.range_error("VDS", vds, &self.vdss))?;
        let line = |l: usize, s: usize, d: usize| -> Result<Point, String> {
            on_line(l, s, d).ok_or_else(|| {
                format!(
                    "{}: {wanted} is not reached at L = {} um, VSB = {} V, VDS = {} V",
                    self.name, self.lengths[l], self.vsbs[s], self.vdss[d]
                )
            })
        };
        let along_vds = |l: usize, s: usize| blend(td, || line(l, s, d0), || line(l, s, d1));
        let along_vsb = |l: usize| blend(ts, || along_vds(l, s0), || along_vds(l, s1));
        blend(tl, || along_vsb(l0), || along_vsb(l1))
    }

    /// Every figure of a device of length `l_um` at `gm_id`, `vds` and
    /// `vsb`.
    pub fn by_gm_id(&self, gm_id: f64, l_um: f64, vds: f64, vsb: f64) -> Result<Point, String> {
        let wanted = format!("gm/ID = {gm_id}");
        self.across_lines(l_um, vds, vsb, |l, s, d| self.on_line(l, s, d, gm_id), &wanted)
    }

    /// Every figure of a device of length `l_um` that carries `id_w` uA per
    /// um of width at `vds` and `vsb`, as a mirror sets it.
    pub fn by_current(&self, id_w: f64, l_um: f64, vds: f64, vsb: f64) -> Result<Point, String> {
        let wanted = format!("{id_w} uA/um");
        self.across_lines(l_um, vds, vsb, |l, s, d| self.on_line_by_current(l, s, d, id_w), &wanted)
    }

    /// Every figure at a given VGS, interpolated the same way.
    pub fn by_vgs(&self, vgs: f64, l_um: f64, vds: f64, vsb: f64) -> Result<Point, String> {
        let (l0, l1, tl) = bracket(&self.lengths, l_um).ok_or_else(|| self.range_error("L", l_um, &self.lengths))?;
        let (s0, s1, ts) = bracket(&self.vsbs, vsb).ok_or_else(|| self.range_error("VSB", vsb, &self.vsbs))?;
        let (d0, d1, td) = bracket(&self.vdss, vds).ok_or_else(|| self.range_error("VDS", vds, &self.vdss))?;
        let (g0, g1, tg) = bracket(&self.vgss, vgs).ok_or_else(|| self.range_error("VGS", vgs, &self.vgss))?;
        let at = |l: usize, s: usize, d: usize| Point::mix(self.point(l, s, d, g0), self.point(l, s, d, g1), tg);
        let along_vds = |l: usize, s: usize| Point::mix(&at(l, s, d0), &at(l, s, d1), td);
        let along_vsb = |l: usize| Point::mix(&along_vds(l, s0), &along_vds(l, s1), ts);
        Ok(Point::mix(&along_vsb(l0), &along_vsb(l1), tl))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // two lengths, one VSB, two VDS and three VGS; gm/ID falls with VGS on
    // every line, and the figures are chosen so that interpolation is easy
    // to follow by hand
    const SMALL: &str = "# a hand-written table for the reader's tests
l_um,vsb_v,vds_v,vgs_v,id_w_ua_um,gm_id,gm_gds,ft_ghz,cgg_w_ff_um,gmb_gm
1,0,0.2,0.3,1,20,10,1,1,0.3
1,0,0.2,0.4,3,15,20,2,1.2,0.2
1,0,0.2,0.5,7,10,30,3,1.4,0.1
1,0,0.6,0.3,2,20,20,1,1,0.3
1,0,0.6,0.4,6,15,40,2,1.2,0.2
1,0,0.6,0.5,14,10,60,3,1.4,0.1
2,0,0.2,0.3,0.5,22,30,0.5,2,0.35
2,0,0.2,0.4,1.5,16,50,1,2.4,0.25
2,0,0.2,0.5,3.5,12,70,1.5,2.8,0.15
2,0,0.6,0.3,1,22,60,0.5,2,0.35
2,0,0.6,0.4,3,16,100,1,2.4,0.25
2,0,0.6,0.5,7,12,140,1.5,2.8,0.15
";

    fn small() -> Table {
        Table::parse("small", SMALL).unwrap()
    }

    #[test]
    fn a_table_point_is_returned_as_it_stands() {
        let p = small().by_gm_id(15.0, 1.0, 0.6, 0.0).unwrap();
        assert!((p.vgs - 0.4).abs() < 1e-12);
        assert!((p.id_w_ua_um - 6.0).abs() < 1e-12);
        assert!((p.gm_gds - 40.0).abs() < 1e-12);
        let q = small().by_vgs(0.5, 2.0, 0.2, 0.0).unwrap();
        assert!((q.gm_id - 12.0).abs() < 1e-12);
    }

    #[test]
    fn between_points_by_hand() {
        // L = 1 um, VDS = 0.4 V: halfway between the two VDS lines. gm/ID
        // 12.5 lies halfway between VGS 0.4 and 0.5 on both, where ID/W is
        // 5 and 10, so 7.5, and gm/gds 25 and 50, so 37.5
        let p = small().by_gm_id(12.5, 1.0, 0.4, 0.0).unwrap();
        assert!((p.vgs - 0.45).abs() < 1e-12, "{p:?}");
        assert!((p.id_w_ua_um - 7.5).abs() < 1e-12, "{p:?}");
        assert!((p.gm_gds - 37.5).abs() < 1e-12, "{p:?}");
        assert!((p.gmb_gm - 0.15).abs() < 1e-12, "{p:?}");
        // halfway in L at a table VDS: gm/ID 16 is at VGS 0.38 for L = 1 um
        // (ID/W 2.6) and at VGS 0.4 for L = 2 um (ID/W 1.5)
        let q = small().by_gm_id(16.0, 1.5, 0.2, 0.0).unwrap();
        assert!((q.vgs - 0.39).abs() < 1e-12, "{q:?}");
        assert!((q.id_w_ua_um - 2.05).abs() < 1e-12, "{q:?}");
    }

    #[test]
    fn by_current_by_hand() {
        // L = 1 um, VDS = 0.6 V: 10 uA/um lies halfway between VGS 0.4 (6)
        // and 0.5 (14), where gm/ID is 15 and 10
        let p = small().by_current(10.0, 1.0, 0.6, 0.0).unwrap();
        assert!((p.vgs - 0.45).abs() < 1e-12, "{p:?}");
        assert!((p.gm_id - 12.5).abs() < 1e-12, "{p:?}");
        assert!(small().by_current(20.0, 1.0, 0.6, 0.0).unwrap_err().contains("is not reached"));
        assert!(small().by_current(0.5, 1.0, 0.6, 0.0).is_err());
    }

    #[test]
    fn out_of_range_requests_are_refused() {
        let t = small();
        assert!(t.by_gm_id(15.0, 0.5, 0.6, 0.0).unwrap_err().contains("L = 0.5 is outside 1 to 2"));
        assert!(t.by_gm_id(15.0, 1.0, 0.7, 0.0).unwrap_err().contains("VDS"));
        assert!(t.by_gm_id(15.0, 1.0, 0.6, 0.1).unwrap_err().contains("VSB"));
        assert!(t.by_gm_id(25.0, 1.0, 0.6, 0.0).unwrap_err().contains("is not reached"));
        assert!(t.by_gm_id(9.0, 1.0, 0.6, 0.0).unwrap_err().contains("is not reached"));
        assert!(t.by_vgs(0.2, 1.0, 0.6, 0.0).is_err());
    }

    #[test]
    fn missing_and_garbled_tables_are_refused() {
        assert!(Table::load(Path::new("tables/nokit_nmos_tt.csv")).unwrap_err().contains("nokit_nmos_tt.csv"));
        assert!(Table::parse("t", "").unwrap_err().contains("no header"));
        assert!(Table::parse("t", "a,b\n").unwrap_err().contains("header"));
        let short = SMALL.replace("2,0,0.6,0.5,7,12,140,1.5,2.8,0.15\n", "");
        assert!(Table::parse("t", &short).unwrap_err().contains("do not fill a grid"));
        let garbled = SMALL.replace("140", "1x0");
        assert!(Table::parse("t", &garbled).unwrap_err().contains("'1x0' is not a number"));
        let without_gmb: String = SMALL
            .lines()
            .map(|l| if l.starts_with('#') { l.to_string() } else { l.rsplit_once(',').unwrap().0.to_string() })
            .collect::<Vec<String>>()
            .join("\n");
        assert!(Table::parse("t", &without_gmb).unwrap_err().contains("header"));
        let row_without_gmb = SMALL.replace("2,0,0.6,0.5,7,12,140,1.5,2.8,0.15", "2,0,0.6,0.5,7,12,140,1.5,2.8");
        assert!(Table::parse("t", &row_without_gmb).unwrap_err().contains("9 fields where 10 are meant"));
        let nan = SMALL.replace("140", "nan");
        assert!(Table::parse("t", &nan).is_err());
        let twice = SMALL.replace("2,0,0.6,0.5,7", "2,0,0.6,0.4,7");
        assert!(Table::parse("t", &twice).is_err());
    }
}
