//! Blocks built from the primitives.

pub mod cccdta;
pub mod wire;
