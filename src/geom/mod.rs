use serde::{Deserialize, Serialize};

pub const GRID_NM: i64 = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Corners in any order; the rectangle is normalised.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Self {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn contains(&self, p: Point) -> bool {
        p.x >= self.x0 && p.x <= self.x1 && p.y >= self.y0 && p.y <= self.y1
    }

    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }
}

/// One side of a wire, ring or spiral: corners in the order outer start, outer
/// end, inner end, inner start, and the centreline pair used to join sides.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Trapezoid {
    pub corners: [Point; 4],
    pub centreline: [Point; 2],
}

impl Trapezoid {
    pub fn outer_start(&self) -> Point {
        self.corners[0]
    }
    pub fn outer_end(&self) -> Point {
        self.corners[1]
    }
    pub fn inner_end(&self) -> Point {
        self.corners[2]
    }
    pub fn inner_start(&self) -> Point {
        self.corners[3]
    }
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Geometry {
    Rect(Rect),
    Trapezoid(Trapezoid),
}

/// A layer name from the technology, such as `Metal1` or `Metal1.pin`.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Shape {
    pub layer: String,
    pub geometry: Geometry,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: String,
    pub text: String,
    pub at: Point,
}

/// An ordered list of shapes; the order is the emit order.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Shapes {
    pub items: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Shapes {
    pub fn new() -> Self {
        Self::default()
    }

    pub fn rect(&mut self, layer: &str, r: Rect) {
        self.items.push(Shape {
            layer: layer.to_string(),
            geometry: Geometry::Rect(r),
        });
    }

    pub fn trapezoid(&mut self, layer: &str, t: Trapezoid) {
        self.items.push(Shape {
            layer: layer.to_string(),
            geometry: Geometry::Trapezoid(t),
        });
    }

    pub fn label(&mut self, layer: &str, text: &str, at: Point) {
        self.labels.push(Label {
            layer: layer.to_string(),
            text: text.to_string(),
            at,
        });
    }

    pub fn extend(&mut self, other: Shapes) {
        self.items.extend(other.items);
        self.labels.extend(other.labels);
    }

    pub fn is_empty(&self) -> bool {
        self.items.is_empty()
    }

    /// Bounding box of the shapes (labels excluded); None when empty.
    pub fn bbox(&self) -> Option<Rect> {
        let mut points = self.items.iter().flat_map(|s| geometry_points(&s.geometry));
        let first = points.next()?;
        let mut b = Rect::new(first.x, first.y, first.x, first.y);
        for p in points {
            b = b.union(&Rect::new(p.x, p.y, p.x, p.y));
        }
        Some(b)
    }

    pub fn translate(&mut self, dx: i64, dy: i64) {
        self.map_points(|p| Point::new(p.x + dx, p.y + dy));
    }

    /// Mirror about the horizontal centreline of the bounding box.
    pub fn fliph(&mut self) {
        if let Some(b) = self.bbox() {
            self.fliph_about(b.y0 + b.y1);
        }
    }

    /// Mirror about the vertical centreline of the bounding box.
    pub fn flipv(&mut self) {
        if let Some(b) = self.bbox() {
            self.flipv_about(b.x0 + b.x1);
        }
    }

    /// Mirror about the line y = twice_centre / 2.
    pub fn fliph_about(&mut self, twice_centre: i64) {
        self.map_points(|p| Point::new(p.x, twice_centre - p.y));
    }

    /// Mirror about the line x = twice_centre / 2.
    pub fn flipv_about(&mut self, twice_centre: i64) {
        self.map_points(|p| Point::new(twice_centre - p.x, p.y));
    }

    /// Reverse the emit order; no coordinate changes.
    pub fn reverse(&mut self) {
        self.items.reverse();
    }

    fn map_points(&mut self, f: impl Fn(Point) -> Point) {
        for s in &mut self.items {
            match &mut s.geometry {
                Geometry::Rect(r) => {
                    let a = f(Point::new(r.x0, r.y0));
                    let b = f(Point::new(r.x1, r.y1));
                    *r = Rect::new(a.x, a.y, b.x, b.y);
                }
                Geometry::Trapezoid(t) => {
                    for c in &mut t.corners {
                        *c = f(*c);
                    }
                    for c in &mut t.centreline {
                        *c = f(*c);
                    }
                }
            }
        }
        for l in &mut self.labels {
            l.at = f(l.at);
        }
    }
}

fn geometry_points(g: &Geometry) -> Vec<Point> {
    match g {
        Geometry::Rect(r) => vec![Point::new(r.x0, r.y0), Point::new(r.x1, r.y1)],
        Geometry::Trapezoid(t) => t.corners.to_vec(),
    }
}

/// The polygon that a geometry record writes, in emit order of its corners.
pub fn polygon(g: &Geometry) -> Vec<Point> {
    match g {
        Geometry::Rect(r) => r.corners().to_vec(),
        Geometry::Trapezoid(t) => t.corners.to_vec(),
    }
}

/// Micrometres to nanometres, refused when off the manufacturing grid.
pub fn um_to_nm(um: f64) -> Result<i64, String> {
    if !um.is_finite() {
        return Err(format!("{um} is not a length"));
    }
    let nm = (um * 1000.0).round() as i64;
    if ((um * 1000.0) - nm as f64).abs() > 1e-6 || nm % GRID_NM != 0 {
        return Err(format!("{um} um is not on the {GRID_NM} nm grid"));
    }
    Ok(nm)
}

/// A length rounded down to the grid.
pub fn grid_down(nm: i64) -> i64 {
    nm.div_euclid(GRID_NM) * GRID_NM
}

/// A length rounded up to the grid.
pub fn grid_up(nm: i64) -> i64 {
    (nm + GRID_NM - 1).div_euclid(GRID_NM) * GRID_NM
}

/// Half a length, rounded down to the grid.
pub fn half_down(len: i64) -> i64 {
    grid_down(len / 2)
}

/// Nanometres as micrometres.
pub fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

#[cfg(test)]
mod tests {
    use super::*;

    fn side() -> Trapezoid {
        // bottom side of a 10 x 6 frame of width 1, mitred at both ends
        Trapezoid {
            corners: [
                Point::new(0, 0),
                Point::new(10, 0),
                Point::new(9, 1),
                Point::new(1, 1),
            ],
            centreline: [Point::new(0, 0), Point::new(10, 0)],
        }
    }

    #[test]
    fn fliph_about_a_known_box() {
        let mut s = Shapes::new();
        s.trapezoid("Metal1", side());
        s.rect("Metal1", Rect::new(0, 5, 10, 6));
        // box y 0 to 6, centreline y = 3
        s.fliph();
        let Geometry::Trapezoid(t) = &s.items[0].geometry else { panic!() };
        assert_eq!(t.outer_start(), Point::new(0, 6));
        assert_eq!(t.outer_end(), Point::new(10, 6));
        assert_eq!(t.inner_end(), Point::new(9, 5));
        assert_eq!(t.inner_start(), Point::new(1, 5));
        assert_eq!(t.centreline, [Point::new(0, 6), Point::new(10, 6)]);
        assert_eq!(s.items[1].geometry, Geometry::Rect(Rect::new(0, 0, 10, 1)));
    }

    #[test]
    fn flipv_about_a_known_box() {
        let mut s = Shapes::new();
        s.trapezoid("Metal1", side());
        s.rect("Metal1", Rect::new(10, 0, 14, 2));
        // box x 0 to 14, centreline x = 7
        s.flipv();
        let Geometry::Trapezoid(t) = &s.items[0].geometry else { panic!() };
        assert_eq!(t.outer_start(), Point::new(14, 0));
        assert_eq!(t.outer_end(), Point::new(4, 0));
        assert_eq!(t.inner_end(), Point::new(5, 1));
        assert_eq!(t.inner_start(), Point::new(13, 1));
        assert_eq!(s.items[1].geometry, Geometry::Rect(Rect::new(0, 0, 4, 2)));
    }

    #[test]
    fn fliph_twice_is_identity() {
        let mut s = Shapes::new();
        s.trapezoid("Metal1", side());
        s.rect("GatPoly", Rect::new(3, -4, 5, 7));
        s.label("Metal1.text", "d", Point::new(2, 2));
        let before = s.clone();
        s.fliph();
        assert_ne!(s, before);
        s.fliph();
        assert_eq!(s, before);
        s.flipv();
        s.flipv();
        assert_eq!(s, before);
    }

    #[test]
    fn reverse_moves_no_coordinate() {
        let mut s = Shapes::new();
        s.trapezoid("Metal1", side());
        s.rect("Metal1", Rect::new(0, 5, 10, 6));
        let before = s.clone();
        s.reverse();
        assert_eq!(s.items[0], before.items[1]);
        assert_eq!(s.items[1], before.items[0]);
        assert_eq!(s.bbox(), before.bbox());
    }

    #[test]
    fn translate_moves_corners_and_centreline() {
        let mut s = Shapes::new();
        s.trapezoid("Metal1", side());
        s.translate(5, -2);
        let Geometry::Trapezoid(t) = &s.items[0].geometry else { panic!() };
        assert_eq!(t.outer_start(), Point::new(5, -2));
        assert_eq!(t.centreline[1], Point::new(15, -2));
    }

    #[test]
    fn grid_conversion() {
        assert_eq!(um_to_nm(2.0).unwrap(), 2000);
        assert_eq!(um_to_nm(0.285).unwrap(), 285);
        assert!(um_to_nm(0.2851).is_err());
        assert!(um_to_nm(0.002).is_err());
        assert!(um_to_nm(f64::NAN).is_err());
        assert!(um_to_nm(f64::INFINITY).is_err());
        assert_eq!(grid_down(-3), -5);
    }
}
