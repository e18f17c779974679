//! Transistor with fingers: diffusion strips shared by the fingers, gates
//! joined by a poly bar above the strips, sources strapped on metal 1 below
//! and drains above, and body ties of its own kind.
//!
//! The first strip starts at the origin. A short device is one strip with a
//! tie on its left. A strip too long for one tie to reach gets a second tie
//! at its right end, and a longer device is split into strips with a tie
//! between each pair, so that no diffusion lies outside a tie's latch-up
//! reach. Columns of contacts alternate source, drain, source along each
//! strip, starting with a source.

use std::fmt;

use crate::cell::{Cell, Device, MosKind};
use crate::geom::{snap_down, snap_up, um_text, Nm, Rect};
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

/// Refuses a unit of an odd finger count, for a cell that needs `why`
pub fn check_even_fingers(unit: &Mos, what: &str, why: &str) -> Result<(), ParamError> {
    if unit.fingers % 2 == 1 {
        return Err(ParamError {
            param: "fingers",
            message: format!("a {what} unit of {} fingers: it needs an even count, {why}", unit.fingers),
        });
    }
    Ok(())
}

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

/// Diffusion length between two gates: a contact and its gate spacing twice
pub const INNER_SD: Nm = LICON + 2 * LICON_GATE_SPACE;
/// Diffusion length beyond the outer gates of a strip
pub const END_SD: Nm = if LICON_GATE_SPACE + LICON + DIFF_ENC_LICON > DIFF_EXT_GATE {
    LICON_GATE_SPACE + LICON + DIFF_ENC_LICON
} else {
    DIFF_EXT_GATE
};

/// From a strip's end to the contacts of the tie beside it
const TIE_CONTACT_GAP: Nm = DIFF_SPACE + (TAP_WIDTH - LICON) / 2;
/// Longest strip that one tie at its left end keeps within reach
pub const ONE_TIE_STRIP: Nm = TAP_REACH - TIE_CONTACT_GAP;
/// Longest strip that ties at both ends keep within reach
pub const TWO_TIE_STRIP: Nm = 2 * ONE_TIE_STRIP;

/// Implant boundary in the gap between a strip and a tie
const IMPLANT_SPLIT: Nm = snap_down(DIFF_SPACE / 2);

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub kind: MosKind,
    /// Width of one finger
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub body_tie: bool,
}

/// One diffusion strip: its left edge and the fingers it holds
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Strip {
    pub x0: Nm,
    pub fingers: u32,
    pub length: Nm,
}

impl Strip {
    pub fn x1(&self) -> Nm {
        self.x0 + self.length
    }
}

/// Heights of the contacts in a diffusion column of width `w`: licons along
/// the span that licon.5c leaves, and mcons flush with the top licon, so
/// that a source strap below them is drawn as high as it can be
pub(crate) struct ContactRows {
    pub span: (Nm, Nm),
    pub licon_ys: Vec<Nm>,
    /// Top edge of the top licon
    pub top: Nm,
    pub mcon_ys: Vec<Nm>,
}

impl ContactRows {
    pub fn new(w: Nm) -> Self {
        let span = (DIFF_ENC_LICON_END, w - DIFF_ENC_LICON_END);
        let licon_ys = cuts(span.0, span.1, LICON, LICON_SPACE);
        let top = licon_ys[licon_ys.len() - 1] + LICON;
        let stacked = cuts(licon_ys[0], top, MCON, MCON_SPACE);
        let lift = top - (stacked[stacked.len() - 1] + MCON);
        let mcon_ys = stacked.iter().map(|y| y + lift).collect();
        ContactRows {
            span,
            licon_ys,
            top,
            mcon_ys,
        }
    }
}

/// Licons stacked in [lo, hi] at `x`, mcons at `mcon_ys` and local
/// interconnect over both. With no mcons the stack ends on local interconnect.
pub(crate) fn contact_stack(cell: &mut Cell, x: Nm, (lo, hi): (Nm, Nm), mcon_ys: &[Nm], net: &str) {
    let licon_ys = cuts(lo, hi, LICON, LICON_SPACE);
    for &y in &licon_ys {
        cell.draw_net(Layer::Licon, Rect::at(x, y, LICON, LICON), net);
    }
    for &y in mcon_ys {
        cell.draw_net(Layer::Mcon, Rect::at(x, y, MCON, MCON), net);
    }
    let li_end = LI_ENC_LICON_END + GRID;
    let mut li = Rect::new(x, licon_ys[0] - li_end, x + LICON, licon_ys[licon_ys.len() - 1] + LICON + li_end);
    if let (Some(first), Some(last)) = (mcon_ys.first(), mcon_ys.last()) {
        li = li.union(&Rect::new(x, *first, x + MCON, last + MCON));
    }
    cell.draw_net(Layer::Li, li, net);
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
        let tie = if self.body_tie { "" } else { "_notie" };
        format!("{}{tie}", self.size_name())
    }

    /// Kind, W, L and fingers, as every cell built from this unit names it
    pub fn size_name(&self) -> String {
        format!(
            "{}_w{}_l{}_f{}",
            self.kind.short_name(),
            self.w,
            self.l,
            self.fingers
        )
    }

    /// Gate to gate distance of contacted fingers
    pub fn pitch(&self) -> Nm {
        self.l + INNER_SD
    }

    /// Length of a strip of `fingers` fingers
    pub fn strip_length(&self, fingers: u32) -> Nm {
        let n = fingers as Nm;
        2 * END_SD + n * self.l + (n - 1) * INNER_SD
    }

    /// Diffusion strips from left to right. Without a body tie, or when the
    /// ties at its ends reach every part of it, all fingers share one strip.
    /// A gate longer than that gets a strip of its own: the latch-up rules
    /// measure to source and drain diffusion, never to the channel, and a
    /// lone finger's source and drain sit beside its ties.
    pub fn strips(&self) -> Vec<Strip> {
        let whole = self.strip_length(self.fingers);
        let counts = if !self.body_tie || whole <= TWO_TIE_STRIP {
            vec![self.fingers]
        } else {
            let most = ((TWO_TIE_STRIP - 2 * END_SD + INNER_SD) / self.pitch()).max(1);
            let most = u32::try_from(most).expect("a finger count fits u32");
            let strips = self.fingers.div_ceil(most);
            let (base, extra) = (self.fingers / strips, self.fingers % strips);
            (0..strips).map(|i| base + u32::from(i < extra)).collect()
        };
        let mut x0 = 0;
        counts
            .into_iter()
            .map(|fingers| {
                let strip = Strip {
                    x0,
                    fingers,
                    length: self.strip_length(fingers),
                };
                x0 = strip.x1() + 2 * DIFF_SPACE + TAP_WIDTH;
                strip
            })
            .collect()
    }

    /// Left edges of the body tie strips
    pub fn tie_xs(&self) -> Vec<Nm> {
        if !self.body_tie {
            return Vec::new();
        }
        let strips = self.strips();
        let mut ties = vec![-DIFF_SPACE - TAP_WIDTH];
        ties.extend(strips.iter().skip(1).map(|s| s.x0 - DIFF_SPACE - TAP_WIDTH));
        let last = strips[strips.len() - 1];
        if strips.len() > 1 || last.length > ONE_TIE_STRIP {
            ties.push(last.x1() + DIFF_SPACE);
        }
        ties
    }

    /// Total diffusion length, gaps for ties between strips included
    pub fn diff_length(&self) -> Nm {
        self.strips().last().map_or(0, |s| s.x1())
    }

    /// Left edge of the contacts of column j of a strip
    fn column_x(&self, strip: &Strip, j: u32) -> Nm {
        strip.x0 + END_SD - LICON - LICON_GATE_SPACE + j as Nm * self.pitch()
    }

    fn gate_x(&self, strip: &Strip, i: u32) -> Nm {
        strip.x0 + END_SD + i as Nm * self.pitch()
    }

    pub fn device_implant(&self) -> Layer {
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
    pub fn gate_contact_space(&self) -> Nm {
        match self.kind {
            MosKind::Nfet => POLY_LICON_DIFF_SPACE,
            MosKind::Pfet => POLY_LICON_PDIFF_SPACE,
        }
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

    /// The transistor's layout, with the first strip's lower left at the origin
    pub fn cell(&self) -> Cell {
        let mut cell = Cell::new(self.name());
        cell.ports = ["d", "g", "s", "b"].map(String::from).to_vec();
        cell.devices = self.devices();

        let w = self.w;
        let strips = self.strips();
        let ties = self.tie_xs();
        let li_end = LI_ENC_LICON_END + GRID;

        // diffusion and its contact columns
        let ContactRows {
            span: contact_span,
            top: contact_top,
            mcon_ys,
            ..
        } = ContactRows::new(w);
        let (mcon_lo, mcon_hi) = (mcon_ys[0], contact_top);
        let mut columns: Vec<(Nm, &str)> = Vec::new();
        for strip in &strips {
            cell.draw(Layer::Diff, Rect::new(strip.x0, 0, strip.x1(), w));
            for j in 0..=strip.fingers {
                let net = if j % 2 == 0 { "s" } else { "d" };
                let x = self.column_x(strip, j);
                contact_stack(&mut cell, x, contact_span, &mcon_ys, net);
                columns.push((x, net));
            }
        }

        // metal 1 columns, sources strapped below and drains above
        let source_strap_y1 = mcon_lo - MET1_ENC_MCON_END - MET1_SPACE;
        let source_strap_y0 = source_strap_y1 - STRAP_WIDTH;
        let drain_strap_y0 = mcon_hi + MET1_ENC_MCON_END + MET1_SPACE;
        let drain_strap_y1 = drain_strap_y0 + STRAP_WIDTH;
        let mut source_span: Option<Rect> = None;
        let mut drain_span: Option<Rect> = None;
        for &(x, net) in &columns {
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

        // Gate contact above the first source column, where no drain metal
        // runs, so that it costs height instead of a contact beyond the strip
        let first_column_top = mcon_hi + MET1_ENC_MCON_END;
        let licon_y0 = (w + self.gate_contact_space())
            .max(first_column_top + MET1_SPACE + MET1_ENC_MCON_END)
            .max(contact_top + li_end + LI_SPACE);
        let gate_licon = Rect::at(self.column_x(&strips[0], 0), licon_y0, LICON, LICON);
        let bar_y0 = gate_licon.y0 - POLY_ENC_LICON;
        let last = strips[strips.len() - 1];
        let last_gate_x1 = self.gate_x(&last, last.fingers - 1) + self.l;
        for strip in &strips {
            for i in 0..strip.fingers {
                let x = self.gate_x(strip, i);
                cell.draw_net(Layer::Poly, Rect::new(x, -POLY_EXT_GATE, x + self.l, bar_y0), "g");
            }
        }
        cell.draw_net(
            Layer::Poly,
            Rect::new(
                gate_licon.x0 - POLY_ENC_LICON_END,
                bar_y0,
                last_gate_x1,
                gate_licon.y1 + POLY_ENC_LICON,
            ),
            "g",
        );
        cell.draw_net(Layer::Licon, gate_licon, "g");
        cell.draw(Layer::Npc, gate_licon.grow(NPC_ENC_POLY_LICON));
        cell.draw_net(Layer::Li, gate_licon.grow_xy(li_end, 0), "g");
        cell.draw_net(Layer::Mcon, gate_licon, "g");
        let gate_pad = gate_licon.grow(MET1_ENC_MCON_END);
        cell.draw_net(Layer::Met1, gate_pad, "g");
        cell.add_pin("g", Layer::Met1, gate_pad);

        // Implants along the row of ties and strips. Two neighbours meet
        // halfway across their gap, and the row's ends take the enclosure.
        let mut row: Vec<(Nm, Nm, Layer)> = strips
            .iter()
            .map(|s| (s.x0, s.x1(), self.device_implant()))
            .chain(ties.iter().map(|&x| (x, x + TAP_WIDTH, self.tap_implant())))
            .collect();
        row.sort_by_key(|&(x0, _, _)| x0);
        for (index, &(x0, x1, implant)) in row.iter().enumerate() {
            let left = if index == 0 { IMPLANT_ENC_DIFF } else { IMPLANT_SPLIT };
            let right = if index + 1 == row.len() { IMPLANT_ENC_DIFF } else { IMPLANT_SPLIT };
            cell.draw(
                implant,
                Rect::new(x0 - left, -IMPLANT_ENC_DIFF, x1 + right, w + IMPLANT_ENC_DIFF),
            );
        }

        // body ties
        let mut wells = Rect::new(0, 0, self.diff_length(), w);
        if !ties.is_empty() {
            self.draw_ties(&mut cell, &ties, &mcon_ys, (source_strap_y0, drain_strap_y1));
            let first = ties[0];
            let last_tie = ties[ties.len() - 1];
            wells = wells.union(&Rect::new(first, 0, last_tie + TAP_WIDTH, w));
        }

        if self.kind == MosKind::Pfet {
            let mut well = wells.grow(NWELL_ENC_PDIFF.max(NWELL_ENC_NTAP));
            let short = NWELL_WIDTH - well.height();
            if short > 0 {
                let below = snap_up((short + 1) / 2);
                well = Rect::new(well.x0, well.y0 - below, well.x1, well.y1 + snap_up(short - below).max(0));
            }
            cell.draw(Layer::Nwell, well);
        }
        cell
    }

    /// Tap strips at `ties`, with their mcons at the diffusion columns'
    /// heights. The end ties carry metal 1 from the source
    /// strap's bottom to the drain strap's top. A tie between strips sits
    /// between the straps, so every tie is joined by a metal 2 strap when
    /// there is more than one.
    fn draw_ties(&self, cell: &mut Cell, ties: &[Nm], mcon_ys: &[Nm], (met1_y0, met1_y1): (Nm, Nm)) {
        let w = self.w;
        let first = ties[0];
        let last = ties[ties.len() - 1];
        let (mcon_lo, mcon_hi) = (mcon_ys[0], mcon_ys[mcon_ys.len() - 1] + MCON);
        let via_y = (mcon_lo + mcon_hi) / 2;
        let mut via_xs = Vec::new();
        for &x0 in ties {
            let tap = Rect::new(x0, 0, x0 + TAP_WIDTH, w);
            cell.draw_net(Layer::Tap, tap, "b");
            let x = tap.x0 + DIFF_ENC_LICON_END;
            contact_stack(cell, x, (TAP_ENC_LICON_END, w - TAP_ENC_LICON_END), mcon_ys, "b");
            let center = x + LICON / 2;
            let end = x0 == first || x0 == last;
            let metal = if end {
                Rect::new(x - MET1_ENC_MCON, met1_y0, x + LICON + MET1_ENC_MCON, met1_y1)
            } else {
                let half = VIA1 / 2 + MET1_ENC_VIA1_END;
                Rect::new(center - half, mcon_lo - MET1_ENC_MCON_END, center + half, mcon_hi + MET1_ENC_MCON_END)
            };
            cell.draw_net(Layer::Met1, metal, "b");
            if x0 == first {
                cell.add_pin("b", Layer::Met1, metal);
            }
            via_xs.push((center, end));
        }
        if ties.len() < 2 {
            return;
        }

        // A tie between strips has its pad 85 nm wider than the via on each
        // side already, while an end tie's narrow column takes the 85 nm along it
        let half = VIA1 / 2;
        for &(center, end) in &via_xs {
            let via = Rect::new(center - half, via_y - half, center + half, via_y + half);
            cell.draw_net(Layer::Via1, via, "b");
            if end {
                cell.draw_net(Layer::Met1, via.grow_xy(MET1_ENC_VIA1, MET1_ENC_VIA1_END), "b");
            }
        }
        let strap = Rect::new(
            via_xs[0].0 - half - MET2_ENC_VIA1_END,
            via_y - half - MET2_ENC_VIA1,
            via_xs[via_xs.len() - 1].0 + half + MET2_ENC_VIA1_END,
            via_y + half + MET2_ENC_VIA1,
        );
        cell.draw_net(Layer::Met2, strap, "b");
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
            for (w, l, f) in [(420, 150, 1), (425, 155, 3), (5000, 2000, 8), (1000, 2000, 14)] {
                let cell = Mos::new(kind, w, l, f).unwrap().cell();
                assert!(cell.shapes.iter().all(|s| s.rect.on_grid()), "{}", cell.name);
            }
        }
    }
}
