//! Tie-hi / tie-lo. The output transistor's gate node `x` is held by a
//! diode-connected transistor of the other type, never wired to a rail, so a
//! gate-oxide short cannot tie a rail straight to a signal pin.
//!
//!   tie-hi: nfet d=g=x s=VGND pulls x low; pfet g=x s=VPWR d=HI.
//!   tie-lo: pfet d=g=x s=VPWR pulls x high; nfet g=x s=VGND d=LO.
//!
//! Layout: `drive` fingers on shared vertical gates, contact columns
//! S | g | D | g | S ..., gate pad between the two diffusions.

use crate::template::{cut_row, Class, Function, PinDir, PinUse, Template, Wells, ROW_HEIGHT};
use crate::{Circuit, Model, StdCell};
use geom::Rect;
use tech::{Layer, Rules};

/// Diffusion rows (design choice): nfet W = 0.64 um takes two cuts at the
/// relaxed enclosure; the output pfet gets the 0.965 um the row allows
/// (relaxed licon.9 to the gate cut below, the mirrored row's poly.2 above), because the
/// hvt pfet at ss/100C/1.6V sets the tie-hi level under load.
const NDIFF_Y: (i64, i64) = (240, 880);
const PDIFF_Y: (i64, i64) = (1520, 2485);
/// Gate-pad cut row, inside the npc strip and licon.14 away from both diffusions.
const PAD_CUT_Y0: i64 = 1100;
/// Gate length.
const GATE_L: i64 = 150;

#[derive(Clone, Copy, PartialEq)]
enum Kind {
    Hi,
    Lo,
}

pub fn tie_hi(drive: u32, rules: &Rules) -> StdCell {
    tie(Kind::Hi, drive, rules)
}

pub fn tie_lo(drive: u32, rules: &Rules) -> StdCell {
    tie(Kind::Lo, drive, rules)
}

fn tie(kind: Kind, drive: u32, rules: &Rules) -> StdCell {
    let (stem, out) = match kind {
        Kind::Hi => ("tiehi", "HI"),
        Kind::Lo => ("tielo", "LO"),
    };
    let name = format!("wicktap__{stem}_{drive}");
    let sites = drive + 2;
    let mut t = Template::new(&name, sites, Class::Core, Wells::Logic, rules);
    let w = t.width();
    let f = drive as i64;

    // Horizontal recipe: end enclosure, cut, gate spacing, gate, gate spacing, cut ...
    let cut = rules["licon.size"];
    let e_end = rules["licon.diff_enc_dir"];
    let sg = rules["licon.gate_space"];
    let pitch = cut + 2 * sg + GATE_L;
    let diff_w = 2 * e_end + (f + 1) * cut + f * (2 * sg + GATE_L);
    assert!(e_end + cut + sg >= rules["poly.diff_ext"], "{name}: poly.7 not met");
    let x0 = (w - diff_w) / 2 / tech::GRID_NM * tech::GRID_NM;
    let col = |i: i64| (x0 + e_end + i * pitch, x0 + e_end + i * pitch + cut);
    let gate = |j: i64| (col(j).1 + sg, col(j).1 + sg + GATE_L);

    // Diffusions and gates.
    let ndiff = Rect::new(x0, NDIFF_Y.0, x0 + diff_w, NDIFF_Y.1);
    let pdiff = Rect::new(x0, PDIFF_Y.0, x0 + diff_w, PDIFF_Y.1);
    t.draw(Layer::Diff, ndiff);
    t.draw(Layer::Diff, pdiff);
    let endcap = rules["poly.endcap"];
    for j in 0..f {
        let (g0, g1) = gate(j);
        t.draw(Layer::Poly, Rect::new(g0, NDIFF_Y.0 - endcap, g1, PDIFF_Y.1 + endcap));
    }

    // Gate pad: cuts at the drain column first, then its neighbours.
    let li_end = rules["li.enc_dir"];
    let order: Vec<i64> = [1, 0, 2].into_iter().filter(|&i| i <= f).collect();
    let pad_cols: Vec<i64> = order.into_iter().take(t.cuts_wanted()).collect();
    let pad_cuts: Vec<Rect> =
        pad_cols.iter().map(|&i| Rect::new(col(i).0, PAD_CUT_Y0, col(i).1, PAD_CUT_Y0 + cut)).collect();
    let cuts = geom::bbox_of(&pad_cuts).unwrap();
    let (gl, gr) = (gate(0).0, gate(f - 1).1);
    let pe = rules["licon.poly_enc"];
    let pe_dir = rules["licon.poly_enc_dir"];
    let pad = Rect::new((cuts.x0 - pe_dir).min(gl), cuts.y0 - pe, (cuts.x1 + pe_dir).max(gr), cuts.y1 + pe);
    assert!(pad.y0 - NDIFF_Y.1 >= rules["poly.space_diff"] && PDIFF_Y.0 - pad.y1 >= rules["poly.space_diff"]);
    assert!(cuts.y0 - NDIFF_Y.1 >= rules["licon.poly_space_diff"]);
    assert!(PDIFF_Y.0 - cuts.y1 >= rules["licon.poly_space_diff"].max(rules["licon.poly_space_pdiff"]));
    t.draw(Layer::Poly, pad);
    for c in &pad_cuts {
        t.draw(Layer::Licon, *c);
    }
    let pad_li = Rect::new(cuts.x0 - li_end, cuts.y0, cuts.x1 + li_end, cuts.y1);
    t.draw(Layer::Li1, pad_li);

    // Source/drain columns: even columns are sources (to the rails), odd are drains.
    let enc = rules["licon.diff_enc"];
    let (n_drain, p_drain) = match kind {
        Kind::Hi => ("x", out),
        Kind::Lo => (out, "x"),
    };
    for i in 0..=f {
        let (cx0, cx1) = col(i);
        for (diff, is_n) in [(ndiff, true), (pdiff, false)] {
            let room = Rect::new(cx0, diff.y0 + enc, cx1, diff.y1 - enc);
            let cuts = cut_row(room, cut, rules["licon.space"], t.cuts_wanted());
            let span = geom::bbox_of(&cuts).unwrap();
            for c in &cuts {
                t.draw(Layer::Licon, *c);
            }
            // Sources run into a rail and end li.5 past their far cut; drains are
            // free-standing, so they take li.5 sideways and stay clear of the rails.
            let is_source = i % 2 == 0;
            let strap = if is_source {
                Rect::new(cx0, span.y0 - li_end, cx1, span.y1 + li_end)
            } else {
                Rect::new(cx0 - li_end, span.y0, cx1 + li_end, span.y1)
            };
            let net = if is_source { if is_n { "VGND" } else { "VPWR" } } else if is_n { n_drain } else { p_drain };
            let strap = match net {
                "VGND" => Rect::new(cx0, 0, cx1, strap.y1),
                "VPWR" => Rect::new(cx0, strap.y0, cx1, ROW_HEIGHT),
                // The diode-connected drain runs to the gate pad.
                "x" if is_n => Rect::new(strap.x0, strap.y0, strap.x1, pad_li.y0),
                "x" => Rect::new(strap.x0, pad_li.y1, strap.x1, strap.y1),
                _ => strap,
            };
            if net == out {
                t.pin(out, PinDir::Output, PinUse::Signal, Layer::Li1, strap);
            }
            t.draw(Layer::Li1, strap);
        }
    }
    // Gate contacts need the npc strip.
    t.draw(Layer::Npc, Rect::new(0, crate::template::NPC_Y.0, w, crate::template::NPC_Y.1));
    assert!(
        cuts.y0 - crate::template::NPC_Y.0 >= rules["npc.enc_poly_licon"]
            && crate::template::NPC_Y.1 - cuts.y1 >= rules["npc.enc_poly_licon"]
    );

    // The circuit, from the intent above (not from the shapes).
    let (wn, wp) = (NDIFF_Y.1 - NDIFF_Y.0, PDIFF_Y.1 - PDIFF_Y.0);
    let mut c = Circuit::new(&[out, "VGND", "VNB", "VPB", "VPWR"]);
    for _ in 0..f {
        match kind {
            Kind::Hi => {
                c.device(Model::Nfet01v8, "x", "x", "VGND", "VNB", wn, GATE_L);
                c.device(Model::Pfet01v8Hvt, out, "x", "VPWR", "VPB", wp, GATE_L);
            }
            Kind::Lo => {
                c.device(Model::Pfet01v8Hvt, "x", "x", "VPWR", "VPB", wp, GATE_L);
                c.device(Model::Nfet01v8, out, "x", "VGND", "VNB", wn, GATE_L);
            }
        }
    }
    t.cell.circuit = c;
    t.cell.function = Function::Constant(kind == Kind::Hi);
    t.finish()
}
