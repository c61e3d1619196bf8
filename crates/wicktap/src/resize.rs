//! `wicktap resize-candidates`: every spare gate of the library redrawn at each
//! nfet width of `gate::RESIZE_WN` (pfet at its row maximum), one GDS per
//! profile plus a TSV, for the re-sizing flow in flows/resize (rise/fall
//! balance at FO4 measured on the extracted netlist).

use crate::Opts;
use cells::gate::{self, Func, Sizing};
use std::fs;

/// The candidates `--cells` names: a comma-separated list, each a cell pattern (every width of
/// `gate::RESIZE_WN`) or `PATTERN__wnN` (that width only: `make test` re-measures the widths
/// reports/resize.md chose without drawing the others, which may fall back to the search).
fn select(spec: &str) -> Result<Vec<(&'static str, Func, u32, i64)>, String> {
    let mut jobs = vec![];
    for part in spec.split(',') {
        let (pat, only) = match part.rsplit_once("__wn") {
            Some((pat, wn)) => {
                let wn: i64 = wn.parse().map_err(|_| format!("'{part}': width '{wn}' is not a number"))?;
                if !gate::RESIZE_WN.contains(&wn) {
                    return Err(format!("'{part}': {wn} nm is not a width of gate::RESIZE_WN {:?}", gate::RESIZE_WN));
                }
                (pat, Some(wn))
            }
            None => (part, None),
        };
        let gates: Vec<(&'static str, Func, u32)> =
            cells::matching(pat).into_iter().filter_map(|n| Func::of_cell(n).map(|(f, d)| (n, f, d))).collect();
        if gates.is_empty() {
            return Err(format!("no spare gate matches '{part}'"));
        }
        for (name, f, d) in gates {
            for &wn in gate::RESIZE_WN.iter().filter(|&&wn| only.is_none_or(|w| w == wn)) {
                if !jobs.iter().any(|j: &(&str, Func, u32, i64)| j.0 == name && j.3 == wn) {
                    jobs.push((name, f, d, wn));
                }
            }
        }
    }
    Ok(jobs)
}

pub fn run(table: &tech::RuleTable, o: &Opts) -> Result<(), String> {
    for &p in &o.profiles {
        let rules = table.profile(p);
        let dir = o.out.join(p.name());
        let jobs = select(&o.pattern)?;
        if jobs.is_empty() {
            return Err(format!("no spare gate matches '{}'", o.pattern));
        }
        fs::create_dir_all(&dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
        // The cells are independent: one thread each (a width off the cached
        // choice may fall back to the placement search).
        let built: Vec<Result<cells::StdCell, String>> = std::thread::scope(|s| {
            let hs: Vec<_> = jobs
                .iter()
                .map(|&(name, f, d, wn)| {
                    let r = &rules;
                    s.spawn(move || {
                        let mut c = gate::gate_cached(f, d, Sizing { wn, wp: gate::WP_MAX }, r)?;
                        c.name = format!("{name}__wn{wn}");
                        c.layout.name = c.name.clone();
                        Ok(c)
                    })
                })
                .collect();
            hs.into_iter().map(|h| h.join().expect("resize thread")).collect()
        });
        let mut tsv = String::from("cell\tbase\twn_nm\twp_nm\tsites\tdrawn\n");
        let mut drawn = vec![];
        for (&(name, _, _, wn), c) in jobs.iter().zip(built) {
            match c {
                Ok(c) => {
                    tsv += &format!("{}\t{name}\t{wn}\t{}\t{}\tyes\n", c.name, gate::WP_MAX, c.sites);
                    drawn.push(c);
                }
                Err(e) => tsv += &format!("{name}__wn{wn}\t{name}\t{wn}\t{}\t0\tno: {e}\n", gate::WP_MAX),
            }
        }
        let refs: Vec<&cells::StdCell> = drawn.iter().collect();
        views::gds::write(&dir.join("candidates.gds"), "candidates", &refs)?;
        fs::write(dir.join("candidates.tsv"), tsv).map_err(|e| format!("cannot write {}: {e}", dir.display()))?;
        println!("wicktap: {} resize candidates ({} drawn) -> {}", jobs.len(), refs.len(), dir.display());
    }
    Ok(())
}
