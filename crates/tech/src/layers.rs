/// The sky130 layers wicktap draws.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Pwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Nsdm,
    Psdm,
    Hvtp,
    Npc,
    AreaidStdcell,
    /// areaid.diode: marks diffusion as a diode (Magic extracts ndiode under it).
    AreaidDiode,
    PrBoundary,
}

/// What a shape or text on a layer means.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Purpose {
    Drawing,
    Pin,
    Label,
}

/// A layer with its purpose: the layer type of every wicktap cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Lp {
    pub layer: Layer,
    pub purpose: Purpose,
}

impl Lp {
    pub const fn draw(layer: Layer) -> Lp {
        Lp { layer, purpose: Purpose::Drawing }
    }
    pub const fn pin(layer: Layer) -> Lp {
        Lp { layer, purpose: Purpose::Pin }
    }
    pub const fn label(layer: Layer) -> Lp {
        Lp { layer, purpose: Purpose::Label }
    }
    /// GDS (layer, datatype) of this layer/purpose, if it has one.
    pub fn gds(&self) -> Option<(i16, i16)> {
        let i = self.layer.info();
        match self.purpose {
            Purpose::Drawing => i.drawing,
            Purpose::Pin => i.pin,
            Purpose::Label => i.label,
        }
    }
    /// Inverse of `gds`.
    pub fn from_gds(layer: i16, datatype: i16) -> Option<Lp> {
        for i in LAYERS {
            for (p, g) in [(Purpose::Drawing, i.drawing), (Purpose::Pin, i.pin), (Purpose::Label, i.label)] {
                if g == Some((layer, datatype)) {
                    return Some(Lp { layer: i.layer, purpose: p });
                }
            }
        }
        None
    }
}

/// One row of the layer map.
#[derive(Clone, Copy, Debug)]
pub struct LayerInfo {
    pub layer: Layer,
    /// Kit name (as in the sky130 layer list).
    pub name: &'static str,
    pub drawing: Option<(i16, i16)>,
    pub pin: Option<(i16, i16)>,
    pub label: Option<(i16, i16)>,
    /// Magic paint type for drawn shapes in a .mag (None: not written to .mag).
    pub magic: Option<&'static str>,
    /// LEF routing/cut layer name.
    pub lef: Option<&'static str>,
}

/// The layer map, from the kit's GDS layer list (sky130A-GDS.tech / klayout .lyp).
pub const LAYERS: &[LayerInfo] = &[
    LayerInfo { layer: Layer::Nwell, name: "nwell", drawing: Some((64, 20)), pin: Some((64, 16)), label: Some((64, 5)), magic: Some("nwell"), lef: Some("nwell") },
    LayerInfo { layer: Layer::Pwell, name: "pwell", drawing: None, pin: Some((122, 16)), label: Some((64, 59)), magic: None, lef: Some("pwell") },
    LayerInfo { layer: Layer::Diff, name: "diff", drawing: Some((65, 20)), pin: None, label: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Tap, name: "tap", drawing: Some((65, 44)), pin: None, label: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Poly, name: "poly", drawing: Some((66, 20)), pin: Some((66, 16)), label: Some((66, 5)), magic: Some("poly"), lef: None },
    LayerInfo { layer: Layer::Licon, name: "licon1", drawing: Some((66, 44)), pin: None, label: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Li1, name: "li1", drawing: Some((67, 20)), pin: Some((67, 16)), label: Some((67, 5)), magic: Some("locali"), lef: Some("li1") },
    LayerInfo { layer: Layer::Mcon, name: "mcon", drawing: Some((67, 44)), pin: None, label: None, magic: None, lef: Some("mcon") },
    LayerInfo { layer: Layer::Met1, name: "met1", drawing: Some((68, 20)), pin: Some((68, 16)), label: Some((68, 5)), magic: Some("metal1"), lef: Some("met1") },
    LayerInfo { layer: Layer::Via, name: "via", drawing: Some((68, 44)), pin: None, label: None, magic: None, lef: Some("via") },
    LayerInfo { layer: Layer::Met2, name: "met2", drawing: Some((69, 20)), pin: Some((69, 16)), label: Some((69, 5)), magic: Some("metal2"), lef: Some("met2") },
    LayerInfo { layer: Layer::Nsdm, name: "nsdm", drawing: Some((93, 44)), pin: None, label: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Psdm, name: "psdm", drawing: Some((94, 20)), pin: None, label: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Hvtp, name: "hvtp", drawing: Some((78, 44)), pin: None, label: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Npc, name: "npc", drawing: Some((95, 20)), pin: None, label: None, magic: None, lef: None },
    LayerInfo { layer: Layer::AreaidStdcell, name: "areaid.standardc", drawing: Some((81, 4)), pin: None, label: None, magic: None, lef: None },
    LayerInfo { layer: Layer::AreaidDiode, name: "areaid.diode", drawing: Some((81, 23)), pin: None, label: None, magic: None, lef: None },
    LayerInfo { layer: Layer::PrBoundary, name: "prBoundary", drawing: Some((235, 4)), pin: None, label: None, magic: None, lef: None },
];

impl Layer {
    pub fn info(self) -> &'static LayerInfo {
        LAYERS.iter().find(|i| i.layer == self).expect("every layer is in LAYERS")
    }
    pub fn name(self) -> &'static str {
        self.info().name
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn gds_numbers_round_trip_and_are_unique() {
        let mut seen = std::collections::BTreeSet::new();
        for i in LAYERS {
            for p in [Purpose::Drawing, Purpose::Pin, Purpose::Label] {
                let lp = Lp { layer: i.layer, purpose: p };
                if let Some(g) = lp.gds() {
                    assert!(seen.insert(g), "{g:?} used twice");
                    assert_eq!(Lp::from_gds(g.0, g.1), Some(lp));
                }
            }
        }
    }
}
