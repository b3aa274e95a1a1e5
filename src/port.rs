#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PortUse {
    Analog,
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub use_: PortUse,
}

impl Port {
    pub fn new(name: &str, direction: Direction, use_: PortUse) -> Port {
        Port {
            name: name.to_string(),
            direction,
            use_,
        }
    }
}
