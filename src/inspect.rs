//! Transistors found in a flat layout read back from its GDS, and the layout
//! check built on them. A finger is a vertical poly gate that crosses a
//! horizontal diffusion strip, and the diffusion on each side of it takes the
//! net of the licons drawn there.

use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt;

use crate::connect::{nets, Layout};
use crate::geom::{um_text, Nm, Rect};
use crate::tech::Layer;

/// A net of `connect::nets`, or the net of a floating diffusion region,
/// which is numbered past the layout's shapes so that it equals no other
pub type NetId = usize;

/// One gate over one diffusion strip
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    /// Poly and diffusion overlap
    pub channel: Rect,
    /// Index into `Report::strips`
    pub strip: usize,
    pub gate: NetId,
    pub left: NetId,
    pub right: NetId,
    /// Index into `Report::devices`, None for a dummy
    pub device: Option<usize>,
}

impl Finger {
    pub fn is_dummy(&self) -> bool {
        self.gate == self.left && self.left == self.right
    }
}

/// A diffusion rectangle and its fingers from left to right
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Strip {
    pub rect: Rect,
    pub fingers: Vec<usize>,
}

/// Area-weighted centre of a set of channels, kept as sums of area times
/// twice the centre so that two centroids compare exactly
#[derive(Clone, Copy, Debug, Default)]
pub struct Centroid {
    pub area: i128,
    pub x2: i128,
    pub y2: i128,
}

impl Centroid {
    pub fn add(&mut self, rect: &Rect) {
        let area = rect.area() as i128;
        self.area += area;
        self.x2 += area * (rect.x0 + rect.x1) as i128;
        self.y2 += area * (rect.y0 + rect.y1) as i128;
    }

    /// Centre in micrometres, for messages
    pub fn um(&self) -> (f64, f64) {
        let scale = 2000.0 * self.area as f64;
        (self.x2 as f64 / scale, self.y2 as f64 / scale)
    }
}

// Two centroids are compared by cross-multiplying, so that no division rounds.
impl PartialEq for Centroid {
    fn eq(&self, other: &Self) -> bool {
        self.x2 * other.area == other.x2 * self.area && self.y2 * other.area == other.y2 * self.area
    }
}

impl Eq for Centroid {}

impl fmt::Display for Centroid {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let (x, y) = self.um();
        write!(f, "({x:.4}, {y:.4}) um")
    }
}

/// Fingers of one gate net between one pair of diffusion nets
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    /// Gate net, then the two diffusion nets in name order, joined by '/'
    pub name: String,
    pub gate: NetId,
    /// The diffusion nets, lower net number first
    pub sides: (NetId, NetId),
    pub fingers: Vec<usize>,
    pub centroid: Centroid,
}

/// Strips with the same bottom and top edges
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Row {
    pub y0: Nm,
    pub y1: Nm,
    pub strips: Vec<usize>,
    /// Its non-dummy fingers belong to two devices or more
    pub matched: bool,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Report {
    pub fingers: Vec<Finger>,
    pub strips: Vec<Strip>,
    pub devices: Vec<Device>,
    pub rows: Vec<Row>,
    /// Fingers whose channel no closed band of tap encloses
    pub open: Vec<usize>,
    names: BTreeMap<NetId, String>,
    shapes: usize,
}

impl Report {
    /// The net's labels joined by '=', or a made-up name where it has none
    pub fn net_name(&self, net: NetId) -> String {
        match self.names.get(&net) {
            Some(name) => name.clone(),
            None if net >= self.shapes => format!("floating{}", net - self.shapes + 1),
            None => format!("net{net}"),
        }
    }

    pub fn dummies(&self) -> impl Iterator<Item = &Finger> {
        self.fingers.iter().filter(|f| f.is_dummy())
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }
}

/// Twice a coordinate, written in micrometres without rounding
fn half_nm_text(twice: Nm) -> String {
    if twice % 2 == 0 {
        return um_text(twice / 2);
    }
    let tenths = twice * 5;
    let sign = if tenths < 0 { "-" } else { "" };
    let magnitude = tenths.unsigned_abs();
    let digits = format!("{:04}", magnitude % 10_000);
    format!(
        "{sign}{}.{}",
        magnitude / 10_000,
        digits.trim_end_matches('0')
    )
}

fn centre_text(rect: &Rect) -> String {
    format!(
        "({}, {}) um",
        half_nm_text(rect.x0 + rect.x1),
        half_nm_text(rect.y0 + rect.y1)
    )
}

fn point_in(rect: &Rect, x: Nm, y: Nm) -> bool {
    rect.x0 <= x && x <= rect.x1 && rect.y0 <= y && y <= rect.y1
}

/// Net names from the labels, each on a conductor shape of its own layer
fn label_names(
    layout: &Layout,
    net_of: &[Option<usize>],
    errors: &mut Vec<String>,
) -> BTreeMap<NetId, String> {
    let mut labels: BTreeMap<NetId, BTreeSet<&str>> = BTreeMap::new();
    for label in &layout.labels {
        let under =
            layout.shapes.iter().zip(net_of).find(|((layer, rect), _)| {
                *layer == label.layer && point_in(rect, label.x, label.y)
            });
        match under {
            Some((_, Some(net))) => {
                labels.entry(*net).or_default().insert(&label.text);
            }
            Some((_, None)) => errors.push(format!(
                "the label '{}' is on {:?}, which carries no net",
                label.text, label.layer
            )),
            None => errors.push(format!(
                "the label '{}' at ({}, {}) um is on no {:?} shape",
                label.text,
                um_text(label.x),
                um_text(label.y),
                label.layer
            )),
        }
    }
    labels
        .into_iter()
        .map(|(net, texts)| (net, texts.into_iter().collect::<Vec<_>>().join("=")))
        .collect()
}

/// Gates crossing each strip, sorted left to right
fn gates_of(strip: &Rect, polys: &[(usize, Rect)], errors: &mut Vec<String>) -> Vec<(usize, Rect)> {
    let mut gates = Vec::new();
    for &(index, poly) in polys.iter().filter(|(_, p)| p.overlaps(strip)) {
        if poly.y0 >= strip.y0 || poly.y1 <= strip.y1 {
            errors.push(format!(
                "the poly at {poly} ends on the diffusion at {strip} instead of crossing it"
            ));
        } else if poly.x0 <= strip.x0 || poly.x1 >= strip.x1 {
            errors.push(format!(
                "the gate at {poly} leaves no diffusion beside it on the strip at {strip}"
            ));
        } else {
            gates.push((index, Rect::new(poly.x0, strip.y0, poly.x1, strip.y1)));
        }
    }
    gates.sort_by_key(|(_, channel)| channel.x0);
    for pair in gates.windows(2) {
        if pair[1].1.x0 <= pair[0].1.x1 {
            errors.push(format!(
                "the gates at {} and {} overlap or touch",
                pair[0].1, pair[1].1
            ));
        }
    }
    gates
}

/// Channels that a flood fill from outside the layout reaches without
/// crossing tap of their body's kind, on a grid cut at every edge of the
/// taps and channels. A channel under n implant is an nfet, whose ring is
/// p-tap (tap under p implant), and the other way round for a pfet, so the
/// outer p-tap ring of a pfet does not stand in for its n-tap ring. A
/// channel under no implant may be enclosed by tap of either kind.
fn open_channels(layout: &Layout, channels: &[Rect]) -> Vec<usize> {
    let Some(bbox) = layout
        .shapes
        .iter()
        .map(|(_, r)| *r)
        .reduce(|a, b| a.union(&b))
    else {
        return (0..channels.len()).collect();
    };
    let taps: Vec<Rect> = layout
        .shapes
        .iter()
        .filter(|(layer, _)| *layer == Layer::Tap)
        .map(|(_, r)| *r)
        .collect();
    let under = |rect: &Rect, implant: Layer| {
        layout.shapes.iter().any(|(layer, r)| {
            *layer == implant && r.x0 < rect.x1 && rect.x0 < r.x1 && r.y0 < rect.y1 && rect.y0 < r.y1
        })
    };
    let outside = bbox.grow(crate::geom::GRID);
    let edges = |pick: fn(&Rect) -> [Nm; 2]| {
        let mut values: Vec<Nm> = taps
            .iter()
            .chain(channels)
            .chain([&outside])
            .flat_map(pick)
            .collect();
        values.sort_unstable();
        values.dedup();
        values
    };
    let xs = edges(|r| [r.x0, r.x1]);
    let ys = edges(|r| [r.y0, r.y1]);
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);
    let span = |values: &[Nm], lo: Nm, hi: Nm| {
        let start = values.binary_search(&lo).expect("an edge of the grid");
        let end = values.binary_search(&hi).expect("an edge of the grid");
        start..end
    };

    // grid cells reached from outside, with the given taps as walls
    let flood = |walls: &[&Rect]| {
        let mut wall = vec![false; columns * rows];
        for tap in walls {
            for i in span(&xs, tap.x0, tap.x1) {
                for j in span(&ys, tap.y0, tap.y1) {
                    wall[i * rows + j] = true;
                }
            }
        }
        let mut reached = vec![false; columns * rows];
        let mut queue: VecDeque<(usize, usize)> = VecDeque::from([(0, 0)]);
        reached[0] = true;
        while let Some((i, j)) = queue.pop_front() {
            let neighbours = [
                (i.wrapping_sub(1), j),
                (i + 1, j),
                (i, j.wrapping_sub(1)),
                (i, j + 1),
            ];
            for (a, b) in neighbours {
                if a < columns && b < rows && !wall[a * rows + b] && !reached[a * rows + b] {
                    reached[a * rows + b] = true;
                    queue.push_back((a, b));
                }
            }
        }
        reached
    };
    let every: Vec<&Rect> = taps.iter().collect();
    let ptap: Vec<&Rect> = taps.iter().filter(|t| under(t, Layer::Psdm)).collect();
    let ntap: Vec<&Rect> = taps.iter().filter(|t| under(t, Layer::Nsdm)).collect();
    let reached_any = flood(&every);
    let reached_ptap = flood(&ptap);
    let reached_ntap = flood(&ntap);

    channels
        .iter()
        .enumerate()
        .filter(|(_, c)| {
            let reached = if under(c, Layer::Nsdm) {
                &reached_ptap
            } else if under(c, Layer::Psdm) {
                &reached_ntap
            } else {
                &reached_any
            };
            span(&xs, c.x0, c.x1).any(|i| span(&ys, c.y0, c.y1).any(|j| reached[i * rows + j]))
        })
        .map(|(index, _)| index)
        .collect()
}

/// Finds the fingers, devices, rows and dummies of a flat layout, and which
/// channels lie outside every closed guard ring. A layout it cannot read
/// this way is an error, never a partial report.
pub fn inspect(layout: &Layout) -> Result<Report, Vec<String>> {
    let net_of = nets(layout);
    let mut errors = Vec::new();
    let names = label_names(layout, &net_of, &mut errors);

    // strips, lowest row first
    let mut strip_rects: Vec<Rect> = layout
        .shapes
        .iter()
        .filter(|(layer, _)| *layer == Layer::Diff)
        .map(|(_, r)| *r)
        .collect();
    strip_rects.sort_by_key(|r| (r.y0, r.y1, r.x0, r.x1));
    for (index, a) in strip_rects.iter().enumerate() {
        for b in &strip_rects[index + 1..] {
            if a.touches(b) {
                errors.push(format!("the diffusion at {a} touches the diffusion at {b}"));
            }
        }
    }

    let polys: Vec<(usize, Rect)> = layout
        .shapes
        .iter()
        .enumerate()
        .filter(|(_, (layer, _))| *layer == Layer::Poly)
        .map(|(index, (_, rect))| (index, *rect))
        .collect();
    let licons: Vec<(NetId, Rect)> = layout
        .shapes
        .iter()
        .zip(&net_of)
        .filter(|((layer, _), _)| *layer == Layer::Licon)
        .map(|((_, rect), net)| (net.expect("a cut has a net"), *rect))
        .collect();

    // fingers and the regions between them
    let mut floating = layout.shapes.len();
    let mut fingers = Vec::new();
    let mut strips = Vec::new();
    for (strip_index, strip) in strip_rects.iter().enumerate() {
        let gates = gates_of(strip, &polys, &mut errors);
        let mut bounds = vec![strip.x0];
        bounds.extend(gates.iter().flat_map(|(_, c)| [c.x0, c.x1]));
        bounds.push(strip.x1);
        let mut region_nets = Vec::new();
        for pair in bounds.chunks(2) {
            let region = Rect::new(pair[0], strip.y0, pair[1], strip.y1);
            let held: BTreeSet<NetId> = licons
                .iter()
                .filter(|(_, cut)| cut.overlaps(&region))
                .map(|(net, _)| *net)
                .collect();
            let net = match held.len() {
                0 => {
                    floating += 1;
                    floating - 1
                }
                1 => *held.first().expect("one net"),
                _ => {
                    let listed: Vec<String> = held
                        .iter()
                        .map(|&n| names.get(&n).cloned().unwrap_or_else(|| format!("net{n}")))
                        .collect();
                    errors.push(format!(
                        "the diffusion at {region} holds licons of {} nets ({})",
                        held.len(),
                        listed.join(", ")
                    ));
                    *held.first().expect("two nets")
                }
            };
            region_nets.push(net);
        }
        let mut members = Vec::new();
        for (k, &(poly, channel)) in gates.iter().enumerate() {
            members.push(fingers.len());
            fingers.push(Finger {
                channel,
                strip: strip_index,
                gate: net_of[poly].expect("poly has a net"),
                left: region_nets[k],
                right: region_nets[k + 1],
                device: None,
            });
        }
        strips.push(Strip {
            rect: *strip,
            fingers: members,
        });
    }

    let shapes = layout.shapes.len();
    let mut report = Report {
        fingers,
        strips,
        devices: Vec::new(),
        rows: Vec::new(),
        open: Vec::new(),
        names,
        shapes,
    };

    // devices, in the order their first fingers are found
    let mut keys: Vec<(NetId, NetId, NetId)> = Vec::new();
    for index in 0..report.fingers.len() {
        let finger = &report.fingers[index];
        if finger.is_dummy() {
            continue;
        }
        let key = (
            finger.gate,
            finger.left.min(finger.right),
            finger.left.max(finger.right),
        );
        let device = match keys.iter().position(|k| *k == key) {
            Some(device) => device,
            None => {
                keys.push(key);
                let mut sides = [report.net_name(key.1), report.net_name(key.2)];
                sides.sort();
                report.devices.push(Device {
                    name: format!("{}/{}/{}", report.net_name(key.0), sides[0], sides[1]),
                    gate: key.0,
                    sides: (key.1, key.2),
                    fingers: Vec::new(),
                    centroid: Centroid::default(),
                });
                keys.len() - 1
            }
        };
        let channel = report.fingers[index].channel;
        report.fingers[index].device = Some(device);
        report.devices[device].fingers.push(index);
        report.devices[device].centroid.add(&channel);
    }

    // rows
    for (index, strip) in report.strips.iter().enumerate() {
        let (y0, y1) = (strip.rect.y0, strip.rect.y1);
        match report.rows.iter_mut().find(|r| (r.y0, r.y1) == (y0, y1)) {
            Some(row) => row.strips.push(index),
            None => report.rows.push(Row {
                y0,
                y1,
                strips: vec![index],
                matched: false,
            }),
        }
    }
    for row in &mut report.rows {
        let devices: BTreeSet<usize> = row
            .strips
            .iter()
            .flat_map(|&s| &report.strips[s].fingers)
            .filter_map(|&f| report.fingers[f].device)
            .collect();
        row.matched = devices.len() >= 2;
    }

    let channels: Vec<Rect> = report.fingers.iter().map(|f| f.channel).collect();
    report.open = open_channels(layout, &channels);

    if errors.is_empty() {
        Ok(report)
    } else {
        Err(errors
            .into_iter()
            .map(|e| format!("{}: {e}", layout.name))
            .collect())
    }
}

/// The layout check of one cell. Every channel must sit inside a closed
/// guard ring, unless the cell is a transistor drawn `alone` with its own
/// ties, and every strip of a matched row must begin and end with a dummy.
pub fn check(layout: &Layout, alone: bool) -> Result<(), Vec<String>> {
    let report = inspect(layout)?;
    let cell = &layout.name;
    if report.fingers.is_empty() {
        return Err(vec![format!("{cell}: no transistor found")]);
    }
    let mut failures = Vec::new();

    if !alone {
        for &index in &report.open {
            let finger = &report.fingers[index];
            let what = match finger.device {
                Some(device) => format!("the device {}", report.devices[device].name),
                None => "the dummy".to_string(),
            };
            failures.push(format!(
                "{cell}: {what} at {} is not enclosed by a closed guard ring",
                centre_text(&finger.channel)
            ));
        }
    }

    for row in report.rows.iter().filter(|r| r.matched) {
        for &index in &row.strips {
            let strip = &report.strips[index];
            let dummy_at =
                |position: Option<&usize>| position.is_some_and(|&f| report.fingers[f].is_dummy());
            let place = if row.strips.len() > 1 {
                format!(
                    " (its strip at x = {} to {} um)",
                    um_text(strip.rect.x0),
                    um_text(strip.rect.x1)
                )
            } else {
                String::new()
            };
            for (end, dummy) in [
                ("left", dummy_at(strip.fingers.first())),
                ("right", dummy_at(strip.fingers.last())),
            ] {
                if !dummy {
                    failures.push(format!(
                        "{cell}: the matched row at y = {} to {} um has no dummy at its {end} end{place}",
                        um_text(row.y0),
                        um_text(row.y1)
                    ));
                }
            }
        }
    }

    if failures.is_empty() {
        Ok(())
    } else {
        Err(failures)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::connect::Label;

    const STRIP: Rect = Rect {
        x0: 0,
        y0: 0,
        x1: 1160,
        y1: 420,
    };

    fn layout(shapes: &[(Layer, Rect)]) -> Layout {
        Layout {
            name: "cell".into(),
            shapes: shapes.to_vec(),
            labels: Vec::new(),
        }
    }

    /// A gate of L = 0.15 um at x over `STRIP`
    fn gate(x: Nm) -> (Layer, Rect) {
        (Layer::Poly, Rect::new(x, -130, x + 150, 550))
    }

    /// A licon in the strip at x with its own local interconnect
    fn contact(x: Nm) -> [(Layer, Rect); 2] {
        let cut = Rect::at(x, 125, 170, 170);
        [(Layer::Licon, cut), (Layer::Li, cut.grow_xy(0, 85))]
    }

    /// Four tap sides around `inner`, the left one ending `gap` below the top side
    fn ring(inner: Rect, gap: Nm) -> Vec<(Layer, Rect)> {
        let w = 290;
        vec![
            (
                Layer::Tap,
                Rect::new(inner.x0 - w, inner.y0 - w, inner.x1 + w, inner.y0),
            ),
            (
                Layer::Tap,
                Rect::new(inner.x0 - w, inner.y1, inner.x1 + w, inner.y1 + w),
            ),
            (
                Layer::Tap,
                Rect::new(inner.x0 - w, inner.y0 - w, inner.x0, inner.y1 - gap),
            ),
            (
                Layer::Tap,
                Rect::new(inner.x1, inner.y0 - w, inner.x1 + w, inner.y1 + w),
            ),
        ]
    }

    #[test]
    fn a_finger_crosses_both_edges_of_the_strip() {
        let mut shapes = vec![
            (Layer::Diff, STRIP),
            (Layer::Poly, Rect::new(290, -130, 440, 420)),
        ];
        let errors = inspect(&layout(&shapes)).unwrap_err();
        assert!(errors[0].contains("ends on the diffusion"), "{errors:?}");

        shapes[1].1.y1 = 425;
        let report = inspect(&layout(&shapes)).unwrap();
        assert_eq!(report.fingers.len(), 1);
        assert_eq!(report.fingers[0].channel, Rect::new(290, 0, 440, 420));
    }

    #[test]
    fn a_gate_at_the_strip_end_is_refused() {
        let shapes = [
            (Layer::Diff, STRIP),
            (Layer::Poly, Rect::new(1010, -130, 1160, 550)),
        ];
        let errors = inspect(&layout(&shapes)).unwrap_err();
        assert!(errors[0].contains("leaves no diffusion"), "{errors:?}");
    }

    #[test]
    fn floating_regions_are_nets_of_their_own() {
        let shapes = [(Layer::Diff, STRIP), gate(290), gate(720)];
        let report = inspect(&layout(&shapes)).unwrap();
        let [first, second] = &report.fingers[..] else {
            panic!("{report:?}")
        };
        assert_eq!(first.right, second.left);
        let nets = [
            first.gate,
            second.gate,
            first.left,
            first.right,
            second.right,
        ];
        let distinct: BTreeSet<NetId> = nets.iter().copied().collect();
        assert_eq!(distinct.len(), 5, "{nets:?}");
        assert_eq!(report.dummies().count(), 0);
        assert_eq!(report.devices.len(), 2);
    }

    #[test]
    fn region_of_two_nets_fails() {
        let mut shapes = vec![(Layer::Diff, STRIP), gate(290)];
        shapes.extend(contact(60));
        shapes.extend(contact(500));
        assert!(inspect(&layout(&shapes)).is_ok());

        // a second contact of its own net beside the drain's
        shapes.extend(contact(800));
        let errors = inspect(&layout(&shapes)).unwrap_err();
        assert_eq!(errors.len(), 1, "{errors:?}");
        assert!(
            errors[0].starts_with(
                "cell: the diffusion at (0.44, 0) to (1.16, 0.42) um holds licons of 2 nets"
            ),
            "{errors:?}"
        );
    }

    #[test]
    fn label_names_the_net_under_it() {
        let mut shapes = vec![(Layer::Diff, STRIP), gate(290)];
        shapes.extend(contact(60));
        shapes.extend(contact(500));
        let mut cell = layout(&shapes);
        cell.labels.push(Label {
            text: "s".into(),
            layer: Layer::Li,
            x: 145,
            y: 210,
        });
        cell.labels.push(Label {
            text: "d".into(),
            layer: Layer::Li,
            x: 585,
            y: 40,
        });
        let report = inspect(&cell).unwrap();
        assert_eq!(report.devices[0].name, "net1/d/s");

        cell.labels.push(Label {
            text: "g".into(),
            layer: Layer::Met1,
            x: 365,
            y: 600,
        });
        let errors = inspect(&cell).unwrap_err();
        assert!(
            errors[0].contains("label 'g' at (0.365, 0.6) um is on no Met1 shape"),
            "{errors:?}"
        );
    }

    #[test]
    fn ring_encloses_until_one_side_opens() {
        let inner = STRIP.grow(400);
        let mut shapes = vec![(Layer::Diff, STRIP), gate(290)];
        assert_eq!(inspect(&layout(&shapes)).unwrap().open, vec![0]);

        // the left side meets the top side, then stops 5 nm short of it
        shapes.extend(ring(inner, 0));
        assert!(inspect(&layout(&shapes)).unwrap().open.is_empty());
        shapes.truncate(2);
        shapes.extend(ring(inner, 5));
        assert_eq!(inspect(&layout(&shapes)).unwrap().open, vec![0]);
    }

    #[test]
    fn ring_around_only_one_finger() {
        let mut shapes = vec![(Layer::Diff, STRIP), gate(290), gate(720)];
        shapes.extend(ring(Rect::new(200, -200, 530, 620), 0));
        // the tap over the strip is only a wall to the fill
        assert_eq!(inspect(&layout(&shapes)).unwrap().open, vec![1]);
    }

    #[test]
    fn centroids_compare_exactly() {
        let at = |rects: &[Rect]| {
            let mut centroid = Centroid::default();
            for rect in rects {
                centroid.add(rect);
            }
            centroid
        };
        let finger = |x: Nm| Rect::new(x, 0, x + 150, 420);

        // A B B A around x = 725
        let a = at(&[finger(0), finger(1300)]);
        let b = at(&[finger(430), finger(870)]);
        assert_eq!(a, b);

        // A A B B, and B 5 nm higher, compared in both orders
        let a = at(&[finger(0), finger(430)]);
        let b = at(&[finger(870), finger(1300)]);
        assert_ne!(a, b);
        assert_ne!(b, a);
        let a = at(&[finger(0)]);
        let b = at(&[finger(0).translate(0, 5)]);
        assert_ne!(a, b);
        assert_ne!(b, a);

        // equal centres from unequal areas are still equal
        assert_eq!(at(&[finger(0)]), at(&[Rect::new(-75, 0, 225, 420)]));
    }

    #[test]
    fn half_nanometres_are_written_exactly() {
        assert_eq!(half_nm_text(840), "0.42");
        assert_eq!(half_nm_text(1), "0.0005");
        assert_eq!(half_nm_text(2465), "1.2325");
        assert_eq!(half_nm_text(-3), "-0.0015");
    }
}
