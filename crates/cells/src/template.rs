//! The row template every wicktap cell starts from. Its edges are the kit's
//! (measured from the sky130_fd_sc_hd GDS, checked in tests/template_vs_kit),
//! so our cells abut hd cells in either orientation.

use crate::Circuit;
use geom::{Cell, Point, Rect};
use tech::{Layer, Lp, Rules};

/// Row height: 8 tracks of 0.34 um.
pub const ROW_HEIGHT: i64 = 2720;
/// `unithd` site width.
pub const SITE_WIDTH: i64 = 460;
/// met1 power rails: 0.48 um, centred on the cell's bottom and top edges.
pub const RAIL_MET1_HALF: i64 = 240;
/// li1 power rails: 0.17 um, centred on the edges.
pub const RAIL_LI1_HALF: i64 = 85;
/// Rail mcons: one per site, left edge at 0.145 + 0.46 k.
pub const RAIL_MCON_X0: i64 = 145;
/// nwell: y 1.305 .. 2.910 and 0.19 um past the abutment box on both sides.
pub const NWELL_Y: (i64, i64) = (1305, 2910);
pub const NWELL_OVERHANG: i64 = 190;
/// Logic-cell implants.
pub const NSDM_Y: (i64, i64) = (-190, 1015);
pub const PSDM_Y: (i64, i64) = (1355, 2910);
/// hvtp over the pfet half.
pub const HVTP_Y: (i64, i64) = (1250, 2720);
/// npc strip over gate contacts (full width so it merges with neighbours').
pub const NPC_Y: (i64, i64) = (975, 1345);
/// Tap-cell implants: n+ strips at the VGND rail and round the n-tap,
/// p+ round the p-tap and at the VPWR rail.
pub const TAP_NSDM_Y: [(i64, i64); 2] = [(-190, 190), (1395, 2530)];
pub const TAP_PSDM_Y: [(i64, i64); 2] = [(190, 975), (2530, 2910)];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    Welltap,
    Spacer,
    Core,
    AntennaCell,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDir {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub dir: PinDir,
    pub use_: PinUse,
    pub layer: Layer,
    pub rects: Vec<Rect>,
    /// The net's own met1 inside the cell, part of the pin so a block router
    /// can land on it where the li1 has no room for a via (signal pins only).
    pub met1: Vec<Rect>,
    /// Well or substrate shapes the supply pin ties (a tap's: nwell in VPWR, pwell in
    /// VGND, as the kit's tapvpwrvgnd_1 has them), written to the LEF only. A flow that
    /// extracts LVS from the LEF outlines connects a row's wells to its rails only through these.
    pub wells: Vec<(Layer, Rect)>,
}

/// What the Verilog model of a cell does.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Function {
    /// No logic (taps, fillers).
    None,
    /// Drives a constant on its one output.
    Constant(bool),
    /// Combinational: Y = this Verilog expression of the inputs.
    Logic(&'static str),
    /// Spare cluster: inputs tied low inside, every output sits at 1.
    Spare,
}

/// A finished cell: layout, circuit and the facts the views need.
#[derive(Clone, Debug)]
pub struct StdCell {
    pub name: String,
    pub sites: u32,
    pub class: Class,
    pub layout: Cell<Lp>,
    pub pins: Vec<Pin>,
    pub circuit: Circuit,
    pub function: Function,
}

impl StdCell {
    pub fn width(&self) -> i64 {
        self.sites as i64 * SITE_WIDTH
    }
    /// Drawn shapes on one layer.
    pub fn shapes(&self, layer: Layer) -> impl Iterator<Item = &Rect> + '_ {
        self.layout.on(Lp::draw(layer))
    }
}

/// Which implant/well arrangement a cell uses.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Wells {
    /// nsdm below, psdm above, like every hd logic cell.
    Logic,
    /// Implants round the well taps, like hd's tap cells.
    Tap,
}

/// A cell under construction on the row template.
pub struct Template<'r> {
    pub rules: &'r Rules,
    pub cell: StdCell,
}

impl<'r> Template<'r> {
    /// Empty cell with rails, wells, implants, boundary and the power pins.
    pub fn new(name: &str, sites: u32, class: Class, wells: Wells, rules: &'r Rules) -> Self {
        let w = sites as i64 * SITE_WIDTH;
        let abut = Rect::new(0, 0, w, ROW_HEIGHT);
        let mut t = Template {
            rules,
            cell: StdCell {
                name: name.into(),
                sites,
                class,
                layout: Cell::new(name, abut),
                pins: vec![],
                circuit: Circuit::default(),
                function: Function::None,
            },
        };
        t.draw(Layer::PrBoundary, abut);
        t.draw(Layer::AreaidStdcell, abut);
        t.draw(Layer::Nwell, Rect::new(-NWELL_OVERHANG, NWELL_Y.0, w + NWELL_OVERHANG, NWELL_Y.1));
        t.draw(Layer::Hvtp, Rect::new(0, HVTP_Y.0, w, HVTP_Y.1));
        match wells {
            Wells::Logic => {
                t.draw(Layer::Nsdm, Rect::new(0, NSDM_Y.0, w, NSDM_Y.1));
                t.draw(Layer::Psdm, Rect::new(0, PSDM_Y.0, w, PSDM_Y.1));
            }
            Wells::Tap => {
                for (y0, y1) in TAP_NSDM_Y {
                    t.draw(Layer::Nsdm, Rect::new(0, y0, w, y1));
                }
                for (y0, y1) in TAP_PSDM_Y {
                    t.draw(Layer::Psdm, Rect::new(0, y0, w, y1));
                }
            }
        }
        // Rails: li1 and met1 strapped by one mcon per site.
        let mcon = rules["mcon.size"];
        for y in [0, ROW_HEIGHT] {
            t.draw(Layer::Li1, Rect::new(0, y - RAIL_LI1_HALF, w, y + RAIL_LI1_HALF));
            t.draw(Layer::Met1, Rect::new(0, y - RAIL_MET1_HALF, w, y + RAIL_MET1_HALF));
            for k in 0..sites as i64 {
                let x = RAIL_MCON_X0 + k * SITE_WIDTH;
                t.draw(Layer::Mcon, Rect::new(x, y - mcon / 2, x + mcon, y - mcon / 2 + mcon));
            }
        }
        let vgnd = Rect::new(0, -RAIL_MET1_HALF, w, RAIL_MET1_HALF);
        let vpwr = Rect::new(0, ROW_HEIGHT - RAIL_MET1_HALF, w, ROW_HEIGHT + RAIL_MET1_HALF);
        t.pin("VGND", PinDir::Inout, PinUse::Ground, Layer::Met1, vgnd);
        t.pin("VPWR", PinDir::Inout, PinUse::Power, Layer::Met1, vpwr);
        // Body pins as hd has them: VPB on the nwell, VNB on the pwell under VGND.
        // A tap ties the wells to the rails itself, so (like hd's tapvpwrvgnd_1)
        // it has no body pins: they would only be shorted names of VPWR/VGND.
        if wells == Wells::Logic {
            let body = |y: i64| Rect::new(RAIL_MCON_X0, y - mcon / 2, RAIL_MCON_X0 + mcon, y - mcon / 2 + mcon);
            t.pin("VPB", PinDir::Inout, PinUse::Power, Layer::Nwell, body(ROW_HEIGHT));
            t.pin("VNB", PinDir::Inout, PinUse::Ground, Layer::Pwell, body(0));
        }
        t
    }

    pub fn width(&self) -> i64 {
        self.cell.width()
    }

    pub fn draw(&mut self, layer: Layer, r: Rect) {
        self.cell.layout.add(Lp::draw(layer), r);
    }

    /// A port: pin shape, text at its centre, and the pin for LEF.
    pub fn pin(&mut self, name: &str, dir: PinDir, use_: PinUse, layer: Layer, r: Rect) {
        self.cell.layout.add(Lp::pin(layer), r);
        self.cell.layout.label(Lp::label(layer), name, r.centre());
        match self.cell.pins.iter_mut().find(|p| p.name == name) {
            Some(p) => p.rects.push(r),
            None => self.cell.pins.push(Pin { name: name.into(), dir, use_, layer, rects: vec![r], met1: vec![], wells: vec![] }),
        }
    }

    /// Met1 of an existing signal pin's net, added to that pin (pin shape + label).
    pub fn pin_met1(&mut self, name: &str, r: Rect) {
        self.cell.layout.add(Lp::pin(Layer::Met1), r);
        self.cell.layout.label(Lp::label(Layer::Met1), name, r.centre());
        let p = self.cell.pins.iter_mut().find(|p| p.name == name).unwrap_or_else(|| panic!("pin_met1: no pin {name}"));
        p.met1.push(r);
    }

    /// A well or substrate shape of an existing supply pin, for the pin's LEF PORT only. The GDS
    /// and .mag get no pin shape or text for it: a text there would name the well after the rail
    /// by itself, and the extraction would find the well on the rail's net with no tap contact
    /// (the cell LVS must see the contact do it).
    pub fn pin_well(&mut self, name: &str, layer: Layer, r: Rect) {
        assert!(matches!(layer, Layer::Nwell | Layer::Pwell), "pin_well: {layer:?} is no well");
        let p = self.cell.pins.iter_mut().find(|p| p.name == name).unwrap_or_else(|| panic!("pin_well: no pin {name}"));
        p.wells.push((layer, r));
    }

    /// A text-only marker (no port), e.g. for internal nets.
    pub fn text(&mut self, layer: Layer, s: &str, at: Point) {
        self.cell.layout.label(Lp::label(layer), s, at);
    }

    /// How many cuts a connection gets: the profile's target, capped by room.
    pub fn cuts_wanted(&self) -> usize {
        Self::cuts_for(self.rules)
    }

    /// The same, before a cell exists.
    pub fn cuts_for(rules: &Rules) -> usize {
        rules["cuts.per_connection"] as usize
    }

    /// The finished cell, its pins and their texts in the circuit's port order. Every view
    /// lists the ports in that one order (CDL `.SUBCKT`, LEF PINs, Verilog ports, .mag port
    /// numbers) and Magic numbers the ports of a GDS cell in the order of its texts, so the
    /// extracted `.subckt` line has it too: a netlist that instantiates the cell by position
    /// is wired the same whichever view it was written from. A pin that is not a port, or a
    /// port without a pin, is a recipe's mistake.
    pub fn finish(mut self) -> StdCell {
        let ports = &self.cell.circuit.ports;
        let rank = |name: &str| ports.iter().position(|p| p == name);
        let mut pins: Vec<&str> = self.cell.pins.iter().map(|p| p.name.as_str()).collect();
        let mut want: Vec<&str> = ports.iter().map(String::as_str).collect();
        pins.sort_unstable();
        want.sort_unstable();
        assert_eq!(pins, want, "{}: its pins are not its circuit's ports", self.cell.name);
        self.cell.pins.sort_by_key(|p| rank(&p.name));
        // texts that name no port (internal-net markers) keep their order, after the ports
        self.cell.layout.labels.sort_by_key(|l| rank(&l.text).unwrap_or(usize::MAX));
        self.cell
    }
}

/// Cuts of size `size` at spacing `space`, centred in `room` along its longer
/// side (one row), at most `max`. Empty if not even one fits.
pub fn cut_row(room: Rect, size: i64, space: i64, max: usize) -> Vec<Rect> {
    let vertical = room.height() >= room.width();
    let (len, across) = if vertical { (room.height(), room.width()) } else { (room.width(), room.height()) };
    if across < size || len < size {
        return vec![];
    }
    let fit = ((len - size) / (size + space) + 1) as usize;
    let n = fit.min(max);
    let span = n as i64 * size + (n as i64 - 1) * space;
    // Snap the start to the 5 nm grid.
    let start = ((len - span) / 2) / tech::GRID_NM * tech::GRID_NM;
    let c = room.centre();
    let across0 = if vertical { c.x - size / 2 } else { c.y - size / 2 };
    let across0 = across0 / tech::GRID_NM * tech::GRID_NM;
    (0..n as i64)
        .map(|i| {
            let a = start + i * (size + space);
            if vertical {
                Rect::new(across0, room.y0 + a, across0 + size, room.y0 + a + size)
            } else {
                Rect::new(room.x0 + a, across0, room.x0 + a + size, across0 + size)
            }
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn cut_rows() {
        // 0.64 um diffusion minus 2 x 0.06 enclosure: two cuts at 0.17 spacing
        let r = cut_row(Rect::new(0, 0, 170, 520), 170, 170, 9);
        assert_eq!(r.len(), 2);
        assert_eq!(r[1].y0 - r[0].y1, 170);
        assert!(cut_row(Rect::new(0, 0, 170, 160), 170, 170, 9).is_empty());
        assert_eq!(cut_row(Rect::new(0, 0, 170, 2000), 170, 170, 1).len(), 1);
    }
}
