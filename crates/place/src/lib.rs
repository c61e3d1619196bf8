//! Transistor placement by a generalized Euler-path search (Maziasz & Hayes;
//! the ASAP7 library paper in shared/refs): the pull-down and pull-up rows
//! share one gate order; each row is a sequence of diffusion nodes between
//! gates, and where two neighbouring devices share no node the row gets a
//! diffusion break. Every gate order and device orientation is enumerated and
//! scored; the search is deterministic (same input, same output).

use std::collections::BTreeSet;
use std::fmt;

/// One transistor: gate net and its two diffusion nets.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Mos {
    pub gate: String,
    pub a: String,
    pub b: String,
}

impl Mos {
    pub fn new(gate: &str, a: &str, b: &str) -> Mos {
        Mos { gate: gate.into(), a: a.into(), b: b.into() }
    }
}

/// The two networks of a static CMOS gate.
#[derive(Clone, Debug)]
pub struct Network {
    pub n: Vec<Mos>,
    pub p: Vec<Mos>,
    pub output: String,
    pub ground: String,
    pub power: String,
}

/// What sits between two gates (or at a row end) in one row.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Slot {
    /// One diffusion node shared by the gates on both sides.
    Node(String),
    /// A diffusion break: the left device ends on the first net, the right starts on the second.
    Break(String, String),
}

impl Slot {
    /// Nets of this slot as seen from the left and from the right.
    pub fn left(&self) -> &str {
        match self {
            Slot::Node(n) | Slot::Break(n, _) => n,
        }
    }
    pub fn right(&self) -> &str {
        match self {
            Slot::Node(n) | Slot::Break(_, n) => n,
        }
    }
    pub fn nets(&self) -> Vec<&str> {
        match self {
            Slot::Node(n) => vec![n],
            Slot::Break(a, b) => vec![a, b],
        }
    }
}

/// A placement: gate order and the diffusion slots of both rows
/// (`n.len() == p.len() == gates.len() + 1`).
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Placement {
    pub gates: Vec<String>,
    pub n: Vec<Slot>,
    pub p: Vec<Slot>,
}

impl fmt::Display for Placement {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let row = |r: &[Slot]| -> String {
            let mut s = String::new();
            for (i, slot) in r.iter().enumerate() {
                match slot {
                    Slot::Node(n) => s += n,
                    Slot::Break(a, b) => s += &format!("{a}|{b}"),
                }
                if i < self.gates.len() {
                    s += &format!(" -{}- ", self.gates[i]);
                }
            }
            s
        };
        write!(f, "N: {}  /  P: {}", row(&self.n), row(&self.p))
    }
}

/// Score terms (lower is better) and their weighted total.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Default)]
pub struct Score {
    pub total: u32,
    /// Diffusion breaks, both rows.
    pub breaks: u32,
    /// Output columns present in one row only (need a horizontal li1 jog).
    pub output_jogs: u32,
    /// Gates whose pad can reach neither a row end nor a free column (pin access).
    pub hard_pins: u32,
    /// Non-rail nets spread over several columns of one row (li1 straps along the row).
    pub row_straps: u32,
    /// Gate-pad poly stretched beyond the gate (pin capacitance proxy, in columns).
    pub pad_stretch: u32,
}

const W_BREAK: u32 = 100;
const W_JOG: u32 = 10;
const W_HARD_PIN: u32 = 8;
const W_STRAP: u32 = 3;
const W_STRETCH: u32 = 1;

impl Placement {
    /// Score this placement for a network.
    pub fn score(&self, net: &Network) -> Score {
        let rail = |s: &str| s == net.ground || s == net.power;
        let breaks = self.n.iter().chain(&self.p).filter(|s| matches!(s, Slot::Break(..))).count() as u32;
        let cols = |row: &[Slot], x: &str| -> BTreeSet<usize> {
            row.iter().enumerate().filter(|(_, s)| s.nets().contains(&x)).map(|(i, _)| i).collect()
        };
        let (on, op) = (cols(&self.n, &net.output), cols(&self.p, &net.output));
        let output_jogs = on.symmetric_difference(&op).count() as u32;
        // A column is "crossing" when the output passes the gap there.
        let crossing: BTreeSet<usize> = on.intersection(&op).copied().collect();
        let last = self.n.len() - 1;
        let mut hard_pins = 0;
        let mut pad_stretch = 0;
        for g in 0..self.gates.len() {
            let edge = g == 0 || g + 1 == last;
            if edge {
                pad_stretch += 1;
            } else if crossing.contains(&g) || crossing.contains(&(g + 1)) {
                hard_pins += 1;
            }
        }
        let mut row_straps = 0;
        for row in [&self.n, &self.p] {
            let mut seen: BTreeSet<&str> = BTreeSet::new();
            for s in row.iter() {
                for n in s.nets() {
                    if !rail(n) && n != net.output && !seen.insert(n) {
                        row_straps += 1;
                    }
                }
            }
        }
        let total = breaks * W_BREAK + output_jogs * W_JOG + hard_pins * W_HARD_PIN + row_straps * W_STRAP + pad_stretch * W_STRETCH;
        Score { total, breaks, output_jogs, hard_pins, row_straps, pad_stretch }
    }

    /// The same placement read right to left.
    pub fn mirrored(&self) -> Placement {
        let flip = |r: &[Slot]| -> Vec<Slot> {
            r.iter()
                .rev()
                .map(|s| match s {
                    Slot::Node(n) => Slot::Node(n.clone()),
                    Slot::Break(a, b) => Slot::Break(b.clone(), a.clone()),
                })
                .collect()
        };
        Placement { gates: self.gates.iter().rev().cloned().collect(), n: flip(&self.n), p: flip(&self.p) }
    }

    /// Abut another placement on the right, sharing the end diffusion where
    /// both rows end on the same net, breaking where they don't.
    pub fn join(&self, right: &Placement) -> Placement {
        let mut out = self.clone();
        let join_row = |l: &mut Vec<Slot>, r: &[Slot]| {
            let a = l.pop().unwrap();
            let (ln, rn) = (a.left().to_string(), r[0].right().to_string());
            let merged = if a.right() == r[0].left() && a.left() == a.right() && r[0].left() == r[0].right() {
                Slot::Node(ln)
            } else if a.right() == r[0].left() {
                // keep any existing break on either side
                match (&a, &r[0]) {
                    (Slot::Node(_), Slot::Node(_)) => Slot::Node(ln),
                    _ => Slot::Break(ln, rn),
                }
            } else {
                Slot::Break(a.right().to_string(), r[0].left().to_string())
            };
            l.push(merged);
            l.extend(r[1..].iter().cloned());
        };
        join_row(&mut out.n, &right.n);
        join_row(&mut out.p, &right.p);
        out.gates.extend(right.gates.iter().cloned());
        out
    }
}

/// Distinct permutations of a multiset, in lexicographic order.
fn permutations(items: &[String]) -> Vec<Vec<String>> {
    let mut v = items.to_vec();
    v.sort();
    let mut out = vec![v.clone()];
    loop {
        // next_permutation
        let Some(i) = (0..v.len().saturating_sub(1)).rev().find(|&i| v[i] < v[i + 1]) else { break };
        let j = (i + 1..v.len()).rev().find(|&j| v[j] > v[i]).unwrap();
        v.swap(i, j);
        v[i + 1..].reverse();
        out.push(v.clone());
    }
    out
}

/// Every way to lay one row's devices in the given gate order: each position
/// takes an unused device with that gate, in either orientation.
fn row_layouts(devices: &[Mos], order: &[String]) -> BTreeSet<Vec<Slot>> {
    let mut out = BTreeSet::new();
    let mut used = vec![false; devices.len()];
    let mut ends: Vec<(String, String)> = vec![];
    fn go(devs: &[Mos], order: &[String], used: &mut Vec<bool>, ends: &mut Vec<(String, String)>, out: &mut BTreeSet<Vec<Slot>>) {
        let k = ends.len();
        if k == order.len() {
            let mut row = vec![Slot::Node(ends[0].0.clone())];
            for i in 1..k {
                let (l, r) = (&ends[i - 1].1, &ends[i].0);
                row.push(if l == r { Slot::Node(l.clone()) } else { Slot::Break(l.clone(), r.clone()) });
            }
            row.push(Slot::Node(ends[k - 1].1.clone()));
            out.insert(row);
            return;
        }
        let mut tried = BTreeSet::new();
        for i in 0..devs.len() {
            if used[i] || devs[i].gate != order[k] {
                continue;
            }
            for (a, b) in [(&devs[i].a, &devs[i].b), (&devs[i].b, &devs[i].a)] {
                if !tried.insert((a.clone(), b.clone())) {
                    continue; // identical parallel devices give identical rows
                }
                used[i] = true;
                ends.push((a.clone(), b.clone()));
                go(devs, order, used, ends, out);
                ends.pop();
                used[i] = false;
            }
        }
    }
    if order.is_empty() {
        return out;
    }
    go(devices, order, &mut used, &mut ends, &mut out);
    out
}

/// All placements of a network with their scores, best first (ties broken by
/// the placement itself, so the order is deterministic).
pub fn search(net: &Network) -> Result<Vec<(Placement, Score)>, String> {
    let mut ng: Vec<String> = net.n.iter().map(|m| m.gate.clone()).collect();
    let mut pg: Vec<String> = net.p.iter().map(|m| m.gate.clone()).collect();
    ng.sort();
    pg.sort();
    if ng != pg {
        return Err(format!("pull-down gates {ng:?} and pull-up gates {pg:?} differ: no shared gate order"));
    }
    if ng.len() > 8 {
        return Err(format!("{} gates: too many for exhaustive search; replicate a smaller placement", ng.len()));
    }
    let mut all = BTreeSet::new();
    for order in permutations(&ng) {
        let nrows = row_layouts(&net.n, &order);
        let prows = row_layouts(&net.p, &order);
        for n in &nrows {
            for p in &prows {
                all.insert(Placement { gates: order.clone(), n: n.clone(), p: p.clone() });
            }
        }
    }
    let mut scored: Vec<(Placement, Score)> = all.into_iter().map(|pl| { let s = pl.score(net); (pl, s) }).collect();
    scored.sort_by(|a, b| (a.1.total, &a.0).cmp(&(b.1.total, &b.0)));
    Ok(scored)
}

impl Placement {
    /// The same placement with every diffusion net passed through `f`.
    fn map_nets(&self, f: impl Fn(&str) -> String) -> Placement {
        let row = |slots: &[Slot]| -> Vec<Slot> {
            slots
                .iter()
                .map(|s| match s {
                    Slot::Node(n) => Slot::Node(f(n)),
                    Slot::Break(a, b) => Slot::Break(f(a), f(b)),
                })
                .collect()
        };
        Placement { gates: self.gates.clone(), n: row(&self.n), p: row(&self.p) }
    }
}

/// Rename the nets of a placement that are private to one copy (not a gate
/// input, the output or a rail) by appending `_k`.
pub fn rename_private(p: &Placement, k: usize, net: &Network) -> Placement {
    let public = |n: &str| n == net.output || n == net.ground || n == net.power || p.gates.iter().any(|g| g == n);
    p.map_nets(|n| if public(n) { n.to_string() } else { format!("{n}_{k}") })
}

fn rename_net(p: &Placement, from: &str, to: &str) -> Placement {
    p.map_nets(|n| if n == from { to.to_string() } else { n.to_string() })
}

/// The devices a placement implements: (gate, left net, right net) per gate
/// position, for the n row and the p row.
pub fn devices(p: &Placement) -> (Vec<Mos>, Vec<Mos>) {
    let row = |slots: &[Slot]| -> Vec<Mos> {
        (0..p.gates.len()).map(|j| Mos::new(&p.gates[j], slots[j].right(), slots[j + 1].left())).collect()
    };
    (row(&p.n), row(&p.p))
}

/// `copies` side-by-side copies of a placement (the k-th copy's private nets
/// renamed `_k`), every other one mirrored so that neighbours share their end
/// diffusion; both starting orientations are tried and the better kept.
pub fn replicate(base: &Placement, copies: usize, net: &Network) -> (Placement, Score) {
    let build = |first: &Placement| {
        let mut cur = first.clone();
        let mut acc = rename_private(first, 0, net);
        for k in 1..copies {
            cur = cur.mirrored();
            let mut next = rename_private(&cur, k, net);
            // Where both rows meet on the same private node of neighbouring
            // copies, share it (one diffusion, one net) instead of breaking.
            for (l, r) in [(acc.n.last().unwrap().right().to_string(), next.n[0].left().to_string()),
                           (acc.p.last().unwrap().right().to_string(), next.p[0].left().to_string())] {
                let base = |x: &str| x.rsplit_once('_').map(|(b, _)| b.to_string());
                if l != r && base(&l).is_some() && base(&l) == base(&r) {
                    next = rename_net(&next, &r, &l);
                }
            }
            acc = acc.join(&next);
        }
        acc
    };
    let a = build(base);
    let b = build(&base.mirrored());
    let (sa, sb) = (a.score(net), b.score(net));
    if (sa.total, &a) <= (sb.total, &b) { (a, sa) } else { (b, sb) }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn aoi21() -> Network {
        Network {
            n: vec![Mos::new("A1", "Y", "m"), Mos::new("A2", "m", "VGND"), Mos::new("B1", "Y", "VGND")],
            p: vec![Mos::new("A1", "VPWR", "p"), Mos::new("A2", "VPWR", "p"), Mos::new("B1", "p", "Y")],
            output: "Y".into(),
            ground: "VGND".into(),
            power: "VPWR".into(),
        }
    }
    fn oai21() -> Network {
        Network {
            n: vec![Mos::new("A1", "VGND", "m"), Mos::new("A2", "VGND", "m"), Mos::new("B1", "m", "Y")],
            p: vec![Mos::new("A1", "VPWR", "p"), Mos::new("A2", "p", "Y"), Mos::new("B1", "VPWR", "Y")],
            output: "Y".into(),
            ground: "VGND".into(),
            power: "VPWR".into(),
        }
    }

    #[test]
    fn aoi21_and_oai21_have_break_free_orders() {
        for net in [aoi21(), oai21()] {
            let best = &search(&net).unwrap()[0];
            assert_eq!(best.1.breaks, 0, "{}", best.0);
        }
    }

    #[test]
    fn a_case_that_needs_a_break_gets_exactly_one() {
        // Two independent inverters in one row: no shared node between them.
        let net = Network {
            n: vec![Mos::new("A", "VGND", "Y"), Mos::new("B", "VGND2", "Z")],
            p: vec![Mos::new("A", "VPWR", "Y"), Mos::new("B", "VPWR", "Z")],
            output: "Y".into(),
            ground: "VGND".into(),
            power: "VPWR".into(),
        };
        let best = &search(&net).unwrap()[0];
        assert_eq!(best.0.n.iter().filter(|s| matches!(s, Slot::Break(..))).count(), 1, "{}", best.0);
    }

    #[test]
    fn search_is_deterministic_and_sorted() {
        let a = search(&aoi21()).unwrap();
        let b = search(&aoi21()).unwrap();
        assert_eq!(a, b);
        assert!(a.windows(2).all(|w| w[0].1.total <= w[1].1.total));
        assert!(a.len() > 1, "a runner-up exists");
    }

    #[test]
    fn replication_shares_end_diffusion() {
        let best = search(&aoi21()).unwrap()[0].0.clone();
        let (x4, s) = replicate(&best, 4, &aoi21());
        assert_eq!(x4.gates.len(), 12);
        assert_eq!(s.breaks, 0, "{x4}");
    }

    #[test]
    fn mismatched_gates_are_an_error() {
        let mut net = aoi21();
        net.p.pop();
        assert!(search(&net).unwrap_err().contains("differ"));
    }
}
