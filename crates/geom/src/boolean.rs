//! The few boolean helpers the checks need, on rectangle sets.

use crate::Rect;

/// Group rectangles into electrically merged islands (overlap or shared edge).
/// Returns, for each group, the indices of its rectangles, sorted.
pub fn connected_groups(rects: &[Rect]) -> Vec<Vec<usize>> {
    let n = rects.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn find(p: &mut [usize], mut i: usize) -> usize {
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    for i in 0..n {
        for j in i + 1..n {
            if rects[i].touches(&rects[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                if a != b {
                    parent[a.max(b)] = a.min(b);
                }
            }
        }
    }
    let mut groups: std::collections::BTreeMap<usize, Vec<usize>> = Default::default();
    for i in 0..n {
        let r = find(&mut parent, i);
        groups.entry(r).or_default().push(i);
    }
    groups.into_values().collect()
}

/// Islands as lists of rectangles.
pub fn merge_touching(rects: &[Rect]) -> Vec<Vec<Rect>> {
    connected_groups(rects).into_iter().map(|g| g.into_iter().map(|i| rects[i]).collect()).collect()
}

/// Area covered by the union of rectangles (coordinate compression).
pub fn union_area(rects: &[Rect]) -> i128 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0i128;
    for w in xs.windows(2) {
        let (xa, xb) = (w[0], w[1]);
        let mut spans: Vec<(i64, i64)> =
            rects.iter().filter(|r| r.x0 <= xa && r.x1 >= xb && !r.is_empty()).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut covered = 0i64;
        let mut cur: Option<(i64, i64)> = None;
        for (a, b) in spans {
            match cur {
                Some((ca, cb)) if a <= cb => cur = Some((ca, cb.max(b))),
                Some((ca, cb)) => {
                    covered += cb - ca;
                    cur = Some((a, b));
                }
                None => cur = Some((a, b)),
            }
        }
        if let Some((ca, cb)) = cur {
            covered += cb - ca;
        }
        area += covered as i128 * (xb - xa) as i128;
    }
    area
}

/// Area of the intersection of two rectangle sets' unions.
pub fn overlap_area(a: &[Rect], b: &[Rect]) -> i128 {
    let mut parts = vec![];
    for x in a {
        for y in b {
            if let Some(r) = x.intersection(y) {
                parts.push(r);
            }
        }
    }
    union_area(&parts)
}

/// Smallest edge-to-edge distance between rectangles of different islands
/// (None if fewer than two islands).
pub fn min_spacing(rects: &[Rect]) -> Option<f64> {
    let groups = connected_groups(rects);
    let mut island = vec![0usize; rects.len()];
    for (g, members) in groups.iter().enumerate() {
        for &i in members {
            island[i] = g;
        }
    }
    let mut best: Option<f64> = None;
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if island[i] != island[j] {
                let d = rects[i].distance(&rects[j]);
                best = Some(best.map_or(d, |b: f64| b.min(d)));
            }
        }
    }
    best
}

/// `a` minus `b`, as rectangles (each rectangle of `a` is cut by every one of `b`).
pub fn subtract(a: &[Rect], b: &[Rect]) -> Vec<Rect> {
    let mut cur: Vec<Rect> = a.to_vec();
    for cut in b {
        let mut next = vec![];
        for r in cur {
            match r.intersection(cut) {
                None => next.push(r),
                Some(i) => {
                    // below, above, left, right of the intersection
                    for piece in [
                        Rect { x0: r.x0, y0: r.y0, x1: r.x1, y1: i.y0 },
                        Rect { x0: r.x0, y0: i.y1, x1: r.x1, y1: r.y1 },
                        Rect { x0: r.x0, y0: i.y0, x1: i.x0, y1: i.y1 },
                        Rect { x0: i.x1, y0: i.y0, x1: r.x1, y1: i.y1 },
                    ] {
                        if !piece.is_empty() {
                            next.push(piece);
                        }
                    }
                }
            }
        }
        cur = next;
    }
    cur
}
