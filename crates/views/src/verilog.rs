//! Verilog models in hd's style: power pins under `USE_POWER_PINS`.
//! Ties drive a constant; taps and fillers have no logic, as in hd.

use cells::template::Function;
use cells::{PinDir, PinUse, StdCell};

const POWER: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

/// Measured tt delays of the logic cells (flows/logic, `make logic-report`):
/// profile, cell, pin, rise ns, fall ns -- 50 % points on the Magic RC-extracted netlist,
/// input ramp 0.0531 ns (20-80 %), load 9.52 fF.
const GATE_DELAYS: &str = include_str!("gate_delays.tsv");

/// The committed (pin, rise, fall) rows of one cell in one profile, as written in the table.
pub fn gate_delays(profile: &str, cell: &str) -> Vec<(&'static str, &'static str, &'static str)> {
    GATE_DELAYS
        .lines()
        .filter(|l| !l.starts_with('#') && !l.trim().is_empty())
        .map(|l| l.split('\t').map(str::trim).collect::<Vec<_>>())
        .filter(|f| f.len() == 5 && f[0] == profile && f[1] == cell)
        .map(|f| (f[2], f[3], f[4]))
        .collect()
}

/// `specify` block of a logic cell for a profile (empty when the table has no row for it).
fn specify(c: &StdCell, profile: Option<&str>) -> String {
    let Some(p) = profile else { return String::new() };
    if !matches!(c.function, Function::Logic(_)) {
        return String::new();
    }
    let rows = gate_delays(p, &c.name);
    if rows.is_empty() {
        return String::new();
    }
    let mut s = String::from("    specify\n");
    for (pin, r, f) in rows {
        s += &format!("        ({pin} => Y) = ({r}:{r}:{r}, {f}:{f}:{f});\n");
    }
    s + "    endspecify\n"
}

pub fn module(c: &StdCell) -> String {
    module_for(c, None)
}

/// The model of one cell; with a profile, logic cells carry their measured path delays.
pub fn module_for(c: &StdCell, profile: Option<&str>) -> String {
    // The ports in the cell's one order (its CDL `.SUBCKT` line, its LEF, its GDS texts): the
    // signals, then the supplies it has -- a tap has VPWR and VGND only, no body pins.
    let signals: Vec<&cells::Pin> = c.pins.iter().filter(|p| !POWER.contains(&p.name.as_str())).collect();
    let supplies: Vec<&cells::Pin> = c.pins.iter().filter(|p| POWER.contains(&p.name.as_str())).collect();
    assert!(
        c.pins.iter().map(|p| p.name.as_str()).eq(signals.iter().chain(&supplies).map(|p| p.name.as_str())),
        "{}: supplies must come after the signals in its port order",
        c.name
    );
    let sig_names: Vec<&str> = signals.iter().map(|p| p.name.as_str()).collect();
    let sup_names: Vec<&str> = supplies.iter().map(|p| p.name.as_str()).collect();
    let mut s = String::from("`celldefine\n");
    s += &format!("module {} (\n", c.name);
    s += &format!("    {}", sig_names.join(", "));
    s += &format!("\n`ifdef USE_POWER_PINS\n    {}{}\n`endif\n);\n", if sig_names.is_empty() { "" } else { ", " }, sup_names.join(", "));
    for p in &signals {
        let dir = match p.dir {
            PinDir::Input => "input",
            PinDir::Output => "output",
            PinDir::Inout => "inout",
        };
        s += &format!("    {dir} {};\n", p.name);
    }
    s += &format!("`ifdef USE_POWER_PINS\n    inout {};\n`else\n", sup_names.join(", "));
    for p in &supplies {
        let net = match p.use_ {
            PinUse::Power => "supply1",
            PinUse::Ground => "supply0",
            PinUse::Signal => panic!("{}: supply pin {} has USE SIGNAL", c.name, p.name),
        };
        s += &format!("    {net} {};\n", p.name);
    }
    s += "`endif\n";
    match c.function {
        Function::Constant(v) => s += &format!("    assign {} = 1'b{};\n", sig_names[0], v as u8),
        Function::Logic(expr) => s += &format!("    assign Y = {expr};\n"),
        Function::Spare => {
            s += "    // inputs are tied low inside the cell: every spare output sits at 1\n";
            for n in &sig_names {
                s += &format!("    assign {n} = 1'b1;\n");
            }
        }
        Function::None => {}
    }
    s += &specify(c, profile);
    s += "endmodule\n`endcelldefine\n";
    s
}

pub fn text(cells: &[&StdCell]) -> String {
    text_for(cells, None)
}

/// The library for one profile (`relaxed` | `minimum`): logic cells get `specify` blocks.
pub fn text_for(cells: &[&StdCell], profile: Option<&str>) -> String {
    let mut s = String::from("// wicktap functional models (generated)\n`timescale 1ns / 1ps\n\n");
    for c in cells {
        s += &module_for(c, profile);
        s.push('\n');
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gate_delays_are_positive_numbers() {
        let mut n = 0;
        for p in ["relaxed", "minimum"] {
            for l in GATE_DELAYS.lines().filter(|l| l.starts_with(p)) {
                let f: Vec<&str> = l.split('\t').collect();
                assert_eq!(f.len(), 5, "{l}");
                for v in &f[3..] {
                    let x: f64 = v.trim().parse().unwrap_or_else(|_| panic!("{l}"));
                    assert!(x > 0.0 && x < 10.0, "{l}");
                }
                assert_eq!(gate_delays(p, f[1]).iter().filter(|r| r.0 == f[2]).count(), 1, "{l}");
                n += 1;
            }
        }
        assert!(n > 0);
    }

    #[test]
    fn logic_cells_carry_specify_per_profile() {
        let table = tech::RuleTable::load().unwrap();
        for (prof, name) in [(tech::Profile::Relaxed, "relaxed"), (tech::Profile::Minimum, "minimum")] {
            let rules = table.profile(prof);
            let c = cells::build("wicktap__nand2_1", &rules).unwrap();
            let v = module_for(&c, Some(name));
            for (pin, r, f) in gate_delays(name, "wicktap__nand2_1") {
                assert!(v.contains(&format!("({pin} => Y) = ({r}:{r}:{r}, {f}:{f}:{f});")), "{v}");
            }
            assert!(v.contains("    specify\n") && !v.contains("0:0:0"), "{v}");
            assert!(!module(&c).contains("specify"));
            let tie = cells::build("wicktap__tiehi_1", &rules).unwrap();
            assert!(!module_for(&tie, Some(name)).contains("specify"));
        }
    }
}
