//! Filler: rails and wells only, plus one centred dummy poly stripe per site
//! for poly density (hd's fillers carry none).

use crate::template::{Class, Function, Template, Wells, SITE_WIDTH};
use crate::{Circuit, StdCell};
use geom::Rect;
use tech::{Layer, Rules};

/// Stripe ends: 0.36 um from each rail so that a mirrored row's stripes and
/// hd gate end caps (0.105 um from the edge) stay poly.2 apart; measured clean
/// beside hd cells in both orientations (shared/notes/toolchain.md).
const DUMMY_POLY_Y: (i64, i64) = (360, 2360);

pub fn fill(sites: u32, rules: &Rules) -> StdCell {
    let name = format!("wicktap__fill_{sites}");
    let mut t = Template::new(&name, sites, Class::Spacer, Wells::Logic, rules);
    let l = rules["poly.width"];
    for k in 0..sites as i64 {
        let x0 = k * SITE_WIDTH + (SITE_WIDTH - l) / 2 / tech::GRID_NM * tech::GRID_NM;
        t.draw(Layer::Poly, Rect::new(x0, DUMMY_POLY_Y.0, x0 + l, DUMMY_POLY_Y.1));
    }
    t.cell.circuit = Circuit::new(&["VGND", "VNB", "VPB", "VPWR"]);
    t.cell.function = Function::None;
    t.finish()
}
