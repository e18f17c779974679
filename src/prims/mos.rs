//! Transistor with fingers: one diffusion strip shared by every finger,
//! gates joined by a poly bar above the strip, sources strapped on metal 1
//! below and drains above, and a body tie to the left.
//!
//! The strip starts at the origin. Columns of contacts alternate source,
//! drain, source, so finger i has its source on column i when i is even.

use std::fmt;

use crate::cell::{Cell, Device, MosKind};
use crate::geom::{snap_down, um_text, Nm, Rect};
use crate::prims::cuts;
use crate::tech::*;

/// A parameter outside what the kit allows
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ParamError {
    pub param: &'static str,
    pub message: String,
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.param, self.message)
    }
}

impl std::error::Error for ParamError {}

/// Refuses a length off the grid or below its minimum
pub fn check_length(param: &'static str, value: Nm, min: Nm, what: &str) -> Result<(), ParamError> {
    if value.rem_euclid(GRID) != 0 {
        return Err(ParamError {
            param,
            message: format!(
                "{} um is off the {} nm grid",
                um_text(value),
                GRID
            ),
        });
    }
    if value < min {
        return Err(ParamError {
            param,
            message: format!(
                "{} um is below the {what} minimum of {} um",
                um_text(value),
                um_text(min)
            ),
        });
    }
    Ok(())
}

/// Width of a tap strip: one contact with its end enclosure on each side
pub const TAP_WIDTH: Nm = LICON + 2 * DIFF_ENC_LICON_END;
/// Width of the metal 1 source and drain straps
pub const STRAP_WIDTH: Nm = LICON + 2 * MET1_ENC_MCON_END;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub kind: MosKind,
    /// Width of one finger
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub body_tie: bool,
}

/// Licons stacked in [lo, hi] at `x`, their local interconnect and the
/// mcons above them; returns the span the mcons take
fn contact_stack(cell: &mut Cell, x: Nm, lo: Nm, hi: Nm, net: &str) -> (Nm, Nm) {
    let licon_ys = cuts(lo, hi, LICON, LICON_SPACE);
    let contact_lo = licon_ys[0];
    let contact_hi = licon_ys[licon_ys.len() - 1] + LICON;
    for &y in &licon_ys {
        cell.draw_net(Layer::Licon, Rect::at(x, y, LICON, LICON), net);
    }
    let li_end = LI_ENC_LICON_END + GRID;
    cell.draw_net(
        Layer::Li,
        Rect::new(x, contact_lo - li_end, x + LICON, contact_hi + li_end),
        net,
    );
    let mcon_ys = cuts(contact_lo, contact_hi, MCON, MCON_SPACE);
    for &y in &mcon_ys {
        cell.draw_net(Layer::Mcon, Rect::at(x, y, MCON, MCON), net);
    }
    (mcon_ys[0], mcon_ys[mcon_ys.len() - 1] + MCON)
}

impl Mos {
    pub fn new(kind: MosKind, w: Nm, l: Nm, fingers: u32) -> Result<Self, ParamError> {
        let device = kind.model().trim_start_matches("sky130_fd_pr__");
        check_length("w", w, MOS_W_MIN, &format!("{device} finger width"))?;
        check_length("l", l, MOS_L_MIN, &format!("{device} length"))?;
        if fingers == 0 {
            return Err(ParamError {
                param: "fingers",
                message: "0 fingers: a transistor needs at least 1".into(),
            });
        }
        Ok(Mos {
            kind,
            w,
            l,
            fingers,
            body_tie: true,
        })
    }

    pub fn without_body_tie(mut self) -> Self {
        self.body_tie = false;
        self
    }

    pub fn name(&self) -> String {
        format!(
            "{}_w{}_l{}_f{}",
            self.kind.short_name(),
            self.w,
            self.l,
            self.fingers
        )
    }

    /// Diffusion length between two gates: a contact and its gate spacing twice
    fn inner_sd(&self) -> Nm {
        LICON + 2 * LICON_GATE_SPACE
    }

    /// Diffusion length beyond the outer gates
    fn end_sd(&self) -> Nm {
        (LICON_GATE_SPACE + LICON + DIFF_ENC_LICON).max(DIFF_EXT_GATE)
    }

    fn pitch(&self) -> Nm {
        self.l + self.inner_sd()
    }

    pub fn diff_length(&self) -> Nm {
        let n = self.fingers as Nm;
        2 * self.end_sd() + n * self.l + (n - 1) * self.inner_sd()
    }

    /// Left edge of the contacts of column j (0 to fingers)
    fn column_x(&self, j: u32) -> Nm {
        self.end_sd() - LICON - LICON_GATE_SPACE + j as Nm * self.pitch()
    }

    fn gate_x(&self, i: u32) -> Nm {
        self.end_sd() + i as Nm * self.pitch()
    }

    fn device_implant(&self) -> Layer {
        match self.kind {
            MosKind::Nfet => Layer::Nsdm,
            MosKind::Pfet => Layer::Psdm,
        }
    }

    fn tap_implant(&self) -> Layer {
        match self.kind {
            MosKind::Nfet => Layer::Psdm,
            MosKind::Pfet => Layer::Nsdm,
        }
    }

    /// Poly contact to diffusion spacing for this device's diffusion
    fn gate_contact_space(&self) -> Nm {
        match self.kind {
            MosKind::Nfet => POLY_LICON_DIFF_SPACE,
            MosKind::Pfet => POLY_LICON_PDIFF_SPACE,
        }
    }

    /// Boundary between the device implant and the body tie implant
    pub fn implant_split_x(&self) -> Nm {
        -snap_down(DIFF_SPACE / 2)
    }

    pub fn devices(&self) -> Vec<Device> {
        (0..self.fingers)
            .map(|i| Device {
                name: format!("M{}", i + 1),
                kind: self.kind,
                drain: "d".into(),
                gate: "g".into(),
                source: "s".into(),
                body: "b".into(),
                w: self.w,
                l: self.l,
            })
            .collect()
    }

    /// The transistor's layout, with the diffusion strip's lower left at the origin
    pub fn cell(&self) -> Cell {
        let mut cell = Cell::new(self.name());
        cell.ports = ["d", "g", "s", "b"].map(String::from).to_vec();
        cell.devices = self.devices();

        let w = self.w;
        let diff_len = self.diff_length();
        cell.draw(Layer::Diff, Rect::new(0, 0, diff_len, w));

        // contact rows over the diffusion
        let (contact_lo, contact_hi) = (DIFF_ENC_LICON_END, w - DIFF_ENC_LICON_END);
        let mut mcon_span = (0, 0);
        for j in 0..=self.fingers {
            let net = if j % 2 == 0 { "s" } else { "d" };
            mcon_span = contact_stack(&mut cell, self.column_x(j), contact_lo, contact_hi, net);
        }
        let (mcon_lo, mcon_hi) = mcon_span;
        let li_end = LI_ENC_LICON_END + GRID;

        let source_strap_y1 = mcon_lo - MET1_ENC_MCON_END - MET1_SPACE;
        let source_strap_y0 = source_strap_y1 - STRAP_WIDTH;
        let drain_strap_y0 = mcon_hi + MET1_ENC_MCON_END + MET1_SPACE;
        let drain_strap_y1 = drain_strap_y0 + STRAP_WIDTH;

        let mut source_span: Option<Rect> = None;
        let mut drain_span: Option<Rect> = None;
        for j in 0..=self.fingers {
            let x = self.column_x(j);
            let net = if j % 2 == 0 { "s" } else { "d" };
            let (y0, y1) = if net == "s" {
                (source_strap_y0, mcon_hi + MET1_ENC_MCON_END)
            } else {
                (mcon_lo - MET1_ENC_MCON_END, drain_strap_y1)
            };
            let column = Rect::new(x - MET1_ENC_MCON, y0, x + LICON + MET1_ENC_MCON, y1);
            cell.draw_net(Layer::Met1, column, net);
            let span = if net == "s" { &mut source_span } else { &mut drain_span };
            *span = Some(span.map_or(column, |s| s.union(&column)));
        }
        let source_strap = {
            let s = source_span.expect("column 0 is a source");
            Rect::new(s.x0, source_strap_y0, s.x1, source_strap_y1)
        };
        let drain_strap = {
            let d = drain_span.expect("column 1 is a drain");
            Rect::new(d.x0, drain_strap_y0, d.x1, drain_strap_y1)
        };
        cell.draw_net(Layer::Met1, source_strap, "s");
        cell.draw_net(Layer::Met1, drain_strap, "d");
        cell.add_pin("s", Layer::Met1, source_strap);
        cell.add_pin("d", Layer::Met1, drain_strap);

        // gates and the poly bar with its contact beyond the strip's right end
        let bar_y0 = w + POLY_EXT_GATE;
        let bar_y1 = bar_y0 + LICON + 2 * POLY_ENC_LICON;
        for i in 0..self.fingers {
            let x = self.gate_x(i);
            cell.draw_net(Layer::Poly, Rect::new(x, -POLY_EXT_GATE, x + self.l, bar_y0), "g");
        }
        let gate_licon = Rect::at(
            diff_len + self.gate_contact_space(),
            bar_y0 + POLY_ENC_LICON,
            LICON,
            LICON,
        );
        cell.draw_net(
            Layer::Poly,
            Rect::new(self.gate_x(0), bar_y0, gate_licon.x1 + POLY_ENC_LICON_END, bar_y1),
            "g",
        );
        cell.draw_net(Layer::Licon, gate_licon, "g");
        cell.draw(Layer::Npc, gate_licon.grow(NPC_ENC_POLY_LICON));
        cell.draw_net(Layer::Li, gate_licon.grow_xy(0, li_end), "g");
        cell.draw_net(Layer::Mcon, gate_licon, "g");
        let gate_pad = gate_licon.grow_xy(MET1_ENC_MCON, MET1_ENC_MCON_END + 40);
        cell.draw_net(Layer::Met1, gate_pad, "g");
        cell.add_pin("g", Layer::Met1, gate_pad);

        // implant of the device
        let split = self.implant_split_x();
        let device_x0 = if self.body_tie { split } else { -IMPLANT_ENC_DIFF };
        cell.draw(
            self.device_implant(),
            Rect::new(device_x0, -IMPLANT_ENC_DIFF, diff_len + IMPLANT_ENC_DIFF, w + IMPLANT_ENC_DIFF),
        );

        // body tie strip left of the diffusion
        let mut wells = Rect::new(0, 0, diff_len, w);
        if self.body_tie {
            let tap = Rect::new(-DIFF_SPACE - TAP_WIDTH, 0, -DIFF_SPACE, w);
            cell.draw_net(Layer::Tap, tap, "b");
            cell.draw(
                self.tap_implant(),
                Rect::new(tap.x0 - IMPLANT_ENC_DIFF, -IMPLANT_ENC_DIFF, split, w + IMPLANT_ENC_DIFF),
            );
            let x = tap.x0 + DIFF_ENC_LICON_END;
            contact_stack(&mut cell, x, TAP_ENC_LICON_END, w - TAP_ENC_LICON_END, "b");
            let body = Rect::new(
                x - MET1_ENC_MCON,
                source_strap_y0,
                x + LICON + MET1_ENC_MCON,
                drain_strap_y1,
            );
            cell.draw_net(Layer::Met1, body, "b");
            cell.add_pin("b", Layer::Met1, body);
            wells = wells.union(&tap);
        }

        if self.kind == MosKind::Pfet {
            cell.draw(Layer::Nwell, wells.grow(NWELL_ENC_PDIFF.max(NWELL_ENC_NTAP)));
        }
        cell
    }

    /// Whole-cell area in um2
    pub fn area_um2(&self) -> f64 {
        self.cell().area_um2()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contacted_pitch_is_gate_plus_two_spacings_and_a_contact() {
        let mos = Mos::new(MosKind::Nfet, 420, 150, 2).unwrap();
        assert_eq!(mos.pitch(), 150 + 280);
        assert_eq!(mos.diff_length(), 2 * 265 + 2 * 150 + 280);
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        for kind in [MosKind::Nfet, MosKind::Pfet] {
            for (w, l, f) in [(420, 150, 1), (425, 155, 3), (5000, 2000, 8)] {
                let cell = Mos::new(kind, w, l, f).unwrap().cell();
                assert!(cell.shapes.iter().all(|s| s.rect.on_grid()), "{}", cell.name);
            }
        }
    }
}
