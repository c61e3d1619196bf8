//! `wicktap decap-candidates`: every point of the decap design space (or only the
//! chosen ones, `--cells chosen`) as one GDS per profile plus a TSV of their
//! parameters, for the exhaustive sizing flow in flows/decap.

use crate::Opts;
use cells::decap::{self, DecapParams};
use std::fs;

pub fn run(table: &tech::RuleTable, o: &Opts) -> Result<(), String> {
    let only_chosen = o.pattern == "chosen";
    for &p in &o.profiles {
        let rules = table.profile(p);
        let dir = o.out.join(p.name());
        fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
        let mut tsv = String::from("name\tsites\tstyle\tfingers\tl_nm\tcuts\tprofile_ok\twn_nm\twp_nm\tarea_um2\tdrawn\tchosen\n");
        let mut drawn: Vec<cells::StdCell> = vec![];
        let points: Vec<(DecapParams, Result<cells::StdCell, String>)> = if only_chosen {
            decap::SITES
                .filter_map(|s| decap::chosen(s, &rules))
                .map(|c| (c, decap::build(&c, &c.name(), &rules)))
                .collect()
        } else {
            decap::SITES.flat_map(|s| decap::enumerate(s, &rules)).collect()
        };
        for (c, cell) in points {
            let is_chosen = decap::chosen(c.sites, &rules) == Some(c);
            // Fewer cuts than the profile's policy asks (where they fit) are drawn but may not be chosen.
            let ok = decap::follows_policy(&c, &rules);
            let area = c.sites as f64 * 0.46 * 2.72;
            match cell {
                Ok(cell) => {
                    // 0 for a device the style does not have (the pfet plate has no nfet).
                    let w_of = |m: cells::Model| cell.circuit.devices.iter().find(|d| d.model == m).map_or(0, |d| d.w_nm);
                    let (wn, wp) = (w_of(cells::Model::Nfet01v8), w_of(cells::Model::Pfet01v8Hvt));
                    tsv += &format!(
                        "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{:.4}\tyes\t{}\n",
                        c.name(), c.sites, c.style.tag(), c.fingers, c.l, c.cuts, ok, wn, wp, area, is_chosen
                    );
                    drawn.push(cell);
                }
                Err(e) => {
                    tsv += &format!(
                        "{}\t{}\t{}\t{}\t{}\t{}\t{}\t0\t0\t{:.4}\tno: {}\t{}\n",
                        c.name(), c.sites, c.style.tag(), c.fingers, c.l, c.cuts, ok, area, e, is_chosen
                    );
                }
            }
        }
        let refs: Vec<&cells::StdCell> = drawn.iter().collect();
        views::gds::write(&dir.join("candidates.gds"), "candidates", &refs)?;
        fs::write(dir.join("candidates.tsv"), tsv).map_err(|e| format!("cannot write {}: {e}", dir.display()))?;
        println!("wicktap: {} decap candidates ({} drawn) -> {}", tsv_rows(&dir)?, refs.len(), dir.display());
    }
    Ok(())
}

fn tsv_rows(dir: &std::path::Path) -> Result<usize, String> {
    let t = fs::read_to_string(dir.join("candidates.tsv")).map_err(|e| e.to_string())?;
    Ok(t.lines().count() - 1)
}
