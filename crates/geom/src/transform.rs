use crate::{Point, Rect};

/// The eight orientations of the GDS/LEF/DEF world. `MX` mirrors about the
/// x axis (y -> -y), `MY` about the y axis; R90 etc. rotate counter-clockwise.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Orient {
    R0,
    R90,
    R180,
    R270,
    MX,
    MY,
    /// Mirror about x, then rotate 90 (DEF "FW" family: MXR90).
    MXR90,
    /// Mirror about y, then rotate 90.
    MYR90,
}

impl Orient {
    pub const ALL: [Orient; 8] =
        [Orient::R0, Orient::R90, Orient::R180, Orient::R270, Orient::MX, Orient::MY, Orient::MXR90, Orient::MYR90];

    /// (a, b, c, d) of the 2x2 matrix [a b; c d] applied to column (x, y).
    fn matrix(self) -> (i64, i64, i64, i64) {
        match self {
            Orient::R0 => (1, 0, 0, 1),
            Orient::R90 => (0, -1, 1, 0),
            Orient::R180 => (-1, 0, 0, -1),
            Orient::R270 => (0, 1, -1, 0),
            Orient::MX => (1, 0, 0, -1),
            Orient::MY => (-1, 0, 0, 1),
            // R90 * MX
            Orient::MXR90 => (0, 1, 1, 0),
            // R90 * MY
            Orient::MYR90 => (0, -1, -1, 0),
        }
    }

    fn from_matrix(m: (i64, i64, i64, i64)) -> Orient {
        *Orient::ALL.iter().find(|o| o.matrix() == m).expect("orthogonal matrix")
    }

    pub fn apply(self, p: Point) -> Point {
        let (a, b, c, d) = self.matrix();
        Point::new(a * p.x + b * p.y, c * p.x + d * p.y)
    }

    /// self after other: (self ∘ other)(p) = self(other(p)).
    pub fn compose(self, other: Orient) -> Orient {
        let (a, b, c, d) = self.matrix();
        let (e, f, g, h) = other.matrix();
        Orient::from_matrix((a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h))
    }

    pub fn inverse(self) -> Orient {
        let (a, b, c, d) = self.matrix();
        // Orthogonal: inverse is the transpose.
        Orient::from_matrix((a, c, b, d))
    }

    /// Whether the orientation contains a reflection (GDS `reflected` flag).
    pub fn is_mirrored(self) -> bool {
        let (a, b, c, d) = self.matrix();
        a * d - b * c < 0
    }

    /// GDS form: reflect about x first, then rotate counter-clockwise by angle.
    pub fn gds_strans(self) -> (bool, i32) {
        let reflected = self.is_mirrored();
        let base = if reflected { self.compose(Orient::MX) } else { self };
        let angle = match base {
            Orient::R0 => 0,
            Orient::R90 => 90,
            Orient::R180 => 180,
            Orient::R270 => 270,
            _ => unreachable!("rotation part"),
        };
        (reflected, angle)
    }
}

/// Orientation then translation: p -> orient(p) + offset.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Transform {
    pub orient: Orient,
    pub offset: Point,
}

impl Transform {
    pub const IDENTITY: Transform = Transform { orient: Orient::R0, offset: Point { x: 0, y: 0 } };

    pub fn new(orient: Orient, x: i64, y: i64) -> Self {
        Transform { orient, offset: Point::new(x, y) }
    }

    pub fn apply(&self, p: Point) -> Point {
        let q = self.orient.apply(p);
        Point::new(q.x + self.offset.x, q.y + self.offset.y)
    }

    pub fn apply_rect(&self, r: &Rect) -> Rect {
        let a = self.apply(Point::new(r.x0, r.y0));
        let b = self.apply(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// self after inner.
    pub fn compose(&self, inner: &Transform) -> Transform {
        Transform { orient: self.orient.compose(inner.orient), offset: self.apply(inner.offset) }
    }

    pub fn inverse(&self) -> Transform {
        let inv = self.orient.inverse();
        let o = inv.apply(self.offset);
        Transform { orient: inv, offset: Point::new(-o.x, -o.y) }
    }

    /// The transform that places a cell with abutment box `abut` in orientation
    /// `orient` so that its transformed abutment box has its lower-left at (x, y).
    pub fn placing(abut: &Rect, orient: Orient, x: i64, y: i64) -> Transform {
        let t = Transform::new(orient, 0, 0).apply_rect(abut);
        Transform::new(orient, x - t.x0, y - t.y0)
    }
}
