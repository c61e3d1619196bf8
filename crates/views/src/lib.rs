//! Views of a cell library. Format types (gds21, lef21) stay inside this crate.

pub mod cdl;
pub mod gds;
pub mod lef;
pub mod liberty;
pub mod librelane;
pub mod mag;
pub mod verilog;

#[cfg(test)]
mod tests {
    /// Every view lists a cell's ports in its circuit's order (the CDL `.SUBCKT` line): the LEF's
    /// PINs, the Verilog header (with `USE_POWER_PINS`), the .mag port numbers and the GDS texts
    /// that name a port, in both profiles.
    #[test]
    fn every_view_lists_the_circuits_ports_in_its_order() {
        let table = tech::RuleTable::load().unwrap();
        for prof in [tech::Profile::Relaxed, tech::Profile::Minimum] {
            let rules = table.profile(prof);
            for name in cells::CELL_NAMES {
                let c = cells::build(name, &rules).unwrap();
                let want: Vec<String> = c.circuit.ports.clone();
                let cdl = crate::cdl::subckt(&c);
                let subckt = cdl.lines().find(|l| l.starts_with(".SUBCKT")).unwrap();
                assert_eq!(subckt.split_whitespace().skip(2).collect::<Vec<_>>(), want, "{name} CDL");
                let lef = crate::lef::parse(&crate::lef::text(&[&c]).unwrap()).unwrap();
                let lef_pins: Vec<String> = lef.macros[0].pins.iter().map(|p| p.name.clone()).collect();
                assert_eq!(lef_pins, want, "{name} LEF");
                let v = crate::verilog::module(&c);
                let header = &v[v.find('(').unwrap() + 1..v.find(");").unwrap()];
                let v_ports: Vec<&str> = header
                    .split(|ch: char| !(ch.is_alphanumeric() || ch == '_'))
                    .filter(|t| !t.is_empty() && !["ifdef", "endif", "USE_POWER_PINS"].contains(t))
                    .collect();
                assert_eq!(v_ports, want, "{name} Verilog");
                let mag = crate::mag::text(&c);
                let mut mag_ports: Vec<(usize, String)> = vec![];
                let lines: Vec<&str> = mag.lines().collect();
                for w in lines.windows(2) {
                    if let (Some(label), Some(port)) = (w[0].strip_prefix("flabel "), w[1].strip_prefix("port ")) {
                        let n: usize = port.split_whitespace().next().unwrap().parse().unwrap();
                        let text = label.split_whitespace().last().unwrap().to_string();
                        if !mag_ports.iter().any(|(_, t)| *t == text) {
                            mag_ports.push((n, text));
                        }
                    }
                }
                mag_ports.sort();
                assert_eq!(mag_ports.iter().map(|(_, t)| t.clone()).collect::<Vec<_>>(), want, "{name} .mag");
                let mut texts: Vec<String> = vec![];
                for l in c.layout.labels.iter().filter(|l| want.contains(&l.text)) {
                    if !texts.contains(&l.text) {
                        texts.push(l.text.clone());
                    }
                }
                assert_eq!(texts, want, "{name} GDS texts");
            }
        }
    }

    /// Every tap's LEF puts its wells in the supply pins they are tied to, as the kit's tap does:
    /// an nwell RECT in VPWR that is the drawn nwell, a pwell RECT in VGND inside the cell under
    /// the VPWR half's nwell edge, in both profiles. (LibreLane extracts LVS from LEF outlines:
    /// without them a row's VPB is a net of its own.) The logic cells' VPB/VNB pins stay as they are.
    #[test]
    fn every_tap_ties_its_wells_in_its_lef() {
        let table = tech::RuleTable::load().unwrap();
        for prof in [tech::Profile::Relaxed, tech::Profile::Minimum] {
            let rules = table.profile(prof);
            let taps: Vec<&str> = cells::CELL_NAMES.iter().copied().filter(|n| n.starts_with("wicktap__tap_")).collect();
            assert!(taps.len() >= 2, "{taps:?}");
            for name in taps {
                let c = cells::build(name, &rules).unwrap();
                let lef = crate::lef::parse(&crate::lef::text(&[&c]).unwrap()).unwrap();
                let rects = crate::lef::pin_rects(&lef, name);
                let on = |pin: &str, layer: &str| -> Vec<geom::Rect> {
                    rects.iter().filter(|(p, l, _)| p == pin && l == layer).map(|(_, _, r)| *r).collect()
                };
                let nwell: Vec<geom::Rect> = c.shapes(tech::Layer::Nwell).copied().collect();
                assert_eq!(on("VPWR", "nwell"), nwell, "{name} [{prof:?}]: VPWR's nwell");
                let pwell = on("VGND", "pwell");
                assert_eq!(pwell.len(), 1, "{name} [{prof:?}]: VGND's pwell {pwell:?}");
                let (p, n) = (pwell[0], nwell[0]);
                assert!(p.x0 >= 0 && p.x1 <= c.width() && p.y0 >= 0 && p.y1 <= n.y0, "{name} [{prof:?}]: pwell {p:?} against nwell {n:?}");
                assert!(on("VPWR", "pwell").is_empty() && on("VGND", "nwell").is_empty(), "{name} [{prof:?}]: a well in the other rail's pin");
                assert!(!on("VPWR", "met1").is_empty() && !on("VGND", "met1").is_empty(), "{name} [{prof:?}]: the rails");
            }
        }
    }
}
