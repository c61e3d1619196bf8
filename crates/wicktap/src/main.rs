//! `wicktap build|check|rules`: generate the library, check its views, print the rule table.

mod antenna_kit;
mod build;
mod check;
mod choices;
mod liberty_cmd;
mod librelane;
mod placements;
mod redundancy;
mod redundancy_report;
mod resize;
mod rules_doc;
mod sizing;

use std::process::ExitCode;

const USAGE: &str = "usage:
  wicktap build [--profile relaxed|minimum|all] [--out DIR] [--cells PATTERN]
  wicktap check [--profile relaxed|minimum|all] [--out DIR] [--lef FILE]   (--lef: one profile's merged LEF, e.g. lib/relaxed/wicktap.lef)
  wicktap rules [--markdown]
  wicktap redundancy [--profile relaxed|minimum|all] [--out DIR]   (prints reports/redundancy.md)
  wicktap redundancy [--profile relaxed|minimum|all] [--out DIR] --against REPORT
      (verdict: a cell with more single-cut connections than REPORT, a redundancy report, fails)
  wicktap placements   (prints reports/placement.md: best and runner-up placement per spare gate)
  wicktap decap-candidates [--profile relaxed|minimum|all] [--out DIR] [--cells chosen]
  wicktap resize-candidates [--profile relaxed|minimum|all] [--out DIR] [--cells PATTERN[__wnN],...]
  wicktap choices [--profile relaxed|minimum|all] [--cells PATTERN]   (searches afresh, prints gate::CHOICES lines)
  wicktap librelane [--profile relaxed|minimum|all] [--out DIR] [--liberty DIR]
      (DIR/<profile>/librelane.yaml: the LibreLane fragment, naming this build's LEF, GDS and CDL and
       the Liberty in --liberty DIR/<profile>/ (default lib), by absolute path)
  wicktap liberty [--profile relaxed|minimum|all] [--out DIR]   (DIR/<profile>/char/<corner>.tsv -> DIR/<profile>/wicktap__<corner>.lib)";

/// What a command concluded. A check (`check`, `redundancy --against`) that ran to its end
/// and found its gate not met is a `Fail` (exit 1); a command that could not complete (bad
/// input, a missing or unreadable file) is an error (exit 2): a caller that plants damage
/// must never take the one for the other.
pub enum Verdict {
    Pass,
    Fail,
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(Verdict::Pass) => ExitCode::SUCCESS,
        Ok(Verdict::Fail) => ExitCode::from(1),
        Err(e) => {
            eprintln!("wicktap: error: {e}");
            ExitCode::from(2)
        }
    }
}

/// Options shared by the subcommands.
pub struct Opts {
    pub profiles: Vec<tech::Profile>,
    pub out: std::path::PathBuf,
    pub pattern: String,
    pub markdown: bool,
    /// `redundancy --against REPORT`: judge the cells against this report's single-cut counts.
    pub against: Option<std::path::PathBuf>,
    /// `check --lef FILE`: one merged LEF (a committed lib/<profile>/wicktap.lef) read instead of the cells' own.
    pub lef: Option<std::path::PathBuf>,
    /// `librelane --liberty DIR`: where the committed Liberty files are (DIR/<profile>/).
    pub liberty: std::path::PathBuf,
}

fn parse_opts(args: &[String]) -> Result<Opts, String> {
    let mut o = Opts { profiles: vec![tech::Profile::Relaxed], out: "build".into(), pattern: "*".into(), markdown: false, against: None, lef: None, liberty: "lib".into() };
    let mut it = args.iter();
    while let Some(a) = it.next() {
        let mut val = || it.next().ok_or_else(|| format!("{a} needs a value"));
        match a.as_str() {
            "--profile" => {
                let v = val()?;
                o.profiles = if v == "all" { tech::Profile::ALL.to_vec() } else { vec![tech::Profile::parse(v)?] };
            }
            "--out" => o.out = val()?.into(),
            "--cells" => o.pattern = val()?.clone(),
            "--markdown" => o.markdown = true,
            "--against" => o.against = Some(val()?.into()),
            "--lef" => o.lef = Some(val()?.into()),
            "--liberty" => o.liberty = val()?.into(),
            _ => return Err(format!("unknown option '{a}' (wicktap help lists the options)")),
        }
    }
    Ok(o)
}

fn run(args: &[String]) -> Result<Verdict, String> {
    let Some((cmd, rest)) = args.split_first() else { return Err("no command (wicktap help lists them)".into()) };
    if matches!(cmd.as_str(), "help" | "--help" | "-h") {
        println!("{USAGE}");
        return Ok(Verdict::Pass);
    }
    let opts = parse_opts(rest)?;
    if opts.against.is_some() && cmd != "redundancy" {
        return Err(format!("--against is an option of `wicktap redundancy`, not of `{cmd}`"));
    }
    if opts.lef.is_some() && cmd != "check" {
        return Err(format!("--lef is an option of `wicktap check`, not of `{cmd}`"));
    }
    let table = tech::RuleTable::load()?;
    match cmd.as_str() {
        "check" => check::run(&opts, &table),
        "redundancy" if opts.against.is_some() => redundancy_report::judge(&opts),
        _ => other(cmd, &opts, &table).map(|()| Verdict::Pass),
    }
}

/// The commands that write or print and have no verdict of their own.
fn other(cmd: &str, opts: &Opts, table: &tech::RuleTable) -> Result<(), String> {
    match cmd {
        "build" => build::run(table, opts),
        "redundancy" => redundancy_report::run(opts),
        "placements" => placements::run(),
        "decap-candidates" => sizing::run(table, opts),
        "resize-candidates" => resize::run(table, opts),
        "choices" => choices::run(table, opts),
        "liberty" => liberty_cmd::run(table, opts),
        "librelane" => librelane::run(table, opts),
        "rules" => {
            print!("{}", rules_doc::markdown(table));
            Ok(())
        }
        _ => Err(format!("unknown command '{cmd}' (wicktap help lists them)")),
    }
}
