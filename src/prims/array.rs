//! Device array: units of one transistor placed in rows from a pattern of
//! letters, one letter per device, each device with its own drain and gate
//! on the shared source `s`, inside a guard ring that is the body tie `b`.
//! Each row is as few diffusion strips as the units' nets allow, with
//! dummies at both ends of every strip. Sources are strapped on metal 1
//! below a row, gates contacted on one poly level per gate net above it,
//! and drains rise on metal 2 to a metal 3 track or to their own gate's
//! level. Two rows stand back to back around one source strap, and tracks
//! of one net in different rows are joined on metal 2 beside the array.

use std::collections::BTreeSet;

use crate::cell::{Cell, Device};
use crate::geom::{snap_down, um_text, Nm, Rect};
use crate::prims::guard_ring::{clearance, enclose};
use crate::prims::mos::{contact_stack, ContactRows, Mos, ParamError, END_SD, INNER_SD, STRAP_WIDTH, TAP_WIDTH};
use crate::route::{landing_width, strap, via_stack, Axis};
use crate::tech::*;

/// The shared source and the body, as every array names them
pub const SOURCE: &str = "s";
pub const BODY: &str = "b";

/// Vertical distance between two gate contact levels, set by the poly
/// pads of the lower level and the poly bar of the upper one
pub const LEVEL_PITCH: Nm = LICON + 2 * POLY_ENC_LICON_END + POLY_SPACE;

/// Height of a gate level's metal 1 track, which a diode's drain via lands on
const LEVEL_TRACK: Nm = VIA1 + 2 * MET1_ENC_VIA1;
/// Least space between rows that face each other, the widest rule of any
/// layer they draw (metal 3)
const ROW_GAP: Nm = MET3_SPACE;
/// Width of a metal 2 strap that joins tracks of one net in several rows
const SIDE_WIDTH: Nm = VIA2 + 2 * MET2_ENC_VIA2;
/// Past a via, the straps it joins run on by the via's half and the end
/// enclosure, on metal 1 (via1) and metal 3 (via2)
const VIA1_RUN: Nm = VIA1 / 2 + MET1_ENC_VIA1_END;
const VIA2_RUN: Nm = VIA2 / 2 + MET2_ENC_VIA2_END;

/// One device of the array: its letter in the pattern, drain and gate nets
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ArrayDevice {
    pub letter: char,
    pub drain: String,
    pub gate: String,
}

impl ArrayDevice {
    pub fn new(letter: char, drain: &str, gate: &str) -> Self {
        ArrayDevice {
            letter,
            drain: drain.into(),
            gate: gate.into(),
        }
    }

    /// A device on its letter's own nets: `da` and `ga` for A
    pub fn own(letter: char) -> Self {
        let lower = letter.to_ascii_lowercase();
        ArrayDevice::new(letter, &format!("d{lower}"), &format!("g{lower}"))
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DeviceArray {
    pub unit: Mos,
    pub rows: Vec<String>,
    pub devices: Vec<ArrayDevice>,
    /// Dummy fingers at each end of every strip
    pub dummies: u32,
    /// Channel length of a dummy, the unit's unless shortened
    pub dummy_l: Nm,
    pub name: String,
}

/// A finger as placed: its gate's left edge, its gate net, and its device
/// (None for a dummy)
#[derive(Clone, Debug)]
struct Finger {
    x: Nm,
    l: Nm,
    gate: String,
    device: Option<usize>,
}

/// A contact column: left edge of its licons, net, and whether it is routed
/// on metal (a dummy's outer columns are joined on local interconnect only)
#[derive(Clone, Debug)]
struct Column {
    x: Nm,
    net: String,
    routed: bool,
}

#[derive(Clone, Debug)]
struct Strip {
    x0: Nm,
    x1: Nm,
    fingers: Vec<Finger>,
    columns: Vec<Column>,
}

/// Where one row's tracks ended up, in the row's own coordinates
#[derive(Clone, Debug, Default)]
struct RowTracks {
    /// (net, centre y, layer) of every horizontal track or strap
    tracks: Vec<(String, Nm, Layer)>,
    x0: Nm,
    x1: Nm,
}

fn param(param: &'static str, message: String) -> ParamError {
    ParamError { param, message }
}

impl DeviceArray {
    pub fn new(unit: Mos, rows: &[&str], devices: Vec<ArrayDevice>, dummies: u32) -> Result<Self, ParamError> {
        if rows.is_empty() || rows.iter().any(|r| r.is_empty()) {
            return Err(param("rows", "an array needs at least one row of one letter".into()));
        }
        for row in rows {
            if let Some(c) = row.chars().find(|c| !devices.iter().any(|d| d.letter == *c)) {
                return Err(param("rows", format!("letter '{c}' in row '{row}' names no device")));
            }
        }
        for (index, device) in devices.iter().enumerate() {
            if !device.letter.is_ascii_uppercase() {
                return Err(param("devices", format!("'{}' is not a letter A to Z", device.letter)));
            }
            if devices[..index].iter().any(|d| d.letter == device.letter) {
                return Err(param("devices", format!("letter '{}' is given twice", device.letter)));
            }
            if !rows.iter().any(|r| r.contains(device.letter)) {
                return Err(param("devices", format!("device '{}' is placed in no row", device.letter)));
            }
            for net in [&device.drain, &device.gate] {
                if [SOURCE, BODY, "vss"].contains(&net.as_str()) || net.is_empty() {
                    return Err(param(
                        "devices",
                        format!("device '{}' may not use the net '{net}'", device.letter),
                    ));
                }
            }
        }
        if dummies == 0 {
            return Err(param("dummies", "0: every strip end needs a dummy".into()));
        }
        let unit = unit.without_body_tie();
        let name = format!(
            "array_{}_{}{}{}",
            unit.size_name(),
            rows.join("_"),
            dummy_suffix(dummies),
            nets_suffix(&devices)
        );
        let array = DeviceArray {
            dummy_l: unit.l,
            unit,
            rows: rows.iter().map(|r| r.to_string()).collect(),
            devices,
            dummies,
            name,
        };
        array.check_reach()?;
        Ok(array)
    }

    pub fn with_name(mut self, name: String) -> Self {
        self.name = name;
        self
    }

    /// Dummies of channel length `l` instead of the unit's. A long-channel
    /// unit keeps its neighbours' poly and diffusion with dummies of the
    /// shortest length that its fingers' spacing already allows.
    pub fn with_dummy_length(mut self, l: Nm) -> Result<Self, ParamError> {
        crate::prims::mos::check_length("dummy l", l, MOS_L_MIN, "dummy channel")?;
        if l > self.unit.l {
            return Err(param(
                "dummy l",
                format!("{} um is longer than the unit's {} um", um_text(l), um_text(self.unit.l)),
            ));
        }
        if l != self.unit.l {
            self.name = format!("{}_dl{l}", self.name);
        }
        self.dummy_l = l;
        self.check_reach()?;
        Ok(self)
    }

    fn device(&self, letter: char) -> usize {
        self.devices
            .iter()
            .position(|d| d.letter == letter)
            .expect("letters were checked in new")
    }

    /// Column nets of a unit of device `d`, source first or drain first
    fn unit_columns(&self, d: usize, drain_first: bool) -> Vec<&str> {
        (0..=self.unit.fingers)
            .map(|j| {
                if (j % 2 == 0) != drain_first {
                    SOURCE
                } else {
                    self.devices[d].drain.as_str()
                }
            })
            .collect()
    }

    /// Orientation of every unit of a row and the strips they fall into.
    /// Neighbouring units share a column where its net agrees, and a new
    /// strip starts where it cannot. The least number of strips wins, then
    /// the fewest strip ends on a drain, because a dummy there loads it.
    fn orient(&self, row: &str) -> Vec<Vec<(usize, bool)>> {
        const BREAK: u32 = 1000;
        let units: Vec<usize> = row.chars().map(|c| self.device(c)).collect();
        let end_cost = |net: &str| u32::from(net != SOURCE);
        // cost and back-pointer for each unit and orientation
        let mut table: Vec<[(u32, usize); 2]> = Vec::new();
        for (i, &d) in units.iter().enumerate() {
            let mut entry = [(u32::MAX, 0); 2];
            for (o, slot) in entry.iter_mut().enumerate() {
                let columns = self.unit_columns(d, o == 1);
                if i == 0 {
                    *slot = (end_cost(columns[0]), 0);
                    continue;
                }
                for p in 0..2 {
                    let before = self.unit_columns(units[i - 1], p == 1);
                    let last = before[before.len() - 1];
                    let step = if last == columns[0] {
                        0
                    } else {
                        BREAK + end_cost(last) + end_cost(columns[0])
                    };
                    let cost = table[i - 1][p].0 + step;
                    if cost < slot.0 {
                        *slot = (cost, p);
                    }
                }
            }
            table.push(entry);
        }
        let n = units.len();
        let mut o = (0..2)
            .min_by_key(|&o| {
                let columns = self.unit_columns(units[n - 1], o == 1);
                table[n - 1][o].0 + end_cost(columns[columns.len() - 1])
            })
            .expect("two orientations");
        let mut chosen = vec![false; n];
        for i in (0..n).rev() {
            chosen[i] = o == 1;
            o = table[i][o].1;
        }

        let mut strips: Vec<Vec<(usize, bool)>> = Vec::new();
        for i in 0..n {
            let columns = self.unit_columns(units[i], chosen[i]);
            let joins = i > 0 && {
                let before = self.unit_columns(units[i - 1], chosen[i - 1]);
                before[before.len() - 1] == columns[0]
            };
            if !joins {
                strips.push(Vec::new());
            }
            strips.last_mut().expect("a strip was started").push((units[i], chosen[i]));
        }
        strips
    }

    /// Fingers and columns of one row, the first strip starting at x = 0
    fn plan_row(&self, row: &str) -> Vec<Strip> {
        let l = self.unit.l;
        let n_dummies = self.dummies as usize;
        let mut x0 = 0;
        let mut strips = Vec::new();
        for units in self.orient(row) {
            let mut nets: Vec<String> = Vec::new();
            let mut fingers: Vec<(String, Option<usize>)> = Vec::new();
            for &(d, drain_first) in &units {
                let columns = self.unit_columns(d, drain_first);
                let skip = usize::from(!nets.is_empty());
                nets.extend(columns[skip..].iter().map(|s| s.to_string()));
                for _ in 0..self.unit.fingers {
                    fingers.push((self.devices[d].gate.clone(), Some(d)));
                }
            }
            let first = nets[0].clone();
            let last = nets[nets.len() - 1].clone();
            let mut all_nets = vec![first.clone(); n_dummies];
            all_nets.extend(nets);
            all_nets.extend(vec![last.clone(); n_dummies]);
            let mut all_fingers = vec![(first, None); n_dummies];
            all_fingers.extend(fingers);
            all_fingers.extend(vec![(last, None); n_dummies]);

            // left edge of each gate, and of the one that would follow the last
            let lengths: Vec<Nm> = all_fingers
                .iter()
                .map(|(_, device)| if device.is_some() { l } else { self.dummy_l })
                .collect();
            let mut edges = vec![x0 + END_SD];
            for length in &lengths {
                edges.push(edges[edges.len() - 1] + length + INNER_SD);
            }
            let length = edges[edges.len() - 1] - INNER_SD + END_SD - x0;
            let column_count = all_nets.len();
            let columns = all_nets
                .into_iter()
                .enumerate()
                .map(|(j, net)| Column {
                    x: edges[j] - LICON - LICON_GATE_SPACE,
                    net,
                    routed: j >= n_dummies && j < column_count - n_dummies,
                })
                .collect();
            let fingers = all_fingers
                .into_iter()
                .enumerate()
                .map(|(i, (gate, device))| Finger {
                    x: edges[i],
                    l: lengths[i],
                    gate,
                    device,
                })
                .collect();
            strips.push(Strip {
                x0,
                x1: x0 + length,
                fingers,
                columns,
            });
            x0 += length + DIFF_SPACE;
        }
        strips
    }

    /// Gate nets and drain nets in the order they first appear
    fn net_order(&self) -> (Vec<String>, Vec<String>) {
        let mut gates: Vec<String> = Vec::new();
        let mut drains: Vec<String> = Vec::new();
        for row in &self.rows {
            for c in row.chars() {
                let device = &self.devices[self.device(c)];
                if !gates.contains(&device.gate) {
                    gates.push(device.gate.clone());
                }
                if !drains.contains(&device.drain) {
                    drains.push(device.drain.clone());
                }
            }
        }
        (gates, drains)
    }

    /// Ports: each device's drain and gate in letter order, then the source
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = Vec::new();
        for device in &self.devices {
            for net in [&device.drain, &device.gate] {
                if !ports.contains(net) {
                    ports.push(net.clone());
                }
            }
        }
        ports.push(SOURCE.into());
        ports.push(BODY.into());
        ports
    }

    /// Diffusion rows drawn back to back keep their dummy poly pads a poly
    /// space apart, with the source strap halfway between them
    fn pair_gap(&self) -> Nm {
        let pad = self.unit.gate_contact_space() + LICON + POLY_ENC_LICON_END;
        2 * pad + POLY_SPACE
    }

    /// Draws one row in its own frame: diffusion from y = 0 to W, sources
    /// below and gates and drains above. `strap_centre` places the source strap.
    fn draw_row(&self, row: &str, strap_centre: Option<Nm>, cell: &mut Cell) -> RowTracks {
        let mos = &self.unit;
        let (w, l) = (mos.w, mos.l);
        let strips = self.plan_row(row);
        let (gate_order, drain_order) = self.net_order();
        let row_gates: BTreeSet<&str> = strips
            .iter()
            .flat_map(|s| s.fingers.iter())
            .filter(|f| f.device.is_some())
            .map(|f| f.gate.as_str())
            .collect();
        let levels: Vec<&String> = gate_order.iter().filter(|g| row_gates.contains(g.as_str())).collect();
        let row_drains: BTreeSet<&str> = strips
            .iter()
            .flat_map(|s| s.fingers.iter())
            .filter_map(|f| f.device)
            .map(|d| self.devices[d].drain.as_str())
            .collect();
        let drain_tracks: Vec<&String> = drain_order
            .iter()
            .filter(|d| row_drains.contains(d.as_str()) && !levels.contains(d))
            .collect();
        let x0 = strips[0].x0;
        let x1 = strips[strips.len() - 1].x1;
        let mut tracks = RowTracks {
            x0,
            x1,
            ..Default::default()
        };

        // contact columns, as in a transistor
        let ContactRows {
            span: contact_span,
            licon_ys,
            top: contact_top,
            mcon_ys,
        } = ContactRows::new(w);
        let mcon_lo = mcon_ys[0];
        let column_top = contact_top + MET1_ENC_MCON_END;
        let drain_bottom = mcon_lo - MET1_ENC_MCON_END;

        // source strap
        let strap_y1 = drain_bottom - MET1_SPACE;
        let strap_mid = strap_centre.unwrap_or(strap_y1 - STRAP_WIDTH / 2);
        let strap_y0 = strap_mid - STRAP_WIDTH / 2;
        strap(cell, Layer::Met1, SOURCE, Axis::Horizontal, strap_mid, (x0, x1), STRAP_WIDTH);
        tracks.tracks.push((SOURCE.into(), strap_mid, Layer::Met1));

        // gate levels
        let li_end = LI_ENC_LICON_END + GRID;
        let level_base = (w + mos.gate_contact_space())
            .max(contact_top + li_end + LI_SPACE + LI_ENC_LICON_END)
            .max(column_top + MET1_SPACE + (LEVEL_TRACK - LICON) / 2);
        let level_y = |k: usize| level_base + k as Nm * LEVEL_PITCH;
        let level_of = |net: &str| levels.iter().position(|g| g.as_str() == net);
        for (k, net) in levels.iter().enumerate() {
            let centre = level_y(k) + LICON / 2;
            strap(cell, Layer::Met1, net, Axis::Horizontal, centre, (x0, x1), LEVEL_TRACK);
            tracks.tracks.push((net.to_string(), centre, Layer::Met1));
        }

        // drain tracks on metal 3, from just above the drain vias
        let via_y = snap_down((mcon_lo + contact_top) / 2);
        let first_track = via_y + VIA1 / 2 + VIA2 / 2;
        let met3_height = landing_width(Layer::Met3);
        let track_y = |j: usize| first_track + j as Nm * (met3_height + MET3_SPACE);
        for (j, net) in drain_tracks.iter().enumerate() {
            strap(cell, Layer::Met3, net, Axis::Horizontal, track_y(j), (x0, x1), met3_height);
            tracks.tracks.push((net.to_string(), track_y(j), Layer::Met3));
        }

        let gate_space = mos.gate_contact_space();
        let dummy_licon_y0 = -gate_space - LICON;
        let mut level_licons: Vec<Rect> = Vec::new();
        let mut dummy_licons: Vec<Rect> = Vec::new();
        cell.draw(mos.device_implant(), Rect::new(x0, 0, x1, w).grow(IMPLANT_ENC_DIFF));
        for strip in &strips {
            cell.draw(Layer::Diff, Rect::new(strip.x0, 0, strip.x1, w));

            // columns
            for column in &strip.columns {
                let x = column.x;
                let net = column.net.as_str();
                if !column.routed {
                    contact_stack(cell, x, contact_span, &[], net);
                    continue;
                }
                contact_stack(cell, x, contact_span, &mcon_ys, net);
                let left = x - MET1_ENC_MCON;
                let right = x + LICON + MET1_ENC_MCON;
                if net == SOURCE {
                    cell.draw_net(Layer::Met1, Rect::new(left, strap_y0, right, column_top), net);
                    continue;
                }
                cell.draw_net(Layer::Met1, Rect::new(left, drain_bottom, right, column_top), net);
                let centre = x + LICON / 2;
                via_stack(cell, net, (centre, via_y), Layer::Met1, Layer::Met2, Axis::Horizontal);
                let top = if let Some(k) = level_of(net) {
                    let y = level_y(k) + LICON / 2;
                    via_stack(cell, net, (centre, y), Layer::Met1, Layer::Met2, Axis::Horizontal);
                    y
                } else {
                    let j = drain_tracks
                        .iter()
                        .position(|d| d.as_str() == net)
                        .expect("every drain has a level or a track");
                    via_stack(cell, net, (centre, track_y(j)), Layer::Met2, Layer::Met3, Axis::Horizontal);
                    track_y(j)
                };
                strap(cell, Layer::Met2, net, Axis::Vertical, centre, (via_y, top), MET2_WIDTH);
            }

            // active fingers: poly up to the pad on their gate's level, and
            // the pads of neighbouring fingers of one gate joined into a bar
            let mut bar: Option<(String, Rect)> = None;
            for finger in &strip.fingers {
                if finger.device.is_none() {
                    continue;
                }
                let k = level_of(&finger.gate).expect("every gate has a level");
                let licon_x0 = finger.x + snap_down((l - LICON) / 2);
                let licon = Rect::at(licon_x0, level_y(k), LICON, LICON);
                let pad = Rect::new(
                    finger.x.min(licon.x0 - POLY_ENC_LICON),
                    licon.y0 - POLY_ENC_LICON_END,
                    (finger.x + l).max(licon.x1 + POLY_ENC_LICON),
                    licon.y1 + POLY_ENC_LICON_END,
                );
                cell.draw_net(Layer::Poly, Rect::new(finger.x, -POLY_EXT_GATE, finger.x + l, pad.y1), &finger.gate);
                cell.draw_net(Layer::Licon, licon, &finger.gate);
                cell.draw_net(Layer::Li, licon.grow_xy(0, LI_ENC_LICON_END), &finger.gate);
                cell.draw_net(Layer::Mcon, licon, &finger.gate);
                level_licons.push(licon);
                bar = match bar.take() {
                    Some((net, joined)) if net == finger.gate => Some((net, joined.union(&pad))),
                    Some((net, joined)) => {
                        cell.draw_net(Layer::Poly, joined, &net);
                        Some((finger.gate.clone(), pad))
                    }
                    None => Some((finger.gate.clone(), pad)),
                };
            }
            if let Some((net, joined)) = bar {
                cell.draw_net(Layer::Poly, joined, &net);
            }

            // dummies at each end: gates contacted below the strip beside
            // the outer column, and joined to every column of the end on
            // local interconnect
            let n = self.dummies as usize;
            let last = strip.fingers.len() - 1;
            for (outer, shared, dummy_fingers) in [
                (0, n, (0..n).collect::<Vec<_>>()),
                (strip.columns.len() - 1, strip.columns.len() - 1 - n, (last + 1 - n..=last).collect()),
            ] {
                let net = strip.columns[outer].net.clone();
                let licon = Rect::at(strip.columns[outer].x, dummy_licon_y0, LICON, LICON);
                let (first_finger, last_finger) = (
                    &strip.fingers[dummy_fingers[0]],
                    &strip.fingers[dummy_fingers[dummy_fingers.len() - 1]],
                );
                let pad = Rect::new(
                    licon.x0 - POLY_ENC_LICON,
                    licon.y0 - POLY_ENC_LICON_END,
                    licon.x1 + POLY_ENC_LICON,
                    licon.y1 + POLY_ENC_LICON_END,
                )
                .union(&Rect::new(
                    first_finger.x,
                    licon.y0 - POLY_ENC_LICON_END,
                    last_finger.x + last_finger.l,
                    licon.y1 + POLY_ENC_LICON_END,
                ));
                cell.draw_net(Layer::Poly, pad, &net);
                for &i in &dummy_fingers {
                    let finger = &strip.fingers[i];
                    cell.draw_net(Layer::Poly, Rect::new(finger.x, pad.y0, finger.x + finger.l, w + POLY_EXT_GATE), &net);
                }
                cell.draw_net(Layer::Licon, licon, &net);
                dummy_licons.push(licon);
                let (lo, hi) = (outer.min(shared), outer.max(shared));
                let band_y0 = licon.y0 - LI_ENC_LICON_END;
                cell.draw_net(
                    Layer::Li,
                    Rect::new(strip.columns[lo].x, band_y0, strip.columns[hi].x + LICON, licon.y1 + LI_ENC_LICON_END),
                    &net,
                );
                for column in &strip.columns[lo..=hi] {
                    cell.draw_net(Layer::Li, Rect::new(column.x, band_y0, column.x + LICON, licon_ys[0]), &net);
                }
            }
        }

        // nitride poly cut, one band over each row of poly contacts
        for licons in [&level_licons, &dummy_licons] {
            if let Some(band) = licons.iter().copied().reduce(|a, b| a.union(&b)) {
                cell.draw(Layer::Npc, band.grow(NPC_ENC_POLY_LICON));
            }
        }
        tracks
    }

    /// The array without its ring: every row placed, and tracks of one net
    /// in different rows joined on metal 2 beside the rows
    pub fn core(&self) -> Cell {
        let mut cell = Cell::new(format!("{}_core", self.name));
        let gap = self.pair_gap();
        let mut placed: Vec<(Cell, RowTracks, bool, Nm)> = Vec::new();
        let mut index = 0;
        while index < self.rows.len() {
            let paired = index + 1 < self.rows.len();
            let strap_centre = paired.then_some(-gap / 2);
            let mut first = Cell::new("row");
            let tracks = self.draw_row(&self.rows[index], strap_centre, &mut first);
            if paired {
                let mut second = Cell::new("row");
                let second_tracks = self.draw_row(&self.rows[index + 1], strap_centre, &mut second);
                first.mirror_y();
                second.translate(0, gap);
                placed.push((first, tracks, true, 0));
                placed.push((second, second_tracks, false, gap));
                index += 2;
            } else {
                placed.push((first, tracks, false, 0));
                index += 1;
            }
        }

        // stack the blocks of rows, each a gap above the one below
        let widest = placed.iter().map(|(_, t, _, _)| t.x1 - t.x0).max().unwrap_or(0);
        let mut top: Option<Nm> = None;
        let mut block_start = 0;
        let mut rows: Vec<(Cell, RowTracks, bool, Nm)> = Vec::new();
        while block_start < placed.len() {
            let block_len = if placed[block_start].2 { 2 } else { 1 };
            let block = &placed[block_start..block_start + block_len];
            let bottom = block
                .iter()
                .filter_map(|(c, _, _, _)| c.bbox())
                .map(|b| b.y0)
                .min()
                .expect("a row draws shapes");
            let shift = top.map_or(0, |t| t + ROW_GAP - bottom);
            for (row_cell, tracks, flipped, offset) in block {
                let mut row_cell = row_cell.clone();
                let dx = snap_down((widest - (tracks.x1 - tracks.x0)) / 2);
                row_cell.translate(dx, shift);
                rows.push((row_cell, tracks.clone(), *flipped, offset + shift));
            }
            top = rows
                .iter()
                .filter_map(|(c, _, _, _)| c.bbox())
                .map(|b| b.y1)
                .max();
            block_start += block_len;
        }

        // every track in the array's frame, then joins beside the rows
        let mut all_tracks: Vec<(String, Nm, Layer, Nm, Nm)> = Vec::new();
        for (row_cell, tracks, flipped, offset) in &rows {
            let dx = snap_down((widest - (tracks.x1 - tracks.x0)) / 2);
            for (net, y, layer) in &tracks.tracks {
                let y = if *flipped { -y } else { *y } + offset;
                if !all_tracks.iter().any(|(n, ty, ..)| n == net && *ty == y) {
                    all_tracks.push((net.clone(), y, *layer, tracks.x0 + dx, tracks.x1 + dx));
                }
            }
            cell.place(row_cell, 0, 0, "", &[]);
        }
        merge_npc(&mut cell);

        let mut joined: Vec<String> = Vec::new();
        for (net, ..) in &all_tracks {
            if !joined.contains(net) && all_tracks.iter().filter(|(n, ..)| n == net).count() > 1 {
                joined.push(net.clone());
            }
        }
        let metal2 = cell.bbox_of(&[Layer::Met2]);
        let left_edge = metal2.map_or(0, |b| b.x0).min(0) - MET2_SPACE - SIDE_WIDTH / 2;
        let right_edge = metal2.map_or(widest, |b| b.x1).max(widest) + MET2_SPACE + SIDE_WIDTH / 2;
        for (i, net) in joined.iter().enumerate() {
            let step = (i / 2) as Nm * (SIDE_WIDTH + MET2_SPACE);
            let x = if i % 2 == 0 { left_edge - step } else { right_edge + step };
            let mine: Vec<&(String, Nm, Layer, Nm, Nm)> = all_tracks.iter().filter(|(n, ..)| n == net).collect();
            let low = mine.iter().map(|t| t.1).min().expect("two tracks");
            let high = mine.iter().map(|t| t.1).max().expect("two tracks");
            strap(&mut cell, Layer::Met2, net, Axis::Vertical, x, (low - VIA2_RUN, high + VIA2_RUN), SIDE_WIDTH);
            for (_, y, layer, x0, x1) in mine {
                let (height, cut, size, run) = match layer {
                    Layer::Met1 if net == SOURCE => (STRAP_WIDTH, Layer::Via1, VIA1, VIA1_RUN),
                    Layer::Met1 => (LEVEL_TRACK, Layer::Via1, VIA1, VIA1_RUN),
                    _ => (landing_width(Layer::Met3), Layer::Via2, VIA2, VIA2_RUN),
                };
                let span = if x < *x0 { (x - run, *x0) } else { (*x1, x + run) };
                strap(&mut cell, *layer, net, Axis::Horizontal, *y, span, height);
                cell.draw_net(cut, Rect::at(x - size / 2, y - size / 2, size, size), net);
            }
        }

        // one pin for each port, on its first track
        cell.ports = self.ports();
        for port in cell.ports.clone() {
            if let Some((_, y, layer, x0, x1)) = all_tracks.iter().find(|(n, ..)| *n == port) {
                let height = match layer {
                    Layer::Met1 if port == SOURCE => STRAP_WIDTH,
                    Layer::Met1 => LEVEL_TRACK,
                    _ => landing_width(Layer::Met3),
                };
                cell.add_pin(&port, *layer, Rect::new(*x0, y - height / 2, *x1, y + height / 2));
            }
        }
        cell.devices = self.devices_in_order();
        cell
    }

    /// One kit device per finger, dummies included, numbered row by row
    pub fn devices_in_order(&self) -> Vec<Device> {
        let mut list = Vec::new();
        for row in &self.rows {
            for strip in self.plan_row(row) {
                for finger in &strip.fingers {
                    let (drain, source) = match finger.device {
                        Some(d) => (self.devices[d].drain.clone(), SOURCE.to_string()),
                        None => (finger.gate.clone(), finger.gate.clone()),
                    };
                    list.push(Device {
                        name: format!("M{}", list.len() + 1),
                        kind: self.unit.kind,
                        drain,
                        gate: finger.gate.clone(),
                        source,
                        body: BODY.into(),
                        w: self.unit.w,
                        l: finger.l,
                    });
                }
            }
        }
        list
    }

    /// The array inside the guard ring of its kind
    pub fn cell(&self) -> Cell {
        enclose(&self.core(), self.unit.kind, self.name.clone())
    }

    pub fn area_um2(&self) -> f64 {
        self.cell().area_um2()
    }

    /// Fingers of each device in each row, for the centroid of a pattern:
    /// (row, unit position) of every unit
    pub fn unit_positions(&self, letter: char) -> Vec<(usize, usize)> {
        self.rows
            .iter()
            .enumerate()
            .flat_map(|(r, row)| {
                row.chars()
                    .enumerate()
                    .filter(move |(_, c)| *c == letter)
                    .map(move |(i, _)| (r, i))
            })
            .collect()
    }

    /// True when every row is one strip, so units sit at equal pitch
    pub fn unbroken(&self) -> bool {
        self.rows.iter().all(|row| self.orient(row).len() == 1)
    }

    /// True when the pattern gives every device one centroid: the rows are
    /// unbroken and of one length, the devices' mean unit positions agree,
    /// and each device has the same share of its units in every row, which
    /// holds whatever the spacing between rows
    pub fn common_centroid(&self) -> bool {
        let length = self.rows[0].len();
        if !self.unbroken() || self.rows.iter().any(|r| r.len() != length) {
            return false;
        }
        let spread = |letter: char| {
            let units = self.unit_positions(letter);
            let count = units.len();
            let sum: usize = units.iter().map(|&(_, i)| i).sum();
            let per_row: Vec<usize> = (0..self.rows.len())
                .map(|r| units.iter().filter(|&&(row, _)| row == r).count())
                .collect();
            (count, sum, per_row)
        };
        let (count, sum, per_row) = spread(self.devices[0].letter);
        self.devices.iter().skip(1).all(|device| {
            let (n, s, rows) = spread(device.letter);
            s * count == sum * n && rows.iter().zip(&per_row).all(|(a, b)| a * count == b * n)
        })
    }

    /// Strips of each row, for tests and messages
    pub fn strip_count(&self, row: usize) -> usize {
        self.orient(&self.rows[row]).len()
    }

    /// Diffusion left outside the latch-up reach of the ring's contacts
    /// (LU.2, LU.3) is refused, because the array has no tap rows inside
    fn check_reach(&self) -> Result<(), ParamError> {
        let core = self.core();
        let inner = clearance(&core);
        let contacts = inner.grow(TAP_WIDTH / 2);
        // the box that no contact reaches, empty when the ring is small
        let (x0, x1) = (contacts.x0 + TAP_REACH, contacts.x1 - TAP_REACH);
        let (y0, y1) = (contacts.y0 + TAP_REACH, contacts.y1 - TAP_REACH);
        if x0 >= x1 || y0 >= y1 {
            return Ok(());
        }
        let outside = core
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Diff)
            .any(|s| s.rect.x0 < x1 && x0 < s.rect.x1 && s.rect.y0 < y1 && y0 < s.rect.y1);
        if outside {
            return Err(param(
                "rows",
                format!("diffusion lies beyond the ring's latch-up reach of {} um", TAP_REACH as f64 / 1000.0),
            ));
        }
        Ok(())
    }
}

/// Nitride poly cuts closer than their spacing rule are drawn as one, as
/// Magic bridges them: the dummies' bands of two rows drawn back to back
fn merge_npc(cell: &mut Cell) {
    let mut bands: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Npc).map(|s| s.rect).collect();
    cell.shapes.retain(|s| s.layer != Layer::Npc);
    let near = |a: &Rect, b: &Rect| {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
        dx.max(dy) < NPC_SPACE
    };
    let mut merged = true;
    while merged {
        merged = false;
        'search: for i in 0..bands.len() {
            for j in (i + 1)..bands.len() {
                if near(&bands[i], &bands[j]) {
                    bands[i] = bands[i].union(&bands[j]);
                    bands.remove(j);
                    merged = true;
                    break 'search;
                }
            }
        }
    }
    for band in bands {
        cell.draw(Layer::Npc, band);
    }
}

/// Name suffix for devices whose nets are not the default `d` and `g` with
/// the lower-case letter, so that two arrays of one pattern on other nets
/// never share a cell name: a 32-bit FNV-1a hash of every device's nets
fn nets_suffix(devices: &[ArrayDevice]) -> String {
    let default = devices.iter().all(|d| *d == ArrayDevice::own(d.letter));
    if default {
        return String::new();
    }
    let mut hash: u32 = 0x811c_9dc5;
    for device in devices {
        let text = format!("{}={}/{};", device.letter, device.drain, device.gate);
        for byte in text.bytes() {
            hash ^= u32::from(byte);
            hash = hash.wrapping_mul(0x0100_0193);
        }
    }
    format!("_n{hash:08x}")
}

/// Name suffix for a dummy count other than one
pub fn dummy_suffix(dummies: u32) -> String {
    if dummies == 1 {
        String::new()
    } else {
        format!("_d{dummies}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::MosKind;

    fn unit(fingers: u32) -> Mos {
        Mos::new(MosKind::Nfet, 420, 150, fingers).unwrap()
    }

    fn own(letters: &str) -> Vec<ArrayDevice> {
        letters.chars().map(ArrayDevice::own).collect()
    }

    #[test]
    fn units_ending_in_their_source_share_one_strip() {
        let array = DeviceArray::new(unit(2), &["ABCD", "DCBA"], own("ABCD"), 1).unwrap();
        assert_eq!((array.strip_count(0), array.strip_count(1)), (1, 1));
        assert!(array.common_centroid());
    }

    #[test]
    fn one_finger_units_of_three_devices_break_the_row() {
        let array = DeviceArray::new(unit(1), &["ABC"], own("ABC"), 1).unwrap();
        assert_eq!(array.strip_count(0), 2);
        assert!(!array.common_centroid());
        // two units share their source, and a drain is shared only within a device
        let array = DeviceArray::new(unit(1), &["ABBA"], own("AB"), 1).unwrap();
        assert_eq!(array.strip_count(0), 1);
    }

    #[test]
    fn centroids_by_pattern_in_both_orders() {
        for rows in [["AB", "BA"], ["BA", "AB"]] {
            assert!(DeviceArray::new(unit(2), &rows, own("AB"), 1).unwrap().common_centroid());
        }
        for row in ["AABB", "BBAA"] {
            assert!(!DeviceArray::new(unit(2), &[row], own("AB"), 1).unwrap().common_centroid());
        }
        // equal mean positions, but one device lies wholly in the lower row
        let rows = ["ABBA", "BBBB"];
        assert!(!DeviceArray::new(unit(2), &rows, own("AB"), 1).unwrap().common_centroid());
    }

    #[test]
    fn every_strip_end_gets_its_dummies() {
        let array = DeviceArray::new(unit(1), &["ABC"], own("ABC"), 2).unwrap();
        let devices = array.devices_in_order();
        // two strips of 2 + 2 and 2 + 1 active fingers
        assert_eq!(devices.len(), 3 + 4 * 2);
        let dummies = devices.iter().filter(|d| d.drain == d.gate && d.gate == d.source).count();
        assert_eq!(dummies, 8);
    }

    #[test]
    fn arrays_on_other_nets_take_other_names() {
        let plain = DeviceArray::new(unit(2), &["ABBA"], own("AB"), 1).unwrap();
        assert_eq!(plain.name, "array_nfet_w420_l150_f2_ABBA");
        let diode = vec![ArrayDevice::new('A', "in", "in"), ArrayDevice::new('B', "out", "in")];
        let swapped = vec![ArrayDevice::new('A', "out", "in"), ArrayDevice::new('B', "in", "in")];
        let first = DeviceArray::new(unit(2), &["ABBA"], diode, 1).unwrap().name;
        let second = DeviceArray::new(unit(2), &["ABBA"], swapped, 1).unwrap().name;
        assert!(first.starts_with("array_nfet_w420_l150_f2_ABBA_n"), "{first}");
        assert_ne!(first, second);
        assert_ne!(first, plain.name);
    }

    #[test]
    fn refuses_what_it_cannot_draw() {
        let error = |rows: &[&str], devices: Vec<ArrayDevice>, dummies: u32| {
            DeviceArray::new(unit(2), rows, devices, dummies).unwrap_err().param
        };
        assert_eq!(error(&[], own("A"), 1), "rows");
        assert_eq!(error(&["AB"], own("A"), 1), "rows");
        assert_eq!(error(&["A"], own("AB"), 1), "devices");
        assert_eq!(error(&["A"], own("A"), 0), "dummies");
        assert_eq!(error(&["A"], vec![ArrayDevice::new('A', "s", "g")], 1), "devices");
        assert_eq!(error(&["a"], vec![ArrayDevice::new('a', "d", "g")], 1), "devices");
    }

    #[test]
    fn short_dummies_keep_the_devices_and_shorten_each_strip_end() {
        let long = Mos::new(MosKind::Nfet, 420, 1000, 2).unwrap();
        let full = DeviceArray::new(long, &["AB"], own("AB"), 1).unwrap();
        let short = full.clone().with_dummy_length(500).unwrap();
        assert_eq!(short.name, format!("{}_dl500", full.name));
        let width = |a: &DeviceArray| a.core().bbox_of(&[Layer::Diff]).unwrap().width();
        assert_eq!(width(&full) - width(&short), 2 * 500);
        let devices = |a: &DeviceArray| a.devices_in_order();
        for (before, after) in devices(&full).iter().zip(devices(&short).iter()) {
            let dummy = before.drain == before.source;
            assert_eq!(after.l, if dummy { 500 } else { 1000 }, "{}", before.name);
            assert_eq!((&before.drain, &before.gate, &before.source), (&after.drain, &after.gate, &after.source));
        }
    }

    #[test]
    fn dummy_length_is_refused_past_its_bounds() {
        let long = Mos::new(MosKind::Nfet, 420, 1000, 2).unwrap();
        let array = DeviceArray::new(long, &["AB"], own("AB"), 1).unwrap();
        assert_eq!(array.clone().with_dummy_length(1005).unwrap_err().param, "dummy l");
        assert_eq!(array.clone().with_dummy_length(MOS_L_MIN - 5).unwrap_err().param, "dummy l");
        let same = array.clone().with_dummy_length(1000).unwrap();
        assert_eq!(same, array);
    }

    #[test]
    fn diffusion_beyond_the_ring_reach_is_refused() {
        let tall = Mos::new(MosKind::Nfet, 20_000, 150, 40).unwrap();
        let error = DeviceArray::new(tall, &["AB", "BA"], own("AB"), 1).unwrap_err();
        assert!(error.message.contains("latch-up reach"), "{error}");
        // one row of the same unit stays within reach of the ring's top and bottom
        assert!(DeviceArray::new(tall, &["AB"], own("AB"), 1).is_ok());
    }
}
