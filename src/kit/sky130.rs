use super::{Corner, CutRule, Kit, Layer, LayerMap, MimDevice, MosDevice, MosKind, Rules, WireRule};

const LIMITS: &str = include_str!("../../signoff/track_hold_sky130.limits.toml");

pub fn kit() -> Kit {
    Kit {
        name: "sky130",
        signoff_name: "sky130",
        models: "sky130A/libs.tech/combined/sky130.lib.spice",
        model_root: "sky130A/libs.tech/combined",
        // read on every lookup, so a lock that does not read fails every test
        corners: Corner::from_limits("sky130", LIMITS).unwrap_or_else(|e| panic!("built-in {e}")),
        nmos: MosDevice {
            model: "sky130_fd_pr__nfet_01v8",
            kind: MosKind::N,
            min_finger_width: 420,
            min_length: 150,
        },
        pmos: MosDevice {
            model: "sky130_fd_pr__pfet_01v8",
            kind: MosKind::P,
            min_finger_width: 420,
            min_length: 150,
        },
        mim: MimDevice {
            model: "sky130_fd_pr__cap_mim_m3_1",
            lower: Layer::Met3,
            upper: Layer::Met4,
            min_side: 2000,
            max_side: 30000,
            area_capacitance: 2.0e-15,
            side_growth: 0.15,
        },
        layers: layers(),
        rules: rules(),
        stack: vec![Layer::Local, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4],
        // defaultareacap of nwell in Magic's sky130A.tech, 120 aF/um^2
        well_capacitance: 0.12e-15,
        constants: include_str!("../../kits/sky130.toml"),
    }
}

fn layers() -> LayerMap {
    LayerMap {
        entries: vec![
            (Layer::Diff, 65, 20),
            (Layer::Tap, 65, 44),
            (Layer::Poly, 66, 20),
            (Layer::Contact, 66, 44),
            (Layer::Local, 67, 20),
            (Layer::LocalContact, 67, 44),
            (Layer::Met1, 68, 20),
            (Layer::Via1, 68, 44),
            (Layer::Met2, 69, 20),
            (Layer::Via2, 69, 44),
            (Layer::Met3, 70, 20),
            (Layer::Via3, 70, 44),
            (Layer::Met4, 71, 20),
            (Layer::Mim, 89, 44),
            (Layer::NImplant, 93, 44),
            (Layer::PImplant, 94, 20),
            (Layer::NWell, 64, 20),
            (Layer::PolyContactImplant, 95, 20),
        ],
        labels: vec![
            (Layer::Local, 5, 16, "li1"),
            (Layer::Met1, 5, 16, "met1"),
            (Layer::Met2, 5, 16, "met2"),
            (Layer::Met3, 5, 16, "met3"),
            (Layer::Met4, 5, 16, "met4"),
        ],
    }
}

fn rules() -> Rules {
    Rules {
        grid: 5,
        diff_space: 270,
        diff_extension: 250,
        gate_extension: 130,
        poly_space: 210,
        poly_to_diff: 75,
        poly_to_tap: 55,
        contact_to_gate: 55,
        diff_contact: CutRule {
            cut: Layer::Contact,
            size: 170,
            space: 170,
            below: (40, 60),
            above: (0, 80),
        },
        tap_enclosure: 120,
        // the p-diffusion figure (licon.9 with psdm.5a) also covers n-diffusion
        poly_contact_to_diff: 235,
        poly_contact_implant_enclosure: 100,
        poly_contact_implant_to_diff_contact: 90,
        implant_enclosure: 125,
        well_enclosure: 180,
        ndiff_to_well: 340,
        well_space: 1270,
        tap_ring_clearance: 300,
        // LU.2 and LU.3
        latchup_distance: 15_000,
        local: WireRule {
            width: 170,
            space: 170,
            min_area: 56_100,
        },
        local_contact_end: 80,
        metal_contact: CutRule {
            cut: Layer::LocalContact,
            size: 170,
            space: 190,
            below: (0, 0),
            above: (30, 60),
        },
        metals: vec![
            WireRule { width: 140, space: 140, min_area: 83_000 },
            WireRule { width: 140, space: 140, min_area: 67_600 },
            WireRule { width: 300, space: 300, min_area: 240_000 },
            WireRule { width: 300, space: 300, min_area: 240_000 },
        ],
        vias: vec![
            CutRule { cut: Layer::Via1, size: 150, space: 170, below: (55, 85), above: (55, 85) },
            CutRule { cut: Layer::Via2, size: 200, space: 200, below: (40, 85), above: (65, 65) },
            CutRule { cut: Layer::Via3, size: 200, space: 200, below: (60, 90), above: (65, 65) },
        ],
        mim_metal_enclosure: 140,
        mim_via_enclosure: 200,
        mim_to_unrelated_metal: 1340,
        // capm.2a
        mim_space: 840,
        // met3 beside a plate wider than 3 um
        wide_metal_space: 400,
    }
}
