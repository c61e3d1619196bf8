//! Decoupling capacitors: an nfet with its gate on VPWR and source/drain on
//! VGND, and a pfet (hvt, as hd) with its gate on VGND and source/drain on VPWR.
//! Both are inverted MOS capacitors between the rails.
//!
//! The geometry is a family with four parameters (`DecapParams`), so the sizing
//! flow (`wicktap decap-candidates`, flows/decap) can enumerate every variant
//! and the library cells use the one the enumeration chose (`CHOSEN`).
//!
//! Layout, left to right: a contact column, a gate of length L, a contact
//! column, ... (`fingers` gates); the same x grid on the ndiff row (bottom) and
//! the pdiff row (top). Gate contacts sit in the gap between the two rows:
//!
//! * `Style::Interleaved` (kit-like): pads alternate p, n, p ... over the
//!   columns; inside each gate the gap is split in two halves poly.2 apart, the
//!   nfet's poly rising into the half next to its pad and the pfet's poly
//!   falling into the other. The pads' cut rows are at different heights so the
//!   gap is only licon.14 + cut + licon.8 + poly.2 + poly.8 tall. Needs
//!   L >= 2 poly.1 + poly.2.
//! * `Style::Bars`: a full-length nfet gate bar low in the gap and a pfet gate
//!   bar high in the gap, poly.2 apart vertically; works for any L but the gap
//!   is two cut rows tall.
//!
//! * `Style::EndPads`: one finger per row, contacted on one side only; the
//!   gate covers the other end of its diffusion and its pad sits in the gap
//!   beyond that end, over the other row's contact column (the nfet's at the
//!   right, the pfet's at the left). The gap then holds no gate poly, so both
//!   diffusions reach the template's implant and well edges (the widest W);
//!   each row pays the pad and poly.2 in x instead.
//!
//! * `Style::PPlate`: a pfet only, as one plate with its channel along y: the
//!   gate covers the bottom end of a diffusion that spans the cell between the
//!   poly end caps (W = cell width - 2 (poly edge + poly.8)), from the nwell and
//!   psdm edges up to half a diffusion spacing below the VPWR edge; one row of
//!   S/D cuts along x next to the VPWR rail; the gate pad (a row of cuts along x)
//!   hangs from the plate into the npc strip, licon.9 below the diffusion. No
//!   nfet, so no second pad: for widths too narrow to hold two multi-cut gate
//!   pads (3 sites with two cuts per pad, relaxed) this is the one layout whose
//!   pad costs no diffusion. `l` is the plate's gate length (one-sided gate:
//!   Magic's std-cell diff/tap.2 wants L >= 0.36 um, like the end-pad rows).
//!
//! Each pad's li1 joins the opposite device's contact column (nfet gate -> a
//! pfet column strap -> VPWR; pfet gate -> an nfet column strap -> VGND); the
//! plate's pad li1 runs straight down to the VGND rail.

use crate::template::{cut_row, Class, Function, Template, Wells, NPC_Y, NSDM_Y, NWELL_Y, PSDM_Y, ROW_HEIGHT, SITE_WIDTH};
use crate::{Circuit, Model, StdCell};
use geom::Rect;
use tech::{Layer, Rules};

/// Poly stays this far from the cell's top/bottom edge: with the mirrored
/// row's poly at the same distance the two are poly.2 (0.21 um) apart, as hd.
const POLY_EDGE: i64 = 105;
/// Gate-pad cuts are enclosed by licon.8a (0.08) along x, where the pad is
/// long; along y the plain licon.8 (0.05) keeps the gap short.
const PAD_ALONG_X: bool = true;
/// Widths (sites) the library carries.
pub const SITES: std::ops::RangeInclusive<u32> = 3..=12;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Style {
    Interleaved,
    Bars,
    EndPads,
    PPlate,
}

impl Style {
    pub fn tag(self) -> &'static str {
        match self {
            Style::Interleaved => "i",
            Style::Bars => "b",
            Style::EndPads => "e",
            Style::PPlate => "p",
        }
    }
}

/// One point of the design space.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct DecapParams {
    pub sites: u32,
    pub style: Style,
    pub fingers: u32,
    /// Gate length, nm.
    pub l: i64,
    /// S/D cuts per contact column (per diffusion strip connection).
    pub cuts: u32,
}

impl DecapParams {
    pub fn name(&self) -> String {
        format!("cand_w{}_{}_f{}_l{}_c{}", self.sites, self.style.tag(), self.fingers, self.l, self.cuts)
    }
}

/// The candidate the sizing flow chose per profile and width (reports/decap-sizing.md):
/// (profile, sites, style, fingers, L nm, cuts per column).
pub const CHOSEN: &[(&str, u32, Style, u32, i64, u32)] = &[
    ("minimum", 3, Style::EndPads, 1, 560, 1),
    ("minimum", 4, Style::EndPads, 1, 1020, 1),
    ("minimum", 5, Style::EndPads, 1, 1480, 1),
    ("minimum", 6, Style::EndPads, 1, 1940, 1),
    ("minimum", 7, Style::EndPads, 1, 2400, 1),
    ("minimum", 8, Style::EndPads, 1, 2860, 1),
    ("minimum", 9, Style::EndPads, 1, 3320, 1),
    ("minimum", 10, Style::EndPads, 1, 3780, 1),
    ("minimum", 11, Style::EndPads, 1, 4240, 1),
    ("minimum", 12, Style::EndPads, 1, 4700, 1),
    ("relaxed", 3, Style::PPlate, 1, 795, 2),
    ("relaxed", 4, Style::Interleaved, 1, 920, 2),
    ("relaxed", 5, Style::Interleaved, 1, 1380, 2),
    ("relaxed", 6, Style::Interleaved, 1, 1840, 2),
    ("relaxed", 7, Style::Interleaved, 1, 2300, 2),
    ("relaxed", 8, Style::EndPads, 1, 2520, 2),
    ("relaxed", 9, Style::EndPads, 1, 2980, 2),
    ("relaxed", 10, Style::EndPads, 1, 3440, 2),
    ("relaxed", 11, Style::EndPads, 1, 3900, 2),
    ("relaxed", 12, Style::EndPads, 1, 4360, 2),
];

/// The library cell `wicktap__decap_<sites>` of this profile.
pub fn decap(sites: u32, rules: &Rules) -> StdCell {
    let p = chosen(sites, rules).unwrap_or_else(|| panic!("no chosen decap for {sites} sites ({})", rules.profile));
    build(&p, &format!("wicktap__decap_{sites}"), rules).unwrap_or_else(|e| panic!("wicktap__decap_{sites}: {e}"))
}

pub fn chosen(sites: u32, rules: &Rules) -> Option<DecapParams> {
    CHOSEN.iter().find(|c| c.0 == rules.profile.name() && c.1 == sites).map(|c| DecapParams {
        sites,
        style: c.2,
        fingers: c.3,
        l: c.4,
        cuts: c.5,
    })
}

/// Horizontal recipe shared by the builder and the enumeration.
struct Xs {
    /// Diffusion x-range.
    x0: i64,
    x1: i64,
    /// Contact-column cut x-ranges (fingers + 1).
    cols: Vec<(i64, i64)>,
    /// Gate x-ranges.
    gates: Vec<(i64, i64)>,
}

/// Cuts of one column that fit a diffusion height `h` with enclosure `e` at both ends.
fn fit(h: i64, e: i64, r: &Rules) -> u32 {
    let room = h - 2 * e - r["licon.size"];
    if room < 0 {
        0
    } else {
        (room / (r["licon.size"] + r["licon.space"]) + 1) as u32
    }
}

/// Enclosure of the S/D cuts (along x at the diffusion ends, along y): licon.5c
/// goes along y when `cuts` fit that way (shorter end columns), else along x.
fn s_d_enc(style: Style, cuts: u32, r: &Rules) -> (i64, i64) {
    let ((n0, n1), (p0, p1), _, _) = ys(style, r);
    let (e, e_dir) = (r["licon.diff_enc"], r["licon.diff_enc_dir"]);
    if fit(n1 - n0, e_dir, r).min(fit(p1 - p0, e_dir, r)) >= cuts {
        (e, e_dir)
    } else {
        (e_dir, e)
    }
}

fn end_col(p: &DecapParams, r: &Rules) -> i64 {
    s_d_enc(p.style, p.cuts, r).0 + r["licon.size"] + r["licon.gate_space"]
}

fn mid_col(r: &Rules) -> i64 {
    2 * r["licon.gate_space"] + r["licon.size"]
}

/// Room for diffusion: half a diffusion spacing from each side, so any neighbour keeps difftap.3.
fn diff_room(sites: u32, r: &Rules) -> i64 {
    sites as i64 * SITE_WIDTH - r["diff.space"]
}

/// Longest gate (5 nm grid) that fits `fingers` gates in `sites`.
pub fn max_l(p: &DecapParams, r: &Rules) -> i64 {
    if p.style == Style::EndPads {
        return ends(p, r).map(|e| e.max_l).unwrap_or(0);
    }
    if p.style == Style::PPlate {
        return plate(p, r).map(|e| e.max_l).unwrap_or(0);
    }
    let f = p.fingers as i64;
    let room = diff_room(p.sites, r) - 2 * end_col(p, r) - (f - 1) * mid_col(r);
    room / f / tech::GRID_NM * tech::GRID_NM
}

fn xs(p: &DecapParams, r: &Rules) -> Result<Xs, String> {
    let f = p.fingers as i64;
    let (ec, mc, cut, gs) = (end_col(p, r), mid_col(r), r["licon.size"], r["licon.gate_space"]);
    if ec < r["poly.diff_ext"] {
        return Err("end column shorter than poly.7".into());
    }
    let dw = 2 * ec + (f - 1) * mc + f * p.l;
    if p.l < r["poly.width"] || dw > diff_room(p.sites, r) {
        return Err(format!("L={} with {} fingers does not fit", p.l, p.fingers));
    }
    let w = p.sites as i64 * SITE_WIDTH;
    let x0 = (w - dw) / 2 / tech::GRID_NM * tech::GRID_NM;
    let mut cols = vec![];
    let mut gates = vec![];
    let mut x = x0 + s_d_enc(p.style, p.cuts, r).0;
    for j in 0..=f {
        cols.push((x, x + cut));
        if j < f {
            gates.push((x + cut + gs, x + cut + gs + p.l));
            x += cut + 2 * gs + p.l;
        }
    }
    Ok(Xs { x0, x1: x0 + dw, cols, gates })
}

/// Vertical recipe: (ndiff y, pdiff y, n pad cut row y0, p pad cut row y0).
fn ys(style: Style, r: &Rules) -> ((i64, i64), (i64, i64), i64, i64) {
    let (cut, l14, pe, endcap) = (r["licon.size"], r["licon.poly_space_diff"], r["licon.poly_enc"], r["poly.endcap"]);
    // Gate cuts keep licon.14 from ndiff and licon.9 from p+ diffusion.
    let l9 = r["licon.poly_space_pdiff"].max(l14);
    let n_top = NSDM_Y.1 - r["implant.enc_diff"];
    let n = (POLY_EDGE + endcap, n_top);
    let gap = match style {
        // each pad row next to its own diffusion, the pad poly.2 clear of the other device's end cap
        Style::Interleaved => (l14.max(l9) + cut + pe + r["poly.space"] + endcap).max(l14 + cut + l9),
        Style::Bars => l14 + l9 + 2 * (cut + pe) + r["poly.space"],
        Style::EndPads | Style::PPlate => unreachable!("end-pad and plate rows come from ends()/plate()"),
    };
    let p_bot = (n_top + gap).max(NWELL_Y.0 + r["nwell.enc_pdiff"]);
    let p = (p_bot, ROW_HEIGHT - POLY_EDGE - endcap);
    (n, p, n.1 + l14, p.0 - l9 - cut)
}

/// Most S/D cuts per column that fit both diffusions of a style.
pub fn max_cuts(style: Style, r: &Rules) -> u32 {
    if style == Style::EndPads || style == Style::PPlate {
        // End pads: the contact side is as long as the pad's poly.2 keep-out, a row of cuts
        // fits along x. Plate: a row along x as wide as the cell; more than two adds nothing
        // to the policy (and would multiply the candidates).
        return MAX_END_CUTS;
    }
    let ((n0, n1), (p0, p1), _, _) = ys(style, r);
    let e = r["licon.diff_enc"];
    fit(n1 - n0, e, r).min(fit(p1 - p0, e, r))
}

/// Does a point follow the profile's cut policy? One cut per connection means exactly
/// one (the minimum profile); more means that many wherever they fit (relaxed).
pub fn follows_policy(p: &DecapParams, r: &Rules) -> bool {
    let want = r["cuts.per_connection"];
    if want == 1 {
        p.cuts == 1
    } else {
        p.cuts as i64 >= want.min(max_cuts(p.style, r) as i64)
    }
}

/// Every point of the design space for one width: styles, fingers 1.., gate
/// lengths from poly.1 up in 0.1 um steps plus the longest that fits, and cut
/// counts from 1 up to what fits (the flow marks counts below the profile's
/// `cuts.per_connection` as outside the profile). Geometry that cannot be drawn
/// is returned with the reason.
pub fn enumerate(sites: u32, r: &Rules) -> Vec<(DecapParams, Result<StdCell, String>)> {
    /// Gate-length step of the enumeration.
    const L_STEP: i64 = 100;
    let mut out = vec![];
    for style in [Style::Interleaved, Style::Bars, Style::EndPads, Style::PPlate] {
        let max_cuts = max_cuts(style, r);
        for f in 1.. {
            if matches!(style, Style::EndPads | Style::PPlate) && f > 1 {
                break;
            }
            let probe = DecapParams { sites, style, fingers: f, l: 0, cuts: 1 };
            if max_l(&probe, r) < r["poly.width"] {
                break;
            }
            for c in 1..=max_cuts {
                let lmax = max_l(&DecapParams { cuts: c, ..probe }, r);
                let mut ls: Vec<i64> = (0..).map(|k| r["poly.width"] + k * L_STEP).take_while(|&l| l <= lmax).collect();
                if ls.last() != Some(&lmax) && lmax >= r["poly.width"] {
                    ls.push(lmax);
                }
                for &l in &ls {
                    let p = DecapParams { sites, style, fingers: f, l, cuts: c };
                    out.push((p, build(&p, &p.name(), r)));
                }
            }
        }
    }
    out
}

/// Draw one decap variant.
pub fn build(p: &DecapParams, name: &str, r: &Rules) -> Result<StdCell, String> {
    if p.style == Style::EndPads {
        return build_end_pads(p, name, r);
    }
    if p.style == Style::PPlate {
        return build_plate(p, name, r);
    }
    let mut t = Template::new(name, p.sites, Class::Spacer, Wells::Logic, r);
    let w = t.width();
    let x = xs(p, r)?;
    let ((n0, n1), (p0, p1), n_row, p_row) = ys(p.style, r);
    let (cut, space, li_end, pe, pe_dir) =
        (r["licon.size"], r["licon.space"], r["li.enc_dir"], r["licon.poly_enc"], r["licon.poly_enc_dir"]);
    let (pe_x, pe_y) = if PAD_ALONG_X { (pe_dir, pe) } else { (pe, pe_dir) };
    let endcap = r["poly.endcap"];
    let ndiff = Rect::new(x.x0, n0, x.x1, n1);
    let pdiff = Rect::new(x.x0, p0, x.x1, p1);
    t.draw(Layer::Diff, ndiff);
    t.draw(Layer::Diff, pdiff);
    let n_cap_top = n1 + endcap;
    let p_cap_bot = p0 - endcap;
    // Gates with their end caps (the poly inside the gap is added below).
    for &(g0, g1) in &x.gates {
        t.draw(Layer::Poly, Rect::new(g0, n0 - endcap, g1, n_cap_top));
        t.draw(Layer::Poly, Rect::new(g0, p_cap_bot, g1, p1 + endcap));
    }
    let ncols = x.cols.len();
    let f = p.fingers as usize;
    // S/D cuts and straps; remember each column's lowest/highest cut.
    let mut n_strap = vec![Rect::new(0, 0, 0, 0); ncols];
    let mut p_strap = vec![Rect::new(0, 0, 0, 0); ncols];
    let e_dir = s_d_enc(p.style, p.cuts, r).1;
    for (i, &(c0, c1)) in x.cols.iter().enumerate() {
        for (diff, is_n) in [(ndiff, true), (pdiff, false)] {
            let room = Rect::new(c0, diff.y0 + e_dir, c1, diff.y1 - e_dir);
            let cuts = cut_row(room, cut, space, p.cuts as usize);
            if cuts.len() < p.cuts as usize {
                return Err(format!("{} cuts do not fit the diffusion", p.cuts));
            }
            for c in &cuts {
                t.draw(Layer::Licon, *c);
            }
            let span = geom::bbox_of(&cuts).unwrap();
            if is_n {
                n_strap[i] = Rect::new(c0, 0, c1, span.y1 + li_end);
            } else {
                p_strap[i] = Rect::new(c0, span.y0 - li_end, c1, ROW_HEIGHT);
            }
        }
    }
    // Gate pads. Column i carries a p pad (pfet gate -> VGND) if even, an n pad if odd.
    let wants = t.cuts_wanted();
    let mid = |j: usize| (x.gates[j].0 + x.gates[j].1) / 2 / tech::GRID_NM * tech::GRID_NM;
    let half = r["poly.space"] / 2;
    // (is_n, column, cuts)
    let mut pads: Vec<(bool, usize, Vec<Rect>)> = vec![];
    // Cut room over column i between x lo..hi, kept near the column so the li1 join stays short.
    let pad_cuts = |i: usize, lo: i64, hi: i64, row: i64| {
        let (c0, c1) = x.cols[i];
        let room = Rect::new((lo + pe_x).max(c0 - cut - space), row, (hi - pe_x).min(c1 + cut + space), row + cut);
        if room.width() < cut {
            return vec![];
        }
        cut_row(room, cut, space, wants)
    };
    match p.style {
        Style::Interleaved => {
            // Each pad overlaps its gate's end cap by poly.1 (Magic's width check sees a
            // narrower join as a neck).
            if p.l < 2 * r["poly.width"] + r["poly.space"] {
                return Err(format!("L={} too short to split the gap between the two gates", p.l));
            }
            for i in 0..ncols {
                let is_n = i % 2 == 1;
                // The pad uses the column and the near half of each adjacent gate.
                let lo = if i == 0 { POLY_EDGE } else { mid(i - 1) + half };
                let hi = if i == ncols - 1 { w - POLY_EDGE } else { mid(i) - half };
                let cuts = pad_cuts(i, lo, hi, if is_n { n_row } else { p_row });
                if cuts.is_empty() {
                    return Err(format!("no gate cut fits over column {i}"));
                }
                let span = geom::bbox_of(&cuts).unwrap();
                // From the device's end cap (touching it) to licon.8 past the cut row.
                let (y0, y1) = if is_n { (n_cap_top, span.y1 + pe_y) } else { (span.y0 - pe_y, p_cap_bot) };
                t.draw(Layer::Poly, Rect::new(lo, y0, hi, y1));
                pads.push((is_n, i, cuts));
            }
        }
        Style::Bars => {
            let (g0, g1) = (x.gates[0].0, x.gates[f - 1].1);
            let mut bars = vec![];
            for is_n in [true, false] {
                let row = if is_n { n_row } else { p_row };
                let mut all = vec![];
                for i in (0..ncols).filter(|i| (i % 2 == 1) == is_n) {
                    let lo = if i == 0 { POLY_EDGE } else { mid(i - 1) };
                    let hi = if i == ncols - 1 { w - POLY_EDGE } else { mid(i) };
                    let cuts = pad_cuts(i, lo, hi, row);
                    if cuts.is_empty() {
                        return Err(format!("no gate cut fits over column {i}"));
                    }
                    all.extend(cuts.iter().copied());
                    pads.push((is_n, i, cuts));
                }
                let span = geom::bbox_of(&all).unwrap();
                let (y0, y1) = if is_n { (n_cap_top, span.y1 + pe_y) } else { (span.y0 - pe_y, p_cap_bot) };
                let bar = Rect::new(g0.min(span.x0 - pe_x).max(POLY_EDGE), y0, g1.max(span.x1 + pe_x).min(w - POLY_EDGE), y1);
                bars.push(bar);
            }
            if bars[1].y0 - bars[0].y1 < r["poly.space"] {
                return Err("gate bars closer than poly.2".into());
            }
            for b in bars {
                t.draw(Layer::Poly, b);
            }
        }
        Style::EndPads | Style::PPlate => unreachable!("drawn by build_end_pads/build_plate"),
    }
    // Pad cuts, their li1 and the joins to the opposite device's column strap.
    for (is_n, i, cuts) in &pads {
        for c in cuts {
            t.draw(Layer::Licon, *c);
        }
        let span = geom::bbox_of(cuts).unwrap();
        let (c0, c1) = x.cols[*i];
        t.draw(Layer::Li1, Rect::new(span.x0 - li_end, span.y0, span.x1 + li_end, span.y1));
        let join = if *is_n {
            // nfet gate -> the pfet column strap (VPWR) above
            Rect::new(c0.min(span.x0), span.y0, c1.max(span.x1), p_strap[*i].y0 + li_end)
        } else {
            // pfet gate -> the nfet column strap (VGND) below
            Rect::new(c0.min(span.x0), n_strap[*i].y1 - li_end, c1.max(span.x1), span.y1)
        };
        t.draw(Layer::Li1, join);
    }
    for i in 0..ncols {
        t.draw(Layer::Li1, n_strap[i]);
        t.draw(Layer::Li1, p_strap[i]);
    }
    // Gate contacts need npc: the template's full-width strip, widened over both cut rows.
    let enc = r["npc.enc_poly_licon"];
    // The template strip runs to the cell edges (it merges with neighbours');
    // any npc beyond it stays npc.2 away from the edges, where a neighbour's
    // npc may sit at another height.
    t.draw(Layer::Npc, Rect::new(0, NPC_Y.0, w, NPC_Y.1));
    let ext = Rect::new(r["npc.space"], NPC_Y.0.min(n_row - enc), w - r["npc.space"], NPC_Y.1.max(p_row + cut + enc));
    t.draw(Layer::Npc, ext);

    let (wn, wp) = (n1 - n0, p1 - p0);
    let mut c = Circuit::new(&["VGND", "VNB", "VPB", "VPWR"]);
    for _ in 0..p.fingers {
        c.device(Model::Nfet01v8, "VGND", "VPWR", "VGND", "VNB", wn, p.l);
        c.device(Model::Pfet01v8Hvt, "VPWR", "VGND", "VPWR", "VPB", wp, p.l);
    }
    t.cell.circuit = c;
    t.cell.function = Function::None;
    Ok(t.finish())
}

/// Most S/D cuts per contact column in the end-pad style.
const MAX_END_CUTS: u32 = 2;

/// End-pad geometry in n-row terms (contact column at the left, the gate
/// running off the right end of the diffusion); the pfet row is its mirror in x.
struct Ends {
    n: (i64, i64),
    p: (i64, i64),
    /// Gate-pad cut row (y) and the pad cuts' x at the left end (the pfet's pad).
    pad_row: (i64, i64),
    pad_cuts_x: Vec<(i64, i64)>,
    /// Pad poly: x end, and y enclosure below/above the cut row.
    pad_x1: i64,
    pad_enc_y: i64,
    /// S/D cuts of the nfet's column.
    sd_cuts: Vec<Rect>,
    /// The longest gate the pad and the S/D cuts leave room for.
    max_l: i64,
}

fn ends(p: &DecapParams, r: &Rules) -> Result<Ends, String> {
    let (cut, space, gs, endcap) = (r["licon.size"], r["licon.space"], r["licon.gate_space"], r["poly.endcap"]);
    let (l14, l9, ie) = (r["licon.poly_space_diff"], r["licon.poly_space_pdiff"], r["implant.enc_diff"]);
    let (pe, pe_dir) = (r["licon.poly_enc"], r["licon.poly_enc_dir"]);
    let w = p.sites as i64 * SITE_WIDTH;
    // pdiff as low as the nwell and psdm edges allow; the pad cuts licon.9 below
    // it (Magic measures licon.9 + psdm.5a to the p diffusion); ndiff licon.14 below the cuts.
    let p0 = (NWELL_Y.0 + r["nwell.enc_pdiff"]).max(PSDM_Y.0 + ie);
    let p1 = ROW_HEIGHT - POLY_EDGE - endcap;
    let pad_row = (p0 - l9 - cut, p0 - l9);
    let n1 = (NSDM_Y.1 - ie).min(pad_row.0 - l14);
    let n0 = POLY_EDGE + endcap;
    let npc = r["npc.enc_poly_licon"];
    if pad_row.0 - npc < NPC_Y.0 || pad_row.1 + npc > NPC_Y.1 {
        return Err("gate-pad cuts outside the npc strip".into());
    }
    // licon.8a along y (below the cuts) if that keeps poly.4 from the ndiff, else along x.
    let (enc_x, pad_enc_y) = if pad_row.0 - pe_dir - n1 >= r["poly.space_diff"] { (pe, pe_dir) } else { (pe_dir, pe) };
    let pads = Template::cuts_for(r);
    let x0 = POLY_EDGE + enc_x;
    let pad_cuts_x: Vec<(i64, i64)> = (0..pads as i64).map(|k| (x0 + k * (cut + space), x0 + k * (cut + space) + cut)).collect();
    let pad_x1 = pad_cuts_x.last().unwrap().1 + enc_x;
    // S/D cuts: stacked along y if they fit the nfet's height, else in a row along x.
    let (dx0, e, e_dir) = (r["diff.space"] / 2, r["licon.diff_enc"], r["licon.diff_enc_dir"]);
    let c = p.cuts as i64;
    let sd_cuts: Vec<Rect> = if fit(n1 - n0, e_dir, r) >= p.cuts {
        let room = Rect::new(dx0 + e, n0 + e_dir, dx0 + e + cut, n1 - e_dir);
        cut_row(room, cut, space, p.cuts as usize)
    } else {
        let yc = ((n0 + n1) / 2 - cut / 2) / tech::GRID_NM * tech::GRID_NM;
        (0..c).map(|k| Rect::new(dx0 + e_dir + k * (cut + space), yc, dx0 + e_dir + k * (cut + space) + cut, yc + cut)).collect()
    };
    if sd_cuts.len() != p.cuts as usize || n1 - n0 < 2 * e + cut {
        return Err(format!("{} S/D cuts do not fit the diffusion", p.cuts));
    }
    let sd_x1 = sd_cuts.iter().map(|c| c.x1).max().unwrap();
    let gate_x0_min = (pad_x1 + r["poly.space"]).max(sd_x1 + gs);
    let max_l = (w - POLY_EDGE - endcap - gate_x0_min) / tech::GRID_NM * tech::GRID_NM;
    Ok(Ends { n: (n0, n1), p: (p0, p1), pad_row, pad_cuts_x, pad_x1, pad_enc_y, sd_cuts, max_l })
}

/// Draw one end-pad decap: the nfet row as laid out in `Ends`, the pfet row its mirror.
fn build_end_pads(p: &DecapParams, name: &str, r: &Rules) -> Result<StdCell, String> {
    if p.fingers != 1 {
        return Err("end-pad style has one finger".into());
    }
    let g = ends(p, r)?;
    if p.l < r["poly.width"] || p.l > g.max_l {
        return Err(format!("L={} does not fit (longest {})", p.l, g.max_l));
    }
    let mut t = Template::new(name, p.sites, Class::Spacer, Wells::Logic, r);
    let w = t.width();
    let mx = |a: Rect| Rect::new(w - a.x1, a.y0, w - a.x0, a.y1);
    let (endcap, li_end) = (r["poly.endcap"], r["li.enc_dir"]);
    let ((n0, n1), (p0, p1)) = (g.n, g.p);
    let dx0 = r["diff.space"] / 2;
    let diff_x1 = w - POLY_EDGE - endcap;
    let gate_x0 = diff_x1 - p.l;
    // nfet: diffusion, gate over its right end, pad rising into the gap at the right.
    t.draw(Layer::Diff, Rect::new(dx0, n0, diff_x1, n1));
    t.draw(Layer::Poly, Rect::new(gate_x0, n0 - endcap, w - POLY_EDGE, n1 + endcap));
    let pad_y = (g.pad_row.0 - g.pad_enc_y, g.pad_row.1 + g.pad_enc_y);
    t.draw(Layer::Poly, Rect::new(w - g.pad_x1, n1, w - POLY_EDGE, pad_y.1));
    // pfet: the mirror, pad falling into the gap at the left.
    t.draw(Layer::Diff, mx(Rect::new(dx0, p0, diff_x1, p1)));
    t.draw(Layer::Poly, mx(Rect::new(gate_x0, p0 - endcap, w - POLY_EDGE, p1 + endcap)));
    t.draw(Layer::Poly, Rect::new(POLY_EDGE, pad_y.0, g.pad_x1, p0));
    // S/D cuts (the pfet's mirrored onto its row) and pad cuts.
    let p_sd: Vec<Rect> = g.sd_cuts.iter().map(|c| mx(Rect::new(c.x0, p1 - (c.y1 - n0), c.x1, p1 - (c.y0 - n0)))).collect();
    let pad_l: Vec<Rect> = g.pad_cuts_x.iter().map(|&(x0, x1)| Rect::new(x0, g.pad_row.0, x1, g.pad_row.1)).collect();
    let pad_r: Vec<Rect> = pad_l.iter().map(|&c| mx(c)).collect();
    for c in g.sd_cuts.iter().chain(&p_sd).chain(&pad_l).chain(&pad_r) {
        t.draw(Layer::Licon, *c);
    }
    // li1: VGND strap from the rail over the nfet's cuts up past the pfet's pad; VPWR its mirror.
    let left = geom::bbox_of(g.sd_cuts.iter().chain(&pad_l)).unwrap();
    t.draw(Layer::Li1, Rect::new(left.x0, 0, left.x1, left.y1 + li_end));
    let right = geom::bbox_of(p_sd.iter().chain(&pad_r)).unwrap();
    t.draw(Layer::Li1, Rect::new(right.x0, right.y0 - li_end, right.x1, ROW_HEIGHT));
    // npc: the template strip; `ends` keeps the pad cuts inside it.
    t.draw(Layer::Npc, Rect::new(0, NPC_Y.0, w, NPC_Y.1));

    let mut c = Circuit::new(&["VGND", "VNB", "VPB", "VPWR"]);
    c.device(Model::Nfet01v8, "VGND", "VPWR", "VGND", "VNB", n1 - n0, p.l);
    c.device(Model::Pfet01v8Hvt, "VPWR", "VGND", "VPWR", "VPB", p1 - p0, p.l);
    t.cell.circuit = c;
    t.cell.function = Function::None;
    Ok(t.finish())
}

/// pfet-plate geometry (`Style::PPlate`).
struct Plate {
    /// The pfet's diffusion.
    diff: Rect,
    /// S/D cuts: one row along x next to the VPWR rail.
    sd: Vec<Rect>,
    /// Gate-pad cuts (a row along x in the npc strip) and the pad poly.
    pad_cuts: Vec<Rect>,
    pad: Rect,
    /// The longest gate: from the diffusion's bottom to licon.11 below the S/D cuts.
    max_l: i64,
}

fn plate(p: &DecapParams, r: &Rules) -> Result<Plate, String> {
    let (cut, space, gs, endcap) = (r["licon.size"], r["licon.space"], r["licon.gate_space"], r["poly.endcap"]);
    let (l9, ie, pe, pe_dir, npc) = (r["licon.poly_space_pdiff"], r["implant.enc_diff"], r["licon.poly_enc"], r["licon.poly_enc_dir"], r["npc.enc_poly_licon"]);
    let (e, e_dir) = (r["licon.diff_enc"], r["licon.diff_enc_dir"]);
    let w = p.sites as i64 * SITE_WIDTH;
    // Diffusion: from the nwell and psdm edges to half a diffusion spacing below the
    // VPWR edge (the mirrored row's diffusion sits as far above it); across x between
    // the plate's poly end caps.
    let p0 = (NWELL_Y.0 + r["nwell.enc_pdiff"]).max(PSDM_Y.0 + ie);
    let top = ROW_HEIGHT - r["diff.space"] / 2;
    let diff = Rect::new(POLY_EDGE + endcap, p0, w - POLY_EDGE - endcap, top);
    // S/D cuts: licon.5a below the top edge, licon.5c along x at the row's ends.
    let sd_y = top - e - cut;
    let sd = cut_row(Rect::new(diff.x0 + e_dir, sd_y, diff.x1 - e_dir, sd_y + cut), cut, space, p.cuts as usize);
    if sd.len() != p.cuts as usize {
        return Err(format!("{} S/D cuts do not fit", p.cuts));
    }
    let max_l = (sd_y - gs - p0) / tech::GRID_NM * tech::GRID_NM;
    // Gate pad: its cut row licon.9 below the diffusion and inside the npc strip,
    // centred along x; licon.8a along x, licon.8 below.
    let pad_y1 = (p0 - l9).min(NPC_Y.1 - npc);
    if pad_y1 - cut < NPC_Y.0 + npc {
        return Err("gate-pad cuts outside the npc strip".into());
    }
    let n = Template::cuts_for(r) as i64;
    let span = n * cut + (n - 1) * space;
    let x0 = (w - span) / 2 / tech::GRID_NM * tech::GRID_NM;
    let pad_cuts: Vec<Rect> = (0..n).map(|k| Rect::new(x0 + k * (cut + space), pad_y1 - cut, x0 + k * (cut + space) + cut, pad_y1)).collect();
    let pad = Rect::new(x0 - pe_dir, pad_y1 - cut - pe, x0 + span + pe_dir, p0 - endcap);
    if pad.x0 < POLY_EDGE {
        return Err("gate pad wider than the cell".into());
    }
    Ok(Plate { diff, sd, pad_cuts, pad, max_l })
}

/// Draw one pfet-plate decap (`Style::PPlate`).
fn build_plate(p: &DecapParams, name: &str, r: &Rules) -> Result<StdCell, String> {
    if p.fingers != 1 {
        return Err("plate style has one finger".into());
    }
    let g = plate(p, r)?;
    if p.l < r["poly.width"] || p.l > g.max_l {
        return Err(format!("L={} does not fit (longest {})", p.l, g.max_l));
    }
    let mut t = Template::new(name, p.sites, Class::Spacer, Wells::Logic, r);
    let w = t.width();
    let (endcap, li_end) = (r["poly.endcap"], r["li.enc_dir"]);
    // The plate: gate over the diffusion's bottom end (poly.8 below and at both sides),
    // the pad hanging from it.
    t.draw(Layer::Diff, g.diff);
    t.draw(Layer::Poly, Rect::new(POLY_EDGE, g.diff.y0 - endcap, w - POLY_EDGE, g.diff.y0 + p.l));
    t.draw(Layer::Poly, g.pad);
    for c in g.sd.iter().chain(&g.pad_cuts) {
        t.draw(Layer::Licon, *c);
    }
    // li1: VPWR from the S/D row up to the rail (li.5 along y below the row); VGND from
    // the pad straight down to the rail (li.5 along y above the pad's row).
    let sd = geom::bbox_of(&g.sd).unwrap();
    t.draw(Layer::Li1, Rect::new(sd.x0, sd.y0 - li_end, sd.x1, ROW_HEIGHT));
    let pc = geom::bbox_of(&g.pad_cuts).unwrap();
    t.draw(Layer::Li1, Rect::new(pc.x0, 0, pc.x1, pc.y1 + li_end));
    // npc: the template strip holds the pad's cuts.
    t.draw(Layer::Npc, Rect::new(0, NPC_Y.0, w, NPC_Y.1));

    let mut c = Circuit::new(&["VGND", "VNB", "VPB", "VPWR"]);
    c.device(Model::Pfet01v8Hvt, "VPWR", "VGND", "VPWR", "VPB", g.diff.width(), p.l);
    t.cell.circuit = c;
    t.cell.function = Function::None;
    Ok(t.finish())
}

#[cfg(test)]
mod tests {
    use super::*;
    fn rules(p: tech::Profile) -> Rules {
        tech::RuleTable::load().unwrap().profile(p)
    }
    #[test]
    fn every_width_and_profile_builds() {
        for p in tech::Profile::ALL {
            let r = rules(p);
            for s in SITES {
                let c = decap(s, &r);
                assert_eq!(c.width(), s as i64 * SITE_WIDTH);
                assert_eq!(c.class, Class::Spacer);
            }
        }
    }
    #[test]
    fn chosen_lengths_are_the_longest_that_fit() {
        for p in tech::Profile::ALL {
            let r = rules(p);
            for s in SITES {
                let c = chosen(s, &r).unwrap();
                assert_eq!(c.l, max_l(&c, &r), "{p} {s}");
                assert!(follows_policy(&c, &r), "{p} {s}");
            }
        }
    }
    #[test]
    fn end_pads_reach_the_template_edges() {
        // Minimum: ndiff up to the nsdm edge (0.890; the pad cuts sit licon.14 above), pdiff from the nwell edge + difftap.8.
        let r = rules(tech::Profile::Minimum);
        let p = DecapParams { sites: 4, style: Style::EndPads, fingers: 1, l: 0, cuts: 1 };
        let l = max_l(&p, &r);
        let c = build(&DecapParams { l, ..p }, "t", &r).unwrap();
        let (n, pf) = (&c.circuit.devices[0], &c.circuit.devices[1]);
        assert_eq!((n.w_nm, pf.w_nm), (890 - 235, 2485 - 1485));
        assert_eq!(n.l_nm, 4 * SITE_WIDTH - 820);
        assert!(build(&DecapParams { l: l + tech::GRID_NM, ..p }, "t", &r).is_err());
        // Relaxed pads carry two cuts: 2 pads x 2 + 2 columns x 2 S/D cuts.
        let r = rules(tech::Profile::Relaxed);
        let p = DecapParams { sites: 8, style: Style::EndPads, fingers: 1, l: 0, cuts: 2 };
        let c = build(&DecapParams { l: max_l(&p, &r), ..p }, "t", &r).unwrap();
        let cuts = c.layout.shapes.iter().filter(|s| s.layer == tech::Lp::draw(Layer::Licon)).count();
        assert_eq!(cuts, 8);
    }
    #[test]
    fn plate_spans_the_cell() {
        // Relaxed, 3 sites: W = 1.38 - 2 x (0.105 + 0.13), from the nwell edge + difftap.8
        // (1.485) to 0.135 below VPWR, S/D row licon.5a under that, gate licon.11 below it.
        let r = rules(tech::Profile::Relaxed);
        let p = DecapParams { sites: 3, style: Style::PPlate, fingers: 1, l: 0, cuts: 2 };
        let l = max_l(&p, &r);
        assert_eq!(l, 2720 - 135 - 60 - 170 - 75 - 1485);
        let c = build(&DecapParams { l, ..p }, "t", &r).unwrap();
        assert_eq!(c.circuit.devices.len(), 1);
        assert_eq!((c.circuit.devices[0].w_nm, c.circuit.devices[0].l_nm), (1380 - 470, l));
        // Two pad cuts + two S/D cuts.
        let cuts = c.layout.shapes.iter().filter(|s| s.layer == tech::Lp::draw(Layer::Licon)).count();
        assert_eq!(cuts, 4);
        assert!(build(&DecapParams { l: l + tech::GRID_NM, ..p }, "t", &r).is_err());
    }
    #[test]
    fn enumeration_has_drawable_and_refused_points() {
        let r = rules(tech::Profile::Minimum);
        let e = enumerate(4, &r);
        assert!(e.iter().any(|(_, c)| c.is_ok()));
        assert!(e.iter().any(|(p, c)| c.is_err() && p.style == Style::Interleaved && p.l == 150));
    }
}
