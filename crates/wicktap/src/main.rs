//! `wicktap build|check|rules`: generate the library, check its views, print the rule table.

mod antenna_kit;
mod build;
mod check;
mod choices;
mod liberty_cmd;
mod placements;
mod redundancy;
mod redundancy_report;
mod resize;
mod rules_doc;
mod sizing;

use std::process::ExitCode;

const USAGE: &str = "usage:
  wicktap build [--profile relaxed|minimum|all] [--out DIR] [--cells PATTERN]
  wicktap check [--profile relaxed|minimum|all] [--out DIR]
  wicktap rules [--markdown]
  wicktap redundancy [--profile relaxed|minimum|all] [--out DIR]   (prints reports/redundancy.md)
  wicktap placements   (prints reports/placement.md: best and runner-up placement per spare gate)
  wicktap decap-candidates [--profile relaxed|minimum|all] [--out DIR] [--cells chosen]
  wicktap resize-candidates [--profile relaxed|minimum|all] [--out DIR] [--cells PATTERN[__wnN],...]
  wicktap choices [--profile relaxed|minimum|all] [--cells PATTERN]   (searches afresh, prints gate::CHOICES lines)
  wicktap liberty [--profile relaxed|minimum|all] [--out DIR]   (DIR/<profile>/char/<corner>.tsv -> DIR/<profile>/wicktap__<corner>.lib)";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("wicktap: error: {e}");
            ExitCode::FAILURE
        }
    }
}

/// Options shared by the subcommands.
pub struct Opts {
    pub profiles: Vec<tech::Profile>,
    pub out: std::path::PathBuf,
    pub pattern: String,
    pub markdown: bool,
}

fn parse_opts(args: &[String]) -> Result<Opts, String> {
    let mut o = Opts { profiles: vec![tech::Profile::Relaxed], out: "build".into(), pattern: "*".into(), markdown: false };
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
            _ => return Err(format!("unknown option '{a}' (wicktap help lists the options)")),
        }
    }
    Ok(o)
}

fn run(args: &[String]) -> Result<(), String> {
    let Some((cmd, rest)) = args.split_first() else { return Err("no command (wicktap help lists them)".into()) };
    if matches!(cmd.as_str(), "help" | "--help" | "-h") {
        println!("{USAGE}");
        return Ok(());
    }
    let opts = parse_opts(rest)?;
    let table = tech::RuleTable::load()?;
    match cmd.as_str() {
        "build" => build::run(&table, &opts),
        "check" => check::run(&opts, &table),
        "redundancy" => redundancy_report::run(&opts),
        "placements" => placements::run(),
        "decap-candidates" => sizing::run(&table, &opts),
        "resize-candidates" => resize::run(&table, &opts),
        "choices" => choices::run(&table, &opts),
        "liberty" => liberty_cmd::run(&table, &opts),
        "rules" => {
            print!("{}", rules_doc::markdown(&table));
            Ok(())
        }
        _ => Err(format!("unknown command '{cmd}' (wicktap help lists them)")),
    }
}
