//! Antenna diodes (CLASS CORE ANTENNACELL, like hd's diode_2): one n+ diffusion
//! in the p-well under the `areaid.diode` marker, so Magic extracts
//! `sky130_fd_pr__diode_pw2nd_05v5` (anode VNB, cathode DIODE).
//!
//! Sizing: `wicktap__diode_N` has at least N sites' worth of junction area, one
//! site's worth being the kit's: diode_2 is 0.4347 um^2 in 2 sites, so
//! 0.21735 um^2 per site. The diffusion height is fixed (`DIFF_Y`, the same in
//! both profiles, so one hand CDL serves both); its width is the area over the
//! height, rounded up to the 5 nm grid. The cell widths (`SITES`) are the
//! fewest sites that hold the diffusion with the edge margin, the same in both
//! profiles.
//!
//! Contacts: one row of cuts centred on the diffusion along its longer side
//! (relaxed: two, minimum: one -- the profile's cut policy), under one li1
//! strap that runs up the cell between the li1 rails and is the DIODE pin.

use crate::template::{cut_row, Class, Function, PinDir, PinUse, Template, Wells, NSDM_Y, NWELL_Y, ROW_HEIGHT, RAIL_LI1_HALF};
use crate::{Circuit, Model, StdCell};
use geom::Rect;
use tech::{Layer, Rules};

/// Junction area per site of the kit's diode_2 (0.4347 um^2 / 2 sites), nm^2.
pub const AREA_PER_SITE_NM2: i64 = 217_350;
/// Diffusion rows: the tie cells' ndiff row (0.64 um). 0.135 um inside nsdm
/// (nsd.5a 0.125), 0.425 um from the nwell (difftap.9 0.34), 0.48 um from a
/// mirrored row's diffusion across the VGND rail (difftap.3 0.27).
pub const DIFF_Y: (i64, i64) = (240, 880);
/// Diffusion stays this far from the cell's left/right edge: half of
/// difftap.3 plus the 10 nm hd cells keep (as the taps).
const DIFF_EDGE: i64 = 145;
/// (N, sites) of the library's diodes.
pub const SITES: &[(u32, u32)] = &[(1, 2), (2, 3), (4, 4), (8, 7)];

/// Width (nm) of the diffusion of diode_N.
pub fn diff_width(n: u32) -> i64 {
    let h = DIFF_Y.1 - DIFF_Y.0;
    let area = n as i64 * AREA_PER_SITE_NM2;
    let w = (area + h - 1) / h;
    (w + tech::GRID_NM - 1) / tech::GRID_NM * tech::GRID_NM
}

pub fn diode(n: u32, rules: &Rules) -> Result<StdCell, String> {
    let name = format!("wicktap__diode_{n}");
    let sites = SITES.iter().find(|s| s.0 == n).map(|s| s.1).ok_or_else(|| format!("unknown cell '{name}'"))?;
    let mut t = Template::new(&name, sites, Class::AntennaCell, Wells::Logic, rules);
    let w = t.width();
    let dw = diff_width(n);
    let x0 = (w - dw) / 2 / tech::GRID_NM * tech::GRID_NM;
    let diff = Rect::new(x0, DIFF_Y.0, x0 + dw, DIFF_Y.1);
    assert!(x0 >= DIFF_EDGE && w - diff.x1 >= DIFF_EDGE, "{name}: diffusion too close to the cell edge");
    assert!(DIFF_Y.0 * 2 >= rules["diff.space"], "{name}: difftap.3 to the mirrored row");
    assert!(NSDM_Y.1 - DIFF_Y.1 >= rules["implant.enc_diff"] && NWELL_Y.0 - DIFF_Y.1 >= rules["nwell.space_ndiff"]);
    assert!(dw >= rules["diff.width"]);
    t.draw(Layer::Diff, diff);
    t.draw(Layer::AreaidDiode, diff);

    // Cuts: licon.5a all round; licon.5c on the two sides across the row.
    let cut = rules["licon.size"];
    let enc = rules["licon.diff_enc"];
    let enc_dir = rules["licon.diff_enc_dir"];
    let cuts = cut_row(diff.grow(-enc), cut, rules["licon.space"], t.cuts_wanted());
    assert!(!cuts.is_empty(), "{name}: no licon fits the diffusion");
    let span = geom::bbox_of(&cuts).unwrap();
    let (ex, ey) = ((span.x0 - diff.x0).min(diff.x1 - span.x1), (span.y0 - diff.y0).min(diff.y1 - span.y1));
    assert!(ex.min(ey) >= enc && ex.max(ey) >= enc_dir, "{name}: licon.5a/5c not met ({ex}, {ey})");
    for c in &cuts {
        t.draw(Layer::Licon, *c);
    }

    // li1 strap over the cuts, from rail to rail at li.3 -- the DIODE pin. It
    // encloses the cuts by li.5 along x (the cuts of diode_1 sit close to the
    // strap's lower end).
    let li_sp = rules["li.space"];
    let li_end = rules["li.enc_dir"];
    let strap = Rect::new(span.x0 - li_end, RAIL_LI1_HALF + li_sp, span.x1 + li_end, ROW_HEIGHT - RAIL_LI1_HALF - li_sp);
    assert!(strap.width() >= rules["li.width"] && span.y0 >= strap.y0 && strap.y1 >= span.y1);
    t.draw(Layer::Li1, strap);
    t.pin("DIODE", PinDir::Input, PinUse::Signal, Layer::Li1, strap);

    let mut c = Circuit::new(&["DIODE", "VGND", "VNB", "VPB", "VPWR"]);
    c.diode(Model::DiodePw2nd05v5, "VNB", "DIODE", dw, DIFF_Y.1 - DIFF_Y.0);
    t.cell.circuit = c;
    t.cell.function = Function::None;
    Ok(t.finish())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template::SITE_WIDTH;
    #[test]
    fn areas_are_n_sites_worth_and_cells_fit() {
        for p in tech::Profile::ALL {
            let r = tech::RuleTable::load().unwrap().profile(p);
            for &(n, sites) in SITES {
                let c = diode(n, &r).unwrap();
                let a = c.circuit.diode_area_on("DIODE");
                assert!(a >= n as i64 * AREA_PER_SITE_NM2 && a < n as i64 * AREA_PER_SITE_NM2 + 5 * 640);
                assert_eq!(c.sites, sites);
                // fewest sites: one site less would not hold the diffusion with its margins
                assert!(diff_width(n) + 2 * DIFF_EDGE > (sites as i64 - 1) * SITE_WIDTH || sites == 2);
            }
        }
    }
}
