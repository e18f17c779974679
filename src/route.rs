//! Straight straps on metal 1 to metal 5, and the vias that join them.
//!
//! Composite cells route by hand-planned tracks: horizontal straps, vertical
//! stubs and one via (or a stack of two) where a net changes layer. Every
//! via is drawn with the landing pads that its enclosure rules need, so a
//! caller only plans the centre lines and the spacing between nets.

use crate::cell::Cell;
use crate::geom::{Nm, Rect};
use crate::tech::*;

/// Direction of a strap, which also takes a via's end enclosure
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Axis {
    Horizontal,
    Vertical,
}

/// Least width of a strap that lands a via on the given metal
pub fn landing_width(metal: Layer) -> Nm {
    match metal {
        Layer::Met1 => VIA1 + 2 * MET1_ENC_VIA1,
        Layer::Met2 => (VIA1 + 2 * MET2_ENC_VIA1).max(VIA2 + 2 * MET2_ENC_VIA2),
        Layer::Met3 => (VIA2 + 2 * MET3_ENC_VIA2).max(VIA3 + 2 * MET3_ENC_VIA3).max(MET3_WIDTH),
        Layer::Met4 => (VIA3 + 2 * MET4_ENC_VIA3).max(MET4_WIDTH),
        other => panic!("{other:?} is not a routing metal"),
    }
}

/// Straight strap of `width` centred on a line from `from` to `to`
pub fn strap(cell: &mut Cell, metal: Layer, net: &str, axis: Axis, centre: Nm, (from, to): (Nm, Nm), width: Nm) {
    let half = width / 2;
    let rect = match axis {
        Axis::Horizontal => Rect::new(from, centre - half, to, centre + width - half),
        Axis::Vertical => Rect::new(centre - half, from, centre + width - half, to),
    };
    cell.draw_net(metal, rect, net);
}

/// Cut, metal below and metal above of one via level
fn level(lower: Layer) -> (Layer, Layer, Nm, (Nm, Nm), (Nm, Nm)) {
    match lower {
        Layer::Met1 => (
            Layer::Via1,
            Layer::Met2,
            VIA1,
            (MET1_ENC_VIA1, MET1_ENC_VIA1_END),
            (MET2_ENC_VIA1, MET2_ENC_VIA1_END),
        ),
        Layer::Met2 => (
            Layer::Via2,
            Layer::Met3,
            VIA2,
            (MET2_ENC_VIA2, MET2_ENC_VIA2_END),
            (MET3_ENC_VIA2, MET3_ENC_VIA2_END),
        ),
        Layer::Met3 => (
            Layer::Via3,
            Layer::Met4,
            VIA3,
            (MET3_ENC_VIA3, MET3_ENC_VIA3_END),
            (MET4_ENC_VIA3, MET4_ENC_VIA3),
        ),
        Layer::Met4 => (
            Layer::Via4,
            Layer::Met5,
            VIA4,
            (MET4_ENC_VIA4, MET4_ENC_VIA4),
            (MET5_ENC_VIA4, MET5_ENC_VIA4),
        ),
        other => panic!("no via above {other:?} in the routing module"),
    }
}

/// Vias from `from` up to `to` centred at (x, y), each with its landing pads.
/// A pad takes its end enclosure along `axis`, the strap it sits on.
pub fn via_stack(cell: &mut Cell, net: &str, (x, y): (Nm, Nm), from: Layer, to: Layer, axis: Axis) {
    let mut lower = from;
    while lower != to {
        let (cut, upper, size, below, above) = level(lower);
        let via = Rect::at(x - size / 2, y - size / 2, size, size);
        cell.draw_net(cut, via, net);
        for (metal, (side, end)) in [(lower, below), (upper, above)] {
            let pad = match axis {
                Axis::Horizontal => via.grow_xy(end, side),
                Axis::Vertical => via.grow_xy(side, end),
            };
            cell.draw_net(metal, pad, net);
        }
        lower = upper;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn via1_pads_take_the_end_enclosure_along_the_strap() {
        let mut cell = Cell::new("via");
        via_stack(&mut cell, "a", (0, 0), Layer::Met1, Layer::Met2, Axis::Vertical);
        let met1 = cell.bbox_of(&[Layer::Met1]).unwrap();
        assert_eq!((met1.width(), met1.height()), (150 + 2 * 55, 150 + 2 * 85));
        let via = cell.bbox_of(&[Layer::Via1]).unwrap();
        assert_eq!(via, Rect::new(-75, -75, 75, 75));
    }

    #[test]
    fn a_stack_of_two_lands_on_metal_3() {
        let mut cell = Cell::new("stack");
        via_stack(&mut cell, "a", (1000, 500), Layer::Met1, Layer::Met3, Axis::Horizontal);
        let met3 = cell.bbox_of(&[Layer::Met3]).unwrap();
        assert_eq!((met3.width(), met3.height()), (330, 330));
        assert!(cell.bbox_of(&[Layer::Via2]).is_some());
        let met2 = cell.bbox_of(&[Layer::Met2]).unwrap();
        assert_eq!((met2.width(), met2.height()), (370, 280));
    }

    #[test]
    fn strap_is_centred_on_its_line() {
        let mut cell = Cell::new("strap");
        strap(&mut cell, Layer::Met3, "a", Axis::Horizontal, 1000, (0, 5000), 330);
        assert_eq!(cell.shapes[0].rect, Rect::new(0, 835, 5000, 1165));
    }
}
