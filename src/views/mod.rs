pub mod spice;
pub mod table;

use std::fs;
use std::path::Path;

use crate::circuit::{
    Bias, Bootstrap, Cell, ClockDriver, HoldCapacitor, MimProbe, MosProbe, Sampler, SamplingSwitch, SlopeCancel, SourceFollower, Subcircuit,
    TrackHold,
};
use crate::kit::{Kit, MosKind};
use crate::layout::{gds, lef};
use crate::sizing::Design;

/// The cells that a kit's build writes: the block's cells at the design's sizes, then the
/// generator probes.
pub fn cells(kit: &Kit, design: &Design) -> Vec<Box<dyn Cell>> {
    let min_width = kit.nmos.min_finger_width;
    let min_length = kit.nmos.min_length;
    vec![
        Box::new(SamplingSwitch::from_design(design)),
        Box::new(HoldCapacitor::from_design(design)),
        Box::new(Bootstrap::from_design(design)),
        Box::new(SlopeCancel::from_design(design)),
        Box::new(Sampler::from_design(design)),
        Box::new(ClockDriver::from_design(design)),
        Box::new(SourceFollower::from_design(design)),
        Box::new(Bias::from_design(kit, design)),
        Box::new(TrackHold::from_design(kit, design)),
        Box::new(MosProbe::new("nfet_probe", MosKind::N, 3 * min_width, min_length, 3)),
        Box::new(MosProbe::new("pfet_probe", MosKind::P, 2_000, kit.pmos.min_length, 2)),
        Box::new(MimProbe {
            name: "mim_probe".into(),
            width: kit.mim.min_side,
            length: kit.mim.min_side,
        }),
    ]
}

/// The subcircuits a cell's file holds: every cell below it once, deepest first, then its own.
pub fn netlists(kit: &Kit, cell: &dyn Cell) -> Result<Vec<Subcircuit>, crate::layout::DrawError> {
    let mut found: Vec<Subcircuit> = Vec::new();
    for child in cell.children() {
        for sub in netlists(kit, child.as_ref())? {
            if !found.iter().any(|f| f.name == sub.name) {
                found.push(sub);
            }
        }
    }
    found.push(cell.netlist(kit)?);
    Ok(found)
}

/// Write CELL.spice, CELL.gds and CELL.lef for every cell into `out`.
pub fn write_all(kit: &Kit, design: &Design, out: &Path) -> Result<Vec<String>, String> {
    if design.kit != kit.name {
        return Err(format!("the design is for kit '{}', not '{}'", design.kit, kit.name));
    }
    fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;
    let operating = out.join("operating.spice");
    fs::write(&operating, spice::operating(kit, design)).map_err(|e| format!("{}: {e}", operating.display()))?;
    // every netlist before any layout, so the schematic is whole even where a layout fails
    let cells = cells(kit, design);
    for cell in &cells {
        let name = cell.name();
        let netlists = netlists(kit, cell.as_ref()).map_err(|e| format!("{name}: {e}"))?;
        let spice_path = out.join(format!("{name}.spice"));
        fs::write(&spice_path, spice::file(kit, &netlists)).map_err(|e| format!("{}: {e}", spice_path.display()))?;
    }
    let mut written = Vec::new();
    for cell in &cells {
        let name = cell.name().to_string();
        let layout = cell.layout(kit).map_err(|e| format!("{name}: {e}"))?;
        gds::write(kit, &[(&name, &layout)], &out.join(format!("{name}.gds")))?;

        let abstract_ = lef::abstract_of(kit, &name, &layout, &cell.ports())?;
        let lef_path = out.join(format!("{name}.lef"));
        let lef_text = lef::text(&lef::library(vec![abstract_]))?;
        fs::write(&lef_path, lef_text).map_err(|e| format!("{}: {e}", lef_path.display()))?;
        written.push(name);
    }
    Ok(written)
}
