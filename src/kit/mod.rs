pub mod constants;
mod corner;
mod layer;
mod sky130;

use std::fmt;

pub use constants::{interpolate, Constants, ConstantsError, CornerConstants, DummyCharge, MimConstants, MosConstants, Release};
pub use corner::{Corner, CornerError};
pub use layer::Layer;

use serde::{Deserialize, Serialize};

/// Distances in the rule table are in nanometres.
pub type Nm = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum MosKind {
    N,
    P,
}

#[derive(Clone, Debug)]
pub struct MosDevice {
    pub model: &'static str,
    pub kind: MosKind,
    pub min_finger_width: Nm,
    pub min_length: Nm,
}

#[derive(Clone, Debug)]
pub struct MimDevice {
    pub model: &'static str,
    /// the metal under the plate and the one its vias land on
    pub lower: Layer,
    pub upper: Layer,
    pub min_side: Nm,
    pub max_side: Nm,
    /// capacitance per area in F/um^2, applied to (w + dw)(l + dw)
    pub area_capacitance: f64,
    /// drawn-to-electrical growth of each side, um
    pub side_growth: f64,
}

/// A capacitor drawn as `count` square plates of one side in parallel.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MimPlates {
    pub count: usize,
    pub side: Nm,
}

impl MimPlates {
    /// Columns of the array, rows following: as near square as the count allows.
    pub fn columns(&self) -> usize {
        (1..=self.count).find(|c| c * c >= self.count).unwrap_or(1)
    }

    pub fn rows(&self) -> usize {
        self.count.div_ceil(self.columns())
    }
}

impl MimDevice {
    /// Side of a square capacitor of the given value, on the layout grid.
    pub fn square_side(&self, capacitance: f64, grid: Nm) -> Nm {
        let electrical = (capacitance / self.area_capacitance).sqrt();
        let drawn_um = electrical - self.side_growth;
        let steps = (drawn_um * 1000.0 / grid as f64).round() as Nm;
        steps * grid
    }

    /// Equal square plates for a capacitance, as few as keep each within the kit's largest side.
    pub fn plates(&self, capacitance: f64, grid: Nm) -> MimPlates {
        let mut count = 1;
        loop {
            let side = self.square_side(capacitance / count as f64, grid);
            if side <= self.max_side {
                return MimPlates { count, side };
            }
            count += 1;
        }
    }

    pub fn capacitance(&self, width: Nm, length: Nm) -> f64 {
        let w = width as f64 / 1000.0 + self.side_growth;
        let l = length as f64 / 1000.0 + self.side_growth;
        self.area_capacitance * w * l
    }
}

/// One cut layer between two conductors, with its enclosures.
#[derive(Clone, Copy, Debug)]
pub struct CutRule {
    pub cut: Layer,
    pub size: Nm,
    pub space: Nm,
    /// enclosure by the lower conductor on all sides, and on one pair of opposite sides
    pub below: (Nm, Nm),
    pub above: (Nm, Nm),
}

#[derive(Clone, Copy, Debug)]
pub struct WireRule {
    pub width: Nm,
    pub space: Nm,
    pub min_area: Nm,
}

/// The rules the generators draw by. Names follow the role, not the kit's rule numbers.
#[derive(Clone, Debug)]
pub struct Rules {
    pub grid: Nm,
    pub diff_space: Nm,
    pub diff_extension: Nm,
    pub gate_extension: Nm,
    pub poly_space: Nm,
    pub poly_to_diff: Nm,
    pub poly_to_tap: Nm,
    pub contact_to_gate: Nm,
    pub diff_contact: CutRule,
    pub tap_enclosure: Nm,
    pub poly_contact_to_diff: Nm,
    pub poly_contact_implant_enclosure: Nm,
    pub poly_contact_implant_to_diff_contact: Nm,
    pub implant_enclosure: Nm,
    pub well_enclosure: Nm,
    pub ndiff_to_well: Nm,
    /// n-well to n-well on different nets
    pub well_space: Nm,
    pub tap_ring_clearance: Nm,
    /// farthest diffusion from its tap (latch-up)
    pub latchup_distance: Nm,
    pub local: WireRule,
    pub local_contact_end: Nm,
    pub metal_contact: CutRule,
    pub metals: Vec<WireRule>,
    pub vias: Vec<CutRule>,
    pub mim_metal_enclosure: Nm,
    pub mim_via_enclosure: Nm,
    pub mim_to_unrelated_metal: Nm,
    /// between two plates
    pub mim_space: Nm,
    /// metal beside a wide plate, such as a capacitor tab
    pub wide_metal_space: Nm,
}

#[derive(Clone, Debug)]
pub struct LayerMap {
    entries: Vec<(Layer, i16, i16)>,
    labels: Vec<(Layer, i16, i16, &'static str)>,
}

impl LayerMap {
    pub fn gds(&self, layer: Layer) -> Option<(i16, i16)> {
        self.entries.iter().find(|e| e.0 == layer).map(|e| (e.1, e.2))
    }

    /// (label datatype, pin datatype, LEF layer name) of a conducting layer
    pub fn pin(&self, layer: Layer) -> Option<(i16, i16, &'static str)> {
        self.labels
            .iter()
            .find(|e| e.0 == layer)
            .map(|e| (e.1, e.2, e.3))
    }
}

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: &'static str,
    pub signoff_name: &'static str,
    /// model library under $PDK_ROOT, and the folder ngspice must run from to load it
    pub models: &'static str,
    pub model_root: &'static str,
    /// the `[[corner]]` tables of the kit's locked limits, which the characterisation runs
    pub corners: Vec<Corner>,
    pub nmos: MosDevice,
    pub pmos: MosDevice,
    pub mim: MimDevice,
    pub layers: LayerMap,
    pub rules: Rules,
    /// conductors from the device contacts upward; the generators route on these
    pub stack: Vec<Layer>,
    /// F/um^2 of n-well to substrate, as the kit's extraction rules give it
    pub well_capacitance: f64,
    /// the committed `kits/KIT.toml`, built in so that hois needs no file beside it
    pub constants: &'static str,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct UnknownKit(pub String);

impl fmt::Display for UnknownKit {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "unknown kit '{}': the kits are {}", self.0, KITS.join(", "))
    }
}

impl std::error::Error for UnknownKit {}

pub const KITS: [&str; 1] = ["sky130"];

impl Kit {
    pub fn by_name(name: &str) -> Result<Kit, UnknownKit> {
        match name {
            "sky130" => Ok(sky130::kit()),
            other => Err(UnknownKit(other.to_string())),
        }
    }

    pub fn mos(&self, kind: MosKind) -> &MosDevice {
        match kind {
            MosKind::N => &self.nmos,
            MosKind::P => &self.pmos,
        }
    }

    /// The metal rule of a routing layer (Met1 upward).
    pub fn metal(&self, layer: Layer) -> WireRule {
        let index = layer.metal_index().expect("a metal layer");
        self.rules.metals[index - 1]
    }

    /// The via from this metal to the next one up.
    pub fn via_above(&self, layer: Layer) -> CutRule {
        let index = layer.metal_index().expect("a metal layer");
        self.rules.vias[index - 1]
    }
}
