//! `wicktap librelane [--profile P|all] [--out DIR] [--liberty DIR]`: per profile, the LibreLane
//! fragment DIR/<profile>/librelane.yaml (views::librelane) for the library `wicktap build`
//! wrote into DIR/<profile>/ and the Liberty files in --liberty DIR/<profile>/ (default lib/,
//! the committed ones), every file by absolute path. Each cell the fragment names must be in
//! the build's LEF and CDL, and each one with a signal pin in every corner's Liberty: a fragment
//! that names a cell a flow cannot find is an error here, never written.

use crate::liberty_cmd::CORNERS;
use crate::Opts;
use std::path::{Path, PathBuf};

fn absolute(p: &Path) -> Result<PathBuf, String> {
    std::fs::canonicalize(p).map_err(|e| format!("{}: {e}", p.display()))
}

fn read(p: &Path) -> Result<String, String> {
    std::fs::read_to_string(p).map_err(|e| format!("{}: {e}", p.display()))
}

pub fn run(table: &tech::RuleTable, o: &Opts) -> Result<(), String> {
    for &p in &o.profiles {
        let dir = o.out.join(p.name());
        let listed = read(&dir.join("cells.txt")).map_err(|e| format!("{e} (run wicktap build first)"))?;
        let rules = table.profile(p);
        let built: Vec<cells::StdCell> = listed.lines().map(|n| cells::build(n, &rules)).collect::<Result<_, _>>()?;
        let refs: Vec<&cells::StdCell> = built.iter().collect();
        let files = views::librelane::Files {
            lef: absolute(&dir.join("wicktap.lef"))?,
            gds: absolute(&dir.join("wicktap.gds"))?,
            cdl: absolute(&dir.join("wicktap.cdl"))?,
            liberty: CORNERS
                .iter()
                .map(|c| Ok((c.to_string(), absolute(&o.liberty.join(p.name()).join(format!("wicktap__{c}.lib")))?)))
                .collect::<Result<_, String>>()?,
        };
        let roles = views::librelane::roles(&refs)?;
        let lef = read(&files.lef)?;
        let cdl = read(&files.cdl)?;
        let libs: Vec<(PathBuf, String)> = files.liberty.iter().map(|(_, f)| Ok((f.clone(), read(f)?))).collect::<Result<_, String>>()?;
        let mut named: Vec<&String> = vec![&roles.tap, &roles.endcap, &roles.tie_hi.0, &roles.tie_lo.0, &roles.diode.0];
        named.extend(roles.fills.iter().chain(&roles.decaps));
        for cell in named {
            if !lef.lines().any(|l| l.trim() == format!("MACRO {cell}")) {
                return Err(format!("{}: no MACRO {cell}", files.lef.display()));
            }
            if !cdl.lines().any(|l| l.split_whitespace().take(2).eq([".SUBCKT", cell.as_str()])) {
                return Err(format!("{}: no .SUBCKT {cell}", files.cdl.display()));
            }
            let signal = built.iter().find(|c| &c.name == cell).is_some_and(|c| c.pins.iter().any(|p| p.use_ == cells::PinUse::Signal));
            for (f, text) in libs.iter().filter(|_| signal) {
                if !text.contains(&format!("cell (\"{cell}\")")) {
                    return Err(format!("{}: no cell {cell}", f.display()));
                }
            }
        }
        let text = views::librelane::text(&refs, &files, p.name(), cells::tap::BLOCK_PITCH_NM as f64 / 1000.0)?;
        let out = dir.join("librelane.yaml");
        let tmp = dir.join(".librelane.yaml.partial");
        std::fs::write(&tmp, text).map_err(|e| format!("cannot write {}: {e}", tmp.display()))?;
        std::fs::rename(&tmp, &out).map_err(|e| format!("cannot move {} into place: {e}", out.display()))?;
        println!("wicktap: LibreLane fragment -> {}", out.display());
    }
    Ok(())
}
