//! The primitive sweep: transistors drawn alone with their body ties, and
//! transistors without ties inside the ring of their kind, a pfet in its
//! n-well inside an n-tap ring and the whole inside a p-tap ring.

use crate::cell::{Cell, MosKind};
use crate::geom::{Nm, Rect};
use crate::prims::guard_ring::{GuardRing, RingKind, LI_INSET, MET1_INSET};
use crate::prims::mos::{Mos, END_SD, INNER_SD, ONE_TIE_STRIP, TWO_TIE_STRIP};
use crate::tech::*;

/// Inner box of a ring around `cell`: each layer kept at its own rule from
/// the ring's tap, local interconnect and metal 1 bands
fn ring_clearance(cell: &Cell) -> Rect {
    let keep: [(&[Layer], Nm); 5] = [
        (&[Layer::Diff, Layer::Tap], DIFF_SPACE),
        (&[Layer::Poly], POLY_DIFF_SPACE),
        (&[Layer::Licon], POLY_LICON_PDIFF_SPACE),
        (&[Layer::Li], LI_SPACE - LI_INSET),
        (&[Layer::Met1], MET1_SPACE - MET1_INSET),
    ];
    keep.iter()
        .filter_map(|(layers, space)| cell.bbox_of(layers).map(|b| b.grow(*space)))
        .reduce(|a, b| a.union(&b))
        .expect("a transistor draws diffusion")
}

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
    let mut cell = Cell::new(format!("{}{RINGED}", mos.name()));
    cell.place(&device, 0, 0, "", &[]);
    cell.devices = device.devices.clone();

    let ring_kind = match mos.kind {
        MosKind::Nfet => RingKind::Ptap,
        MosKind::Pfet => RingKind::Ntap,
    };
    let inner = ring_clearance(&device);
    let ring = GuardRing::new(ring_kind, inner, "b").expect("clearance box is on the grid");
    ring.draw(&mut cell);

    for pin in device.pins.iter().filter(|p| p.net != "b") {
        cell.add_pin(&pin.net, pin.layer, pin.rect);
    }
    cell.add_pin("b", Layer::Met1, ring.pin_rect());
    cell.ports = ["d", "g", "s", "b"].map(String::from).to_vec();

    if mos.kind == MosKind::Pfet {
        let well = ring.extent();
        let outer_inner = well.grow(PTAP_NWELL_SPACE);
        let outer = GuardRing::new(RingKind::Ptap, outer_inner, "vss")
            .expect("well box is on the grid");
        outer.draw(&mut cell);
        cell.add_pin("vss", Layer::Met1, outer.pin_rect());
        cell.ports.push("vss".into());
    }
    cell.normalize();
    cell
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

/// Every cell of the primitive sweep
pub fn cells() -> Vec<Cell> {
    let mut list: Vec<Cell> = bare_transistors().iter().map(bare).collect();
    list.extend(transistors().iter().map(mos_in_rings));
    list
}
