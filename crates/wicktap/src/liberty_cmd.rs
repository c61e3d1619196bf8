//! `wicktap liberty [--profile P|all] [--out DIR]`: per profile, turn the characterization
//! tables DIR/<profile>/char/<corner>.tsv (flows/char/char.py) into
//! DIR/<profile>/wicktap__<corner>.lib. Every corner present is written; a missing corner
//! of the three is an error.

use crate::Opts;

pub const CORNERS: [&str; 3] = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"];

pub fn run(table: &tech::RuleTable, o: &Opts) -> Result<(), String> {
    for &p in &o.profiles {
        let rules = table.profile(p);
        let built: Vec<cells::StdCell> = cells::CELL_NAMES.iter().map(|n| cells::build(n, &rules)).collect::<Result<_, _>>()?;
        let refs: Vec<&cells::StdCell> = built.iter().collect();
        let dir = o.out.join(p.name());
        for corner in CORNERS {
            let tsv = dir.join("char").join(format!("{corner}.tsv"));
            let text = std::fs::read_to_string(&tsv).map_err(|e| format!("{}: {e} (run flows/char first)", tsv.display()))?;
            let t = views::liberty::parse_tables(&text).map_err(|e| format!("{}: {e}", tsv.display()))?;
            if t.corner.name != corner {
                return Err(format!("{}: corner '{}', want '{corner}'", tsv.display(), t.corner.name));
            }
            let lib = views::liberty::library(p.name(), &refs, &t)?;
            let out = dir.join(format!("wicktap__{corner}.lib"));
            std::fs::write(&out, lib).map_err(|e| format!("cannot write {}: {e}", out.display()))?;
            println!("wrote {}", out.display());
        }
    }
    Ok(())
}
