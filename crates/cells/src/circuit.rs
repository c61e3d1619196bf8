//! The circuit a cell implements: the source for the hand-checked CDL and the
//! Verilog model. Written from the design intent, never from the layout.

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Model {
    Nfet01v8,
    Pfet01v8Hvt,
    /// n+ diffusion in the p-well: anode = pwell (`d`), cathode = n+ (`s`).
    DiodePw2nd05v5,
}

impl Model {
    pub fn spice_name(self) -> &'static str {
        match self {
            Model::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            Model::Pfet01v8Hvt => "sky130_fd_pr__pfet_01v8_hvt",
            Model::DiodePw2nd05v5 => "sky130_fd_pr__diode_pw2nd_05v5",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub model: Model,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w_nm: i64,
    pub l_nm: i64,
    /// Diodes: junction area (nm^2) and perimeter (nm); 0 for transistors.
    pub area_nm2: i64,
    pub perim_nm: i64,
}

impl Device {
    pub fn is_diode(&self) -> bool {
        self.model == Model::DiodePw2nd05v5
    }
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Circuit {
    /// Port order of the subcircuit.
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl Circuit {
    pub fn new(ports: &[&str]) -> Self {
        Circuit { ports: ports.iter().map(|p| p.to_string()).collect(), devices: vec![] }
    }
    #[allow(clippy::too_many_arguments)]
    pub fn device(&mut self, model: Model, d: &str, g: &str, s: &str, b: &str, w_nm: i64, l_nm: i64) {
        let prefix = match model {
            Model::Nfet01v8 => "MN",
            Model::Pfet01v8Hvt => "MP",
            Model::DiodePw2nd05v5 => "D",
        };
        let n = self.devices.iter().filter(|x| x.model == model).count();
        self.devices.push(Device {
            name: format!("{prefix}{n}"),
            model,
            d: d.into(),
            g: g.into(),
            s: s.into(),
            b: b.into(),
            w_nm,
            l_nm,
            area_nm2: 0,
            perim_nm: 0,
        });
    }
    /// A rectangular junction diode `w_nm` x `l_nm` (anode `anode`, cathode `cathode`).
    pub fn diode(&mut self, model: Model, anode: &str, cathode: &str, w_nm: i64, l_nm: i64) {
        let n = self.devices.iter().filter(|x| x.model == model).count();
        self.devices.push(Device {
            name: format!("D{n}"),
            model,
            d: anode.into(),
            g: String::new(),
            s: cathode.into(),
            b: String::new(),
            w_nm,
            l_nm,
            area_nm2: w_nm * l_nm,
            perim_nm: 2 * (w_nm + l_nm),
        });
    }
    /// Junction area (nm^2) of the diodes whose cathode is `net`.
    pub fn diode_area_on(&self, net: &str) -> i64 {
        self.devices.iter().filter(|d| d.is_diode() && d.s == net).map(|d| d.area_nm2).sum()
    }
}
