//! Magic `.mag` text. Magic paints by device type, not by mask layer, so each
//! plane is cut on the union of all edges and every elementary tile is typed
//! from the mask layers over it (diff + nsdm + poly = scnmos, licon on ndiff =
//! ndiffc, ...). Units are 5 nm (`magscale 1 2`), like the kit's .mag files.

use cells::{Class, PinDir, PinUse, StdCell};
use geom::Rect;
use std::collections::BTreeMap;
use tech::{Layer, Lp};

const UNIT_NM: i64 = 5;

struct Masks<'a> {
    c: &'a StdCell,
}

impl Masks<'_> {
    fn has(&self, layer: Layer, x: i64, y: i64) -> bool {
        self.c.layout.on(Lp::draw(layer)).any(|r| r.x0 <= x && x < r.x1 && r.y0 <= y && y < r.y1)
    }
}

fn active_type(m: &Masks, x: i64, y: i64) -> Option<&'static str> {
    let (diff, tap, poly, licon) = (m.has(Layer::Diff, x, y), m.has(Layer::Tap, x, y), m.has(Layer::Poly, x, y), m.has(Layer::Licon, x, y));
    let (n, p, hvt) = (m.has(Layer::Nsdm, x, y), m.has(Layer::Psdm, x, y), m.has(Layer::Hvtp, x, y));
    let diode = m.has(Layer::AreaidDiode, x, y);
    Some(match () {
        _ if licon && poly && !diff && !tap => "polycont",
        _ if licon && diff && n && diode && !poly => "ndiodec",
        _ if diff && n && diode && !poly => "ndiode",
        _ if licon && diff && n => "ndiffc",
        _ if licon && diff && p => "pdiffc",
        _ if licon && tap && p => "psubdiffcont",
        _ if licon && tap && n => "nsubdiffcont",
        _ if poly && diff && n => "scnmos",
        _ if poly && diff && p && hvt => "scpmoshvt",
        _ if poly && diff && p => "scpmos",
        _ if diff && n => "ndiff",
        _ if diff && p => "pdiff",
        _ if tap && p => "psubdiff",
        _ if tap && n => "nsubdiff",
        _ if poly => "poly",
        _ => return None,
    })
}

fn locali_type(m: &Masks, x: i64, y: i64) -> Option<&'static str> {
    if !m.has(Layer::Li1, x, y) {
        return None;
    }
    // mcon stacks on a licon contact (Magic stacks viali on ndiffc etc.);
    // plain li1 under a licon is carried by the contact type.
    match (m.has(Layer::Mcon, x, y), m.has(Layer::Licon, x, y)) {
        (true, _) => Some("viali"),
        (false, true) => None,
        (false, false) => Some("locali"),
    }
}

fn metal1_type(m: &Masks, x: i64, y: i64) -> Option<&'static str> {
    (m.has(Layer::Met1, x, y) && !m.has(Layer::Mcon, x, y)).then_some("metal1")
}

fn nwell_type(m: &Masks, x: i64, y: i64) -> Option<&'static str> {
    m.has(Layer::Nwell, x, y).then_some("nwell")
}

/// Cut the plane on all edges of `layers`, type each tile, merge runs along x.
fn paint(c: &StdCell, layers: &[Layer], f: fn(&Masks, i64, i64) -> Option<&'static str>, out: &mut BTreeMap<&'static str, Vec<Rect>>) {
    let m = Masks { c };
    let rects: Vec<&Rect> = c.layout.shapes.iter().filter(|s| layers.contains(&s.layer.layer) && s.layer.purpose == tech::Purpose::Drawing).map(|s| &s.rect).collect();
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    for yw in ys.windows(2) {
        let mut run: Option<(&'static str, i64, i64)> = None;
        for xw in xs.windows(2) {
            let t = f(&m, xw[0], yw[0]);
            run = match (run, t) {
                (Some((rt, a, _)), Some(t)) if rt == t => Some((rt, a, xw[1])),
                (prev, t) => {
                    if let Some((rt, a, b)) = prev {
                        out.entry(rt).or_default().push(Rect::new(a, yw[0], b, yw[1]));
                    }
                    t.map(|t| (t, xw[0], xw[1]))
                }
            };
        }
        if let Some((rt, a, b)) = run {
            out.entry(rt).or_default().push(Rect::new(a, yw[0], b, yw[1]));
        }
    }
}

fn u(nm: i64) -> i64 {
    assert_eq!(nm % UNIT_NM, 0, "coordinate {nm} nm is off the 5 nm grid");
    nm / UNIT_NM
}

pub fn text(c: &StdCell) -> String {
    let mut types: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
    paint(c, &[Layer::Nwell], nwell_type, &mut types);
    paint(c, &[Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon, Layer::Nsdm, Layer::Psdm, Layer::Hvtp, Layer::AreaidDiode], active_type, &mut types);
    paint(c, &[Layer::Li1, Layer::Licon, Layer::Mcon], locali_type, &mut types);
    paint(c, &[Layer::Met1, Layer::Mcon], metal1_type, &mut types);
    // pwell only under the VNB label, as the kit draws it.
    for p in c.pins.iter().filter(|p| p.layer == Layer::Pwell) {
        types.entry("pwell").or_default().extend(p.rects.iter().copied());
    }
    // Magic reads sections in file order; wells first, metals last.
    let order = [
        "nwell", "pwell", "scnmos", "scpmos", "scpmoshvt", "ndiff", "pdiff", "ndiode", "psubdiff", "nsubdiff", "ndiffc", "pdiffc", "ndiodec",
        "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali", "viali", "metal1",
    ];
    let mut s = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    for t in order {
        if let Some(rs) = types.get(t) {
            s += &format!("<< {t} >>\n");
            for r in rs {
                s += &format!("rect {} {} {} {}\n", u(r.x0), u(r.y0), u(r.x1), u(r.y1));
            }
        }
    }
    s += "<< labels >>\n";
    for (i, p) in c.pins.iter().enumerate() {
        let ty = match p.layer {
            Layer::Li1 => "locali",
            Layer::Met1 => "metal1",
            Layer::Nwell => "nwell",
            Layer::Pwell => "pwell",
            l => panic!("pin on {l:?} not supported in .mag"),
        };
        let use_ = match p.use_ {
            PinUse::Signal => "signal",
            PinUse::Power => "power",
            PinUse::Ground => "ground",
        };
        let dir = match p.dir {
            PinDir::Input => "input",
            PinDir::Output => "output",
            PinDir::Inout => "bidirectional",
        };
        for (ty, r) in p.rects.iter().map(|r| (ty, r)).chain(p.met1.iter().map(|r| ("metal1", r))) {
            s += &format!("flabel {ty} s {} {} {} {} 0 FreeSans 200 0 0 0 {}\n", u(r.x0), u(r.y0), u(r.x1), u(r.y1), p.name);
            s += &format!("port {} nsew {use_} {dir}\n", i + 1);
        }
    }
    let class = match c.class {
        Class::Welltap => "CORE WELLTAP",
        Class::Spacer => "CORE SPACER",
        Class::AntennaCell => "CORE ANTENNACELL",
        Class::Core => "CORE",
    };
    s += "<< properties >>\n";
    s += &format!("string FIXED_BBOX 0 0 {} {}\n", u(c.width()), u(cells::template::ROW_HEIGHT));
    s += &format!("string LEFclass {class}\nstring LEFsite unithd\nstring LEFsymmetry X Y R90\n");
    s += "<< end >>\n";
    s
}
