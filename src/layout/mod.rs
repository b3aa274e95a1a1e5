mod draw;
mod geometry;
pub mod gds;
pub mod lef;
mod mim;
mod mos;
mod crossing;
mod route;
mod rows;

pub use draw::{keep_out, meet_area, tap_ring, tap_ring_across, tap_width, via_stack, DrawError};
pub use crate::kit::Layer;
pub use geometry::{cut_count, cut_positions, snap_down, snap_up, Layout, Pin, Rect, Shape};
pub use mim::{check_mim, draw_mim, draw_mim_plates, MimLayout};
pub use mos::{check_mos, draw_mos, draw_mos_quiet_drain, MosLayout, MosNets, MosSpec};
pub use crossing::{encloses, via_between};
pub use route::{route_channel, trunk, via, Along, Channel, Stub, Track, Wiring};
pub use rows::{edge_pin, gate_pads, pin_pitch, pin_size, reach_drains, row_count, rows, spine, spine_end, spine_width, tie_sources, Edge, Rows};
