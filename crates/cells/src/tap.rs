//! Well/substrate tap: an n-tap in the nwell strapped to VPWR and a p-tap
//! strapped to VGND, the block's latch-up cell (like hd's tapvpwrvgnd_1).

use crate::template::{cut_row, Class, Function, Template, Wells, NWELL_OVERHANG, NWELL_Y, ROW_HEIGHT, TAP_NSDM_Y, TAP_PSDM_Y};
use crate::{Circuit, StdCell};
use geom::Rect;
use tech::{Layer, Rules};

/// Left/right edge margin of the taps: half a diffusion spacing plus the
/// 10 nm hd cells keep, so any hd neighbour's diffusion clears difftap.3.
const TAP_EDGE: i64 = 145;

/// The distance between taps in a row that our cells are signed off at in a block (flows/block,
/// the ORFS overlay, the LibreLane fragment): the kit's hd platform's `tapcell -distance`.
pub const BLOCK_PITCH_NM: i64 = 14_000;

pub fn tap(sites: u32, rules: &Rules) -> StdCell {
    let name = format!("wicktap__tap_{sites}");
    let mut t = Template::new(&name, sites, Class::Welltap, Wells::Tap, rules);
    let w = t.width();
    let implant = rules["implant.enc_diff"];
    let enc = rules["licon.tap_enc_dir"];
    let cut = rules["licon.size"];
    let li_end = rules["li.enc_dir"];

    // p-tap: inside its psdm strip, clear of the nwell.
    let p_top = (TAP_PSDM_Y[0].1 - implant).min(NWELL_Y.0 - rules["ptap.space_nwell"]);
    let ptap = Rect::new(TAP_EDGE, TAP_PSDM_Y[0].0 + implant, w - TAP_EDGE, p_top);
    // n-tap: inside its nsdm strip and well inside the nwell.
    let n_bot = (TAP_NSDM_Y[1].0 + implant).max(NWELL_Y.0 + rules["nwell.enc_ntap"]);
    let ntap = Rect::new(TAP_EDGE, n_bot, w - TAP_EDGE, TAP_NSDM_Y[1].1 - implant);

    for (tap, rail_y) in [(ptap, 0), (ntap, ROW_HEIGHT)] {
        t.draw(Layer::Tap, tap);
        // Cuts sit `enc` inside the tap along y (licon.7); across x they may touch its edge.
        let cuts = cut_row(tap.grow_xy(0, -enc), cut, rules["licon.space"], t.cuts_wanted());
        assert!(!cuts.is_empty(), "{name}: no licon fits the tap");
        let span = geom::bbox_of(&cuts).unwrap();
        for c in &cuts {
            t.draw(Layer::Licon, *c);
        }
        // li1 strap from the cuts to the rail, ending li.5 past the far cut.
        let strap = if rail_y == 0 {
            Rect::new(span.x0, 0, span.x1, span.y1 + li_end)
        } else {
            Rect::new(span.x0, span.y0 - li_end, span.x1, ROW_HEIGHT)
        };
        t.draw(Layer::Li1, strap);
    }

    // The wells in the rails' pins, as the kit's tap has them: the whole nwell in VPWR, the
    // p-tap's implant strip (the substrate it contacts) in VGND. A flow that extracts LVS from
    // LEF outlines (LibreLane's default) ties each row's wells to its rails only through these.
    t.pin_well("VPWR", Layer::Nwell, Rect::new(-NWELL_OVERHANG, NWELL_Y.0, w + NWELL_OVERHANG, NWELL_Y.1));
    t.pin_well("VGND", Layer::Pwell, Rect::new(0, TAP_PSDM_Y[0].0, w, TAP_PSDM_Y[0].1));

    t.cell.circuit = Circuit::new(&["VGND", "VPWR"]);
    t.cell.function = Function::None;
    t.finish()
}
