//! CDL netlist written from a cell's circuit description (never from layout).
//! X-instances with the kit's full model names, as the kit's spice has them.

use cells::{PinDir, StdCell};

fn um(nm: i64) -> String {
    let s = format!("{:.3}", nm as f64 / 1000.0);
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn subckt(c: &StdCell) -> String {
    let mut s = format!("* {} (wicktap): from the circuit description\n", c.name);
    s += &format!(".SUBCKT {} {}\n", c.name, c.circuit.ports.join(" "));
    // each port's direction as CDL readers take it (I input, O output, B inout), in port order
    let dirs: Vec<String> = c
        .pins
        .iter()
        .map(|p| {
            let d = match p.dir {
                PinDir::Input => "I",
                PinDir::Output => "O",
                PinDir::Inout => "B",
            };
            format!("{}:{d}", p.name)
        })
        .collect();
    s += &format!("*.PININFO {}\n", dirs.join(" "));
    for d in &c.circuit.devices {
        if d.is_diode() {
            // As Magic extracts and the kit spice writes it: area in um^2 x 1e12, perim in um x 1e6.
            s += &format!(
                "X{} {} {} {} perim={:e} area={:e}\n",
                d.name,
                d.d,
                d.s,
                d.model.spice_name(),
                d.perim_nm as f64 * 1e3,
                d.area_nm2 as f64 * 1e6
            );
            continue;
        }
        s += &format!(
            "X{} {} {} {} {} {} w={} l={}\n",
            d.name,
            d.d,
            d.g,
            d.s,
            d.b,
            d.model.spice_name(),
            um(d.w_nm),
            um(d.l_nm)
        );
    }
    s += ".ENDS\n";
    s
}

pub fn text(cells: &[&StdCell]) -> String {
    cells.iter().map(|c| subckt(c)).collect::<Vec<_>>().join("\n")
}
