//! The CCCDTA block. Every group of devices that shares a source is one
//! device array, with dummies at each strip end and its matched devices in
//! common-centroid or interdigitated order. The nfet arrays stand in the
//! substrate of one p-tap ring around the whole block, between p-tap rows
//! that cross it, and the pfet arrays of one body share one n-well inside
//! an n-tap ring. Signals rise from their tracks to metal 4 columns and
//! metal 5 trunks over the tiles.
//!
//! The devices and nets are declared here apart from the netlist of record,
//! so that LVS compares two descriptions.

use crate::blocks::wire::{candidates, route_net, stack_shapes, Index, Pin};
use crate::cell::{Cell, MosKind, Shape};
use crate::geom::{Nm, Rect};
use crate::prims::array::{ArrayDevice, DeviceArray, SOURCE};
use crate::prims::guard_ring::{clearance, tap_row, GuardRing, RingKind};
use crate::prims::mos::TAP_WIDTH;
use crate::prims::mos::Mos;
use crate::tech::*;

pub const NAME: &str = "cccdta";
pub const PORTS: [&str; 9] = ["p", "n", "z", "x", "vref", "ib1", "ib2", "vdd", "vss"];

/// Devices, by the array and their drains, whose rows of channels no
/// wiring above metal 3 crosses, so that the folding nodes see the same
/// metal over M14 as over M15
const KEEP_CLEAR: [(&str, &[&str]); 1] = [("sinks_", &["fp", "fn"])];
/// Channel length of the end dummies of the long-channel arrays
const DUMMY_L: Nm = 500;
/// Space between the cores of one tile
const CORE_GAP: Nm = 400;
/// Space between two tiles side by side, set by the metal 3 that an nfet
/// array draws up to its edge
const TILE_GAP: Nm = 300;

/// Devices that share a source, drawn as one device array
struct Group {
    prefix: &'static str,
    array: DeviceArray,
    source: &'static str,
    /// Array nets that the block names otherwise
    rename: &'static [(&'static str, &'static str)],
}

fn unit(kind: MosKind, w: Nm, l: Nm, fingers: u32) -> Mos {
    Mos::new(kind, w, l, fingers).expect("block sizes are legal")
}

fn array(unit: Mos, rows: &[&str], devices: &[(char, &str, &str)]) -> DeviceArray {
    let devices = devices.iter().map(|&(c, d, g)| ArrayDevice::new(c, d, g)).collect();
    DeviceArray::new(unit, rows, devices, 1)
        .and_then(|a| a.with_dummy_length(unit.l.min(DUMMY_L)))
        .expect("block arrays are legal")
}

fn group(prefix: &'static str, array: DeviceArray, source: &'static str) -> Group {
    Group {
        prefix,
        array,
        source,
        rename: &[],
    }
}

/// Every group of the block, by the devices of the netlist of record
fn groups() -> Vec<Group> {
    use MosKind::{Nfet, Pfet};
    let sinks = unit(Nfet, 3800, 2900, 2);
    let bias = unit(Pfet, 3600, 2750, 2);
    let cascode_n = unit(Nfet, 5000, 500, 2);
    let cascode_p = unit(Pfet, 5000, 500, 2);
    vec![
        // M14 and M15 sink 2.5 IB1 at fp and fn, M7 is the IB1 diode, M9
        // and M30 feed the PMOS and cascode biases
        group(
            "sinks_",
            array(
                sinks,
                &["ABABABC", "CBABDAE"],
                &[('A', "fp", "ib1"), ('B', "fn", "ib1"), ('C', "ib1", "ib1"), ('D', "gpb", "ib1"), ('E', "vcp", "ib1")],
            ),
            "vss",
        ),
        // M1 and M4 source 1.5 IB1 into n and p, M10 is their diode, M27
        // feeds the NMOS cascode bias
        group(
            "bias_",
            array(
                bias,
                &["ABAB", "BCAD"],
                &[('A', "n", "gpb"), ('B', "p", "gpb"), ('C', "gpb", "gpb"), ('D', "vcn", "gpb")],
            ),
            "vdd",
        ),
        // common-gate inputs M3 and M6 at p, M2 and M5 at n
        Group {
            prefix: "cgp_",
            array: array(cascode_p, &["ABBAABBA"], &[('A', "fp", "cg"), ('B', "fp", "cg")]),
            source: "p",
            rename: &[("cg", "vss")],
        },
        Group {
            prefix: "cgn_",
            array: array(cascode_p, &["ABBAABBA"], &[('A', "fn", "cg"), ('B', "fn", "cg")]),
            source: "n",
            rename: &[("cg", "vss")],
        },
        // folded cascodes M12 into z and M11 into the mirror
        group("m12_", array(cascode_n, &["AAAA"], &[('A', "z", "vcn")]), "fp"),
        group("m11_", array(cascode_n, &["AAAA"], &[('A', "md", "vcn")]), "fn"),
        // n-side mirror M16 and M17, and its cascodes M26 and M20
        group(
            "mirror_",
            array(unit(Pfet, 5700, 1400, 2), &["ABBA", "BAAB"], &[('A', "m16d", "md"), ('B', "m17d", "md")]),
            "vdd",
        ),
        group("m26_", array(cascode_p, &["AAA"], &[('A', "md", "vcp")]), "m16d"),
        group("m20_", array(cascode_p, &["AAA"], &[('A', "z", "vcp")]), "m17d"),
        // cascode bias diodes M28 and M29
        group("m28_", array(unit(Nfet, 1000, 2000, 1), &["A"], &[('A', "vcn", "vcn")]), "vss"),
        group("m29_", array(unit(Pfet, 2600, 1000, 1), &["A"], &[('A', "vcp", "vcp")]), "vdd"),
        // transconductor: pair M22 and M23, load M24 and M25, tail M31 on
        // the IB2 diode M32
        group(
            "pair_",
            array(unit(Nfet, 10_000, 500, 1), &["ABBA"], &[('A', "od", "z"), ('B', "x", "vref")]),
            "tail",
        ),
        group(
            "load_",
            array(unit(Pfet, 4000, 1000, 1), &["ABBA"], &[('A', "od", "od"), ('B', "x", "od")]),
            "vdd",
        ),
        group(
            "tail_",
            array(unit(Nfet, 10_000, 500, 1), &["ABBA"], &[('A', "ib2", "ib2"), ('B', "tail", "ib2")]),
            "vss",
        ),
    ]
}

/// Columns of lines of cores, as a tile holds its arrays and a row of the
/// block its tiles
type Stack<T> = Vec<Vec<Vec<T>>>;

/// Arrays of one body inside the ring of their kind, as columns from the
/// left, lines from the bottom up and arrays from the left
struct TileSpec {
    kind: MosKind,
    body: &'static str,
    columns: Stack<&'static str>,
}

fn tile(kind: MosKind, body: &'static str, columns: &[&[&[&'static str]]]) -> TileSpec {
    TileSpec {
        kind,
        body,
        columns: columns.iter().map(|c| c.iter().map(|l| l.to_vec()).collect()).collect(),
    }
}

/// Where a stack puts each item, lower left corners in the stack's frame
struct Packed {
    corners: Stack<(Nm, Nm)>,
    width: Nm,
    height: Nm,
}

/// Items of a line stand side by side on one bottom, lines of a column one
/// above the other, and columns side by side, each kept from its
/// neighbours by the greatest space that any two of their items need
fn pack<T>(stack: &Stack<T>, size: impl Fn(&T) -> (Nm, Nm), space: impl Fn(&T, &T) -> Nm) -> Packed {
    let widest_space = |a: &[&T], b: &[&T]| -> Nm {
        a.iter()
            .flat_map(|x| b.iter().map(|y| space(x, y)))
            .max()
            .unwrap_or(0)
    };
    let mut corners = Vec::new();
    let (mut x, mut height) = (0, 0);
    for (c, column) in stack.iter().enumerate() {
        if c > 0 {
            let before: Vec<&T> = stack[c - 1].iter().flatten().collect();
            let now: Vec<&T> = column.iter().flatten().collect();
            x += widest_space(&before, &now);
        }
        let mut lines = Vec::new();
        let (mut y, mut width) = (0, 0);
        for (l, line) in column.iter().enumerate() {
            if l > 0 {
                let below: Vec<&T> = column[l - 1].iter().collect();
                let now: Vec<&T> = line.iter().collect();
                y += widest_space(&below, &now);
            }
            let mut items = Vec::new();
            let (mut right, mut tallest) = (x, 0);
            for (i, item) in line.iter().enumerate() {
                if i > 0 {
                    right += space(&line[i - 1], item);
                }
                items.push((right, y));
                let (w, h) = size(item);
                right += w;
                tallest = tallest.max(h);
            }
            width = width.max(right - x);
            y += tallest;
            lines.push(items);
        }
        corners.push(lines);
        x += width;
        height = height.max(y);
    }
    Packed {
        corners,
        width: x,
        height,
    }
}

/// Rows of the block from the bottom up, each a stack of tiles
fn floorplan() -> Vec<Stack<TileSpec>> {
    use MosKind::{Nfet, Pfet};
    vec![
        vec![vec![vec![tile(Nfet, "vss", &[&[&["sinks_"]]])]]],
        vec![vec![vec![tile(Pfet, "vdd", &[&[&["bias_"], &["load_", "m29_"]], &[&["mirror_"]]])]]],
        vec![
            vec![
                vec![tile(Pfet, "p", &[&[&["cgp_"]]])],
                vec![tile(Pfet, "m16d", &[&[&["m26_"]]]), tile(Nfet, "vss", &[&[&["m12_"]]])],
            ],
            vec![
                vec![tile(Pfet, "n", &[&[&["cgn_"]]])],
                vec![tile(Nfet, "vss", &[&[&["m11_"]]]), tile(Pfet, "m17d", &[&[&["m20_"]]])],
            ],
            vec![
                vec![tile(Nfet, "vss", &[&[&["tail_", "pair_"]]])],
                vec![tile(Nfet, "vss", &[&[&["m28_"]]])],
            ],
        ],
    ]
}

/// A tile as drawn, in its own frame
struct Tile {
    cell: Cell,
    pins: Vec<Pin>,
    kind: MosKind,
    /// The box that taps and other tiles keep out of: the inner edge of a
    /// ring for nfet cores, the n-well for a pfet tile
    keep: Rect,
    /// Channels that the wiring keeps clear of
    clear: Vec<Rect>,
}

impl Tile {
    /// Space from a p-tap to the keep box
    fn tap_space(&self) -> Nm {
        match self.kind {
            MosKind::Nfet => 0,
            MosKind::Pfet => PTAP_NWELL_SPACE,
        }
    }
}

/// Space between the keep boxes of two tiles side by side: two n-wells
/// keep the well spacing, since they are never merged, anything else the
/// metal 3 spacing with room to spare
fn tile_space(a: &Tile, b: &Tile) -> Nm {
    if a.kind == MosKind::Pfet && b.kind == MosKind::Pfet {
        NWELL_SPACE
    } else {
        TILE_GAP
    }
}

fn rename_map<'a>(group: &'a Group, body: &'a str) -> Vec<(&'a str, &'a str)> {
    let mut map = vec![(SOURCE, group.source), ("b", body)];
    map.extend(group.rename.iter().copied());
    map
}

fn block_net(net: &str, map: &[(&str, &str)]) -> String {
    map.iter()
        .find(|(from, _)| *from == net)
        .map_or_else(|| net.to_string(), |(_, to)| to.to_string())
}

/// Joins a source strap to the metal 1 side of the ring of its own net, on
/// whichever side nothing else stands in the way
fn join_to_ring(cell: &mut Cell, strap: &Rect, ring: &GuardRing) -> bool {
    let sides = ring.met1_sides();
    let index = Index::new(cell);
    let left = Rect::new(sides[2].x1 - 5, strap.y0, strap.x0 + 5, strap.y1);
    let right = Rect::new(strap.x1 - 5, strap.y0, sides[3].x0 + 5, strap.y1);
    for join in [left, right] {
        if index.clear(Layer::Met1, &join, &ring.net) {
            cell.draw_net(Layer::Met1, join, &ring.net);
            return true;
        }
    }
    false
}

/// The cores of a tile side by side. An nfet tile has no ring of its own:
/// it stands in the block's substrate between p-tap rows. A pfet tile has
/// an n-tap ring on its body.
fn build_tile(spec: &TileSpec, all: &[Group]) -> Result<Tile, String> {
    let mut cell = Cell::new("tile");
    let mut pins: Vec<Pin> = Vec::new();
    let mut straps: Vec<Rect> = Vec::new();
    let mut clear: Vec<Rect> = Vec::new();
    let mut cores = Vec::new();
    for name in spec.columns.iter().flatten().flatten() {
        let group = all
            .iter()
            .find(|g| g.prefix == *name)
            .ok_or_else(|| format!("no group {name}"))?;
        let core = group.array.core();
        let bbox = core.bbox().ok_or("an empty core")?;
        cores.push((group, core, bbox));
    }
    let by_name = |name: &&str| cores.iter().position(|(g, ..)| g.prefix == *name).expect("every core was built");
    let indices: Stack<usize> = spec
        .columns
        .iter()
        .map(|c| c.iter().map(|l| l.iter().map(by_name).collect()).collect())
        .collect();
    let packed = pack(&indices, |&i| (cores[i].2.width(), cores[i].2.height()), |_, _| CORE_GAP);
    for (index, &(x, y)) in indices.iter().flatten().flatten().zip(packed.corners.iter().flatten().flatten()) {
        let (group, core, bbox) = &cores[*index];
        let (dx, dy) = (x - bbox.x0, y - bbox.y0);
        let map = rename_map(group, spec.body);
        let nets: Vec<(String, String)> = core.ports.iter().map(|p| (p.clone(), block_net(p, &map))).collect();
        let nets: Vec<(&str, &str)> = nets.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
        cell.place(core, dx, dy, group.prefix, &nets);
        for (prefix, drains) in KEEP_CLEAR {
            if prefix == group.prefix {
                clear.extend(channel_rows(core, drains).iter().map(|r| r.translate(dx, dy)));
            }
        }
        for pin in &core.pins {
            let net = block_net(&pin.net, &map);
            let rect = pin.rect.translate(dx, dy);
            if pin.net == SOURCE && net == spec.body {
                straps.push(rect);
                continue;
            }
            pins.push(Pin {
                net,
                layer: pin.layer,
                rect,
            });
        }
    }

    let keep = match spec.kind {
        MosKind::Nfet => {
            // sources on vss reach the p-tap rows through the wiring
            pins.extend(straps.iter().map(|strap| Pin {
                net: spec.body.to_string(),
                layer: Layer::Met1,
                rect: *strap,
            }));
            clearance(&cell)
        }
        MosKind::Pfet => {
            let ring = GuardRing::new(RingKind::Ntap, clearance(&cell), spec.body).map_err(|e| e.to_string())?;
            // a strap that reaches its ring needs no wiring of its own, but
            // one of them carries the ring's net to the other tiles
            let mut joined = false;
            for strap in &straps {
                let reached = join_to_ring(&mut cell, strap, &ring);
                if !reached || !joined {
                    pins.push(Pin {
                        net: spec.body.to_string(),
                        layer: Layer::Met1,
                        rect: *strap,
                    });
                }
                joined |= reached;
            }
            ring.draw(&mut cell);
            ring.extent()
        }
    };
    Ok(Tile {
        cell,
        pins,
        kind: spec.kind,
        keep,
        clear,
    })
}

/// Channels beside a contact column of one of `drains`, under poly of
/// `gate` or of any net
fn channels_beside(cell: &Cell, gate: Option<&str>, drains: &[&str]) -> Vec<Rect> {
    let diffusion: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Diff).map(|s| s.rect).collect();
    let columns: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Licon && s.net.as_deref().is_some_and(|n| drains.contains(&n)))
        .map(|s| s.rect)
        .collect();
    let reach = LICON_GATE_SPACE + LICON;
    let mut channels: Vec<Rect> = Vec::new();
    let polys = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Poly && gate.is_none_or(|g| s.net.as_deref() == Some(g)));
    for poly in polys {
        for channel in diffusion.iter().filter_map(|d| poly.rect.intersection(d)) {
            let beside = columns.iter().any(|c| {
                let left = channel.x0 - c.x1;
                let right = c.x0 - channel.x1;
                c.y0 < channel.y1 && channel.y0 < c.y1 && ((0..=reach).contains(&left) || (0..=reach).contains(&right))
            });
            if beside && !channels.contains(&channel) {
                channels.push(channel);
            }
        }
    }
    channels
}

/// Channels of the devices on `drains`, merged into one box for each row
fn channel_rows(core: &Cell, drains: &[&str]) -> Vec<Rect> {
    let mut rows: Vec<Rect> = Vec::new();
    for channel in channels_beside(core, None, drains) {
        match rows.iter_mut().find(|r| r.y0 == channel.y0 && r.y1 == channel.y1) {
            Some(row) => *row = row.union(&channel),
            None => rows.push(channel),
        }
    }
    rows
}

/// A metal 5 plate on vss over the channels that the wiring keeps clear,
/// so that no wire of a user's runs over them, tied by a via 4 to the
/// nearest metal 4 column of vss that it can reach. The plate gives way
/// to the metal 5 of other nets above and below it, and the gap left is
/// narrower than a wire with its spacing.
fn shield(block: &Cell, area: Rect) -> Result<Vec<Shape>, String> {
    let index = Index::new(block);
    let mut area = area;
    // metal 5 of vss that the plate does not reach would stand too close to
    // it, so it counts as another net's
    let others: Vec<Rect> = block
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Met5 && (s.net.as_deref() != Some("vss") || !s.rect.overlaps(&area)))
        .map(|s| s.rect)
        .collect();
    // above and below first, then at the sides
    let across = |o: &Rect, a: &Rect| o.x0 < a.x1 && a.x0 < o.x1;
    let first = area;
    for other in others.iter().filter(|o| across(o, &first)) {
        if other.center_y() > area.center_y() {
            area.y1 = area.y1.min(other.y0 - MET5_SPACE);
        } else {
            area.y0 = area.y0.max(other.y1 + MET5_SPACE);
        }
    }
    let rows = area;
    for other in others.iter().filter(|o| !across(o, &rows)) {
        if other.y0 < area.y1 + MET5_SPACE && area.y0 - MET5_SPACE < other.y1 {
            if other.center_x() > area.center_x() {
                area.x1 = area.x1.min(other.x0 - MET5_SPACE);
            } else {
                area.x0 = area.x0.max(other.x1 + MET5_SPACE);
            }
        }
    }
    if area.height() < MET5_WIDTH {
        return Err(format!("the shield over {area} is narrower than metal 5"));
    }
    let mut columns: Vec<Rect> = block
        .net_shapes("vss", Layer::Met4)
        .map(|s| s.rect)
        .filter(|c| c.y0 < area.y1 - VIA4 && area.y0 + VIA4 < c.y1)
        .collect();
    let distance = |c: &Rect| (c.x0 - area.x1).max(area.x0 - c.x1).max(0);
    columns.sort_by_key(distance);
    let reach = VIA4 / 2 + MET5_ENC_VIA4;
    for column in columns {
        let x = column.center_x();
        let plate = area.union(&Rect::new(x - reach, area.y0, x + reach, area.y1));
        let (lo, hi) = (column.y0.max(area.y0) + reach, column.y1.min(area.y1) - reach);
        for y in candidates((lo, hi), (lo + hi) / 2) {
            let mut shapes = stack_shapes("vss", (x, y), Layer::Met4, Layer::Met5);
            shapes.push(Shape {
                layer: Layer::Met5,
                rect: plate,
                net: Some("vss".to_string()),
            });
            if index.clear_all(&shapes) {
                return Ok(shapes);
            }
        }
    }
    Err(format!("no metal 4 column of vss reaches the shield over {area}"))
}

/// Wiring of every net in the order given, with the label of each port on
/// its trunk; on failure, the index of the net that found no room
#[allow(clippy::type_complexity)]
fn wire(
    block: &Cell,
    pins: &[Pin],
    nets: &[String],
    bounds: Rect,
    clear: &[Rect],
) -> Result<(Vec<Shape>, Vec<(String, (Layer, Rect))>), (usize, String)> {
    let mut index = Index::new(block);
    for area in clear {
        index.keep_out(*area);
    }
    let mut wired: Vec<Shape> = Vec::new();
    let mut labels = Vec::new();
    for (position, net) in nets.iter().enumerate() {
        let mine: Vec<Pin> = pins.iter().filter(|p| &p.net == net).cloned().collect();
        let port = PORTS.contains(&net.as_str());
        let wiring = route_net(&mut index, net, &mine, bounds, port).map_err(|message| (position, message))?;
        if port {
            labels.push((net.clone(), wiring.label));
        }
        wired.extend(wiring.shapes);
    }
    Ok((wired, labels))
}

/// The whole block
pub fn cell() -> Result<Cell, String> {
    let all = groups();
    let mut block = Cell::new(NAME);
    block.ports = PORTS.map(String::from).to_vec();
    block.pin_layer = Some(Layer::Met5);
    let mut pins: Vec<Pin> = Vec::new();

    let mut rows: Vec<(Stack<Tile>, Packed)> = Vec::new();
    for specs in floorplan() {
        let mut row: Stack<Tile> = Vec::new();
        for column in &specs {
            let mut lines = Vec::new();
            for line in column {
                lines.push(line.iter().map(|spec| build_tile(spec, &all)).collect::<Result<Vec<_>, _>>()?);
            }
            row.push(lines);
        }
        let packed = pack(&row, |t| (t.keep.width(), t.keep.height()), tile_space);
        rows.push((row, packed));
    }

    // a row with a well keeps the well's space from the p-taps on every side
    let margin = |row: &Stack<Tile>| row.iter().flatten().flatten().map(Tile::tap_space).max().unwrap_or(0);
    let widest = rows.iter().map(|(row, packed)| packed.width + 2 * margin(row)).max().unwrap_or(0);

    // rows from the bottom up, each centred and standing on a p-tap row,
    // which for the lowest row is the outer ring
    let mut y = 0;
    let mut tap_rows: Vec<Nm> = Vec::new();
    let mut wells_below: Vec<Rect> = Vec::new();
    let mut clear: Vec<Rect> = Vec::new();
    for (r, (row, packed)) in rows.iter().enumerate() {
        if r > 0 {
            tap_rows.push(y);
            y += TAP_WIDTH;
        }
        let side = margin(row);
        let x0 = ((widest - packed.width) / 2 / GRID) * GRID;
        let placed: Vec<(&Tile, Rect)> = row
            .iter()
            .flatten()
            .flatten()
            .zip(packed.corners.iter().flatten().flatten())
            .map(|(tile, &(x, y))| (tile, Rect::new(x0 + x, y, x0 + x + tile.keep.width(), y + tile.keep.height())))
            .collect();

        // a well stands the well spacing above any well of the row below
        let mut bottom = y + side;
        for (tile, keep) in &placed {
            if tile.kind != MosKind::Pfet {
                continue;
            }
            for well in &wells_below {
                if well.x0 < keep.x1 + NWELL_SPACE && keep.x0 < well.x1 + NWELL_SPACE {
                    bottom = bottom.max(well.y1 + NWELL_SPACE - keep.y0);
                }
            }
        }
        let mut wells = Vec::new();
        for (tile, keep) in &placed {
            let keep = keep.translate(0, bottom);
            if tile.kind == MosKind::Pfet {
                wells.push(keep);
            }
            let (dx, dy) = (keep.x0 - tile.keep.x0, keep.y0 - tile.keep.y0);
            block.place(&tile.cell, dx, dy, "", &[]);
            pins.extend(tile.pins.iter().map(|p| Pin {
                rect: p.rect.translate(dx, dy),
                ..p.clone()
            }));
            clear.extend(tile.clear.iter().map(|r| r.translate(dx, dy)));
        }
        wells_below = wells;
        y = bottom + packed.height + side;
    }

    // the outer ring, and the tap rows between its sides
    let inside = Rect::new(0, 0, widest, y);
    let outer = GuardRing::new(RingKind::Ptap, inside, "vss").map_err(|e| e.to_string())?;
    outer.draw(&mut block);
    for &tap_y in &tap_rows {
        tap_row(&mut block, (inside.x0 - TAP_WIDTH, inside.x1 + TAP_WIDTH), tap_y, true, "vss");
    }
    pins.push(Pin {
        net: "vss".to_string(),
        layer: Layer::Met1,
        rect: outer.met1_sides()[1],
    });

    // a track that runs under a keep-out lands its stack beside it, at its
    // wider end first and at the other one if the net finds no room there
    let ends: Vec<Option<(Rect, Rect)>> = pins
        .iter()
        .map(|pin| {
            let area = clear.iter().find(|area| pin.rect.overlaps(area))?;
            let left = Rect::new(pin.rect.x0, pin.rect.y0, area.x0.max(pin.rect.x0), pin.rect.y1);
            let right = Rect::new(area.x1.min(pin.rect.x1), pin.rect.y0, pin.rect.x1, pin.rect.y1);
            Some(if left.width() >= right.width() { (left, right) } else { (right, left) })
        })
        .collect();
    let landed = |flipped: &[String]| -> Vec<Pin> {
        pins.iter()
            .zip(&ends)
            .map(|(pin, end)| match end {
                Some((wider, other)) => Pin {
                    rect: if flipped.contains(&pin.net) { *other } else { *wider },
                    ..pin.clone()
                },
                None => pin.clone(),
            })
            .collect()
    };

    // signal wiring over the tiles, the nets with most tracks first
    let bounds = outer.extent();
    let mut nets: Vec<String> = Vec::new();
    for pin in &pins {
        if !nets.contains(&pin.net) {
            nets.push(pin.net.clone());
        }
    }
    nets.sort_by_key(|net| std::cmp::Reverse(pins.iter().filter(|p| &p.net == net).count()));

    // A net that finds no room is wired first on the next try, so that the
    // nets drawn before it no longer stand in its way. When that runs out,
    // the tracks under a keep-out land at their other end, for one net and
    // then for more, until one choice of ends wires every net.
    let movable: Vec<&String> = nets
        .iter()
        .filter(|net| ends.iter().zip(&pins).any(|(end, pin)| end.is_some() && &pin.net == *net))
        .collect();
    let mut choices: Vec<u32> = (0..1u32 << movable.len()).collect();
    choices.sort_by_key(|mask| mask.count_ones());
    let mut first_error = None;
    let mut done = None;
    'choices: for mask in choices {
        let flipped: Vec<String> = movable
            .iter()
            .enumerate()
            .filter(|(i, _)| mask & (1 << i) != 0)
            .map(|(_, net)| (*net).clone())
            .collect();
        let landed_pins = landed(&flipped);
        let mut order = nets.clone();
        for _ in 0..=order.len() {
            match wire(&block, &landed_pins, &order, bounds, &clear) {
                Ok(wiring) => {
                    done = Some(wiring);
                    break 'choices;
                }
                Err((failed, message)) => {
                    first_error.get_or_insert(message);
                    let net = order.remove(failed);
                    order.insert(0, net);
                }
            }
        }
    }
    let Some((wired, labels)) = done else {
        return Err(first_error.unwrap_or_else(|| "no net to wire".to_string()));
    };
    for (net, (layer, rect)) in labels {
        block.add_pin(&net, layer, rect);
    }
    block.shapes.extend(wired);
    if let Some(area) = clear.iter().copied().reduce(|a, b| a.union(&b)) {
        let plate = shield(&block, area)?;
        block.shapes.extend(plate);
    }
    for port in PORTS {
        if !block.pins.iter().any(|p| p.net == port) {
            return Err(format!("port {port} has no pin"));
        }
    }
    block.normalize();
    Ok(block)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Area of the union of `rects`, in nm2
    fn union_area(rects: &[Rect]) -> i128 {
        let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
        xs.sort_unstable();
        xs.dedup();
        let mut area = 0i128;
        for pair in xs.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            let mut spans: Vec<(Nm, Nm)> = rects.iter().filter(|r| r.x0 <= a && b <= r.x1).map(|r| (r.y0, r.y1)).collect();
            spans.sort_unstable();
            let mut covered = 0i128;
            let mut reach = Nm::MIN;
            for (y0, y1) in spans {
                let start = y0.max(reach);
                if y1 > start {
                    covered += (y1 - start) as i128;
                }
                reach = reach.max(y1);
            }
            area += covered * (b - a) as i128;
        }
        area
    }

    /// Metal 1 to metal 5 of `net` over the channels of the device with gate
    /// `gate` and drain `drain`, in um2, each layer counted once. A device or
    /// net that the cell does not hold is an error.
    fn metal_over(cell: &Cell, (gate, drain): (&str, &str), net: &str) -> Result<f64, String> {
        let channels = channels_beside(cell, Some(gate), &[drain]);
        if channels.is_empty() {
            return Err(format!("no channel under {gate} beside a column of {drain}"));
        }
        if !cell.shapes.iter().any(|s| s.net.as_deref() == Some(net)) {
            return Err(format!("no shape of net {net}"));
        }
        let mut total = 0i128;
        for layer in [Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4, Layer::Met5] {
            let over: Vec<Rect> = cell
                .net_shapes(net, layer)
                .flat_map(|s| channels.iter().filter_map(move |c| s.rect.intersection(c)))
                .collect();
            total += union_area(&over);
        }
        Ok(total as f64 / 1e6)
    }

    /// True when two loads differ by at most `share` of the greater
    fn balanced(a: f64, b: f64, share: f64) -> bool {
        (a - b).abs() <= share * a.max(b)
    }

    /// Mean unit position of each device and its units in each row agree
    fn shares_centroid(array: &DeviceArray, a: char, b: char) -> bool {
        let spread = |letter: char| {
            let units = array.unit_positions(letter);
            let sum: usize = units.iter().map(|&(_, i)| i).sum();
            let per_row: Vec<usize> = (0..array.rows.len())
                .map(|r| units.iter().filter(|&&(row, _)| row == r).count())
                .collect();
            (units.len(), sum, per_row)
        };
        let (count_a, sum_a, rows_a) = spread(a);
        let (count_b, sum_b, rows_b) = spread(b);
        count_a > 0
            && count_b > 0
            && sum_a * count_b == sum_b * count_a
            && rows_a.iter().zip(&rows_b).all(|(x, y)| x * count_b == y * count_a)
    }

    #[test]
    fn matched_devices_share_a_centroid() {
        let all = groups();
        for prefix in ["sinks_", "bias_", "mirror_", "pair_", "tail_", "load_"] {
            let group = all.iter().find(|g| g.prefix == prefix).unwrap();
            assert!(shares_centroid(&group.array, 'A', 'B'), "{prefix}");
            assert!(group.array.unbroken(), "{prefix} breaks a row");
        }
    }

    #[test]
    fn a_centroid_apart_is_seen_in_both_orders() {
        let unit = unit(MosKind::Nfet, 1000, 500, 2);
        for rows in [["AABB"], ["BBAA"]] {
            let apart = array(unit, &rows, &[('A', "x", "y"), ('B', "z", "y")]);
            assert!(!shares_centroid(&apart, 'A', 'B'));
            assert!(!shares_centroid(&apart, 'B', 'A'));
        }
        let shared = array(unit, &["ABBA"], &[('A', "x", "y"), ('B', "z", "y")]);
        assert!(shares_centroid(&shared, 'B', 'A'));
    }

    #[test]
    fn block_has_its_ports_in_order_each_on_metal() {
        let block = cell().unwrap();
        assert_eq!(block.ports, PORTS.map(String::from).to_vec());
        for port in PORTS {
            let pin = block.pins.iter().find(|p| p.net == port).unwrap();
            assert_eq!(pin.layer, Layer::Met5, "{port}");
        }
        assert!(block.area_um2() <= 3000.0, "{}", block.area_um2());
    }

    #[test]
    fn every_group_is_placed_once() {
        let all = groups();
        let placed: Vec<&str> = floorplan()
            .iter()
            .flatten()
            .flatten()
            .flatten()
            .flat_map(|t| t.columns.iter().flatten().flatten().copied())
            .collect();
        for group in &all {
            assert_eq!(placed.iter().filter(|p| **p == group.prefix).count(), 1, "{}", group.prefix);
        }
        assert_eq!(placed.len(), all.len());
    }

    #[test]
    fn a_stack_keeps_the_greatest_space_its_neighbours_need() {
        // items are (width, height, space they ask of any neighbour)
        let stack: Stack<(Nm, Nm, Nm)> = vec![
            vec![vec![(100, 50, 10), (200, 80, 30)], vec![(150, 40, 10)]],
            vec![vec![(60, 200, 20)]],
        ];
        let packed = pack(&stack, |&(w, h, _)| (w, h), |a, b| a.2.max(b.2));
        let first = &packed.corners[0];
        assert_eq!(first[0], vec![(0, 0), (130, 0)]);
        // the second line stands on the taller item, the wider space of the two lines apart
        assert_eq!(first[1], vec![(0, 110)]);
        // the second column stands beside the wider line, 30 from it
        assert_eq!(packed.corners[1][0], vec![(360, 0)]);
        assert_eq!((packed.width, packed.height), (420, 200));
    }

    #[test]
    fn union_area_counts_overlaps_once() {
        let a = Rect::new(0, 0, 1000, 1000);
        let b = Rect::new(500, 500, 1500, 1500);
        assert_eq!(union_area(&[a, b]), 1_750_000);
        assert_eq!(union_area(&[b, a]), 1_750_000);
        assert_eq!(union_area(&[a, a]), 1_000_000);
        assert_eq!(union_area(&[]), 0);
    }

    /// Two fingers, the left one beside a column of d1 and the right one
    /// beside d2, with metal 3 of net w over 0.5 um of the left channel
    fn two_fingers(over_left: Nm) -> Cell {
        let mut cell = Cell::new("t");
        cell.draw(Layer::Diff, Rect::new(0, 0, 4000, 1000));
        cell.draw_net(Layer::Poly, Rect::new(1000, -200, 1500, 1200), "g");
        cell.draw_net(Layer::Poly, Rect::new(2500, -200, 3000, 1200), "g");
        cell.draw_net(Layer::Licon, Rect::new(775, 400, 945, 570), "d1");
        cell.draw_net(Layer::Licon, Rect::new(3055, 400, 3225, 570), "d2");
        // drawn twice, as overlapping pads are, and counted once
        cell.draw_net(Layer::Met3, Rect::new(1000, 0, 1000 + over_left, 1000), "w");
        cell.draw_net(Layer::Met3, Rect::new(1000, 0, 1000 + over_left, 1000), "w");
        cell
    }

    #[test]
    fn metal_is_counted_over_the_drain_own_channels_only() {
        let cell = two_fingers(500);
        assert!((metal_over(&cell, ("g", "d1"), "w").unwrap() - 0.5).abs() < 1e-9);
        assert_eq!(metal_over(&cell, ("g", "d2"), "w").unwrap(), 0.0);
        // metal past the channel edge is not counted
        let wide = two_fingers(800);
        assert!((metal_over(&wide, ("g", "d1"), "w").unwrap() - 0.5).abs() < 1e-9);
    }

    #[test]
    fn a_device_or_net_not_drawn_is_an_error() {
        let cell = two_fingers(500);
        assert!(metal_over(&cell, ("g", "d1"), "nonet").is_err());
        assert!(metal_over(&cell, ("g", "nodrain"), "w").is_err());
        assert!(metal_over(&cell, ("nogate", "d1"), "w").is_err());
        assert!(metal_over(&Cell::new("empty"), ("g", "d1"), "w").is_err());
    }

    #[test]
    fn balance_holds_up_to_its_share_in_both_orders() {
        assert!(balanced(1.0, 1.049, 0.05));
        assert!(balanced(1.049, 1.0, 0.05));
        assert!(!balanced(1.0, 1.06, 0.05));
        assert!(!balanced(1.06, 1.0, 0.05));
    }

    /// Metal 5 of another net, kept its space from the plate, stays off the
    /// channels of M14 and M15
    #[test]
    fn the_sinks_lie_under_a_vss_plate() {
        let block = cell().unwrap();
        let plates: Vec<Rect> = block
            .net_shapes("vss", Layer::Met5)
            .map(|s| s.rect.grow(MET5_SPACE))
            .collect();
        for drain in ["fp", "fn"] {
            let channels = channels_beside(&block, Some("ib1"), &[drain]);
            assert!(!channels.is_empty(), "no channel beside {drain}");
            for channel in channels {
                let covered: Vec<Rect> = plates.iter().filter_map(|p| p.intersection(&channel)).collect();
                assert_eq!(union_area(&covered), union_area(&[channel]), "{channel} beside {drain}");
            }
        }
    }

    /// A vss column of metal 4 and, above it, a met5 shape of net a over
    /// the band from y0 to y1
    fn under_plate(y0: Nm, y1: Nm) -> Cell {
        let mut cell = Cell::new("t");
        cell.draw_net(Layer::Met4, Rect::new(0, 0, 400, 20000), "vss");
        cell.draw_net(Layer::Met5, Rect::new(-5000, y0, 10000, y1), "a");
        cell
    }

    #[test]
    fn a_plate_keeps_clear_of_other_nets_or_is_refused() {
        let area = Rect::new(-3000, 2000, 3000, 8000);
        // metal 5 of another net above the area trims the plate
        let shapes = shield(&under_plate(9000, 10600), area).unwrap();
        let plate = shapes.iter().filter(|s| s.layer == Layer::Met5).map(|s| s.rect).max_by_key(|r| r.width()).unwrap();
        assert_eq!(plate.y1, 9000 - MET5_SPACE);
        assert!(shapes.iter().any(|s| s.layer == Layer::Via4));
        // squeezed under metal 5 width, or with no column to tie to
        assert!(shield(&under_plate(2000 + MET5_SPACE + MET5_WIDTH - 10, 20000), area).unwrap_err().contains("narrower"));
        let mut bare = under_plate(15000, 16600);
        bare.shapes.retain(|s| s.layer != Layer::Met4);
        assert!(shield(&bare, area).unwrap_err().contains("no metal 4 column"));
    }

    #[test]
    fn folding_nodes_see_the_same_metal_over_both_sinks() {
        let block = cell().unwrap();
        for net in ["fp", "fn"] {
            let m14 = metal_over(&block, ("ib1", "fp"), net).unwrap();
            let m15 = metal_over(&block, ("ib1", "fn"), net).unwrap();
            assert!(balanced(m14, m15, 0.05), "{net}: {m14} um2 over M14, {m15} um2 over M15");
        }
    }
}
