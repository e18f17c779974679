//! Guard ring: a tap band around an inner box, drawn as four overlapping
//! sides so that it is closed by construction, with contacts, local
//! interconnect and metal 1 all the way round.

use crate::cell::{Cell, MosKind};
use crate::geom::{Nm, Rect};
use crate::prims::mos::{ParamError, TAP_WIDTH};
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p-tap on the substrate
    Ptap,
    /// n-tap in an n-well that fills the ring
    Ntap,
}

impl RingKind {
    pub fn short_name(self) -> &'static str {
        match self {
            RingKind::Ptap => "ptap",
            RingKind::Ntap => "ntap",
        }
    }

    pub fn implant(self) -> Layer {
        match self {
            RingKind::Ptap => Layer::Psdm,
            RingKind::Ntap => Layer::Nsdm,
        }
    }
}

/// Keeps contacts of two sides apart where the sides meet
const CORNER_MARGIN: Nm = 140;
/// Band offsets from the inner edge: local interconnect and metal 1 are
/// centred on the tap
pub const LI_INSET: Nm = (TAP_WIDTH - LI_WIDTH) / 2;
pub const MET1_INSET: Nm = (TAP_WIDTH - (LICON + 2 * MET1_ENC_MCON)) / 2;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub kind: RingKind,
    /// The box the ring's tap encloses, touching its inner edge
    pub inner: Rect,
    pub net: String,
}

/// Smallest inner box side: the implant's hole must stay wider than the
/// implant spacing rule
pub const INNER_MIN: Nm = IMPLANT_WIDTH + 2 * IMPLANT_ENC_DIFF;

impl GuardRing {
    pub fn new(kind: RingKind, inner: Rect, net: &str) -> Result<Self, ParamError> {
        if !inner.on_grid() {
            return Err(ParamError {
                param: "inner",
                message: format!("{inner} is off the {GRID} nm grid"),
            });
        }
        for (param, side) in [("inner width", inner.width()), ("inner height", inner.height())] {
            crate::prims::mos::check_length(param, side, INNER_MIN, "guard ring inner")?;
        }
        Ok(GuardRing {
            kind,
            inner,
            net: net.to_string(),
        })
    }

    /// The band between `inset` and `inset + width` outside the inner box
    fn band(&self, inset: Nm, width: Nm) -> [Rect; 4] {
        let i = self.inner;
        let (a, b) = (inset, inset + width);
        [
            Rect::new(i.x0 - b, i.y0 - b, i.x1 + b, i.y0 - a),
            Rect::new(i.x0 - b, i.y1 + a, i.x1 + b, i.y1 + b),
            Rect::new(i.x0 - b, i.y0 - b, i.x0 - a, i.y1 + b),
            Rect::new(i.x1 + a, i.y0 - b, i.x1 + b, i.y1 + b),
        ]
    }

    /// Outer edge of the tap
    pub fn outer(&self) -> Rect {
        self.inner.grow(TAP_WIDTH)
    }

    /// Everything the ring draws, n-well included
    pub fn extent(&self) -> Rect {
        match self.kind {
            RingKind::Ptap => self.inner.grow(TAP_WIDTH + IMPLANT_ENC_DIFF),
            RingKind::Ntap => self.inner.grow(TAP_WIDTH + NWELL_ENC_NTAP),
        }
    }

    /// Metal 1 sides: bottom, top, left, right
    pub fn met1_sides(&self) -> [Rect; 4] {
        self.band(MET1_INSET, LICON + 2 * MET1_ENC_MCON)
    }

    /// Bottom side of metal 1, where the port is labelled
    pub fn pin_rect(&self) -> Rect {
        self.met1_sides()[0]
    }

    pub fn name(&self) -> String {
        format!(
            "ring_{}_{}x{}",
            self.kind.short_name(),
            self.inner.width(),
            self.inner.height()
        )
    }

    /// Draws the ring into `cell`
    pub fn draw(&self, cell: &mut Cell) {
        let net = self.net.as_str();
        for side in self.band(0, TAP_WIDTH) {
            cell.draw_net(Layer::Tap, side, net);
        }
        for side in self.band(-IMPLANT_ENC_DIFF, TAP_WIDTH + 2 * IMPLANT_ENC_DIFF) {
            cell.draw(self.kind.implant(), side);
        }
        for side in self.band(LI_INSET, LI_WIDTH) {
            cell.draw_net(Layer::Li, side, net);
        }
        for side in self.met1_sides() {
            cell.draw_net(Layer::Met1, side, net);
        }
        if self.kind == RingKind::Ntap {
            cell.draw(Layer::Nwell, self.extent());
        }

        // contacts along the straight part of each side
        let cut_inset = (TAP_WIDTH - LICON) / 2;
        let i = self.inner;
        let along_x = |lo: Nm, hi: Nm, cut: Nm, space: Nm| {
            crate::prims::cuts(lo + CORNER_MARGIN, hi - CORNER_MARGIN, cut, space)
        };
        for (layer, cut, space) in [
            (Layer::Licon, LICON, LICON_SPACE),
            (Layer::Mcon, MCON, MCON_SPACE),
        ] {
            let below = i.y0 - cut_inset - LICON;
            let above = i.y1 + cut_inset;
            for x in along_x(i.x0, i.x1, cut, space) {
                cell.draw_net(layer, Rect::at(x, below, cut, cut), net);
                cell.draw_net(layer, Rect::at(x, above, cut, cut), net);
            }
            let left = i.x0 - cut_inset - LICON;
            let right = i.x1 + cut_inset;
            for y in along_x(i.y0, i.y1, cut, space) {
                cell.draw_net(layer, Rect::at(left, y, cut, cut), net);
                cell.draw_net(layer, Rect::at(right, y, cut, cut), net);
            }
        }
    }

    /// The ring alone, as a cell of its own
    pub fn cell(&self) -> Cell {
        let mut cell = Cell::new(self.name());
        cell.ports = vec![self.net.clone()];
        self.draw(&mut cell);
        cell.add_pin(&self.net, Layer::Met1, self.pin_rect());
        cell.normalize();
        cell
    }

    pub fn area_um2(&self) -> f64 {
        self.cell().area_um2()
    }
}

/// A horizontal p-tap row across `(x0, x1)` with its inner edge on `y`,
/// above it when `above` is set. Tap, local interconnect and metal 1 run
/// the whole span, so a row drawn between the sides of a ring joins them,
/// and contacts keep clear of the ends.
pub fn tap_row(cell: &mut Cell, (x0, x1): (Nm, Nm), y: Nm, above: bool, net: &str) -> Rect {
    let (lo, hi) = if above { (y, y + TAP_WIDTH) } else { (y - TAP_WIDTH, y) };
    let tap = Rect::new(x0, lo, x1, hi);
    cell.draw_net(Layer::Tap, tap, net);
    cell.draw(Layer::Psdm, tap.grow(IMPLANT_ENC_DIFF));
    cell.draw_net(Layer::Li, Rect::new(x0, lo + LI_INSET, x1, hi - LI_INSET), net);
    cell.draw_net(Layer::Met1, Rect::new(x0, lo + MET1_INSET, x1, hi - MET1_INSET), net);
    let cut_y = lo + (TAP_WIDTH - LICON) / 2;
    for (layer, cut, space) in [(Layer::Licon, LICON, LICON_SPACE), (Layer::Mcon, MCON, MCON_SPACE)] {
        for x in crate::prims::cuts(x0 + TAP_WIDTH + CORNER_MARGIN, x1 - TAP_WIDTH - CORNER_MARGIN, cut, space) {
            cell.draw_net(layer, Rect::at(x, cut_y, cut, cut), net);
        }
    }
    tap
}

/// Inner box of a ring around `cell`: each layer kept at its own rule from
/// the ring's tap, local interconnect and metal 1 bands. Metal 2 and 3 have
/// nothing in the ring to keep apart from, and stay inside it.
pub fn clearance(cell: &Cell) -> Rect {
    let keep: [(&[Layer], Nm); 6] = [
        (&[Layer::Diff, Layer::Tap], DIFF_SPACE),
        (&[Layer::Poly], POLY_DIFF_SPACE),
        (&[Layer::Licon], POLY_LICON_PDIFF_SPACE),
        (&[Layer::Li], LI_SPACE - LI_INSET),
        (&[Layer::Met1], MET1_SPACE - MET1_INSET),
        (&[Layer::Via1, Layer::Met2, Layer::Via2, Layer::Met3], 0),
    ];
    keep.iter()
        .filter_map(|(layers, space)| cell.bbox_of(layers).map(|b| b.grow(*space)))
        .reduce(|a, b| a.union(&b))
        .expect("an enclosed cell draws diffusion")
}

/// Ring of the body's kind around the untied devices of `core`, which is
/// their body tie `b`. A pfet's n-well ring sits inside a p-tap ring `vss`.
/// The core's pins are kept, except its own `b`.
pub fn enclose(core: &Cell, kind: MosKind, name: String) -> Cell {
    let mut cell = Cell::new(name);
    cell.place(core, 0, 0, "", &[]);
    cell.devices = core.devices.clone();

    let ring_kind = match kind {
        MosKind::Nfet => RingKind::Ptap,
        MosKind::Pfet => RingKind::Ntap,
    };
    let ring = GuardRing::new(ring_kind, clearance(core), "b").expect("clearance box is on the grid");
    ring.draw(&mut cell);

    for pin in core.pins.iter().filter(|p| p.net != "b") {
        cell.add_pin(&pin.net, pin.layer, pin.rect);
    }
    cell.add_pin("b", Layer::Met1, ring.pin_rect());
    cell.ports = core.ports.clone();
    if !cell.ports.iter().any(|p| p == "b") {
        cell.ports.push("b".into());
    }

    if kind == MosKind::Pfet {
        let outer_inner = ring.extent().grow(PTAP_NWELL_SPACE);
        let outer = GuardRing::new(RingKind::Ptap, outer_inner, "vss").expect("well box is on the grid");
        outer.draw(&mut cell);
        cell.add_pin("vss", Layer::Met1, outer.pin_rect());
        cell.ports.push("vss".into());
    }
    cell.normalize();
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_tap_row_spans_its_width_with_contacts_clear_of_its_ends() {
        let mut cell = Cell::new("t");
        let tap = tap_row(&mut cell, (0, 10_000), 2_000, true, "vss");
        assert_eq!(tap, Rect::new(0, 2_000, 10_000, 2_000 + TAP_WIDTH));
        let mut below = Cell::new("b");
        assert_eq!(tap_row(&mut below, (0, 10_000), 2_000, false, "vss").y1, 2_000);
        for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
            let span = cell.bbox_of(&[layer]).unwrap();
            assert_eq!((span.x0, span.x1), (0, 10_000), "{layer:?}");
            assert!(tap.contains(&span), "{layer:?}");
        }
        let cuts = cell.bbox_of(&[Layer::Licon, Layer::Mcon]).unwrap();
        assert!(cuts.x0 >= TAP_WIDTH + CORNER_MARGIN && cuts.x1 <= 10_000 - TAP_WIDTH - CORNER_MARGIN);
        assert!(cell.shapes.iter().filter(|s| s.layer == Layer::Licon).count() > 10);
        assert!(cell.bbox_of(&[Layer::Psdm]).unwrap().contains(&tap.grow(IMPLANT_ENC_DIFF)));
    }
}
