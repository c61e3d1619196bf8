//! Spare logic gates: INV, NAND2, NOR2, AOI21, OAI21 in X1/X2/X4.
//!
//! Recipe: the X1 network goes through the generalized Euler-path search
//! (crates/place); X2/X4 are mirrored copies of the X1 order sharing their end
//! diffusions. One diffusion strip per row, shared vertical gates, contact
//! columns only where a node is a rail, the output or reused elsewhere. Gate
//! pads sit in the gap between the rows (one pad per run of equal inputs,
//! pushed outward at the row ends); li1 (met1 where li1 is blocked) joins the
//! rest with a maze router. AOI21/OAI21 X4 instead use one grouped order
//! and planned met1 tracks (`X4Plan`): the router, net by net, found no route
//! for their Y. The circuit is read off the placement, not the shapes.

use crate::route::{RLayer, RShape, RouteRules, Router};
use crate::template::{cut_row, Class, Function, PinDir, PinUse, Template, Wells, NPC_Y, ROW_HEIGHT, SITE_WIDTH};
use crate::{Circuit, Model, StdCell};
use geom::Rect;
use place::{Mos, Network, Placement, Slot};
use tech::{Layer, Lp, Rules};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Func {
    Inv,
    Nand2,
    Nor2,
    Aoi21,
    Oai21,
}

impl Func {
    pub const ALL: [Func; 5] = [Func::Inv, Func::Nand2, Func::Nor2, Func::Aoi21, Func::Oai21];

    pub fn stem(self) -> &'static str {
        match self {
            Func::Inv => "inv",
            Func::Nand2 => "nand2",
            Func::Nor2 => "nor2",
            Func::Aoi21 => "aoi21",
            Func::Oai21 => "oai21",
        }
    }

    /// The kit's sky130_fd_sc_hd families with this function (cells `sky130_fd_sc_hd__<family>_<drive>`):
    /// the ones a flow leaves out where ours replace them.
    pub fn kit_families(self) -> &'static [&'static str] {
        match self {
            Func::Inv => &["inv", "clkinv", "clkinvlp"],
            Func::Nand2 => &["nand2"],
            Func::Nor2 => &["nor2"],
            Func::Aoi21 => &["a21oi"],
            Func::Oai21 => &["o21ai"],
        }
    }

    /// The function and drive of a spare-gate cell name (`wicktap__<stem>_<drive>`).
    pub fn of_cell(name: &str) -> Option<(Func, u32)> {
        let (stem, drive) = name.strip_prefix("wicktap__")?.rsplit_once('_')?;
        let f = *Func::ALL.iter().find(|f| f.stem() == stem)?;
        Some((f, drive.parse().ok()?))
    }

    pub fn inputs(self) -> &'static [&'static str] {
        match self {
            Func::Inv => &["A"],
            Func::Nand2 | Func::Nor2 => &["A", "B"],
            Func::Aoi21 | Func::Oai21 => &["A1", "A2", "B1"],
        }
    }

    /// Verilog expression of Y.
    pub fn expr(self) -> &'static str {
        match self {
            Func::Inv => "~A",
            Func::Nand2 => "~(A & B)",
            Func::Nor2 => "~(A | B)",
            Func::Aoi21 => "~((A1 & A2) | B1)",
            Func::Oai21 => "~((A1 | A2) & B1)",
        }
    }

    pub fn eval(self, v: &[bool]) -> bool {
        match self {
            Func::Inv => !v[0],
            Func::Nand2 => !(v[0] && v[1]),
            Func::Nor2 => !(v[0] || v[1]),
            Func::Aoi21 => !((v[0] && v[1]) || v[2]),
            Func::Oai21 => !((v[0] || v[1]) && v[2]),
        }
    }

    /// The X1 transistor network (m, p: internal series nodes).
    pub fn network(self) -> Network {
        let m = |g: &str, a: &str, b: &str| Mos::new(g, a, b);
        let (n, p) = match self {
            Func::Inv => (vec![m("A", "Y", "VGND")], vec![m("A", "Y", "VPWR")]),
            Func::Nand2 => (vec![m("A", "Y", "m"), m("B", "m", "VGND")], vec![m("A", "Y", "VPWR"), m("B", "Y", "VPWR")]),
            Func::Nor2 => (vec![m("A", "Y", "VGND"), m("B", "Y", "VGND")], vec![m("A", "Y", "p"), m("B", "p", "VPWR")]),
            Func::Aoi21 => (
                vec![m("A1", "Y", "m"), m("A2", "m", "VGND"), m("B1", "Y", "VGND")],
                vec![m("A1", "VPWR", "p"), m("A2", "VPWR", "p"), m("B1", "p", "Y")],
            ),
            Func::Oai21 => (
                vec![m("A1", "VGND", "m"), m("A2", "VGND", "m"), m("B1", "m", "Y")],
                vec![m("A1", "VPWR", "p"), m("A2", "p", "Y"), m("B1", "VPWR", "Y")],
            ),
        };
        Network { n, p, output: "Y".into(), ground: "VGND".into(), power: "VPWR".into() }
    }
}

/// Device widths (nm) per row, the same for every finger of a cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizing {
    pub wn: i64,
    pub wp: i64,
}

/// Row limits: ndiff top below the nsdm edge, pdiff bottom clear of the gate
/// pads (licon.9), pdiff top under the mirrored row's poly (endcap + poly.2).
const NDIFF_TOP: i64 = 880;
const PDIFF_BOTTOM: i64 = 1520;
pub const WN_MAX: i64 = 640;
pub const WP_MAX: i64 = 965;
/// Gate-pad cut row (as the ties).
const PAD_CUT_Y0: i64 = 1100;
const GATE_L: i64 = 150;
/// Router grid while searching placements (nm); the winner is redrawn at 5 nm.
const SEARCH_STEP: i64 = 20;
/// Extra gaps (nm) the search tries between the gates, narrowest first. The
/// same list whatever the environment: a debug switch that shortened it
/// (WICKTAP_ROUTE_DEBUG did) would change which cell the search draws.
const EXTRA_GAPS: [i64; 8] = [0, 40, 80, 120, 200, 320, 480, 640];
/// What the search found, so a build need not search again:
/// (cell stem, drive, profile, placement index, extra gap nm, pad style
/// (bit 0: pad li1 up/down first, bit 1: end pads pushed out to the cell edges, bit 2: the first
/// pad's li1 stretched toward the left edge -- set by hand, not searched: it is for a block
/// router's pin access, which the search does not score),
/// where met1 is kept off the pins).
/// Regenerate with `wicktap choices --profile all` (`choice_line` per cell);
/// an entry that no longer draws falls back to the search.
pub const CHOICES: &[(&str, u32, &str, usize, i64, u8, Keepout)] = &[
    ("inv", 1, "relaxed", 0, 0, 0, Keepout::Pick(0)), // 3 sites
    ("inv", 2, "relaxed", 1, 0, 0, Keepout::Pick(0)), // 4 sites
    ("inv", 4, "relaxed", 2, 40, 0, Keepout::Pick(0)), // 6 sites
    ("nand2", 1, "relaxed", 0, 0, 2, Keepout::Pick(0)), // 4 sites
    ("nand2", 2, "relaxed", 4, 40, 2, Keepout::Pick(2)), // 6 sites
    ("nand2", 4, "relaxed", 4, 0, 1, Keepout::Off), // 10 sites
    ("nor2", 1, "relaxed", 1, 0, 2, Keepout::Pick(0)), // 4 sites
    ("nor2", 2, "relaxed", 8, 0, 0, Keepout::Pick(0)), // 6 sites
    ("nor2", 4, "relaxed", 4, 40, 0, Keepout::Off), // 11 sites
    ("aoi21", 1, "relaxed", 1, 40, 2, Keepout::Pick(0)), // 5 sites
    ("aoi21", 2, "relaxed", 0, 0, 2, Keepout::Off), // 8 sites
    ("aoi21", 4, "relaxed", 0, 0, 0, Keepout::Off), // 14 sites
    ("oai21", 1, "relaxed", 0, 200, 2, Keepout::Pick(0)), // 6 sites
    ("oai21", 2, "relaxed", 0, 0, 2, Keepout::Off), // 8 sites
    ("oai21", 4, "relaxed", 0, 0, 0, Keepout::Off), // 15 sites
    ("inv", 1, "minimum", 0, 0, 4, Keepout::Pick(0)), // 3 sites
    ("inv", 2, "minimum", 0, 0, 0, Keepout::Pick(0)), // 3 sites
    ("inv", 4, "minimum", 3, 0, 0, Keepout::Pick(0)), // 5 sites
    ("nand2", 1, "minimum", 0, 0, 2, Keepout::Pick(0)), // 3 sites
    ("nand2", 2, "minimum", 0, 0, 2, Keepout::Pick(1)), // 5 sites
    ("nand2", 4, "minimum", 4, 120, 0, Keepout::Pick(1)), // 11 sites
    ("nor2", 1, "minimum", 0, 0, 2, Keepout::Pick(0)), // 3 sites
    ("nor2", 2, "minimum", 0, 0, 0, Keepout::Pick(0)), // 5 sites
    ("nor2", 4, "minimum", 8, 120, 0, Keepout::Pick(0)), // 11 sites
    ("aoi21", 1, "minimum", 0, 200, 2, Keepout::Pick(0)), // 5 sites
    ("aoi21", 2, "minimum", 0, 0, 2, Keepout::Off), // 7 sites
    ("aoi21", 4, "minimum", 0, 0, 0, Keepout::Off), // 13 sites
    ("oai21", 1, "minimum", 1, 120, 2, Keepout::Pick(0)), // 5 sites
    ("oai21", 2, "minimum", 0, 0, 2, Keepout::Off), // 7 sites
    ("oai21", 4, "minimum", 0, 0, 0, Keepout::Off), // 13 sites
];
/// Where the router must leave room for a block router's via on the pins:
/// `Pick(mask)` keeps it on one terminal of every input and of Y (in name
/// order, bit i set: pin i's last terminal, else its first); `Off` keeps none.
/// `LiOnly` wires the cell in li1 alone (no met1 to block a pin; wider).
/// Either way a drawn cell is kept only if every pin has a clear via spot.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Keepout {
    Pick(u8),
    Off,
    LiOnly,
}

/// Largest cell the search will draw (sites).
const MAX_SITES: u32 = 24;
/// The planned X4 (12 contacted columns) may be wider.
const MAX_SITES_PLANNED: u32 = 32;
fn max_sites(f: Func, drive: u32) -> u32 {
    if planned(f, drive) { MAX_SITES_PLANNED } else { MAX_SITES }
}

/// nfet widths the re-sizing flow (flows/resize) tries, pfet at WP_MAX: the
/// hvt pull-up is the slow edge in every gate, so balance comes from the nfet.
pub const RESIZE_WN: &[i64] = &[420, 480, 540, 600, WN_MAX];

/// Chosen widths (re-sized on the extracted netlist; see reports/spare-vs-kit.md).
pub fn sizing(f: Func) -> Sizing {
    match f {
        Func::Inv => Sizing { wn: 640, wp: 965 },
        Func::Nand2 => Sizing { wn: 640, wp: 965 },
        Func::Nor2 => Sizing { wn: 640, wp: 965 },
        Func::Aoi21 => Sizing { wn: 640, wp: 965 },
        Func::Oai21 => Sizing { wn: 640, wp: 965 },
    }
}

/// The best-scored candidate placement (the search's first choice).
pub fn placement(f: Func, drive: u32) -> Result<(Placement, place::Score), String> {
    candidates(f, drive)?.0.into_iter().next().ok_or_else(|| format!("{}: no placement", f.stem()))
}

pub fn gate(f: Func, drive: u32, rules: &Rules) -> Result<StdCell, String> {
    gate_sized(f, drive, sizing(f), rules)
}

/// Geometry of one attempt; `extra` widens every inner gap (nm).
/// A gate wired in li1 only (no met1 inside), for cells that run their own
/// met1 over it (the spare cluster).
pub fn gate_li_only(f: Func, drive: u32, rules: &Rules) -> Result<StdCell, String> {
    let (cands, extras) = candidates(f, drive)?;
    search_cells(f, drive, sizing(f), &cands, &extras, true, Keepout::Pick(0), rules).map(|(c, _)| c)
}

pub fn gate_sized(f: Func, drive: u32, sz: Sizing, rules: &Rules) -> Result<StdCell, String> {
    gate_drawn(f, drive, sz, true, rules)
}

/// The cell at these widths drawn with the cached choice only (no search): what
/// the re-sizing flow can try in seconds per width.
pub fn gate_cached(f: Func, drive: u32, sz: Sizing, rules: &Rules) -> Result<StdCell, String> {
    gate_drawn(f, drive, sz, false, rules)
}

fn gate_drawn(f: Func, drive: u32, sz: Sizing, search: bool, rules: &Rules) -> Result<StdCell, String> {
    if sz.wn < rules["diff.width"].max(420) || sz.wp < 420 || sz.wn > WN_MAX || sz.wp > WP_MAX {
        return Err(format!("{} x{drive}: widths {}/{} nm outside 420..{}/{}", f.stem(), sz.wn, sz.wp, WN_MAX, WP_MAX));
    }
    let (cands, extras) = candidates(f, drive)?;
    let extras = &extras[..];
    // The search's earlier answer for this cell, if it still draws.
    if let Some(&(_, _, _, k, extra, pads, keep)) =
        CHOICES.iter().find(|c| c.0 == f.stem() && c.1 == drive && c.2 == rules.profile.name())
    {
        if let Some((pl, _)) = cands.get(k) {
            match draw(f, drive, sz, pl, extra, tech::GRID_NM, pads, max_sites(f, drive), false, keep, rules) {
                Ok(c) => return Ok(c),
                Err(e) if !search => return Err(format!("{} x{drive} at {}/{} nm, cached choice: {e}", f.stem(), sz.wn, sz.wp)),
                Err(_) => {}
            }
        }
    }
    if !search {
        return Err(format!("{} x{drive}: no cached choice", f.stem()));
    }
    // Room for a via kept on the pins where the cell still routes so.
    search_any(f, drive, sz, &cands, extras, rules).map(|(_, (c, _))| c)
}

/// Candidate placements (the best X1 orders replicated for X2/X4, plus for X2
/// a direct search of the doubled network), best score first, and the extra
/// gaps to try.
pub fn candidates(f: Func, drive: u32) -> Result<(Vec<(Placement, place::Score)>, Vec<i64>), String> {
    let net = f.network();
    if planned(f, drive) {
        let pl = grouped(f, drive);
        let sc = pl.score(&net);
        return Ok((vec![(pl, sc)], EXTRA_GAPS.to_vec()));
    }
    let mut cands: Vec<(Placement, place::Score)> =
        place::search(&net)?.iter().take(24).map(|(p, _)| place::replicate(p, drive as usize, &net)).collect();
    if drive == 2 || drive == 4 {
        // Orders that put equal inputs side by side share one pad (fewer nets
        // to route): a direct search of the doubled network, used as is for X2
        // and as mirrored pairs for X4.
        let mut twice = net.clone();
        twice.n = net.n.iter().flat_map(|m| [m.clone(), m.clone()]).collect();
        twice.p = net.p.iter().flat_map(|m| [m.clone(), m.clone()]).collect();
        let x2 = place::search(&twice)?;
        if drive == 2 {
            cands.extend(x2.into_iter().take(24));
        } else {
            cands.extend(x2.iter().take(12).map(|(p, _)| place::replicate(p, 2, &twice)));
        }
    }
    if matches!(f, Func::Nand2 | Func::Nor2) && drive > 1 {
        for rail_first in [true, false] {
            let pl = grouped_two(f, drive, rail_first);
            let sc = pl.score(&net);
            cands.push((pl, sc));
        }
    }
    cands.sort_by(|a, b| (a.1.total, &a.0).cmp(&(b.1.total, &b.0)));
    cands.dedup_by(|a, b| a.0 == b.0);
    cands.retain(|(p, _)| !p.n.iter().chain(&p.p).any(|s| matches!(s, Slot::Break(..))));
    Ok((cands, EXTRA_GAPS.to_vec()))
}

/// Every keepout in turn: (keepout, (cell, (placement, gap, pad-li orientation))).
pub fn search_any(f: Func, drive: u32, sz: Sizing, cands: &[(Placement, place::Score)], extras: &[i64], rules: &Rules) -> Result<(Keepout, (StdCell, (usize, i64, u8))), String> {
    // Every choice of terminals, in parallel; the smallest cell wins (ties:
    // the earlier choice). Pick(0) alone is not enough: measured, nor2_4
    // relaxed is 20 sites with it and 11 with no keepout at first.
    let pins = f.inputs().len() + 1;
    let tries: Vec<Keepout> = if planned(f, drive) {
        vec![Keepout::Off] // planned wiring: no keepouts to choose
    } else {
        (0..1u8 << pins).map(Keepout::Pick).chain([Keepout::Off, Keepout::LiOnly]).collect()
    };
    let found: Vec<_> = std::thread::scope(|s| {
        let hs: Vec<_> = tries.iter().map(|&k| s.spawn(move || (k, search_cells(f, drive, sz, cands, extras, false, k, rules)))).collect();
        hs.into_iter().map(|h| h.join().expect("search thread")).collect()
    });
    let first_err = found.iter().find_map(|(_, r)| r.as_ref().err().cloned()).unwrap_or_default();
    found
        .into_iter()
        .filter_map(|(k, r)| r.ok().map(|x| (k, x)))
        .min_by_key(|(_, (c, _))| c.sites)
        .ok_or_else(|| format!("no terminal choice leaves every pin reachable ({first_err})"))
}

/// One `CHOICES` source line for a cell: the search run afresh (the cached
/// answer is not consulted), or a comment saying why nothing drew, so that
/// `wicktap choices` output can replace the table as it stands.
pub fn choice_line(f: Func, drive: u32, rules: &Rules) -> String {
    let profile = rules.profile.name();
    let found = candidates(f, drive).and_then(|(cands, extras)| search_any(f, drive, sizing(f), &cands, &extras, rules));
    match found {
        Ok((keep, (c, (k, extra, pads)))) => {
            format!("    (\"{}\", {drive}, \"{profile}\", {k}, {extra}, {pads}, Keepout::{keep:?}), // {} sites", f.stem(), c.sites)
        }
        Err(e) => format!("    // {} x{drive} {profile}: {e}", f.stem()),
    }
}

/// The search itself: (cell, (placement index, extra gap, pad style)).
pub fn search_cells(f: Func, drive: u32, sz: Sizing, cands: &[(Placement, place::Score)], extras: &[i64], li_only: bool, keepout: Keepout, rules: &Rules) -> Result<(StdCell, (usize, i64, u8)), String> {
    let mut last_err = format!("{} x{drive}: no break-free placement", f.stem());
    // Smallest cell first: for each site budget, every placement and extra
    // gap is tried (over-wide ones are rejected before routing); the first
    // that routes on the search grid is redrawn on the 5 nm grid so wires
    // meet their terminals flush.
    let mut tried = std::collections::BTreeSet::new();
    for budget in 2..=max_sites(f, drive) {
        for &extra in extras {
            for (k, (pl, _)) in cands.iter().enumerate() {
                // Pushed-out end pads are not offered to the li1-only gates of the spare cluster.
                let styles: &[u8] = if li_only { &[0, 1] } else { &[0, 1, 2, 3] };
                for &updown in styles {
                    if tried.contains(&(k, extra, updown)) {
                        continue;
                    }
                    match draw(f, drive, sz, pl, extra, SEARCH_STEP, updown, budget, li_only, keepout, rules) {
                        Ok(_) => {
                            tried.insert((k, extra, updown));
                            match draw(f, drive, sz, pl, extra, tech::GRID_NM, updown, budget, li_only, keepout, rules) {
                                Ok(c) => return Ok((c, (k, extra, updown))),
                                Err(e) => last_err = e,
                            }
                        }
                        Err(e) if e.contains(" sites > ") => {}
                        Err(e) => {
                            tried.insert((k, extra, updown));
                            last_err = e
                        }
                    }
                }
            }
        }
    }
    Err(format!("wicktap__{}_{drive}: {last_err}", f.stem()))
}

#[allow(clippy::too_many_arguments)]
fn draw(f: Func, drive: u32, sz: Sizing, pl: &Placement, extra: i64, step: i64, pad_style: u8, max_sites: u32, li_only: bool, keepout: Keepout, rules: &Rules) -> Result<StdCell, String> {
    let li_only = li_only || keepout == Keepout::LiOnly;
    let (prefer_updown, pads_out, first_to_edge) = (pad_style & 1 == 1, pad_style & 2 == 2, pad_style & 4 == 4);
    let name = format!("wicktap__{}_{drive}", f.stem());
    let g = pl.gates.len();
    let cut = rules["licon.size"];
    let sg = rules["licon.gate_space"];
    let e_dir = rules["licon.diff_enc_dir"];
    let enc = rules["licon.diff_enc"];
    // licon.5c asks for the larger enclosure in one direction only: where
    // every cut stack keeps it above and below, the strip ends need only
    // licon.5a (as the kit's end contacts).
    let stack_h = |w: i64| {
        let n = cut_row(Rect::new(0, 0, cut, w - 2 * enc), cut, rules["licon.space"], Template::cuts_for(rules)).len() as i64;
        n * cut + (n - 1).max(0) * rules["licon.space"]
    };
    let vertical_dir = !(planned(f, drive) && drive == 4) && [sz.wn, sz.wp].iter().all(|&w| stack_h(w) <= w - 2 * e_dir);
    let (e_end, v_enc) = if vertical_dir { (enc, e_dir) } else { (e_dir, enc) };
    let li_end = rules["li.enc_dir"];
    let pe = rules["licon.poly_enc"];
    let pe_dir = rules["licon.poly_enc_dir"];
    let pad_w = cut + 2 * pe;
    let rails = |n: &str| n == "VGND" || n == "VPWR";
    let space = rules["li.space"];

    // Which row/column diffusions get contacts.
    let count = |net: &str| pl.n.iter().chain(&pl.p).filter(|s| s.left() == net).count();
    let contacted = |s: &Slot| rails(s.left()) || s.left() == "Y" || count(s.left()) > 1;
    let col_cont: Vec<bool> = (0..=g).map(|i| contacted(&pl.n[i]) || contacted(&pl.p[i])).collect();

    // Gate runs with the same input share one pad on a poly bar.
    let mut runs: Vec<(usize, usize)> = vec![];
    for j in 0..g {
        match runs.last_mut() {
            Some(r) if pl.gates[r.1] == pl.gates[j] => r.1 = j,
            _ => runs.push((j, j)),
        }
    }
    // Pad overhang beyond its gate, left and right, per gate.
    let mut stick = vec![(0i64, 0i64); g];
    let over = pad_w - GATE_L;
    for (k, &(a, b)) in runs.iter().enumerate() {
        if a != b {
            continue; // a bar is wider than its pad
        }
        stick[a] = if runs.len() == 1 || k == 0 {
            (over, 0)
        } else if k + 1 == runs.len() {
            (0, over)
        } else {
            (over / 2, over - over / 2)
        };
    }

    // x positions: diffusion from 0, gates after each column; `bump` widens
    // single columns (planned X4 only, below).
    let poly_space = rules["poly.space"];
    let edge = |i: usize| if col_cont[i] { e_end + cut + sg } else { rules["poly.diff_ext"] };
    let place_x = |bump: &[i64]| {
        let mut gx = vec![0i64; g];
        let mut x = edge(0);
        for j in 0..g {
            if j > 0 {
                let base = if col_cont[j] { 2 * sg + cut } else { poly_space };
                let same_run = runs.iter().any(|&(a, b)| a <= j - 1 && j <= b);
                let need = if same_run { base } else { stick[j - 1].1 + stick[j].0 + poly_space };
                x += base.max(need) + if col_cont[j] { extra } else { 0 } + bump[j];
            }
            gx[j] = x;
            x += GATE_L;
        }
        (gx, x + edge(g))
    };
    let mut bump = vec![0i64; g + 1];
    let (mut gx, mut diff_len) = place_x(&bump);
    if planned(f, drive) {
        // Neighbouring straps that both take li.5 sideways (non-rail nets
        // whose cut stack leaves no room for it toward the rail) need
        // li.space between their widened sides: widen just those columns.
        let side = |row: &[Slot], i: usize, is_n: bool| {
            let net = row[i].left();
            if rails(net) || !contacted(&row[i]) {
                return false;
            }
            let (diff_y0, diff_y1) = if is_n { (NDIFF_TOP - sz.wn, NDIFF_TOP) } else { (PDIFF_BOTTOM, PDIFF_BOTTOM + sz.wp) };
            let room = Rect::new(0, diff_y0 + v_enc, cut, diff_y1 - v_enc);
            let n = cut_row(room, cut, rules["licon.space"], rules["cuts.per_connection"] as usize).len() as i64;
            let span_h = n * cut + (n - 1) * rules["licon.space"];
            let (y0, y1) = if is_n { (room.y1 - span_h, room.y1) } else { (room.y0, room.y0 + span_h) };
            let rail_li = crate::template::RAIL_LI1_HALF;
            !(y0 - li_end - rail_li >= space && ROW_HEIGHT - rail_li - (y1 + li_end) >= space)
        };
        let centre = |gx: &[i64], i: usize| {
            if i == 0 { e_end + cut / 2 } else if i == g { gx[g - 1] + GATE_L + sg + cut / 2 } else { (gx[i - 1] + GATE_L + gx[i]) / 2 }
        };
        let need = cut + 2 * li_end + space;
        for _ in 0..4 {
            let mut changed = false;
            for i in 0..g {
                let both = side(&pl.n, i, true) && side(&pl.n, i + 1, true) || side(&pl.p, i, false) && side(&pl.p, i + 1, false);
                let d = need - (centre(&gx, i + 1) - centre(&gx, i));
                if both && d > 0 {
                    // A wider gap moves its column by half the widening.
                    let cols: Vec<usize> = [i, i + 1].into_iter().filter(|&c| c > 0 && c < g).collect();
                    let per = (2 * d / cols.len() as i64 + tech::GRID_NM - 1) / tech::GRID_NM * tech::GRID_NM;
                    for c in cols {
                        bump[c] += per;
                    }
                    changed = true;
                }
            }
            if !changed {
                break;
            }
            (gx, diff_len) = place_x(&bump);
        }
    }
    let margin = rules["diff.space"] / 2;
    let sites = ((diff_len + 2 * margin + SITE_WIDTH - 1) / SITE_WIDTH) as u32;
    if sites > max_sites {
        return Err(format!("{sites} sites > {max_sites}"));
    }
    let w = sites as i64 * SITE_WIDTH;
    let x0 = (w - diff_len) / 2 / tech::GRID_NM * tech::GRID_NM;
    let gx: Vec<i64> = gx.iter().map(|v| v + x0).collect();
    let col_x = |i: usize| -> i64 {
        // left edge of the contact in column i
        if i == 0 {
            x0 + e_end
        } else if i == g {
            gx[g - 1] + GATE_L + sg
        } else {
            (gx[i - 1] + GATE_L + gx[i]) / 2 - cut / 2
        }
    };

    let mut t = Template::new(&name, sites, Class::Core, Wells::Logic, rules);
    let ndiff = Rect::new(x0, NDIFF_TOP - sz.wn, x0 + diff_len, NDIFF_TOP);
    let pdiff = Rect::new(x0, PDIFF_BOTTOM, x0 + diff_len, PDIFF_BOTTOM + sz.wp);
    t.draw(Layer::Diff, ndiff);
    t.draw(Layer::Diff, pdiff);
    let endcap = rules["poly.endcap"];
    for &x in &gx {
        t.draw(Layer::Poly, Rect::new(x, ndiff.y0 - endcap, x + GATE_L, pdiff.y1 + endcap));
    }
    t.draw(Layer::Npc, Rect::new(0, NPC_Y.0, w, NPC_Y.1));

    // Shapes known to the router, by net.
    let mut li: Vec<RShape> = vec![];
    let push = |v: &mut Vec<RShape>, r: Rect, net: &str| v.push(RShape { layer: RLayer::Li1, rect: r, net: net.into() });
    push(&mut li, Rect::new(0, -crate::template::RAIL_LI1_HALF, w, crate::template::RAIL_LI1_HALF), "VGND");
    push(&mut li, Rect::new(0, ROW_HEIGHT - crate::template::RAIL_LI1_HALF, w, ROW_HEIGHT + crate::template::RAIL_LI1_HALF), "VPWR");

    // Source/drain contacts and their straps.
    let mut terminals: std::collections::BTreeMap<String, Vec<Vec<Rect>>> = Default::default();
    // (column cut's left x, n row, net, strap) for the planned X4 wiring.
    let mut straps: Vec<(i64, bool, String, Rect)> = vec![];
    for i in 0..=g {
        for (row, diff, is_n) in [(&pl.n, ndiff, true), (&pl.p, pdiff, false)] {
            let net = row[i].left().to_string();
            if !contacted(&row[i]) {
                continue;
            }
            let cx = col_x(i);
            let room = Rect::new(cx, diff.y0 + v_enc, cx + cut, diff.y1 - v_enc);
            let want = t.cuts_wanted();
            let cuts = cut_row(room, cut, rules["licon.space"], want);
            if cuts.is_empty() {
                return Err(format!("{name}: no cut fits column {i}"));
            }
            // Rails: cuts toward the rail; others toward the gap (routing side).
            let toward_rail = rails(&net);
            let n = cuts.len() as i64;
            let span_h = n * cut + (n - 1) * rules["licon.space"];
            let y_start = match (is_n, toward_rail) {
                (true, true) | (false, false) => room.y0,
                (true, false) | (false, true) => room.y1 - span_h,
            };
            let y_start = y_start / tech::GRID_NM * tech::GRID_NM;
            let cuts: Vec<Rect> =
                (0..n).map(|k| Rect::new(cx, y_start + k * (cut + rules["licon.space"]), cx + cut, y_start + k * (cut + rules["licon.space"]) + cut)).collect();
            let span = geom::bbox_of(&cuts).unwrap();
            for c in &cuts {
                t.draw(Layer::Licon, *c);
            }
            let rail_li = crate::template::RAIL_LI1_HALF;
            let strap = match net.as_str() {
                "VGND" => Rect::new(cx, 0, cx + cut, span.y1 + li_end),
                "VPWR" => Rect::new(cx, span.y0 - li_end, cx + cut, ROW_HEIGHT),
                _ => {
                    // li.5 along the strap if that stays clear of the rails, else sideways.
                    let long = Rect::new(cx, span.y0 - li_end, cx + cut, span.y1 + li_end);
                    if long.y0 - rail_li >= space && ROW_HEIGHT - rail_li - long.y1 >= space {
                        long
                    } else {
                        Rect::new(cx - li_end, span.y0, cx + cut + li_end, span.y1)
                    }
                }
            };
            push(&mut li, strap, &net);
            straps.push((cx, is_n, net.clone(), strap));
            if !rails(&net) {
                terminals.entry(net.clone()).or_default().push(vec![strap]);
            }
        }
    }

    let plan = if planned(f, drive) && !li_only { Some(X4Plan::new(f, rules)?) } else { None };
    if let Some(p) = &plan {
        for (r, net) in p.li1(&straps, rules) {
            push(&mut li, r, &net);
        }
    }

    // Gate pads; their li1 stays this far inside the cell edges.
    let li_margin = margin / 2 + 20;
    let pad_cut_y = (PAD_CUT_Y0, PAD_CUT_Y0 + cut);
    let mut pad_li_candidates: Vec<(String, Vec<Rect>, Vec<Rect>)> = vec![];
    for &(a, b) in &runs {
        let input = pl.gates[a].clone();
        let (px0, px1) = if a == b {
            (gx[a] - stick[a].0, gx[a] + GATE_L + stick[a].1)
        } else {
            (gx[a], gx[b] + GATE_L)
        };
        // Pushed out: the row's first and last pads reach toward the cell
        // edges with their cuts at the far end, leaving the middle of the
        // gap to the output (li1 and poly kept off the neighbour's half).
        let end = if !pads_out || runs.len() < 2 { None } else if a == runs[0].0 { Some(true) } else if b == runs[runs.len() - 1].1 { Some(false) } else { None };
        let poly_edge = (rules["poly.space"] + 1) / 2;
        let lim = (li_margin + li_end).max(poly_edge + pe);
        let lim = (lim + tech::GRID_NM - 1) / tech::GRID_NM * tech::GRID_NM;
        let (px0, px1) = match end {
            Some(true) => (px0.min(lim - pe), px1),
            Some(false) => (px0, px1.max(w - lim + pe)),
            None => (px0, px1),
        };
        let room = Rect::new(px0 + pe, pad_cut_y.0, px1 - pe, pad_cut_y.1);
        let place_cuts = |want: usize| {
            let cuts = cut_row(room, cut, rules["licon.space"], want);
            match (end, geom::bbox_of(&cuts)) {
                (Some(left), Some(sp)) => {
                    let dx = if left { room.x0 - sp.x0 } else { room.x1 - sp.x1 };
                    cuts.iter().map(|c| Rect::new(c.x0 + dx, c.y0, c.x1 + dx, c.y1)).collect()
                }
                _ => cuts,
            }
        };
        let mut cuts = place_cuts(t.cuts_wanted());
        // Planned X4: a bar crossed by the output takes fewer cuts (one is
        // centred between the crossings) when its li1 would touch them.
        if plan.is_some() {
            for want in (1..=t.cuts_wanted()).rev() {
                cuts = place_cuts(want);
                let Some(sp) = geom::bbox_of(&cuts) else { break };
                let opts = [Rect::new(sp.x0 - li_end, sp.y0, sp.x1 + li_end, sp.y1), Rect::new(sp.x0, sp.y0 - li_end, sp.x1, sp.y1 + li_end)];
                if opts.iter().any(|r| li.iter().filter(|s| s.net != input).all(|s| r.distance(&s.rect) >= space as f64)) {
                    break;
                }
            }
        }
        if cuts.is_empty() {
            return Err(format!("{name}: gate pad {input} has no room"));
        }
        let span = geom::bbox_of(&cuts).unwrap();
        t.draw(Layer::Poly, Rect::new(px0, span.y0 - pe_dir, px1, span.y1 + pe_dir));
        for c in &cuts {
            t.draw(Layer::Licon, *c);
        }
        // li1 over the pad: li.5 sideways or up/down, whichever clears its neighbours.
        let side = Rect::new(span.x0 - li_end, span.y0, span.x1 + li_end, span.y1);
        let updown = Rect::new(span.x0, span.y0 - li_end, span.x1, span.y1 + li_end);
        pad_li_candidates.push((input, vec![side, updown], cuts));
    }
    let mut pads: Vec<(String, Rect, Vec<Rect>)> = vec![];
    let clear = |r: &Rect, net: &str, shapes: &[RShape]| {
        shapes.iter().filter(|s| s.layer == RLayer::Li1 && s.net != net).all(|s| r.distance(&s.rect) >= space as f64)
            && r.x0 >= li_margin
            && r.x1 <= w - li_margin
    };
    for (input, options, _) in &pad_li_candidates {
        let pref: Vec<&Rect> = if prefer_updown { options.iter().rev().collect() } else { options.iter().collect() };
        let chosen = pref.into_iter().find(|r| clear(r, input, &li)).ok_or_else(|| {
            if std::env::var("WICKTAP_PAD_DEBUG").is_ok() {
                for o in options {
                    for s in li.iter().filter(|s| s.net != *input && o.distance(&s.rect) < space as f64) {
                        eprintln!("pad {input} {o:?} hits {} {:?} (w {w})", s.net, s.rect);
                    }
                }
            }
            format!("pad li1 for {input} collides (extra gap {extra})")
        })?;
        let cuts_of_chosen = pad_li_candidates.iter().find(|c| c.1.contains(chosen)).map(|c| c.2.clone()).unwrap_or_default();
        // Stretched: the row's first pad reaches left toward the cell edge, as far as it stays
        // clear, so that a block router's via on this pin lands away from the output's (minimum
        // inv_1: A's via next to Y's held detailed routing 11 iterations, ~500 CPU s, in the block).
        let mut chosen = *chosen;
        if first_to_edge && pads.is_empty() {
            let mut x0 = (li_margin + tech::GRID_NM - 1) / tech::GRID_NM * tech::GRID_NM;
            while x0 < chosen.x0 && !clear(&Rect::new(x0, chosen.y0, chosen.x1, chosen.y1), input, &li) {
                x0 += tech::GRID_NM;
            }
            chosen.x0 = x0.min(chosen.x0);
        }
        push(&mut li, chosen, input);
        terminals.entry(input.clone()).or_default().push(vec![chosen]);
        pads.push((input.clone(), chosen, cuts_of_chosen));
    }

    // Route every net with more than one terminal.
    let rr = RouteRules {
        li_width: rules["li.width"],
        li_space: space,
        m1_width: 290,
        m1_space: rules["met1.space"],
        m1_via_pad: 290,
        mcon: rules["mcon.size"],
    };
    let li_keep = rules["li.space"] / 2 + rr.li_width / 2;
    let m1_keep = rules["met1.space"] / 2 + rr.m1_via_pad / 2;
    let mut router = Router {
        rules: rr,
        bounds: [
            Rect::new(li_keep, 0, w - li_keep, ROW_HEIGHT),
            if li_only { Rect::new(0, 0, 0, 0) } else { Rect::new(m1_keep, crate::template::RAIL_MET1_HALF + rules["met1.space"] + rr.m1_via_pad / 2, w - m1_keep, ROW_HEIGHT - crate::template::RAIL_MET1_HALF - rules["met1.space"] - rr.m1_via_pad / 2) },
        ],
        shapes: li.clone(),
        met1_step: 3,
        via_cost: 400,
        bend_cost: 30,
        step,
    };
    router.shapes.push(RShape { layer: RLayer::Met1, rect: Rect::new(0, -240, w, 240), net: "VGND".into() });
    router.shapes.push(RShape { layer: RLayer::Met1, rect: Rect::new(0, ROW_HEIGHT - 240, w, ROW_HEIGHT + 240), net: "VPWR".into() });
    // Pin access: a block router drops an L1M1 via (mcon + met1 pad) on each
    // pin. Keep that pad's met1 footprint, centred on one terminal of every
    // input and of Y, free, so the router keeps met1.space from it.
    let via_pad = |r: &Rect| {
        let c = r.centre();
        let [wide, tall] = crate::access::via_pads(c.x, c.y, rules);
        if r.width() >= r.height() { wide } else { tall }
    };
    let pin_nets: Vec<String> = terminals.keys().filter(|n| f.inputs().contains(&n.as_str()) || n.as_str() == "Y").cloned().collect();
    // Which pins get a keepout: all (Pick), or none at first (Off); a pin
    // found blocked after routing gets one and the cell is routed again.
    let mut kept: std::collections::BTreeSet<String> = match keepout {
        Keepout::Pick(_) => pin_nets.iter().cloned().collect(),
        Keepout::Off | Keepout::LiOnly => Default::default(),
    };
    let access = "(pin access)";
    let mut order: Vec<String> = terminals.iter().filter(|(_, v)| v.len() > 1).map(|(k, _)| k.clone()).collect();
    // Output first, then the nets with most terminals; on failure the
    // failing net moves to the front and everything is routed again.
    order.sort_by_key(|n| (n != "Y", std::cmp::Reverse(terminals[n].len()), n.clone()));
    let plain = router.shapes.clone();
    if let Some(p) = &plan {
        router.shapes.extend(p.wires(&straps, &pads, w, rules)?);
        kept.clear();
    }
    while plan.is_none() {
        let keep_shapes: Vec<RShape> = pin_nets
            .iter()
            .enumerate()
            .filter(|(_, n)| kept.contains(*n))
            .filter_map(|(i, n)| match keepout {
                Keepout::Pick(mask) if mask >> i & 1 == 1 => terminals[n].last(),
                _ => terminals[n].first(),
            })
            .filter_map(|t| t.first())
            .map(|r| RShape { layer: RLayer::Met1, rect: via_pad(r), net: access.into() })
            .collect();
        let base_shapes: Vec<RShape> = plain.iter().cloned().chain(keep_shapes).collect();
        let mut tries = 0;
        loop {
            router.shapes = base_shapes.clone();
            let failed = order.iter().position(|net| router.route(net, &terminals[net]).is_err());
            match failed {
                None => break,
                Some(i) if tries < order.len() && i > 0 => {
                    let n = order.remove(i);
                    order.insert(0, n);
                    tries += 1;
                }
                Some(i) => return Err(format!("no li1/met1 route for net {} (extra gap {extra})", order[i])),
            }
        }
        // Pins a via cannot reach (li1 only, every spot near other met1).
        let met1: Vec<Rect> = router.shapes.iter().filter(|s| s.layer == RLayer::Met1 && s.net != access).map(|s| s.rect).collect();
        let li_pins: Vec<(String, Vec<Rect>)> = pin_nets
            .iter()
            .filter(|n| !router.shapes.iter().any(|s| s.layer == RLayer::Met1 && s.net == **n))
            .map(|n| (n.clone(), router.shapes.iter().filter(|s| s.layer == RLayer::Li1 && s.net == *n).map(|s| s.rect).collect()))
            .collect();
        let blocked: Vec<String> = crate::access::unreachable(&li_pins, &met1, w, rules).into_iter().filter(|n| !kept.contains(n)).collect();
        if blocked.is_empty() {
            break;
        }
        kept.extend(blocked);
    }

    // Emit every li1/met1/mcon shape; pins are the li1 of each port net.
    router.shapes.retain(|s| s.net != access);
    let rails_now = [
        Rect::new(0, -crate::template::RAIL_LI1_HALF, w, crate::template::RAIL_LI1_HALF),
        Rect::new(0, ROW_HEIGHT - crate::template::RAIL_LI1_HALF, w, ROW_HEIGHT + crate::template::RAIL_LI1_HALF),
        Rect::new(0, -240, w, 240),
        Rect::new(0, ROW_HEIGHT - 240, w, ROW_HEIGHT + 240),
    ];
    flush_jogs(&mut router.shapes, &rails_now);
    self_check(&router.shapes, rules).map_err(|e| format!("{e} (extra gap {extra})"))?;

    let rail_rects = [
        Rect::new(0, -crate::template::RAIL_LI1_HALF, w, crate::template::RAIL_LI1_HALF),
        Rect::new(0, ROW_HEIGHT - crate::template::RAIL_LI1_HALF, w, ROW_HEIGHT + crate::template::RAIL_LI1_HALF),
        Rect::new(0, -240, w, 240),
        Rect::new(0, ROW_HEIGHT - 240, w, ROW_HEIGHT + 240),
    ];
    for s in &router.shapes {
        let layer = match s.layer {
            RLayer::Li1 => Layer::Li1,
            RLayer::Met1 => Layer::Met1,
            RLayer::Mcon => Layer::Mcon,
        };
        if rail_rects.contains(&s.rect) {
            continue; // the template's rails
        }
        t.draw(layer, s.rect);
        if layer == Layer::Li1 && (f.inputs().contains(&s.net.as_str()) || s.net == "Y") {
            let dir = if s.net == "Y" { PinDir::Output } else { PinDir::Input };
            t.pin(&s.net, dir, PinUse::Signal, Layer::Li1, s.rect);
        }
    }
    // A pin net's own met1 is part of its pin (a router may land there).
    for s in router.shapes.iter().filter(|s| s.layer == RLayer::Met1 && (f.inputs().contains(&s.net.as_str()) || s.net == "Y")) {
        if !rail_rects.contains(&s.rect) {
            t.pin_met1(&s.net, s.rect);
        }
    }

    // The circuit, read off the placement.
    let (nd, pd) = place::devices(pl);
    let mut c = Circuit::new(&[f.inputs(), &["Y", "VGND", "VNB", "VPB", "VPWR"]].concat());
    for m in &nd {
        c.device(Model::Nfet01v8, &m.a, &m.gate, &m.b, "VNB", sz.wn, GATE_L);
    }
    for m in &pd {
        c.device(Model::Pfet01v8Hvt, &m.a, &m.gate, &m.b, "VPB", sz.wp, GATE_L);
    }
    t.cell.circuit = c;
    t.cell.function = Function::Logic(f.expr());
    let cell = t.finish();
    let met1: Vec<Rect> = cell.layout.on(Lp::draw(Layer::Met1)).copied().collect();
    let blocked = crate::access::unreachable(&crate::access::signal_pins(&cell), &met1, w, rules);
    if !blocked.is_empty() {
        return Err(format!("pins {} have no via spot (extra gap {extra})", blocked.join(",")));
    }
    Ok(cell)
}

/// AOI21/OAI21 X2 and X4 are drawn from one grouped placement with planned
/// wiring instead of the maze router (which, net by net, never routed Y for
/// X4, and for X2 found nothing under 11 sites).
fn planned(f: Func, drive: u32) -> bool {
    matches!(drive, 2 | 4) && matches!(f, Func::Aoi21 | Func::Oai21)
}

/// The grouped order: the A-stacks mirrored in pairs, then the B1 devices
/// (X4: a b b a a b b a B1 B1 B1 B1; X2: a b b a B1 B1). Stack row (aoi N,
/// oai P): rail, a, s_0, b, Y, b, s_1, a, rail, ... then rail -B1- Y -B1-
/// rail ...; the other row alternates its shared node q (aoi p, oai m: the
/// copies' node merged) with its rail and, under B1, with Y. Y is in both
/// rows at the B1 columns between B1 gates, so it crosses the gap there in
/// li1; every other connection is a met1 track (`X4Plan`).
pub fn grouped(f: Func, drive: u32) -> Placement {
    let (a, b, rs, rq, q, s) = match f {
        Func::Aoi21 => ("A2", "A1", "VGND", "VPWR", "p", "m"),
        _ => ("A1", "A2", "VPWR", "VGND", "m", "p"),
    };
    let node = |n: &str| Slot::Node(n.to_string());
    let pairs = drive as usize / 2;
    let mut gates: Vec<&str> = (0..pairs).flat_map(|_| [a, b, b, a]).collect();
    gates.extend(std::iter::repeat("B1").take(drive as usize));
    let mut stack: Vec<String> = vec![rs.into()];
    let mut other: Vec<String> = vec![q.into()];
    for k in 0..pairs {
        stack.extend([format!("{s}_{}", 2 * k), "Y".into(), format!("{s}_{}", 2 * k + 1), rs.into()]);
        other.extend([rq.into(), q.into(), rq.into(), q.into()]);
    }
    for k in 0..drive {
        stack.push(if k % 2 == 0 { "Y".into() } else { rs.into() });
        other.push(if k % 2 == 0 { "Y".into() } else { q.into() });
    }
    let gates = gates.iter().map(|g| g.to_string()).collect();
    let stack: Vec<Slot> = stack.iter().map(|n| node(n)).collect();
    let other: Vec<Slot> = other.iter().map(|n| node(n)).collect();
    let (n, p) = if f == Func::Aoi21 { (stack, other) } else { (other, stack) };
    Placement { gates, n, p }
}

/// NAND2/NOR2 X2/X4 grouped: every A gate, then every B gate, so each input
/// is one poly bar (no input wiring). The parallel row alternates rail and Y
/// (`rail_first`: a rail at the ends); the series row is q -A- Y -A- q ...
/// q -B- rail -B- q with one shared node q (nand m, nor p).
pub fn grouped_two(f: Func, drive: u32, rail_first: bool) -> Placement {
    let (rpar, rser, q) = if f == Func::Nor2 { ("VGND", "VPWR", "p") } else { ("VPWR", "VGND", "m") };
    let d = drive as usize;
    let node = |n: &str| Slot::Node(n.to_string());
    let gates: Vec<String> = (0..2 * d).map(|i| if i < d { "A".into() } else { "B".into() }).collect();
    let par: Vec<Slot> = (0..=2 * d).map(|i| node(if (i % 2 == 0) == rail_first { rpar } else { "Y" })).collect();
    let ser: Vec<Slot> = (0..=2 * d).map(|i| node(if i % 2 == 0 { q } else if i < d { "Y" } else { rser })).collect();
    let (n, p) = if f == Func::Nor2 { (par, ser) } else { (ser, par) };
    Placement { gates, n, p }
}

/// The met1 tracks of the planned X4 (y ranges, nm), bottom to top for aoi21:
/// Y trunk over the n row, the lower input strap, the gate pads' via pads,
/// the upper input strap, the q trunk; oai21 swaps the trunks (q low, Y
/// high). Each strap sits met1.space from the via pads it passes.
struct X4Plan {
    y_trunk: (i64, i64),
    q_trunk: (i64, i64),
    low: (i64, i64),
    up: (i64, i64),
    /// Net of the row-alternating node, the stack row (n for aoi21), and
    /// the inputs on the lower and the upper strap.
    q: &'static str,
    stack_n: bool,
    inputs: [&'static str; 2],
}

impl X4Plan {
    fn new(f: Func, rules: &Rules) -> Result<X4Plan, String> {
        let (s, mc) = (rules["met1.space"], rules["mcon.size"]);
        let sw = rules["met1.width"];
        // A trunk carries mcons with met1.enc_mcon above and below.
        let tw = mc + 2 * rules["met1.enc_mcon"];
        let cut_c = PAD_CUT_Y0 + rules["licon.size"] / 2;
        let via = (cut_c - mc / 2 - rules["met1.enc_mcon"], cut_c + mc / 2 + rules["met1.enc_mcon"]);
        let low = (via.0 - s - sw, via.0 - s);
        let up = (via.1 + s, via.1 + s + sw);
        let (lo_lim, hi_lim) = (crate::template::RAIL_MET1_HALF + s, ROW_HEIGHT - crate::template::RAIL_MET1_HALF - s);
        let p = if f == Func::Aoi21 {
            X4Plan { y_trunk: (lo_lim, lo_lim + tw), q_trunk: (up.1 + s, up.1 + s + tw), low, up, q: "p", stack_n: true, inputs: ["A2", "A1"] }
        } else {
            X4Plan { y_trunk: (hi_lim - tw, hi_lim), q_trunk: (low.0 - s - tw, low.0 - s), low, up, q: "m", stack_n: false, inputs: ["A2", "A1"] }
        };
        let mut ys = [p.y_trunk, p.q_trunk, p.low, p.up];
        ys.sort();
        if ys[0].0 < lo_lim || ys[3].1 > hi_lim || ys.windows(2).any(|w| w[1].0 - w[0].1 < s) {
            return Err(format!("X4 met1 tracks do not fit between the rails: {ys:?}"));
        }
        Ok(p)
    }

    fn mcon_at(cx: i64, y: (i64, i64), rules: &Rules) -> Rect {
        let c = (y.0 + y.1) / 2;
        let h = rules["mcon.size"] / 2;
        Rect::new(cx, c - h, cx + rules["mcon.size"], c + h)
    }

    /// Straps that take a trunk mcon: Y in the stack row, q in the other.
    fn tapped<'a>(&self, straps: &'a [(i64, bool, String, Rect)]) -> Vec<(&'a (i64, bool, String, Rect), (i64, i64))> {
        straps
            .iter()
            .filter_map(|st| {
                if st.2 == "Y" && st.1 == self.stack_n {
                    Some((st, self.y_trunk))
                } else if st.2 == self.q && st.1 != self.stack_n {
                    Some((st, self.q_trunk))
                } else {
                    None
                }
            })
            .collect()
    }

    /// li1 drawn before the gate pads: straps stretched over their trunk's
    /// mcon, and Y straight across the gap where both rows have it.
    fn li1(&self, straps: &[(i64, bool, String, Rect)], rules: &Rules) -> Vec<(Rect, String)> {
        let cut = rules["licon.size"];
        let mut out = vec![];
        for (st, y) in self.tapped(straps) {
            let m = Self::mcon_at(st.0, y, rules);
            out.push((Rect::new(st.0, st.3.y0.min(m.y0), st.0 + cut, st.3.y1.max(m.y1)), st.2.clone()));
        }
        for a in straps.iter().filter(|s| s.2 == "Y" && s.1) {
            if let Some(b) = straps.iter().find(|s| s.2 == "Y" && !s.1 && s.0 == a.0) {
                out.push((Rect::new(a.0, a.3.y0, a.0 + cut, b.3.y1), "Y".into()));
            }
        }
        out
    }

    /// met1 and mcons: the two trunks with an mcon on every tapped strap,
    /// and per stacked input a strap joined by a stub to an mcon on each pad.
    fn wires(&self, straps: &[(i64, bool, String, Rect)], pads: &[(String, Rect, Vec<Rect>)], w: i64, rules: &Rules) -> Result<Vec<RShape>, String> {
        let (ex, ey) = (rules["met1.enc_mcon_dir"], rules["met1.enc_mcon"]);
        let edge = rules["met1.space"] / 2;
        let mut out = vec![];
        let shape = |layer, rect, net: &str| RShape { layer, rect, net: net.into() };
        for (net, y) in [("Y", self.y_trunk), (self.q, self.q_trunk)] {
            let ms: Vec<Rect> = self.tapped(straps).into_iter().filter(|(st, _)| st.2 == net).map(|(st, _)| Self::mcon_at(st.0, y, rules)).collect();
            let (Some(x0), Some(x1)) = (ms.iter().map(|m| m.x0).min(), ms.iter().map(|m| m.x1).max()) else {
                return Err(format!("X4 plan: no {net} strap to tap"));
            };
            if x0 - ex < edge || x1 + ex > w - edge {
                return Err(format!("X4 plan: {net} trunk reaches the cell edge"));
            }
            out.push(shape(RLayer::Met1, Rect::new(x0 - ex, y.0, x1 + ex, y.1), net));
            out.extend(ms.into_iter().map(|m| shape(RLayer::Mcon, m, net)));
        }
        for (input, y) in [(self.inputs[0], self.low), (self.inputs[1], self.up)] {
            let mut vias = vec![];
            // One pad (X2's bar) gets its strap too: boxed in by the other
            // straps, its li1 alone has no via spot; the met1 is its pin.
            for (_, _, cuts) in pads.iter().filter(|p| p.0 == input) {
                // The mcon sits on the pad's middle cut (the li1 covers every cut).
                let c = cuts[cuts.len() / 2];
                let v = Rect::new(c.x0 - ex, c.y0 - ey, c.x1 + ex, c.y1 + ey);
                out.push(shape(RLayer::Mcon, c, input));
                out.push(shape(RLayer::Met1, v, input));
                let stub = if y.1 <= v.y0 { Rect::new(v.x0, y.0, v.x1, v.y0) } else { Rect::new(v.x0, v.y1, v.x1, y.1) };
                out.push(shape(RLayer::Met1, stub, input));
                vias.push(v);
            }
            let x0 = vias.iter().map(|v| v.x0).min().unwrap();
            let x1 = vias.iter().map(|v| v.x1).max().unwrap();
            out.push(shape(RLayer::Met1, Rect::new(x0, y.0, x1, y.1), input));
        }
        Ok(out)
    }
}

/// Where a wire meets a same-net shape with parallel edges a few nm apart,
/// square the pair up (grow both to the outer edge): a 5-20 nm jog is a
/// width/notch error in both DRC decks. Shapes before `fixed` (rails) stay.
/// Then drop shapes covered by another of the same net and layer.
fn flush_jogs(shapes: &mut Vec<RShape>, rails: &[Rect]) {
    const JOG: i64 = 25;
    for _ in 0..4 {
        let mut changed = false;
        for i in 0..shapes.len() {
            for j in 0..shapes.len() {
                if i == j || shapes[i].layer != shapes[j].layer || shapes[i].net != shapes[j].net || rails.contains(&shapes[i].rect) {
                    continue;
                }
                let (a, b) = (shapes[i].rect, shapes[j].rect);
                if !a.touches(&b) && !a.overlaps(&b) {
                    continue;
                }
                let mut na = a;
                let close = |p: i64, q: i64| p != q && (p - q).abs() <= JOG;
                // Only square up along the side where they overlap across.
                let over_x = a.x0.max(b.x0) < a.x1.min(b.x1);
                let over_y = a.y0.max(b.y0) < a.y1.min(b.y1);
                if over_x && close(a.y0, b.y0) { na.y0 = a.y0.min(b.y0); }
                if over_x && close(a.y1, b.y1) { na.y1 = a.y1.max(b.y1); }
                if over_y && close(a.x0, b.x0) { na.x0 = a.x0.min(b.x0); }
                if over_y && close(a.x1, b.x1) { na.x1 = a.x1.max(b.x1); }
                if na != a {
                    shapes[i].rect = na;
                    changed = true;
                }
            }
        }
        if !changed {
            break;
        }
    }
    let snapshot = shapes.clone();
    let mut keep = vec![true; shapes.len()];
    for i in 0..snapshot.len() {
        for j in 0..snapshot.len() {
            if i != j && keep[j] && snapshot[i].layer == snapshot[j].layer && snapshot[i].net == snapshot[j].net
                && snapshot[j].rect.contains(&snapshot[i].rect) && (snapshot[i].rect != snapshot[j].rect || i > j)
                && snapshot[i].layer != RLayer::Mcon
            {
                keep[i] = false;
                break;
            }
        }
    }
    let mut k = 0;
    shapes.retain(|_| { k += 1; keep[k - 1] });
}

/// The spacing rules a router can break, checked on the finished shapes:
/// any two rectangles of a layer that do not touch must clear its spacing
/// (same net too: a closer same-net pair is a notch).
/// The router's own spacing/notch check (also used by the spare cluster).
pub fn check_shapes(shapes: &[RShape], rules: &Rules) -> Result<(), String> {
    self_check(shapes, rules)
}

fn self_check(shapes: &[RShape], rules: &Rules) -> Result<(), String> {
    for (layer, space) in [(RLayer::Li1, rules["li.space"]), (RLayer::Met1, rules["met1.space"]), (RLayer::Mcon, rules["mcon.space"])] {
        let rs: Vec<&RShape> = shapes.iter().filter(|s| s.layer == layer).collect();
        for i in 0..rs.len() {
            for j in i + 1..rs.len() {
                let (a, b) = (&rs[i].rect, &rs[j].rect);
                if a == b || (a.touches(b) && rs[i].net == rs[j].net && layer != RLayer::Mcon) {
                    continue;
                }
                if a.overlaps(b) && rs[i].net == rs[j].net {
                    continue;
                }
                let d = a.distance(b);
                let need = if rs[i].net == rs[j].net && layer == RLayer::Li1 { rules["li.notch"] } else { space };
                if d < need as f64 {
                    if std::env::var("WICKTAP_SELFCHECK_DEBUG").is_ok() {
                        for s in shapes.iter().filter(|s| s.net == rs[i].net) {
                            eprintln!("  {:?} {:?} {}", s.layer, s.rect, s.net);
                        }
                    }
                    return Err(format!("self-check: {layer:?} {} {:?} and {} {:?} are {d:.0} nm apart", rs[i].net, a, rs[j].net, b));
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_listed_gate_builds_in_both_profiles() {
        let table = tech::RuleTable::load().unwrap();
        for p in tech::Profile::ALL {
            let r = table.profile(p);
            for name in crate::CELL_NAMES.iter().filter(|n| Func::ALL.iter().any(|f| n.contains(&format!("__{}_", f.stem())))) {
                let c = crate::build(name, &r).unwrap_or_else(|e| panic!("{p}: {e}"));
                assert!(c.sites >= 2 && !c.circuit.devices.is_empty(), "{}", c.name);
            }
        }
    }

    #[test]
    fn grouped_is_copies_of_the_network() {
        // Device multiset of the placement, private stack nodes (s_k) and the
        // merged node q read as their base name, equals the X1 network xN.
        for (f, d) in [(Func::Aoi21, 2), (Func::Oai21, 2), (Func::Aoi21, 4), (Func::Oai21, 4), (Func::Nand2, 2), (Func::Nor2, 4)] {
            let base = |n: &str| n.split('_').next().unwrap().to_string();
            let key = |m: &place::Mos| {
                let (a, b) = (base(&m.a), base(&m.b));
                (m.gate.clone(), a.clone().min(b.clone()), a.max(b))
            };
            let pl = if matches!(f, Func::Nand2 | Func::Nor2) { grouped_two(f, d, d == 2) } else { grouped(f, d) };
            let (n, p) = place::devices(&pl);
            let net = f.network();
            for (got, want) in [(n, net.n), (p, net.p)] {
                let mut g: Vec<_> = got.iter().map(key).collect();
                let mut w: Vec<_> = want.iter().flat_map(|m| std::iter::repeat(key(m)).take(d as usize)).collect();
                g.sort();
                w.sort();
                assert_eq!(g, w, "{} x{d}", f.stem());
            }
            assert!(pl.n.iter().chain(&pl.p).all(|s| matches!(s, Slot::Node(_))));
        }
    }

    #[test]
    fn a_fresh_search_gives_the_recorded_choice_line() {
        // Cells whose search takes well under a second; the whole table is
        // `wicktap choices --profile all` (minutes on every core).
        let table = tech::RuleTable::load().unwrap();
        let table_lines: Vec<&str> =
            include_str!("gate.rs").lines().skip_while(|l| !l.starts_with("pub const CHOICES")).skip(1).take_while(|l| *l != "];").collect();
        assert_eq!(table_lines.len(), CHOICES.len());
        for (f, d, p) in [(Func::Inv, 1, tech::Profile::Relaxed), (Func::Inv, 2, tech::Profile::Minimum)] {
            let line = choice_line(f, d, &table.profile(p));
            assert!(table_lines.contains(&line.as_str()), "not in gate::CHOICES: {line}");
            let recorded = CHOICES.iter().filter(|c| c.0 == f.stem() && c.1 == d && c.2 == p.name()).count();
            assert_eq!(recorded, 1, "{} x{d} {p}", f.stem());
        }
    }

    #[test]
    fn truth_tables() {
        assert!(Func::Aoi21.eval(&[false, true, false]));
        assert!(!Func::Aoi21.eval(&[true, true, false]));
        assert!(!Func::Oai21.eval(&[true, false, true]));
    }
}
