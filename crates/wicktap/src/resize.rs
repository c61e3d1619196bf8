//! `wicktap resize-candidates`: every spare gate of the library redrawn at each
//! nfet width of `gate::RESIZE_WN` (pfet at its row maximum), one GDS per
//! profile plus a TSV, for the re-sizing flow in flows/resize (rise/fall
//! balance at FO4 measured on the extracted netlist).

use crate::Opts;
use cells::gate::{self, Func, Sizing};
use std::fs;

pub fn run(table: &tech::RuleTable, o: &Opts) -> Result<(), String> {
    for &p in &o.profiles {
        let rules = table.profile(p);
        let dir = o.out.join(p.name());
        let jobs: Vec<(&str, Func, u32, i64)> = cells::matching(&o.pattern)
            .into_iter()
            .filter_map(|name| Func::of_cell(name).map(|(f, d)| (name, f, d)))
            .flat_map(|(name, f, d)| gate::RESIZE_WN.iter().map(move |&wn| (name, f, d, wn)))
            .collect();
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
