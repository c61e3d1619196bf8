//! A small two-layer maze router for cell-internal nets (li1, with met1 over
//! mcon where li1 is blocked). Wires are drawn as squares swept along a
//! 10 nm grid; a centreline point is legal when its square keeps the layer's
//! spacing from other nets and either touches or clears every shape of its own
//! net (no notches). Dijkstra with bend and via costs keeps wires straight.

use geom::Rect;
use std::cmp::Reverse;
use std::collections::BinaryHeap;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum RLayer {
    Li1,
    Met1,
    /// A cut between the two (mcon); carries its own shapes.
    Mcon,
}

#[derive(Clone, Debug)]
pub struct RShape {
    pub layer: RLayer,
    pub rect: Rect,
    pub net: String,
}

/// Geometry parameters of the router, from the rule table.
#[derive(Clone, Copy, Debug)]
pub struct RouteRules {
    pub li_width: i64,
    pub li_space: i64,
    pub m1_width: i64,
    pub m1_space: i64,
    /// met1 pad over an mcon (enclosure both ways).
    pub m1_via_pad: i64,
    pub mcon: i64,
}


pub struct Router {
    pub rules: RouteRules,
    /// Legal area for centrelines per layer (li1, met1).
    pub bounds: [Rect; 2],
    pub shapes: Vec<RShape>,
    /// Cost weights.
    pub met1_step: u32,
    pub via_cost: u32,
    pub bend_cost: u32,
    /// Grid pitch of wire centrelines (nm): coarse to search, 5 nm to draw.
    pub step: i64,
}

struct Grid {
    step: i64,
    x0: i64,
    y0: i64,
    nx: usize,
    ny: usize,
}

impl Grid {
    fn idx(&self, l: usize, ix: usize, iy: usize) -> usize {
        (l * self.ny + iy) * self.nx + ix
    }
    fn pt(&self, ix: usize, iy: usize) -> (i64, i64) {
        (self.x0 + ix as i64 * self.step, self.y0 + iy as i64 * self.step)
    }
}

impl Router {
    fn half(&self, l: usize, via: bool) -> i64 {
        match (l, via) {
            (0, _) => self.rules.li_width / 2,
            (_, false) => self.rules.m1_width / 2,
            (_, true) => self.rules.m1_via_pad / 2,
        }
    }

    fn space(&self, l: usize) -> i64 {
        if l == 0 { self.rules.li_space } else { self.rules.m1_space }
    }

    /// Legal-centreline bitmap for `net` on layer l, with wire half-width h.
    fn legal(&self, g: &Grid, net: &str, l: usize, h: i64) -> Vec<bool> {
        self.legal_ring(g, net, l, h).0
    }

    /// Legal points, and the points that come close to an own shape without
    /// touching it (legal, but a notch if the wire stays there).
    fn legal_ring(&self, g: &Grid, net: &str, l: usize, h: i64) -> (Vec<bool>, Vec<bool>) {
        let layer = if l == 0 { RLayer::Li1 } else { RLayer::Met1 };
        let b = self.bounds[l];
        let mut ok = vec![false; g.nx * g.ny];
        for iy in 0..g.ny {
            for ix in 0..g.nx {
                let (x, y) = g.pt(ix, iy);
                ok[iy * g.nx + ix] = b.x0 <= x && x <= b.x1 && b.y0 <= y && y <= b.y1;
            }
        }
        let s = self.space(l);
        let n = g.nx * g.ny;
        let (mut near_own, mut touch_own) = (vec![false; n], vec![false; n]);
        let mark = |map: &mut Vec<bool>, r: Rect, strict: bool| {
            let st = g.step;
            let ix0 = ((r.x0 - g.x0).max(0) / st) as usize;
            let iy0 = ((r.y0 - g.y0).max(0) / st) as usize;
            let ix1 = (((r.x1 - g.x0) / st).max(-1) + 1).min(g.nx as i64) as usize;
            let iy1 = (((r.y1 - g.y0) / st).max(-1) + 1).min(g.ny as i64) as usize;
            for iy in iy0..iy1 {
                for ix in ix0..ix1 {
                    let (x, y) = g.pt(ix, iy);
                    let inside = if strict {
                        x > r.x0 && x < r.x1 && y > r.y0 && y < r.y1
                    } else {
                        x >= r.x0 && x <= r.x1 && y >= r.y0 && y <= r.y1
                    };
                    if inside {
                        map[iy * g.nx + ix] = true;
                    }
                }
            }
        };
        let mut near_other = vec![false; n];
        for sh in self.shapes.iter().filter(|sh| sh.layer == layer) {
            if sh.net == net {
                mark(&mut near_own, sh.rect.grow(h + s), true);
                mark(&mut touch_own, sh.rect.grow(h), false);
            } else {
                mark(&mut near_other, sh.rect.grow(h + s), true);
            }
        }
        let mut ring = vec![false; n];
        for k in 0..n {
            // Own shapes never block (a wire leaving one passes its ring), but
            // lingering near one costs extra: that is where notches come from.
            ring[k] = near_own[k] && !touch_own[k];
            ok[k] = ok[k] && !near_other[k];
        }
        (ok, ring)
    }

    /// Connect the given terminals (each a set of li1 rectangles of `net`,
    /// already in `shapes`). Adds and returns the new shapes.
    pub fn route(&mut self, net: &str, terminals: &[Vec<Rect>]) -> Result<Vec<RShape>, String> {
        if terminals.len() < 2 {
            return Ok(vec![]);
        }
        let all = self.bounds[0].bbox(&self.bounds[1]);
        let st = self.step;
        let g = Grid { step: st, x0: all.x0 / st * st, y0: all.y0 / st * st, nx: ((all.width()) / st + 2) as usize, ny: ((all.height()) / st + 2) as usize };
        // On the drawing grid an attachment must be exact (no jog); on a
        // coarse grid one pitch of slack keeps the search complete.
        let slack = if st <= 5 { 0 } else { st };
        let mut added = vec![];
        let mut tree: Vec<(usize, Rect)> = terminals[0].iter().map(|r| (0, *r)).collect();
        let mut left: Vec<Vec<Rect>> = terminals[1..].to_vec();
        while !left.is_empty() {
            let (l0, r0) = self.legal_ring(&g, net, 0, self.half(0, false));
            let (l1, r1) = self.legal_ring(&g, net, 1, self.half(1, false));
            let legal = [l0, l1];
            let ring = [r0, r1];
            let via_ok = [self.legal(&g, net, 0, self.half(0, true)), self.legal(&g, net, 1, self.half(1, true))];
            // A wire square attaches to a shape when it overlaps it by (almost)
            // a full width along one axis: corner-only contact would leave a
            // neck narrower than the wire.
            let touches = |_l: usize, x: i64, y: i64, r: &Rect, h: i64| {
                let ox = (x + h).min(r.x1) - (x - h).max(r.x0);
                let oy = (y + h).min(r.y1) - (y - h).max(r.y0);
                let full = |o: i64, ext: i64| o >= (2 * h).min(ext) - slack;
                ox >= 0 && oy >= 0 && (full(ox, r.width()) || full(oy, r.height()))
            };
            // Dijkstra over (layer, x, y, dir)
            let n = 2 * g.nx * g.ny;
            let mut dist = vec![u32::MAX; n * 4];
            let mut prev = vec![usize::MAX; n * 4];
            let mut heap = BinaryHeap::new();
            for l in 0..2 {
                for iy in 0..g.ny {
                    for ix in 0..g.nx {
                        let k = iy * g.nx + ix;
                        if !legal[l][k] {
                            continue;
                        }
                        let (x, y) = g.pt(ix, iy);
                        let h = self.half(l, false);
                        if tree.iter().any(|(tl, r)| *tl == l && touches(l, x, y, r, h)) {
                            for d in 0..4 {
                                let s = g.idx(l, ix, iy) * 4 + d;
                                dist[s] = 0;
                                heap.push(Reverse((0u32, s)));
                            }
                        }
                    }
                }
            }
            let mut goal: Option<(usize, usize)> = None; // (state, terminal index)
            while let Some(Reverse((d, s))) = heap.pop() {
                if d > dist[s] {
                    continue;
                }
                let node = s / 4;
                let dir = s % 4;
                let l = node / (g.nx * g.ny);
                let rem = node % (g.nx * g.ny);
                let (iy, ix) = (rem / g.nx, rem % g.nx);
                let (x, y) = g.pt(ix, iy);
                if l == 0 {
                    if let Some(t) = left.iter().position(|term| term.iter().any(|r| touches(0, x, y, r, self.half(0, false)))) {
                        goal = Some((s, t));
                        break;
                    }
                }
                let step_cost = if l == 0 { 1 } else { self.met1_step };
                let moves: [(i64, i64); 4] = [(1, 0), (-1, 0), (0, 1), (0, -1)];
                for (nd, (dx, dy)) in moves.iter().enumerate() {
                    let (jx, jy) = (ix as i64 + dx, iy as i64 + dy);
                    if jx < 0 || jy < 0 || jx >= g.nx as i64 || jy >= g.ny as i64 {
                        continue;
                    }
                    let k = jy as usize * g.nx + jx as usize;
                    if !legal[l][k] {
                        continue;
                    }
                    let c = d + step_cost + if nd != dir && d > 0 { self.bend_cost } else { 0 } + if ring[l][k] { 8 * step_cost } else { 0 };
                    let t = g.idx(l, jx as usize, jy as usize) * 4 + nd;
                    if c < dist[t] {
                        dist[t] = c;
                        prev[t] = s;
                        heap.push(Reverse((c, t)));
                    }
                }
                // via
                let k = iy * g.nx + ix;
                if via_ok[0][k] && via_ok[1][k] {
                    let ol = 1 - l;
                    let t = g.idx(ol, ix, iy) * 4 + dir;
                    let c = d + self.via_cost;
                    if c < dist[t] {
                        dist[t] = c;
                        prev[t] = s;
                        heap.push(Reverse((c, t)));
                    }
                }
            }
            if goal.is_none() && std::env::var("WICKTAP_ROUTE_DEBUG").is_ok() {
                for sh in &self.shapes {
                    eprintln!("shape {:?} {:?} {}", sh.layer, sh.rect, sh.net);
                }
                // ASCII map of li1 legality at 40 nm: '.' legal, '#' blocked, 'S' source, 'T' target
                for iy in (0..g.ny).rev().step_by(4) {
                    let mut line = String::new();
                    for ix in (0..g.nx).step_by(4) {
                        let k = iy * g.nx + ix;
                        let (x, y) = g.pt(ix, iy);
                        let h = self.half(0, false);
                        let c = if tree.iter().any(|(tl, r)| *tl == 0 && touches(0, x, y, r, h)) && legal[0][k] {
                            if via_ok[0][k] && via_ok[1][k] { 'V' } else { 'S' }
                        } else if left.iter().any(|t| t.iter().any(|r| touches(0, x, y, r, h))) {
                            if legal[0][k] { if via_ok[0][k] && via_ok[1][k] { 'W' } else { 'T' } } else { 't' }
                        } else if legal[0][k] {
                            '.'
                        } else if legal[1][k] {
                            '-'
                        } else {
                            '#'
                        };
                        line.push(c);
                    }
                    let m1: String = (0..g.nx).step_by(4).map(|ix| if legal[1][iy * g.nx + ix] { '.' } else { '#' }).collect();
                    eprintln!("{:5} {line}   {m1}", g.pt(0, iy).1);
                }
            }
            let (end, ti) = goal.ok_or_else(|| format!("no li1/met1 route for net {net}"))?;
            // Back-track the path as (layer, x, y).
            let mut path = vec![];
            let mut s = end;
            loop {
                let node = s / 4;
                let l = node / (g.nx * g.ny);
                let rem = node % (g.nx * g.ny);
                path.push((l, g.pt(rem % g.nx, rem / g.nx)));
                if dist[s] == 0 {
                    break;
                }
                s = prev[s];
            }
            path.reverse();
            let shapes = self.path_shapes(net, &path);
            for sh in &shapes {
                match sh.layer {
                    RLayer::Li1 => tree.push((0, sh.rect)),
                    RLayer::Met1 => tree.push((1, sh.rect)),
                    RLayer::Mcon => {}
                }
            }
            for r in &left[ti] {
                tree.push((0, *r));
            }
            left.remove(ti);
            self.shapes.extend(shapes.iter().cloned());
            added.extend(shapes);
        }
        Ok(added)
    }

    fn path_shapes(&self, net: &str, path: &[(usize, (i64, i64))]) -> Vec<RShape> {
        let mut out = vec![];
        let mut start = 0;
        let flush = |a: usize, b: usize, out: &mut Vec<RShape>| {
            let l = path[a].0;
            let xs = path[a..=b].iter().map(|p| p.1 .0);
            let ys = path[a..=b].iter().map(|p| p.1 .1);
            let (x0, x1) = (xs.clone().min().unwrap(), xs.max().unwrap());
            let (y0, y1) = (ys.clone().min().unwrap(), ys.max().unwrap());
            let h = self.half(l, false);
            let layer = if l == 0 { RLayer::Li1 } else { RLayer::Met1 };
            out.push(RShape { layer, rect: Rect::new(x0 - h, y0 - h, x1 + h, y1 + h), net: net.into() });
        };
        for i in 1..path.len() {
            let (la, pa) = path[i - 1];
            let (lb, pb) = path[i];
            if la != lb {
                flush(start, i - 1, &mut out);
                // via at this point
                let (x, y) = pa;
                let m = self.rules.mcon / 2;
                let p = self.rules.m1_via_pad / 2;
                let hl = self.rules.li_width / 2;
                out.push(RShape { layer: RLayer::Mcon, rect: Rect::new(x - m, y - m, x + m, y + m), net: net.into() });
                out.push(RShape { layer: RLayer::Met1, rect: Rect::new(x - p, y - p, x + p, y + p), net: net.into() });
                out.push(RShape { layer: RLayer::Li1, rect: Rect::new(x - hl, y - hl, x + hl, y + hl), net: net.into() });
                start = i;
                continue;
            }
            // direction change: close the straight run
            if i >= 2 && path[i - 2].0 == la && i - 1 > start {
                let (_, pz) = path[i - 2];
                let d1 = (pa.0 - pz.0, pa.1 - pz.1);
                let d2 = (pb.0 - pa.0, pb.1 - pa.1);
                if d1 != d2 {
                    flush(start, i - 1, &mut out);
                    start = i - 1;
                }
            }
        }
        flush(start, path.len() - 1, &mut out);
        // merge away zero-length runs duplicated by via squares
        out.dedup_by(|a, b| a.layer == b.layer && a.rect == b.rect);
        out
    }
}
