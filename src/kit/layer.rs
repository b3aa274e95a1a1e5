#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Diff,
    Tap,
    Poly,
    Contact,
    Local,
    LocalContact,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Mim,
    NImplant,
    PImplant,
    NWell,
    PolyContactImplant,
}

impl Layer {
    pub fn metal_index(self) -> Option<usize> {
        match self {
            Layer::Met1 => Some(1),
            Layer::Met2 => Some(2),
            Layer::Met3 => Some(3),
            Layer::Met4 => Some(4),
            _ => None,
        }
    }

    pub fn metal(index: usize) -> Layer {
        match index {
            1 => Layer::Met1,
            2 => Layer::Met2,
            3 => Layer::Met3,
            4 => Layer::Met4,
            _ => panic!("no metal {index}"),
        }
    }

    /// Conductors that a LEF abstract must cover.
    pub fn is_routing(self) -> bool {
        matches!(
            self,
            Layer::Local | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4
        )
    }
}
