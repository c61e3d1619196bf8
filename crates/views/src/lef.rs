//! LEF through lef21, shaped like open_pdks' hd LEF: CLASS CORE [WELLTAP |
//! SPACER | ANTENNACELL], SITE unithd, SYMMETRY X Y R90, signal pins on li1,
//! VPWR/VGND on met1, VPB on the nwell, VNB on the pwell.
//!
//! lef21 3.0.0-pre.2 writes `MACRO name ;`, which OpenROAD (and lef21 itself)
//! rejects; `fix_macro_line` rewrites it to `MACRO name`.

use cells::{Class, Pin, PinDir, PinUse, StdCell};
use geom::Rect;
use lef21::*;
use rust_decimal::Decimal;
use tech::{Layer, Lp};

/// The parsed library `parse` returns, for the checks that read it.
pub use lef21::LefLibrary;

fn um(nm: i64) -> Decimal {
    Decimal::new(nm, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer_geoms(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: layer.into(), geometries: rects.iter().map(rect).collect(), ..Default::default() }
}

/// Antenna attributes of a signal pin, from the cell's drawn geometry (`cells::antenna`):
/// ANTENNAGATEAREA = poly over diffusion on the pin's net, ANTENNADIFFAREA = diffusion on
/// it (drains of an output, the junction of a diode), each written where it is not zero, as
/// the kit's LEF does. Power and well pins carry none.
fn antenna_attrs(c: &StdCell, pin: &Pin) -> Vec<LefPinAntennaAttr> {
    if pin.use_ != PinUse::Signal {
        return vec![];
    }
    let Some(f) = cells::antenna::of_pin(c, &pin.name) else { return vec![] };
    // nm^2 = 1e-6 um^2: six decimals, as the kit writes 0.434700.
    let um2 = |a: i128| Decimal::new(i64::try_from(a).expect("pin area fits i64 nm^2"), 6);
    let mut out = vec![];
    if f.gate_nm2 > 0 {
        out.push(LefPinAntennaAttr { key: "ANTENNAGATEAREA".into(), val: um2(f.gate_nm2), layer: None });
    }
    if f.diff_nm2 > 0 {
        out.push(LefPinAntennaAttr { key: "ANTENNADIFFAREA".into(), val: um2(f.diff_nm2), layer: None });
    }
    out
}

fn lef_macro(c: &StdCell) -> LefMacro {
    let mut m = LefMacro::new(c.name.clone());
    let tp = match c.class {
        Class::Welltap => Some(LefCoreClassType::WellTap),
        Class::Spacer => Some(LefCoreClassType::Spacer),
        Class::AntennaCell => Some(LefCoreClassType::AntennaCell),
        Class::Core => None,
    };
    m.class = Some(LefMacroClass::Core { tp });
    m.foreign = Some(LefForeign { cell_name: c.name.clone(), pt: None, orient: None });
    m.origin = Some(LefPoint::new(um(0), um(0)));
    m.size = Some((um(c.width()), um(cells::template::ROW_HEIGHT)));
    m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y, LefSymmetry::R90]);
    m.site = Some("unithd".into());
    let nwell: Vec<Rect> = c.shapes(Layer::Nwell).copied().collect();
    let mut pin_rects: Vec<Rect> = vec![];
    for p in &c.pins {
        let rects = match p.layer {
            // hd exposes the whole nwell as VPB.
            Layer::Nwell => nwell.clone(),
            _ => p.rects.clone(),
        };
        pin_rects.extend(p.rects.iter().chain(&p.met1).copied());
        let lname = p.layer.info().lef.unwrap_or_else(|| panic!("pin layer {:?} has no LEF name", p.layer));
        let mut layers = vec![layer_geoms(lname, &rects)];
        if !p.met1.is_empty() {
            layers.push(layer_geoms("met1", &p.met1));
        }
        // a tap's wells in its supply pins (LEF only: Template::pin_well), wells first as the kit writes them
        for (well, r) in &p.wells {
            let wname = well.info().lef.unwrap_or_else(|| panic!("well layer {well:?} has no LEF name"));
            layers.insert(0, layer_geoms(wname, &[*r]));
        }
        m.pins.push(LefPin {
            name: p.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(match p.dir {
                PinDir::Input => LefPinDirection::Input,
                PinDir::Output => LefPinDirection::Output { tristate: false },
                PinDir::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match p.use_ {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            shape: (p.layer == Layer::Met1).then_some(LefPinShape::Abutment),
            antenna_attrs: antenna_attrs(c, p),
            ..Default::default()
        });
    }
    // Obstructions: li1 that is not a pin (rails, straps, gate pads).
    let obs: Vec<Rect> = c.layout.on(Lp::draw(Layer::Li1)).filter(|r| !pin_rects.contains(r)).copied().collect();
    if !obs.is_empty() {
        m.obs.push(layer_geoms("li1", &obs));
    }
    // met1 inside the cell (not the rails, which are pins) is an obstruction.
    let m1_obs: Vec<Rect> = c.layout.on(Lp::draw(Layer::Met1)).filter(|r| !pin_rects.contains(r)).copied().collect();
    if !m1_obs.is_empty() {
        m.obs.push(layer_geoms("met1", &m1_obs));
    }
    // The cell's mcons: a router's L1M1 via on a pin must keep mcon.2 from
    // them (measured: without this OBS OpenROAD dropped vias 0-0.1 um from
    // our mcons on the Y pins of the relaxed block: mcon.1/mcon.2 in Magic).
    let mcons: Vec<Rect> = c.layout.on(Lp::draw(Layer::Mcon)).copied().collect();
    if !mcons.is_empty() {
        m.obs.push(layer_geoms("mcon", &mcons));
    }
    m
}

/// LEF text of the given cells (a cell LEF has no SITE definition: the tech LEF owns unithd).
pub fn text(cells: &[&StdCell]) -> Result<String, String> {
    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    for c in cells {
        lib.macros.push(lef_macro(c));
    }
    let raw = lib.to_string().map_err(|e| format!("LEF write: {e}"))?;
    Ok(fix_macro_line(&raw))
}

/// `MACRO name ;` -> `MACRO name`, and trailing blanks trimmed.
pub fn fix_macro_line(raw: &str) -> String {
    let mut out = String::with_capacity(raw.len());
    for line in raw.lines() {
        let t = line.trim_end();
        let fixed = match t.trim_start().strip_prefix("MACRO ").and_then(|r| r.strip_suffix(" ;")) {
            Some(name) if !name.contains(' ') => format!("MACRO {name}"),
            _ => t.to_string(),
        };
        out.push_str(&fixed);
        out.push('\n');
    }
    out
}

/// Parse LEF text back (used by the pin check and the tests).
pub fn parse(text: &str) -> Result<LefLibrary, String> {
    // lef21 reads only from files; go through a private temporary one.
    static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let k = N.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let path = std::env::temp_dir().join(format!("wicktap-lef-{}-{k}.lef", std::process::id()));
    std::fs::write(&path, text).map_err(|e| format!("LEF parse: cannot write {}: {e}", path.display()))?;
    let lib = LefLibrary::open(&path).map_err(|e| format!("LEF parse: {e}"));
    let _ = std::fs::remove_file(&path);
    lib
}

/// Pin rectangles (layer name, rect in nm) of one macro of a parsed LEF.
pub fn pin_rects(lib: &LefLibrary, cell: &str) -> Vec<(String, String, Rect)> {
    let nm = |d: &Decimal| (d * Decimal::new(1000, 0)).round().to_string().parse::<i64>().unwrap_or(0);
    let mut out = vec![];
    for m in lib.macros.iter().filter(|m| m.name == cell) {
        for p in &m.pins {
            for port in &p.ports {
                for lg in &port.layers {
                    for g in &lg.geometries {
                        if let LefGeometry::Shape(LefShape::Rect(a, b)) = g {
                            out.push((p.name.clone(), lg.layer_name.clone(), Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y))));
                        }
                    }
                }
            }
        }
    }
    out
}
