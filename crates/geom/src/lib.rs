//! Geometry core: integer-nanometre rectangles, orientations, instances and
//! cells with an abutment box. Knows nothing about any process; the layer type
//! is a parameter.

mod boolean;
mod cell;
mod transform;

pub use boolean::{connected_groups, merge_touching, min_spacing, overlap_area, subtract, union_area};
pub use cell::{Cell, Instance, Label, Library, Shape};
pub use transform::{Orient, Transform};

/// A point in integer nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Default)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, normalised so that x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Any two corners; the result is normalised.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// A rectangle of size w x h centred on (cx, cy). Odd sizes round toward -inf.
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Self {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }
    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }
    /// Grow (or shrink, with a negative d) on every side.
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    /// Grow by dx on left and right, dy on bottom and top.
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    /// Interior overlap (shared area > 0).
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Overlap or shared edge (the two would merge into one polygon).
    pub fn touches(&self, o: &Rect) -> bool {
        let ix = self.x0.max(o.x0) <= self.x1.min(o.x1);
        let iy = self.y0.max(o.y0) <= self.y1.min(o.y1);
        let corner_only = (self.x0 == o.x1 || o.x0 == self.x1) && (self.y0 == o.y1 || o.y0 == self.y1);
        ix && iy && !corner_only
    }
    pub fn intersection(&self, o: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(o.x0),
            y0: self.y0.max(o.y0),
            x1: self.x1.min(o.x1),
            y1: self.y1.min(o.y1),
        };
        (!r.is_empty()).then_some(r)
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    pub fn bbox(&self, o: &Rect) -> Rect {
        Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) }
    }
    /// Euclidean edge-to-edge distance; 0 if they touch or overlap.
    pub fn distance(&self, o: &Rect) -> f64 {
        let dx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0) as f64;
        let dy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }
    /// The smaller of width and height.
    pub fn min_side(&self) -> i64 {
        self.width().min(self.height())
    }
}

/// Bounding box of many rectangles.
pub fn bbox_of<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().copied().reduce(|a, b| a.bbox(&b))
}
