//! Layout primitives.

pub mod array;
pub mod diff_pair;
pub mod guard_ring;
pub mod mirror;
pub mod mos;

use crate::geom::{snap_down, Nm};

/// Lower edges of as many cuts of size `cut`, `space` apart, as fit in
/// [lo, hi], centred on the grid
pub fn cuts(lo: Nm, hi: Nm, cut: Nm, space: Nm) -> Vec<Nm> {
    let span = hi - lo;
    if span < cut {
        return Vec::new();
    }
    let count = (span - cut) / (cut + space) + 1;
    let used = count * cut + (count - 1) * space;
    let start = lo + snap_down((span - used) / 2);
    (0..count).map(|i| start + i * (cut + space)).collect()
}

