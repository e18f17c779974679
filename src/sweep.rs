//! The primitive sweep: transistors drawn alone with their body ties, and
//! transistors without ties inside the ring of their kind, a pfet in its
//! n-well inside an n-tap ring and the whole inside a p-tap ring.

use crate::cell::{Cell, MosKind};
use crate::prims::array::{ArrayDevice, DeviceArray};
use crate::prims::diff_pair::{DiffPair, PairStyle};
use crate::prims::mirror::{Mirror, Order};
use crate::geom::{Nm, Rect};
use crate::prims::guard_ring::{enclose, GuardRing, RingKind};
use crate::prims::mos::{Mos, END_SD, INNER_SD, ONE_TIE_STRIP, TWO_TIE_STRIP};
use crate::tech::*;

/// Name suffixes of a transistor drawn alone and of one inside its rings
pub const BARE: &str = "_bare";
pub const RINGED: &str = "_ring";

/// A transistor drawn alone with its body ties
pub fn bare(mos: &Mos) -> Cell {
    let mut cell = mos.cell();
    cell.name = format!("{}{BARE}", mos.name());
    cell.normalize();
    cell
}

/// A transistor without ties of its own inside the ring of its kind, which
/// is its body tie
pub fn mos_in_rings(mos: &Mos) -> Cell {
    let device = mos.without_body_tie().cell();
    enclose(&device, mos.kind, format!("{}{RINGED}", mos.name()))
}

/// A ring drawn alone around an inner box of `side` nm. It is not a sweep
/// cell, because LVS refuses a cell with no device, but its GDS is read back
/// as one net in our own test.
pub fn ring_alone(kind: RingKind, side: Nm) -> Cell {
    let net = match kind {
        RingKind::Ptap => "vss",
        RingKind::Ntap => "vdd",
    };
    let inner = Rect::new(0, 0, side, side);
    GuardRing::new(kind, inner, net)
        .expect("the ring's box is legal")
        .cell()
}

/// Transistors drawn alone with their ties: minimum size, a pfet each side
/// of the finger width at which its n-well reaches nwell.1 without being
/// grown (0.48 um), strips past 15 um (a tie at each end) and past 30 um
/// (split with a tie between), a strip exactly at the reach of one tie, one
/// with a drain exactly at the reach of the ties at both its ends, and
/// gates longer than two ties reach, each on a strip of its own
pub fn bare_transistors() -> Vec<Mos> {
    let one_tie_l = ONE_TIE_STRIP - 2 * END_SD;
    let two_tie_l = (TWO_TIE_STRIP - 2 * END_SD - INNER_SD) / 2;
    let mut list = Vec::new();
    for (kind, w, l, fingers) in [
        (MosKind::Nfet, MOS_W_MIN, MOS_L_MIN, 1),
        (MosKind::Pfet, MOS_W_MIN, MOS_L_MIN, 1),
        (MosKind::Pfet, 475, MOS_L_MIN, 1),
        (MosKind::Pfet, 480, MOS_L_MIN, 1),
        (MosKind::Pfet, 485, MOS_L_MIN, 1),
        (MosKind::Nfet, 1000, 2000, 7),
        (MosKind::Nfet, 1000, 2000, 14),
        (MosKind::Pfet, 1000, 1000, 12),
        (MosKind::Pfet, 1000, 1000, 24),
        (MosKind::Nfet, MOS_W_MIN, one_tie_l, 1),
        (MosKind::Pfet, MOS_W_MIN, one_tie_l, 1),
        (MosKind::Nfet, MOS_W_MIN, two_tie_l, 2),
        (MosKind::Pfet, MOS_W_MIN, two_tie_l, 2),
        (MosKind::Nfet, MOS_W_MIN, 30_000, 2),
        (MosKind::Pfet, MOS_W_MIN, 30_000, 2),
    ] {
        list.push(Mos::new(kind, w, l, fingers).expect("sweep sizes are legal"));
    }
    list
}

/// Transistors in rings: minimum size, 2 and 8 fingers, wide and long
pub fn transistors() -> Vec<Mos> {
    let mut list = Vec::new();
    for kind in [MosKind::Nfet, MosKind::Pfet] {
        for (w, l, fingers) in [
            (MOS_W_MIN, MOS_L_MIN, 1),
            (MOS_W_MIN, MOS_L_MIN, 2),
            (MOS_W_MIN, MOS_L_MIN, 8),
            (5000, MOS_L_MIN, 1),
            (MOS_W_MIN, 2000, 1),
        ] {
            list.push(Mos::new(kind, w, l, fingers).expect("sweep sizes are legal"));
        }
    }
    list
}

/// Unit of the matched cells at minimum size: the least W and L, and two
/// fingers, so that every unit ends in its source
fn least_unit(kind: MosKind) -> Mos {
    Mos::new(kind, MOS_W_MIN, MOS_L_MIN, 2).expect("the least unit is legal")
}

/// Mirrors 1:1, 1:2 and 1:4 in both orders, and two pfet mirrors
pub fn mirrors() -> Vec<Mirror> {
    let mut list = Vec::new();
    for (kind, ratio, order) in [
        (MosKind::Nfet, [1, 1], Order::CommonCentroid),
        (MosKind::Nfet, [1, 1], Order::Interdigitated),
        (MosKind::Nfet, [1, 2], Order::CommonCentroid),
        (MosKind::Nfet, [1, 2], Order::Interdigitated),
        (MosKind::Nfet, [1, 4], Order::CommonCentroid),
        (MosKind::Nfet, [1, 4], Order::Interdigitated),
        (MosKind::Pfet, [1, 2], Order::CommonCentroid),
        (MosKind::Pfet, [1, 4], Order::Interdigitated),
    ] {
        list.push(Mirror::new(least_unit(kind), &ratio, 1, order).expect("sweep mirrors are legal"));
    }
    list
}

/// Both pair styles of both kinds
pub fn pairs() -> Vec<DiffPair> {
    let mut list = Vec::new();
    for kind in [MosKind::Nfet, MosKind::Pfet] {
        for style in [PairStyle::Interdigitated, PairStyle::CommonCentroid] {
            list.push(DiffPair::new(least_unit(kind), style, 1).expect("sweep pairs are legal"));
        }
    }
    list
}

/// Two-row arrays: four devices of their own gates and drains, and three
/// devices of one-finger units, whose rows break into strips
pub fn arrays() -> Vec<DeviceArray> {
    let own = |letters: &str| -> Vec<ArrayDevice> { letters.chars().map(ArrayDevice::own).collect() };
    let one_finger = Mos::new(MosKind::Pfet, MOS_W_MIN, MOS_L_MIN, 1).expect("legal unit");
    vec![
        DeviceArray::new(least_unit(MosKind::Nfet), &["ABCD", "DCBA"], own("ABCD"), 1)
            .expect("sweep arrays are legal"),
        DeviceArray::new(one_finger, &["ABC", "CBA"], own("ABC"), 1).expect("sweep arrays are legal"),
    ]
}

/// The array behind every matched cell of the sweep
pub fn matched() -> Vec<DeviceArray> {
    let mut list: Vec<DeviceArray> = mirrors().iter().map(|m| m.array().expect("checked")).collect();
    list.extend(pairs().iter().map(|p| p.array().expect("checked")));
    list.extend(arrays());
    list
}

/// Every cell of the primitive sweep
pub fn cells() -> Vec<Cell> {
    let mut list: Vec<Cell> = bare_transistors().iter().map(bare).collect();
    list.extend(transistors().iter().map(mos_in_rings));
    list.extend(matched().iter().map(DeviceArray::cell));
    list
}
