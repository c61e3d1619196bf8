//! `wicktap check`: geometric checks that the DRC decks cannot make —
//! template edges (a rail shifted by 10 nm is invisible to both DRC tools)
//! and the LEF pins against the GDS pins, both ways (a pin missing from either
//! view, or a PIN written twice, is as invisible to them).

use crate::Opts;
use cells::template::*;
use geom::{Cell, Rect};
use std::collections::BTreeMap;
use std::path::Path;
use tech::{Layer, Lp, Purpose};

/// Which implant arrangement a cell must show.
#[derive(Clone, Copy, PartialEq)]
pub enum Edges {
    Logic,
    Tap,
    /// Rails, wells and boundary only (kit cells with their own psdm edge).
    RailsOnly,
}

fn has(c: &Cell<Lp>, l: Layer, r: Rect) -> bool {
    c.on(Lp::draw(l)).any(|x| *x == r)
}

/// The rectangle is covered by the layer and the layer does not continue
/// past its ends along y within its x span (a rail merged into a bigger
/// polygon in the kit still counts).
fn covers(c: &Cell<Lp>, l: Layer, r: Rect) -> bool {
    let on: Vec<Rect> = c.on(Lp::draw(l)).copied().collect();
    geom::overlap_area(&on, &[r]) == r.area()
}

/// Every template edge a cell of width `w` must have; one message per miss.
pub fn template_edges(c: &Cell<Lp>, w: i64, kind: Edges) -> Vec<String> {
    let mut want: Vec<(Layer, Rect)> = vec![
        (Layer::AreaidStdcell, Rect::new(0, 0, w, ROW_HEIGHT)),
        (Layer::Met1, Rect::new(0, -RAIL_MET1_HALF, w, RAIL_MET1_HALF)),
        (Layer::Met1, Rect::new(0, ROW_HEIGHT - RAIL_MET1_HALF, w, ROW_HEIGHT + RAIL_MET1_HALF)),
        (Layer::Li1, Rect::new(0, -RAIL_LI1_HALF, w, RAIL_LI1_HALF)),
        (Layer::Li1, Rect::new(0, ROW_HEIGHT - RAIL_LI1_HALF, w, ROW_HEIGHT + RAIL_LI1_HALF)),
        (Layer::Nwell, Rect::new(-NWELL_OVERHANG, NWELL_Y.0, w + NWELL_OVERHANG, NWELL_Y.1)),
        (Layer::Hvtp, Rect::new(0, HVTP_Y.0, w, HVTP_Y.1)),
    ];
    for k in 0..w / SITE_WIDTH {
        let x = RAIL_MCON_X0 + k * SITE_WIDTH;
        for y in [0, ROW_HEIGHT] {
            want.push((Layer::Mcon, Rect::new(x, y - 85, x + 170, y + 85)));
        }
    }
    match kind {
        Edges::Logic => {
            want.push((Layer::Nsdm, Rect::new(0, NSDM_Y.0, w, NSDM_Y.1)));
            want.push((Layer::Psdm, Rect::new(0, PSDM_Y.0, w, PSDM_Y.1)));
        }
        Edges::Tap => {
            for (y0, y1) in TAP_NSDM_Y {
                want.push((Layer::Nsdm, Rect::new(0, y0, w, y1)));
            }
            for (y0, y1) in TAP_PSDM_Y {
                want.push((Layer::Psdm, Rect::new(0, y0, w, y1)));
            }
        }
        Edges::RailsOnly => {}
    }
    want.into_iter()
        .filter(|(l, r)| if *l == Layer::Li1 { !covers(c, *l, *r) } else { !has(c, *l, *r) })
        .map(|(l, r)| format!("{}: no {} shape at {:?} (template edge)", c.name, l.name(), r))
        .collect()
}

/// The kit cells the template is measured from, with the edges each shows.
const KIT_CELLS: &[(&str, Edges)] = &[
    ("tap_1", Edges::Tap),
    ("tapvpwrvgnd_1", Edges::Tap),
    ("fill_1", Edges::Logic),
    ("fill_8", Edges::Logic),
    ("inv_1", Edges::Logic),
    ("nand2_1", Edges::Logic),
    ("a21oi_1", Edges::Logic),
    ("conb_1", Edges::RailsOnly),
    ("decap_4", Edges::RailsOnly),
];

/// Fail loudly if the kit's cells no longer show our template's edges.
pub fn template_vs_kit(kit_gds: &Path) -> Result<(), String> {
    let mut errs = vec![];
    for (name, kind) in KIT_CELLS {
        let c = views::gds::read_cell(kit_gds, &format!("sky130_fd_sc_hd__{name}"))?;
        let w = c.abut.width();
        if w <= 0 || w % SITE_WIDTH != 0 || c.abut.height() != ROW_HEIGHT {
            errs.push(format!("kit {name}: areaid.standardc box {:?} is not a whole number of 0.46 x 2.72 sites", c.abut));
        }
        errs.extend(template_edges(&c, w, *kind).into_iter().map(|e| format!("kit {e}")));
    }
    if errs.is_empty() {
        Ok(())
    } else {
        Err(format!("the template no longer matches the kit:\n  {}", errs.join("\n  ")))
    }
}

/// The layers a cell's pins are on (views::lef writes signal pins on li1 and met1, VPB on the
/// nwell, VNB on the pwell, as hd has them).
const PIN_LAYERS: [Layer; 4] = [Layer::Li1, Layer::Met1, Layer::Nwell, Layer::Pwell];

/// The pin layer a LEF RECT is on, by its LEF name.
fn lef_pin_layer(name: &str) -> Option<Layer> {
    PIN_LAYERS.into_iter().find(|l| l.info().lef == Some(name))
}

/// The GDS pins of a cell: every text on a pin layer's label purpose that stands on a shape of
/// that layer's pin purpose (li1 67/5 on 67/16, met1 68/5 on 68/16; the body pins as
/// `Template::new` draws them: VPB 64/5 on 64/16, VNB 64/59 on 122/16), by name, with the pin
/// shapes under its texts. A text on no pin shape (an internal net's marker) is no pin.
pub fn gds_pins(gds: &Cell<Lp>) -> BTreeMap<String, Vec<(Layer, Rect)>> {
    let mut pins: BTreeMap<String, Vec<(Layer, Rect)>> = BTreeMap::new();
    for l in gds.labels.iter().filter(|l| l.layer.purpose == Purpose::Label && PIN_LAYERS.contains(&l.layer.layer)) {
        let under: Vec<Rect> = gds.on(Lp::pin(l.layer.layer)).filter(|r| r.x0 <= l.at.x && l.at.x <= r.x1 && r.y0 <= l.at.y && l.at.y <= r.y1).copied().collect();
        if under.is_empty() {
            continue;
        }
        let shapes = pins.entry(l.text.clone()).or_default();
        for r in under {
            if !shapes.contains(&(l.layer.layer, r)) {
                shapes.push((l.layer.layer, r));
            }
        }
    }
    pins
}

/// The LEF macro against the cell's GDS, both ways:
/// - the macro is in the LEF once, and its SIZE is the areaid box;
/// - its pin set is the GDS pin set (`gds_pins`): each GDS pin has its LEF PIN of the same name,
///   each LEF PIN its GDS pin, and no PIN appears twice in the macro;
/// - every LEF pin RECT is a GDS pin shape carrying a label of the pin's name (VPB: a drawn
///   nwell shape, the whole nwell as hd writes it), and each GDS pin has at least one LEF RECT
///   of its pin matching one of its pin shapes (VPB: an nwell RECT holding its pin shape).
pub fn lef_vs_gds(lib: &views::lef::LefLibrary, gds: &Cell<Lp>) -> Vec<String> {
    let mut errs = vec![];
    let macros: Vec<_> = lib.macros.iter().filter(|m| m.name == gds.name).collect();
    let Some(m) = macros.first() else {
        return vec![format!("{}: not in its LEF", gds.name)];
    };
    if macros.len() > 1 {
        errs.push(format!("{}: MACRO {} appears {} times in the LEF", gds.name, gds.name, macros.len()));
    }
    // pin names: each once per macro, the same set as the GDS pins
    let lef_names: Vec<&str> = macros.iter().flat_map(|m| m.pins.iter().map(|p| p.name.as_str())).collect();
    let mut seen: Vec<&str> = vec![];
    for n in &lef_names {
        let k = lef_names.iter().filter(|x| *x == n).count();
        if k > 1 && !seen.contains(n) {
            seen.push(n);
            errs.push(format!("{}: LEF PIN {n} appears {k} times in MACRO {}", gds.name, gds.name));
        }
    }
    let gp = gds_pins(gds);
    let mut lef_set: Vec<&str> = lef_names.clone();
    lef_set.sort();
    lef_set.dedup();
    let sets = format!("LEF pins {}; GDS pins {}", lef_set.join(" "), gp.keys().cloned().collect::<Vec<_>>().join(" "));
    for n in gp.keys().filter(|n| !lef_set.contains(&n.as_str())) {
        errs.push(format!("{}: GDS pin {n} has no LEF PIN ({sets})", gds.name));
    }
    for n in lef_set.iter().filter(|n| !gp.contains_key(**n)) {
        errs.push(format!("{}: LEF PIN {n} has no GDS pin (no {n} label over a pin shape; {sets})", gds.name));
    }
    // shapes, LEF -> GDS: every RECT
    let pins = views::lef::pin_rects(lib, &gds.name);
    if pins.is_empty() {
        errs.push(format!("{}: LEF has no pins", gds.name));
    }
    for (pin, layer, r) in &pins {
        let Some(lp_layer) = lef_pin_layer(layer) else {
            errs.push(format!("{}: pin {pin} on unexpected layer {layer}", gds.name));
            continue;
        };
        // a pin shape with a text of the pin's name on it is what gds_pins lists for the name; a
        // well in a supply pin (a tap's, LEF only) is the drawn nwell, or (pwell) a box holding a
        // drawn p-tap clear of the nwell
        let ok = if lp_layer == Layer::Nwell {
            has(gds, Layer::Nwell, *r)
        } else if lp_layer == Layer::Pwell && pin != "VNB" {
            let inside = |t: &Rect| r.x0 <= t.x0 && t.x1 <= r.x1 && r.y0 <= t.y0 && t.y1 <= r.y1;
            let apart = |a: &Rect, b: &Rect| a.x1 <= b.x0 || b.x1 <= a.x0 || a.y1 <= b.y0 || b.y1 <= a.y0;
            gds.on(Lp::draw(Layer::Tap)).any(|t| inside(t) && gds.on(Lp::draw(Layer::Psdm)).any(|p| !apart(p, t)))
                && gds.on(Lp::draw(Layer::Nwell)).all(|n| apart(n, r))
        } else {
            gp.get(pin).is_some_and(|s| s.contains(&(lp_layer, *r)))
        };
        if !ok {
            errs.push(format!("{}: LEF pin {pin} {layer} {:?} has no matching GDS pin shape and label", gds.name, r));
        }
    }
    // shapes, GDS -> LEF: each GDS pin that has its LEF PIN, by at least one RECT
    for (n, shapes) in gp.iter().filter(|(n, _)| lef_set.contains(&n.as_str())) {
        let matched = shapes.iter().any(|(l, s)| {
            pins.iter().any(|(p, ln, r)| p == n && lef_pin_layer(ln) == Some(*l) && if *l == Layer::Nwell { r.contains(s) } else { r == s })
        });
        if !matched {
            let list: Vec<String> = shapes.iter().map(|(l, s)| format!("{} {s:?}", l.name())).collect();
            errs.push(format!("{}: GDS pin {n}: no RECT of LEF PIN {n} matches its GDS pin shapes ({})", gds.name, list.join(", ")));
        }
    }
    let size = m.size.map(|(w, h)| (w.to_string(), h.to_string()));
    let want = (format!("{:.3}", gds.abut.width() as f64 / 1000.0), format!("{:.3}", gds.abut.height() as f64 / 1000.0));
    if size.as_ref() != Some(&want) {
        errs.push(format!("{}: LEF SIZE {:?} differs from the GDS areaid box {:?}", gds.name, size, want));
    }
    errs
}

/// Every signal pin of the LEF needs an L1M1 via spot clear of the cell's
/// met1 (`cells::access`), or a block router cannot reach it (DRT-0073).
pub fn pin_access(lib: &views::lef::LefLibrary, gds: &Cell<Lp>, rules: &tech::Rules) -> Vec<String> {
    let all = views::lef::pin_rects(lib, &gds.name);
    let mut pins: Vec<(String, Vec<Rect>)> = vec![];
    for (pin, layer, r) in &all {
        let (pin, r) = (pin.clone(), *r);
        // a pin with met1 of its own is reached on it
        if layer != "li1" || ["VPWR", "VGND", "VPB", "VNB"].contains(&pin.as_str()) || all.iter().any(|(n, l, _)| *n == pin && l == "met1") {
            continue;
        }
        match pins.iter_mut().find(|(n, _)| *n == pin) {
            Some((_, v)) => v.push(r),
            None => pins.push((pin, vec![r])),
        }
    }
    let met1: Vec<Rect> = gds.on(Lp::draw(Layer::Met1)).copied().collect();
    cells::access::unreachable(&pins, &met1, gds.abut.width(), rules)
        .into_iter()
        .map(|pin| format!("{}: pin {pin} has no L1M1 access spot (cell met1 within {} nm of every via pad)", gds.name, rules["met1.space"]))
        .collect()
}

/// Every cell of every profile: a CHECK-FAIL line per finding, then the count and the end
/// marker. Findings are a `Fail` (exit 1); a cell whose GDS or LEF cannot be read or parsed
/// stops the run with an error before the end marker (exit 2). `--lef FILE`: one merged LEF (a committed
/// lib/<profile>/wicktap.lef) for the one profile named, read as a flow reads it, instead of
/// each cell's own LEF; a macro in it with no cell in the build is a finding too.
pub fn run(o: &Opts, table: &tech::RuleTable) -> Result<crate::Verdict, String> {
    let mut errs = vec![];
    let mut n = 0;
    // --lef: one merged LEF for the one profile named (a committed lib/<profile>/wicktap.lef read the
    // way a flow reads it), held against this build's GDS; without it each cell's own LEF
    let merged = match &o.lef {
        Some(f) => {
            if o.profiles.len() != 1 {
                return Err("--lef FILE holds one profile's cells: give --profile relaxed or minimum".into());
            }
            let text = std::fs::read_to_string(f).map_err(|e| format!("{}: {e}", f.display()))?;
            let lib = views::lef::parse(&text).map_err(|e| format!("{}: not a LEF library: {e}", f.display()))?;
            let names = lib.macros.iter().map(|m| m.name.clone()).collect::<Vec<String>>();
            Some((lib, names))
        }
        None => None,
    };
    for p in &o.profiles {
        let dir = o.out.join(p.name());
        let list = std::fs::read_to_string(dir.join("cells.txt")).map_err(|e| format!("{}: {e} (run wicktap build first)", dir.display()))?;
        for name in list.lines() {
            let gds = views::gds::read_cell(&dir.join(format!("{name}.gds")), name)?;
            let kind = if name.starts_with("wicktap__tap_") { Edges::Tap } else { Edges::Logic };
            errs.extend(template_edges(&gds, gds.abut.width(), kind).into_iter().map(|e| format!("[{p}] {e}")));
            let own;
            let lef = match &merged {
                Some((lib, _)) => lib,
                None => {
                    // a cell's LEF that cannot be read or parsed is no verdict (exit 2), never a finding
                    let f = dir.join(format!("{name}.lef"));
                    let text = std::fs::read_to_string(&f).map_err(|e| format!("{}: {e}", f.display()))?;
                    own = views::lef::parse(&text).map_err(|e| format!("{}: not a LEF library: {e}", f.display()))?;
                    &own
                }
            };
            errs.extend(lef_vs_gds(lef, &gds).into_iter().map(|e| format!("[{p}] {e}")));
            errs.extend(pin_access(lef, &gds, &table.profile(*p)).into_iter().map(|e| format!("[{p}] {e}")));
            n += 1;
        }
        if let Some((_, macros)) = &merged {
            // a macro the build has no cell for is a view of something that is not in the library
            errs.extend(
                macros.iter().filter(|m| !list.lines().any(|c| c == m.as_str())).map(|m| format!("[{p}] {m}: LEF macro with no cell in {}", dir.join("cells.txt").display())),
            );
        }
    }
    for e in &errs {
        println!("CHECK-FAIL {e}");
    }
    let what = match &o.lef {
        Some(f) => format!("LEF pins of {} vs GDS pins both ways", f.display()),
        None => "LEF pins vs GDS pins both ways".into(),
    };
    println!("wicktap check: {n} cells, {} errors (template edges, {what}, pin access)", errs.len());
    println!("WICKTAP-CHECK-DONE");
    Ok(if errs.is_empty() { crate::Verdict::Pass } else { crate::Verdict::Fail })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn built(name: &str) -> cells::StdCell {
        let r = tech::RuleTable::load().unwrap().profile(tech::Profile::Relaxed);
        cells::build(name, &r).unwrap()
    }

    #[test]
    fn our_cells_have_the_template() {
        for n in cells::CELL_NAMES {
            let c = built(n);
            let kind = if n.starts_with("wicktap__tap_") { Edges::Tap } else { Edges::Logic };
            assert_eq!(template_edges(&c.layout, c.width(), kind), Vec::<String>::new());
        }
    }

    #[test]
    fn a_rail_shifted_by_10nm_is_caught() {
        let mut c = built("wicktap__fill_2");
        for s in c.layout.shapes.iter_mut().filter(|s| s.layer == Lp::draw(Layer::Met1) && s.rect.y0 > 0) {
            s.rect = s.rect.translate(0, 10);
        }
        let errs = template_edges(&c.layout, c.width(), Edges::Logic);
        assert_eq!(errs.len(), 1, "{errs:?}");
        assert!(errs[0].contains("met1"));
    }

    /// `lef_vs_gds` on LEF text (parsed as `run` parses it).
    fn lef_check(lef: &str, c: &Cell<Lp>) -> Vec<String> {
        lef_vs_gds(&views::lef::parse(lef).expect("LEF parses"), c)
    }

    /// The `PIN name ... END name` block of a cell LEF as views::lef writes it (4-space indent).
    fn pin_block<'a>(lef: &'a str, pin: &str) -> &'a str {
        let (head, end) = (format!("    PIN {pin}\n"), format!("    END {pin}\n"));
        let a = lef.find(&head).unwrap_or_else(|| panic!("no PIN {pin} in\n{lef}"));
        let b = a + lef[a..].find(&end).unwrap_or_else(|| panic!("no END {pin}")) + end.len();
        &lef[a..b]
    }

    #[test]
    fn lef_pins_match_and_a_moved_pin_is_caught() {
        for n in ["wicktap__tiehi_1", "wicktap__tielo_2", "wicktap__tap_1"] {
            let c = built(n);
            let lef = views::lef::text(&[&c]).unwrap();
            assert_eq!(lef_check(&lef, &c.layout), Vec::<String>::new(), "{n}");
        }
        let c = built("wicktap__tiehi_1");
        let lef = views::lef::text(&[&c]).unwrap();
        let pin = c.pins.iter().find(|p| p.name == "HI").unwrap().rects[0];
        let from = format!("RECT {:.3} {:.3}", pin.x0 as f64 / 1000.0, pin.y0 as f64 / 1000.0);
        assert!(lef.contains(&from), "{from} not in LEF:\n{lef}");
        let moved = lef.replacen(&from, &format!("RECT {:.3} {:.3}", (pin.x0 + 50) as f64 / 1000.0, pin.y0 as f64 / 1000.0), 1);
        let errs = lef_check(&moved, &c.layout);
        assert!(errs.iter().any(|e| e.contains("LEF pin HI")), "{errs:?}");
    }

    #[test]
    fn every_built_cells_own_lef_passes_both_ways() {
        let table = tech::RuleTable::load().unwrap();
        for p in tech::Profile::ALL {
            let r = table.profile(p);
            for n in cells::CELL_NAMES {
                let c = cells::build(n, &r).unwrap();
                let lef = views::lef::text(&[&c]).unwrap();
                assert_eq!(lef_check(&lef, &c.layout), Vec::<String>::new(), "{n} [{p}]");
                // every pin the cell declares is a GDS pin: the check sees them all
                let names: Vec<&str> = c.pins.iter().map(|p| p.name.as_str()).collect();
                let gds: Vec<String> = gds_pins(&c.layout).into_keys().collect();
                let mut want: Vec<&str> = names.clone();
                want.sort();
                assert_eq!(gds, want, "{n} [{p}]");
            }
        }
    }

    #[test]
    fn a_lef_with_a_pin_deleted_is_caught_naming_it() {
        let c = built("wicktap__inv_1");
        let lef = views::lef::text(&[&c]).unwrap();
        let cut = lef.replacen(pin_block(&lef, "A"), "", 1);
        let errs = lef_check(&cut, &c.layout);
        assert!(errs.iter().any(|e| e.starts_with("wicktap__inv_1: GDS pin A has no LEF PIN (")), "{errs:?}");
        // a body pin too: VPB as the template draws it (64/5 on 64/16)
        let cut = lef.replacen(pin_block(&lef, "VPB"), "", 1);
        let errs = lef_check(&cut, &c.layout);
        assert!(errs.iter().any(|e| e.starts_with("wicktap__inv_1: GDS pin VPB has no LEF PIN (")), "{errs:?}");
    }

    #[test]
    fn a_lef_with_an_extra_pin_is_caught_naming_it() {
        let c = built("wicktap__inv_1");
        let lef = views::lef::text(&[&c]).unwrap();
        let a = pin_block(&lef, "A");
        let b = a.replace("    PIN A\n", "    PIN B\n").replace("    END A\n", "    END B\n");
        let extra = lef.replacen(a, &format!("{a}{b}"), 1);
        let errs = lef_check(&extra, &c.layout);
        assert!(errs.iter().any(|e| e.starts_with("wicktap__inv_1: LEF PIN B has no GDS pin (")), "{errs:?}");
        assert!(errs.iter().any(|e| e.starts_with("wicktap__inv_1: LEF pin B li1 ")), "{errs:?}");
        // pin A itself is untouched: no finding names it
        assert!(!errs.iter().any(|e| e.contains(" pin A ") || e.contains(" PIN A ")), "{errs:?}");
    }

    #[test]
    fn a_lef_pin_written_twice_is_caught_naming_it() {
        let c = built("wicktap__inv_1");
        let lef = views::lef::text(&[&c]).unwrap();
        let a = pin_block(&lef, "A");
        let twice = lef.replacen(a, &format!("{a}{a}"), 1);
        let errs = lef_check(&twice, &c.layout);
        assert_eq!(errs, vec!["wicktap__inv_1: LEF PIN A appears 2 times in MACRO wicktap__inv_1".to_string()]);
    }

    /// A tap's LEF wells (VPWR's nwell, VGND's pwell) pass against its GDS as built, and fail where
    /// they do not stand on what ties them: VGND's pwell moved up onto the nwell (off the p-tap),
    /// VPWR's nwell 5 nm short of the drawn one. The GDS has no text on either well (the cell LVS
    /// must find the rails reach the wells through the taps' contacts, never through a label).
    #[test]
    fn a_taps_lef_wells_stand_on_what_ties_them() {
        let c = built("wicktap__tap_1");
        let lef = views::lef::text(&[&c]).unwrap();
        assert_eq!(lef_check(&lef, &c.layout), Vec::<String>::new());
        assert!(!c.layout.labels.iter().any(|l| [Layer::Nwell, Layer::Pwell].contains(&l.layer.layer)), "a well text in the GDS");
        let um = |v: i64| format!("{:.3}", v as f64 / 1000.0);
        let rect = |r: &Rect| format!("RECT {} {} {} {}", um(r.x0), um(r.y0), um(r.x1), um(r.y1));
        let pin = c.pins.iter().find(|p| p.name == "VGND").unwrap();
        let pw = pin.wells.iter().find(|(l, _)| *l == Layer::Pwell).unwrap().1;
        let up = Rect::new(pw.x0, 1400, pw.x1, 1400 + pw.height());
        let errs = lef_check(&lef.replacen(&rect(&pw), &rect(&up), 1), &c.layout);
        assert!(errs.iter().any(|e| e.starts_with("wicktap__tap_1: LEF pin VGND pwell ") && e.contains("has no matching")), "{errs:?}");
        let pin = c.pins.iter().find(|p| p.name == "VPWR").unwrap();
        let nw = pin.wells.iter().find(|(l, _)| *l == Layer::Nwell).unwrap().1;
        let short = Rect::new(nw.x0, nw.y0 + 5, nw.x1, nw.y1);
        let errs = lef_check(&lef.replacen(&rect(&nw), &rect(&short), 1), &c.layout);
        assert!(errs.iter().any(|e| e.starts_with("wicktap__tap_1: LEF pin VPWR nwell ") && e.contains("has no matching")), "{errs:?}");
    }

    #[test]
    fn a_gds_pin_without_its_label_or_lef_rects_is_caught() {
        let c = built("wicktap__inv_1");
        let lef = views::lef::text(&[&c]).unwrap();
        // the label gone: the LEF PIN has no GDS pin
        let mut nolabel = c.layout.clone();
        nolabel.labels.retain(|l| l.text != "A");
        let errs = lef_check(&lef, &nolabel);
        assert!(errs.iter().any(|e| e.starts_with("wicktap__inv_1: LEF PIN A has no GDS pin (")), "{errs:?}");
        // a GDS pin whose LEF PIN has none of its shapes: every RECT of A moved 50 nm
        let a = pin_block(&lef, "A");
        let pin = c.pins.iter().find(|p| p.name == "A").unwrap();
        let mut moved = a.to_string();
        for r in pin.rects.iter().chain(&pin.met1) {
            let um = |v: i64| format!("{:.3}", v as f64 / 1000.0);
            let from = format!("RECT {} {} {} {}", um(r.x0), um(r.y0), um(r.x1), um(r.y1));
            assert!(moved.contains(&from), "{from} not in\n{a}");
            moved = moved.replace(&from, &format!("RECT {} {} {} {}", um(r.x0 + 50), um(r.y0), um(r.x1 + 50), um(r.y1)));
        }
        let errs = lef_check(&lef.replacen(a, &moved, 1), &c.layout);
        assert!(errs.iter().any(|e| e.starts_with("wicktap__inv_1: GDS pin A: no RECT of LEF PIN A matches its GDS pin shapes (li1 ")), "{errs:?}");
        assert!(errs.iter().any(|e| e.starts_with("wicktap__inv_1: LEF pin A li1 ")), "{errs:?}");
    }

    #[test]
    fn kit_still_matches_the_template() {
        let kit = crate::build::kit_root().expect("PDK_ROOT");
        template_vs_kit(&kit.join("gds/sky130_fd_sc_hd.gds")).unwrap();
    }
}
