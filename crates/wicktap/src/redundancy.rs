//! Contact redundancy, read back from GDS: for every connection between two
//! layers (an island of the lower layer joined to an island of the upper by
//! cuts) the number of cuts. A connection with one cut is "single".

use geom::{connected_groups, subtract, Cell, Rect};
use std::collections::BTreeMap;
use std::fmt::Write;
use tech::{Layer, Lp};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    PolyLi1,
    DiffLi1,
    TapLi1,
    Li1Met1,
    /// li1 rail to met1 rail (one mcon per site by the template); counted apart.
    RailMcon,
}

impl Kind {
    pub const ALL: [Kind; 5] = [Kind::PolyLi1, Kind::DiffLi1, Kind::TapLi1, Kind::Li1Met1, Kind::RailMcon];
    pub fn title(self) -> &'static str {
        match self {
            Kind::PolyLi1 => "poly→li1",
            Kind::DiffLi1 => "diff(S/D)→li1",
            Kind::TapLi1 => "tap→li1",
            Kind::Li1Met1 => "li1→met1",
            Kind::RailMcon => "rail li1→met1",
        }
    }
}

/// One connection and its cut count.
#[derive(Clone, Debug)]
pub struct Connection {
    pub kind: Kind,
    pub net: String,
    pub cuts: usize,
    /// Lower-left of the first cut, nm.
    pub at: (i64, i64),
}

struct Islands {
    rects: Vec<Rect>,
    of: Vec<usize>,
}

impl Islands {
    fn new(rects: Vec<Rect>) -> Islands {
        let mut of = vec![0; rects.len()];
        for (g, members) in connected_groups(&rects).into_iter().enumerate() {
            for i in members {
                of[i] = g;
            }
        }
        Islands { rects, of }
    }
    /// The island under the centre of a cut.
    fn at(&self, cut: &Rect) -> Option<usize> {
        let c = cut.centre();
        self.rects.iter().position(|r| r.x0 <= c.x && c.x <= r.x1 && r.y0 <= c.y && c.y <= r.y1).map(|i| self.of[i])
    }
}

fn on(c: &Cell<Lp>, l: Layer) -> Vec<Rect> {
    c.on(Lp::draw(l)).copied().collect()
}

/// Every connection of a flat cell.
pub fn connections(c: &Cell<Lp>) -> Vec<Connection> {
    let poly = on(c, Layer::Poly);
    let diff = on(c, Layer::Diff);
    let sd = Islands::new(subtract(&diff, &poly));
    let tap = Islands::new(on(c, Layer::Tap));
    let polys = Islands::new(poly.clone());
    let li = Islands::new(on(c, Layer::Li1));
    let m1 = Islands::new(on(c, Layer::Met1));
    // Net names from labels on li1 and met1.
    let label_of = |isl: &Islands, layer: Layer, idx: usize| -> Option<String> {
        c.labels
            .iter()
            .filter(|l| l.layer == Lp::label(layer))
            .find(|l| isl.at(&Rect::new(l.at.x, l.at.y, l.at.x, l.at.y)) == Some(idx))
            .map(|l| l.text.clone())
    };
    let mut counts: BTreeMap<(Kind, usize, usize), (usize, (i64, i64))> = BTreeMap::new();
    let mut add = |k: Kind, lo: usize, up: usize, cut: &Rect| {
        counts.entry((k, lo, up)).or_insert((0, (cut.x0, cut.y0))).0 += 1;
    };
    for cut in on(c, Layer::Licon) {
        let Some(up) = li.at(&cut) else { continue };
        if let Some(lo) = sd.at(&cut) {
            add(Kind::DiffLi1, lo, up, &cut);
        } else if let Some(lo) = tap.at(&cut) {
            add(Kind::TapLi1, lo, up, &cut);
        } else if let Some(lo) = polys.at(&cut) {
            add(Kind::PolyLi1, lo, up, &cut);
        }
    }
    let h = cells::template::ROW_HEIGHT;
    for cut in on(c, Layer::Mcon) {
        let (Some(lo), Some(up)) = (li.at(&cut), m1.at(&cut)) else { continue };
        let y = cut.centre().y;
        let k = if y == 0 || y == h { Kind::RailMcon } else { Kind::Li1Met1 };
        add(k, lo, up, &cut);
    }
    counts
        .into_iter()
        .map(|((kind, _lo, up), (cuts, at))| {
            let net = label_of(&li, Layer::Li1, up)
                .or_else(|| {
                    // li1 islands on a rail take the rail's met1 name.
                    let r = li.rects.iter().enumerate().find(|(i, _)| li.of[*i] == up).map(|(_, r)| *r)?;
                    let probe = Rect::new(r.x0, r.y0, r.x0, r.y0);
                    m1.at(&probe).and_then(|m| label_of(&m1, Layer::Met1, m))
                })
                .unwrap_or_else(|| format!("net@{},{}", at.0, at.1));
            Connection { kind, net, cuts, at }
        })
        .collect()
}

/// (single, total, fewest cuts) per kind.
pub fn tally(conns: &[Connection]) -> BTreeMap<Kind, (usize, usize, usize)> {
    let mut t = BTreeMap::new();
    for c in conns {
        let e = t.entry(c.kind).or_insert((0, 0, usize::MAX));
        e.0 += (c.cuts == 1) as usize;
        e.1 += 1;
        e.2 = e.2.min(c.cuts);
    }
    t
}

/// The single-cut (non-rail) connections of a cell, as the report's last column names them.
pub fn single_list(conns: &[Connection]) -> Vec<String> {
    conns
        .iter()
        .filter(|c| c.cuts == 1 && c.kind != Kind::RailMcon)
        .map(|c| format!("{} {} at ({:.3}, {:.3})", c.kind.title(), c.net, c.at.0 as f64 / 1000.0, c.at.1 as f64 / 1000.0))
        .collect()
}

/// The report section `title` read back: cell -> its single-cut (non-rail) connections, as
/// listed in the row's last column. The rows must add up to the section's own total line,
/// or the report is not one this command wrote (an error, never a verdict).
pub fn read_section(report: &str, title: &str) -> Result<BTreeMap<String, Vec<String>>, String> {
    let head = format!("## {title}\n");
    let start = report.find(&head).ok_or_else(|| format!("no section '{title}'"))? + head.len();
    let body = &report[start..];
    let body = &body[..body.find("\n## ").map_or(body.len(), |i| i + 1)];
    let mut out = BTreeMap::new();
    let mut total = None;
    for line in body.lines() {
        if let Some(n) = line.strip_suffix(" non-rail connections are single-cut.") {
            total = n.split(" of ").next().and_then(|v| v.parse::<usize>().ok());
        }
        let f: Vec<&str> = line.trim().trim_matches('|').split('|').map(str::trim).collect();
        if !line.starts_with('|') || f.len() != Kind::ALL.len() + 3 || f[0] == "cell" || f[0].starts_with("---") {
            continue;
        }
        let last = f[f.len() - 1];
        let list = if last == "none" { vec![] } else { last.split("; ").map(String::from).collect() };
        // the non-rail kinds' single counts must say the same as the list
        let counted: usize = Kind::ALL
            .iter()
            .zip(&f[1..])
            .filter(|(k, _)| **k != Kind::RailMcon)
            .filter_map(|(_, v)| v.split('/').next()?.parse::<usize>().ok())
            .sum();
        if counted != list.len() {
            return Err(format!("row {}: {counted} single-cut connections counted, {} listed", f[0], list.len()));
        }
        out.insert(f[0].to_string(), list);
    }
    let listed: usize = out.values().map(Vec::len).sum();
    match total {
        Some(n) if n == listed && !out.is_empty() => Ok(out),
        _ => Err(format!("section '{title}': rows ({listed} single-cut) do not add up to its total line ({total:?})")),
    }
}

fn cell_row(name: &str, conns: &[Connection]) -> String {
    let t = tally(conns);
    let mut s = format!("| {name} |");
    for k in Kind::ALL {
        match t.get(&k) {
            Some((single, total, _)) => write!(s, " {single}/{total} |").unwrap(),
            None => s.push_str(" - |"),
        }
    }
    let singles = single_list(conns);
    let weakest = conns.iter().filter(|c| c.kind != Kind::RailMcon).map(|c| c.cuts).min();
    write!(s, " {} | {} |", weakest.map_or("-".into(), |w| w.to_string()), if singles.is_empty() { "none".into() } else { singles.join("; ") })
        .unwrap();
    s
}

pub fn table_header() -> String {
    let mut s = String::from("| cell |");
    for k in Kind::ALL {
        write!(s, " {} single/total |", k.title()).unwrap();
    }
    s += " fewest cuts (non-rail) | single connections |\n|---|";
    for _ in 0..Kind::ALL.len() + 2 {
        s += "---|";
    }
    s.push('\n');
    s
}

/// The report section for a set of cells.
pub fn section(title: &str, cells: &[(String, Vec<Connection>)]) -> String {
    let mut s = format!("## {title}\n\n{}", table_header());
    let mut singles = 0;
    let mut total = 0;
    for (name, conns) in cells {
        s += &cell_row(name, conns);
        s.push('\n');
        singles += conns.iter().filter(|c| c.cuts == 1 && c.kind != Kind::RailMcon).count();
        total += conns.iter().filter(|c| c.kind != Kind::RailMcon).count();
    }
    write!(s, "\n{singles} of {total} non-rail connections are single-cut.\n\n").unwrap();
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit(name: &str) -> Cell<Lp> {
        let kit = crate::build::kit_root().unwrap();
        views::gds::read_cell(&kit.join("gds/sky130_fd_sc_hd.gds"), &format!("sky130_fd_sc_hd__{name}")).unwrap()
    }

    #[test]
    fn kit_baseline_matches_the_measured_figures() {
        // shared/notes/kit-figures.md: o21ai_4 22/26 single S/D, tap_1 1/2 tap, inv_1 poly 1/1 and S/D 0/4
        assert_eq!(tally(&connections(&kit("o21ai_4")))[&Kind::DiffLi1].0, 22);
        assert_eq!(tally(&connections(&kit("o21ai_4")))[&Kind::DiffLi1].1, 26);
        assert_eq!(tally(&connections(&kit("tap_1")))[&Kind::TapLi1], (1, 2, 1));
        let inv = tally(&connections(&kit("inv_1")));
        assert_eq!((inv[&Kind::PolyLi1].0, inv[&Kind::PolyLi1].1), (1, 1));
        assert_eq!((inv[&Kind::DiffLi1].0, inv[&Kind::DiffLi1].1), (0, 4));
    }

    #[test]
    fn a_report_reads_back_and_a_removed_cut_is_one_more_single() {
        let r = tech::RuleTable::load().unwrap().profile(tech::Profile::Relaxed);
        let c = cells::build("wicktap__tiehi_1", &r).unwrap();
        let report = section("wicktap, relaxed profile", &[("wicktap__tiehi_1".into(), connections(&c.layout))]);
        let back = read_section(&report, "wicktap, relaxed profile").unwrap();
        assert_eq!(back["wicktap__tiehi_1"], single_list(&connections(&c.layout)));
        // rows that do not add up to the total line are not a report this command wrote: an error
        let n = back["wicktap__tiehi_1"].len();
        let bad = report.replacen(&format!("\n{n} of "), &format!("\n{} of ", n + 1), 1);
        assert_ne!(bad, report);
        assert!(read_section(&bad, "wicktap, relaxed profile").is_err());
        assert!(read_section(&report, "wicktap, minimum profile").is_err());
    }

    #[test]
    fn removing_one_cut_of_a_pair_is_flagged() {
        let r = tech::RuleTable::load().unwrap().profile(tech::Profile::Relaxed);
        let c = cells::build("wicktap__tiehi_1", &r).unwrap();
        let good = connections(&c.layout);
        assert!(good.iter().filter(|x| x.kind == Kind::DiffLi1).all(|x| x.cuts == 2), "{good:?}");
        // Damage: drop one licon of the HI drain pair.
        let mut bad = c.layout.clone();
        let hi = c.pins.iter().find(|p| p.name == "HI").unwrap().rects[0];
        let victim = *bad.on(Lp::draw(Layer::Licon)).find(|r| hi.contains(r)).unwrap();
        bad.remove_where(|s| s.layer == Lp::draw(Layer::Licon) && s.rect == victim);
        let flagged: Vec<_> = connections(&bad).into_iter().filter(|x| x.cuts == 1 && x.kind == Kind::DiffLi1).collect();
        assert_eq!(flagged.len(), 1);
        assert_eq!(flagged[0].net, "HI");
    }
}
