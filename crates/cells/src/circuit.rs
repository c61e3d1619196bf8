//! The circuit a cell implements: the source for the hand-checked CDL and the
//! Verilog model. Written from the design intent, never from the layout.

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Model {
    Nfet01v8,
    Pfet01v8Hvt,
}

impl Model {
    pub fn spice_name(self) -> &'static str {
        match self {
            Model::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            Model::Pfet01v8Hvt => "sky130_fd_pr__pfet_01v8_hvt",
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
        });
    }
}
