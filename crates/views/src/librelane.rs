//! A LibreLane configuration fragment for one profile: our views beside the kit's, and our
//! cells in the roles LibreLane gives to the kit's (tap and endcap, ties, fillers, decaps,
//! antenna diode), with the kit's cells that our spare gates replace left out of synthesis and
//! placement. A user puts it before the design's own configuration file on LibreLane's command
//! line (later files override earlier ones; the last names the design folder).
//!
//! The roles come from what each cell is (its LEF class, its devices, its function), never
//! from a list typed beside the library: a cell added to a family joins its role.
//! The variables are LibreLane's (Classic flow): views `EXTRA_LEFS`, `EXTRA_GDS`, `EXTRA_CDLS`,
//! `EXTRA_SPICE_MODELS` (netgen's LVS reads cell netlists from these, not from the CDLs) and
//! `LIB` per corner; cells `WELLTAP_CELL` with `FP_TAPCELL_DIST`, `ENDCAP_CELL`, `FILL_CELLS`,
//! `DECAP_CELLS`, `SYNTH_TIEHI_CELL`, `SYNTH_TIELO_CELL`, `DIODE_CELL`; exclusions
//! `EXTRA_EXCLUDED_CELLS`, `CELL_PAD_EXCLUDE`.

use cells::template::Function;
use cells::{Class, PinDir, PinUse, StdCell};
use std::path::PathBuf;

/// Where the kit's Liberty files are, as LibreLane resolves them (`pdk_dir::` is `$PDK_ROOT/<pdk>`).
const KIT_LIBERTY: &str = "pdk_dir::libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__";

/// The kit's own CELL_PAD_EXCLUDE for sky130_fd_sc_hd (its tap, decap and filler families):
/// a value given in a configuration replaces the kit's, so the fragment repeats it.
const KIT_PAD_EXCLUDE: [&str; 4] = ["sky130_fd_sc_hd__tap*", "sky130_fd_sc_hd__decap*", "sky130_ef_sc_hd__decap*", "sky130_fd_sc_hd__fill*"];

/// The files a fragment names, absolute.
pub struct Files {
    pub lef: PathBuf,
    pub gds: PathBuf,
    pub cdl: PathBuf,
    /// (corner as the kit names it, e.g. `tt_025C_1v80`; our Liberty at that corner)
    pub liberty: Vec<(String, PathBuf)>,
}

/// Which of our cells fills each role.
#[derive(Debug, PartialEq, Eq)]
pub struct Roles {
    pub tap: String,
    pub endcap: String,
    pub tie_hi: (String, String),
    pub tie_lo: (String, String),
    /// widest first: OpenROAD's filler_placement takes the first that fits
    pub fills: Vec<String>,
    pub decaps: Vec<String>,
    pub diode: (String, String),
    /// kit cells with the function of one of our cells (wildcards, the kit's families)
    pub excluded: Vec<String>,
    /// our cells the placer must not pad (the tap, fillers and decaps, as the kit's)
    pub pad_exclude: Vec<String>,
}

fn narrowest<'a>(cells: &[&'a StdCell], what: &str, keep: impl Fn(&StdCell) -> bool) -> Result<&'a StdCell, String> {
    cells.iter().copied().filter(|c| keep(c)).min_by_key(|c| (c.sites, c.name.clone())).ok_or_else(|| format!("no {what} among the cells"))
}

fn widest_first(cells: &[&StdCell], keep: impl Fn(&StdCell) -> bool) -> Vec<String> {
    let mut v: Vec<&StdCell> = cells.iter().copied().filter(|c| keep(c)).collect();
    v.sort_by_key(|c| (std::cmp::Reverse(c.sites), c.name.clone()));
    v.into_iter().map(|c| c.name.clone()).collect()
}

/// The one signal pin of a cell (a tie's output, a diode's input).
fn only_signal(c: &StdCell, dir: PinDir) -> Result<String, String> {
    let p: Vec<&str> = c.pins.iter().filter(|p| p.use_ == PinUse::Signal && p.dir == dir).map(|p| p.name.as_str()).collect();
    match p.as_slice() {
        [one] => Ok(one.to_string()),
        _ => Err(format!("{}: {} signal pins of direction {dir:?}, one wanted", c.name, p.len())),
    }
}

fn is_decap(c: &StdCell) -> bool {
    c.class == Class::Spacer && !c.circuit.devices.is_empty()
}

fn is_fill(c: &StdCell) -> bool {
    c.class == Class::Spacer && c.circuit.devices.is_empty()
}

pub fn roles(cells: &[&StdCell]) -> Result<Roles, String> {
    let tap = narrowest(cells, "well tap (CLASS CORE WELLTAP)", |c| c.class == Class::Welltap)?;
    // the endcap: the narrowest decap, as the kit's flow ends its rows with its 3-site decap
    let endcap = narrowest(cells, "decap", is_decap)?;
    let hi = narrowest(cells, "tie-high", |c| c.function == Function::Constant(true))?;
    let lo = narrowest(cells, "tie-low", |c| c.function == Function::Constant(false))?;
    let diode = narrowest(cells, "antenna diode (CLASS CORE ANTENNACELL)", |c| c.class == Class::AntennaCell)?;
    let mut excluded: Vec<String> = vec![];
    for c in cells {
        let kit: &[&str] = match c.function {
            Function::Logic(_) => cells::gate::Func::of_cell(&c.name).map_or(&[], |(f, _)| f.kit_families()),
            Function::Constant(_) => &["conb"],
            Function::None | Function::Spare => &[],
        };
        for fam in kit {
            let w = format!("sky130_fd_sc_hd__{fam}_*");
            if !excluded.contains(&w) {
                excluded.push(w);
            }
        }
    }
    let mut pad_exclude: Vec<String> = KIT_PAD_EXCLUDE.iter().map(|s| s.to_string()).collect();
    pad_exclude.extend(cells.iter().filter(|c| c.class == Class::Welltap || c.class == Class::Spacer).map(|c| c.name.clone()));
    Ok(Roles {
        tap: tap.name.clone(),
        endcap: endcap.name.clone(),
        tie_hi: (hi.name.clone(), only_signal(hi, PinDir::Output)?),
        tie_lo: (lo.name.clone(), only_signal(lo, PinDir::Output)?),
        fills: widest_first(cells, is_fill),
        decaps: widest_first(cells, is_decap),
        diode: (diode.name.clone(), only_signal(diode, PinDir::Input)?),
        excluded,
        pad_exclude,
    })
}

/// A YAML double-quoted scalar (JSON's escapes are YAML's).
fn q(s: &str) -> String {
    let mut o = String::from("\"");
    for ch in s.chars() {
        match ch {
            '"' => o.push_str("\\\""),
            '\\' => o.push_str("\\\\"),
            c => o.push(c),
        }
    }
    o.push('"');
    o
}

fn list(items: &[String]) -> String {
    format!("[{}]", items.iter().map(|s| q(s)).collect::<Vec<_>>().join(", "))
}

fn path(p: &std::path::Path) -> Result<String, String> {
    if !p.is_absolute() {
        return Err(format!("{}: a fragment names files by absolute path", p.display()));
    }
    p.to_str().map(str::to_string).ok_or_else(|| format!("{}: not UTF-8", p.display()))
}

/// The fragment's text. `tap_distance_um`: LibreLane's FP_TAPCELL_DIST (tapcell -distance).
pub fn text(cells: &[&StdCell], files: &Files, profile: &str, tap_distance_um: f64) -> Result<String, String> {
    let r = roles(cells)?;
    if files.liberty.is_empty() {
        return Err("no Liberty corner for the fragment".into());
    }
    let mut s = format!(
        "# wicktap, profile {profile}: a LibreLane configuration fragment written by `wicktap librelane`
# (`make` in the wicktap checkout). Put it BEFORE the design's own file on the command line:
#   librelane --manual-pdk --pdk-root $PDK_ROOT --pdk sky130A --scl sky130_fd_sc_hd <this file> config.yaml
# LibreLane merges the files in order (later keys win) and takes the design folder from the last.
meta:
  version: 2
# -- views: ours beside the kit's (netgen's LVS reads cell netlists from EXTRA_SPICE_MODELS)
EXTRA_LEFS: [{lef}]
EXTRA_GDS: [{gds}]
EXTRA_CDLS: [{cdl}]
EXTRA_SPICE_MODELS: [{cdl}]
# -- Liberty per corner: the kit's and ours (a LIB given here replaces the kit's map, so it names both)
LIB:
",
        lef = q(&path(&files.lef)?),
        gds = q(&path(&files.gds)?),
        cdl = q(&path(&files.cdl)?),
    );
    for (corner, lib) in &files.liberty {
        s += &format!("  {}: [{}, {}]\n", q(&format!("*_{corner}")), q(&format!("{KIT_LIBERTY}{corner}.lib")), q(&path(lib)?));
    }
    s += &format!(
        "# -- cells: our tap every FP_TAPCELL_DIST um, every row begun and ended by our narrowest decap
WELLTAP_CELL: {tap}
FP_TAPCELL_DIST: {tap_distance_um}
ENDCAP_CELL: {endcap}
SYNTH_TIEHI_CELL: {hi}
SYNTH_TIELO_CELL: {lo}
# widest first (filler_placement takes the first that fits); decaps before fillers
DECAP_CELLS: {decaps}
FILL_CELLS: {fills}
DIODE_CELL: {diode}
# -- the kit's cells with the function of one of ours: out of synthesis, resizing and CTS
EXTRA_EXCLUDED_CELLS: {excluded}
# -- no placement padding round the tap, decaps and fillers (the kit's families, then ours)
CELL_PAD_EXCLUDE: {pad}
",
        tap = q(&r.tap),
        endcap = q(&r.endcap),
        hi = q(&format!("{}/{}", r.tie_hi.0, r.tie_hi.1)),
        lo = q(&format!("{}/{}", r.tie_lo.0, r.tie_lo.1)),
        decaps = list(&r.decaps),
        fills = list(&r.fills),
        diode = q(&format!("{}/{}", r.diode.0, r.diode.1)),
        excluded = list(&r.excluded),
        pad = list(&r.pad_exclude),
    );
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library() -> Vec<StdCell> {
        let rules = tech::RuleTable::load().unwrap().profile(tech::Profile::Relaxed);
        cells::CELL_NAMES.iter().map(|n| cells::build(n, &rules).unwrap()).collect()
    }

    /// Each role is filled by the cell a user of the kit's flow would expect: the 1-site tap, the
    /// 3-site decap at the row ends, the 1-site ties with their outputs, the 1-site diode.
    #[test]
    fn roles_are_the_cells_that_are_them() {
        let lib = library();
        let refs: Vec<&StdCell> = lib.iter().collect();
        let r = roles(&refs).unwrap();
        assert_eq!(r.tap, "wicktap__tap_1");
        assert_eq!(r.endcap, "wicktap__decap_3");
        assert_eq!(r.tie_hi, ("wicktap__tiehi_1".into(), "HI".into()));
        assert_eq!(r.tie_lo, ("wicktap__tielo_1".into(), "LO".into()));
        assert_eq!(r.diode, ("wicktap__diode_1".into(), "DIODE".into()));
        assert_eq!(r.fills, ["wicktap__fill_8", "wicktap__fill_4", "wicktap__fill_2", "wicktap__fill_1"]);
        assert_eq!(r.decaps.first().map(String::as_str), Some("wicktap__decap_12"));
        assert_eq!(r.decaps.last().map(String::as_str), Some("wicktap__decap_3"));
        assert_eq!(r.decaps.len(), 10);
        for w in ["inv", "clkinv", "clkinvlp", "nand2", "nor2", "a21oi", "o21ai", "conb"] {
            assert!(r.excluded.contains(&format!("sky130_fd_sc_hd__{w}_*")), "{w}: {:?}", r.excluded);
        }
        assert_eq!(r.excluded.len(), 8, "{:?}", r.excluded);
        assert!(r.pad_exclude.contains(&"wicktap__tap_1".to_string()) && r.pad_exclude.contains(&"sky130_fd_sc_hd__tap*".to_string()));
        assert!(!r.pad_exclude.iter().any(|c| c.starts_with("wicktap__inv") || c.starts_with("wicktap__diode")));
        // the narrowest and the widest-first order come from the widths, not from the library's order
        let reversed: Vec<&StdCell> = refs.iter().rev().copied().collect();
        let v = roles(&reversed).unwrap();
        assert_eq!((&v.tap, &v.endcap, &v.tie_hi, &v.tie_lo, &v.diode), (&r.tap, &r.endcap, &r.tie_hi, &r.tie_lo, &r.diode));
        assert_eq!((&v.fills, &v.decaps), (&r.fills, &r.decaps));
    }

    /// A library without a role's cell gets an error naming the role, never a fragment without it.
    #[test]
    fn a_missing_role_is_an_error() {
        let lib = library();
        let no_tap: Vec<&StdCell> = lib.iter().filter(|c| c.class != Class::Welltap).collect();
        assert_eq!(roles(&no_tap).unwrap_err(), "no well tap (CLASS CORE WELLTAP) among the cells");
        let no_diode: Vec<&StdCell> = lib.iter().filter(|c| c.class != Class::AntennaCell).collect();
        assert!(roles(&no_diode).unwrap_err().contains("antenna diode"));
        let files = Files { lef: "/l.lef".into(), gds: "/g.gds".into(), cdl: "/c.cdl".into(), liberty: vec![] };
        let all: Vec<&StdCell> = lib.iter().collect();
        assert_eq!(text(&all, &files, "relaxed", 14.0).unwrap_err(), "no Liberty corner for the fragment");
        let rel = Files { lef: "l.lef".into(), liberty: vec![("tt_025C_1v80".into(), "/t.lib".into())], ..files };
        assert!(text(&all, &rel, "relaxed", 14.0).unwrap_err().contains("absolute path"));
    }
}
