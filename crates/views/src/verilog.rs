//! Verilog models in hd's style: power pins under `USE_POWER_PINS`.
//! Ties drive a constant; taps and fillers have no logic, as in hd.

use cells::template::Function;
use cells::{PinDir, StdCell};

const POWER: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

pub fn module(c: &StdCell) -> String {
    let signals: Vec<&cells::Pin> = c.pins.iter().filter(|p| !POWER.contains(&p.name.as_str())).collect();
    let sig_names: Vec<&str> = signals.iter().map(|p| p.name.as_str()).collect();
    let mut s = String::from("`celldefine\n");
    s += &format!("module {} (\n", c.name);
    s += &format!("    {}", sig_names.join(", "));
    s += &format!("\n`ifdef USE_POWER_PINS\n    {}{}\n`endif\n);\n", if sig_names.is_empty() { "" } else { ", " }, POWER.join(", "));
    for p in &signals {
        let dir = match p.dir {
            PinDir::Input => "input",
            PinDir::Output => "output",
            PinDir::Inout => "inout",
        };
        s += &format!("    {dir} {};\n", p.name);
    }
    s += "`ifdef USE_POWER_PINS\n    inout VPWR, VGND, VPB, VNB;\n`else\n    supply1 VPWR;\n    supply0 VGND;\n    supply1 VPB;\n    supply0 VNB;\n`endif\n";
    match c.function {
        Function::Constant(v) => s += &format!("    assign {} = 1'b{};\n", sig_names[0], v as u8),
        Function::Logic(expr) => s += &format!("    assign Y = {expr};\n"),
        Function::None => {}
    }
    s += "endmodule\n`endcelldefine\n";
    s
}

pub fn text(cells: &[&StdCell]) -> String {
    let mut s = String::from("// wicktap functional models (generated)\n`timescale 1ns / 1ps\n\n");
    for c in cells {
        s += &module(c);
        s.push('\n');
    }
    s
}
