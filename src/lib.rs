//! stitchcells: SKY130 layout primitives and the CCCDTA built from them.
//! Each cell is one typed description that writes its SPICE, GDS and LEF.

pub mod blocks;
pub mod cell;
pub mod cli;
pub mod connect;
pub mod emit;
pub mod estimate;
pub mod geom;
pub mod inspect;
pub mod prims;
pub mod route;
pub mod sweep;
pub mod tech;

pub use cell::{Cell, MosKind};
pub use prims::guard_ring::{GuardRing, RingKind};
pub use prims::array::{ArrayDevice, DeviceArray};
pub use prims::diff_pair::{DiffPair, PairStyle};
pub use prims::mirror::{Mirror, Order};
pub use prims::mos::{Mos, ParamError};
