use crate::{Point, Rect, Transform};
use std::collections::BTreeMap;

/// A rectangle on a layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Shape<L> {
    pub layer: L,
    pub rect: Rect,
}

/// A text on a layer; `pin` marks a port label (its shape is drawn separately).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label<L> {
    pub layer: L,
    pub text: String,
    pub at: Point,
}

/// A placed reference to another cell of the same library.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub transform: Transform,
}

/// A cell: shapes, labels, instances, and the abutment (place-and-route) box.
#[derive(Clone, Debug)]
pub struct Cell<L> {
    pub name: String,
    pub abut: Rect,
    pub shapes: Vec<Shape<L>>,
    pub labels: Vec<Label<L>>,
    pub instances: Vec<Instance>,
}

impl<L: Copy + PartialEq> Cell<L> {
    pub fn new(name: impl Into<String>, abut: Rect) -> Self {
        Cell { name: name.into(), abut, shapes: vec![], labels: vec![], instances: vec![] }
    }

    pub fn add(&mut self, layer: L, rect: Rect) {
        assert!(!rect.is_empty(), "empty rectangle in {}", self.name);
        self.shapes.push(Shape { layer, rect });
    }

    pub fn label(&mut self, layer: L, text: impl Into<String>, at: Point) {
        self.labels.push(Label { layer, text: text.into(), at });
    }

    pub fn place(&mut self, cell: &str, name: impl Into<String>, transform: Transform) {
        self.instances.push(Instance { cell: cell.to_string(), name: name.into(), transform });
    }

    pub fn on(&self, layer: L) -> impl Iterator<Item = &Rect> + '_ {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    pub fn bbox(&self) -> Option<Rect> {
        crate::bbox_of(self.shapes.iter().map(|s| &s.rect))
    }

    /// Remove every shape for which `drop` is true; returns how many went.
    pub fn remove_where(&mut self, mut drop: impl FnMut(&Shape<L>) -> bool) -> usize {
        let n = self.shapes.len();
        self.shapes.retain(|s| !drop(s));
        n - self.shapes.len()
    }
}

/// Cells by name.
#[derive(Clone, Debug, Default)]
pub struct Library<L> {
    pub cells: BTreeMap<String, Cell<L>>,
}

impl<L: Copy + PartialEq> Library<L> {
    pub fn new() -> Self {
        Library { cells: BTreeMap::new() }
    }

    pub fn insert(&mut self, cell: Cell<L>) {
        self.cells.insert(cell.name.clone(), cell);
    }

    /// All shapes and labels of `top` and its sub-cells in top coordinates.
    pub fn flatten(&self, top: &str) -> Result<Cell<L>, String> {
        let root = self.cells.get(top).ok_or_else(|| format!("unknown cell {top}"))?;
        let mut flat = Cell::new(top, root.abut);
        self.flatten_into(root, &Transform::IDENTITY, &mut flat, 0)?;
        Ok(flat)
    }

    fn flatten_into(&self, c: &Cell<L>, t: &Transform, out: &mut Cell<L>, depth: usize) -> Result<(), String> {
        if depth > 64 {
            return Err(format!("hierarchy too deep (cycle?) at {}", c.name));
        }
        for s in &c.shapes {
            out.shapes.push(Shape { layer: s.layer, rect: t.apply_rect(&s.rect) });
        }
        for l in &c.labels {
            out.labels.push(Label { layer: l.layer, text: l.text.clone(), at: t.apply(l.at) });
        }
        for i in &c.instances {
            let sub = self.cells.get(&i.cell).ok_or_else(|| format!("{} uses unknown cell {}", c.name, i.cell))?;
            self.flatten_into(sub, &t.compose(&i.transform), out, depth + 1)?;
        }
        Ok(())
    }
}
