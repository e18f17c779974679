//! The CCCDTA block. Every group of devices that shares a source is one
//! device array, with dummies at each strip end and its matched devices in
//! common-centroid or interdigitated order. Arrays of one body sit in one
//! tile inside the ring of their kind (a pfet tile also in a p-tap ring),
//! tiles stand in rows inside one p-tap ring around the whole, and the
//! p-tap rings are joined on metal 1 across the gaps between them. Signals
//! rise from their tracks to metal 4 columns and metal 5 trunks over the
//! tiles.
//!
//! The devices and nets are declared here apart from the netlist of record,
//! so that LVS compares two descriptions.

use crate::blocks::wire::{route_net, Index, Pin};
use crate::cell::{Cell, MosKind, Shape};
use crate::geom::{Nm, Rect};
use crate::prims::array::{ArrayDevice, DeviceArray, SOURCE};
use crate::prims::guard_ring::{clearance, GuardRing, RingKind};
use crate::prims::mos::Mos;
use crate::tech::*;

pub const NAME: &str = "cccdta";
pub const PORTS: [&str; 9] = ["p", "n", "z", "x", "vref", "ib1", "ib2", "vdd", "vss"];

/// Space between the cores of one tile
const CORE_GAP: Nm = 400;
/// Space between the outer edges of two tiles, wide enough for the implant
/// spacing of their p-tap rings
const TILE_GAP: Nm = 400;
/// Widest gap that a metal 1 join of two p-tap rings crosses
const JOIN_REACH: Nm = 2_000;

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
    DeviceArray::new(unit, rows, devices, 1).expect("block arrays are legal")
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

/// Arrays of one body inside the ring of their kind, left to right
struct TileSpec {
    kind: MosKind,
    body: &'static str,
    cores: &'static [&'static str],
}

/// Rows of tiles from the bottom of the block up
fn floorplan() -> Vec<Vec<TileSpec>> {
    use MosKind::{Nfet, Pfet};
    vec![
        vec![TileSpec { kind: Nfet, body: "vss", cores: &["sinks_"] }],
        vec![
            TileSpec { kind: Pfet, body: "vdd", cores: &["mirror_", "load_"] },
            TileSpec { kind: Pfet, body: "m16d", cores: &["m26_"] },
            TileSpec { kind: Nfet, body: "vss", cores: &["tail_", "pair_"] },
        ],
        vec![
            TileSpec { kind: Pfet, body: "vdd", cores: &["bias_", "m29_"] },
            TileSpec { kind: Pfet, body: "m17d", cores: &["m20_"] },
            TileSpec { kind: Nfet, body: "vss", cores: &["m28_"] },
        ],
        vec![
            TileSpec { kind: Nfet, body: "vss", cores: &["m12_", "m11_"] },
            TileSpec { kind: Pfet, body: "p", cores: &["cgp_"] },
            TileSpec { kind: Pfet, body: "n", cores: &["cgn_"] },
        ],
    ]
}

/// A tile as drawn, in its own frame
struct Tile {
    cell: Cell,
    pins: Vec<Pin>,
    /// Metal 1 sides of its outer p-tap ring
    vss_sides: [Rect; 4],
    /// Everything it draws, wells and implants included
    extent: Rect,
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

fn build_tile(spec: &TileSpec, all: &[Group]) -> Result<Tile, String> {
    let mut cell = Cell::new("tile");
    let mut pins: Vec<Pin> = Vec::new();
    let mut straps: Vec<Rect> = Vec::new();
    let mut x = 0;
    for name in spec.cores {
        let group = all
            .iter()
            .find(|g| g.prefix == *name)
            .ok_or_else(|| format!("no group {name}"))?;
        let core = group.array.core();
        let bbox = core.bbox().ok_or("an empty core")?;
        let (dx, dy) = (x - bbox.x0, -bbox.y0);
        let map = rename_map(group, spec.body);
        let nets: Vec<(String, String)> = core.ports.iter().map(|p| (p.clone(), block_net(p, &map))).collect();
        let nets: Vec<(&str, &str)> = nets.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
        cell.place(&core, dx, dy, group.prefix, &nets);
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
        x += bbox.width() + CORE_GAP;
    }

    let ring_kind = match spec.kind {
        MosKind::Nfet => RingKind::Ptap,
        MosKind::Pfet => RingKind::Ntap,
    };
    let ring = GuardRing::new(ring_kind, clearance(&cell), spec.body).map_err(|e| e.to_string())?;
    // a strap that reaches its ring needs no wiring of its own, but one of
    // them carries the ring's net to the other tiles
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
    let outer = match spec.kind {
        MosKind::Nfet => ring,
        MosKind::Pfet => {
            let outer = GuardRing::new(RingKind::Ptap, ring.extent().grow(PTAP_NWELL_SPACE), "vss")
                .map_err(|e| e.to_string())?;
            outer.draw(&mut cell);
            outer
        }
    };
    Ok(Tile {
        extent: cell.bbox().ok_or("an empty tile")?,
        vss_sides: outer.met1_sides(),
        cell,
        pins,
    })
}

/// Metal 1 across the gap between two facing sides of p-tap rings, over the
/// length they share
fn join_sides(a: &Rect, b: &Rect) -> Option<Rect> {
    let vertical = a.height() > a.width() && b.height() > b.width();
    let horizontal = a.width() > a.height() && b.width() > b.height();
    let least = 1_000;
    if vertical {
        let (left, right) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
        let gap = right.x0 - left.x1;
        let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
        if gap > 0 && gap <= JOIN_REACH && y1 - y0 >= least {
            return Some(Rect::new(left.x1, y0, right.x0, y1));
        }
    }
    if horizontal {
        let (low, high) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
        let gap = high.y0 - low.y1;
        let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
        if gap > 0 && gap <= JOIN_REACH && x1 - x0 >= least {
            return Some(Rect::new(x0, low.y1, x1, high.y0));
        }
    }
    None
}

/// Wiring of every net in the order given, with the label of each port on
/// its trunk; on failure, the index of the net that found no room
#[allow(clippy::type_complexity)]
fn wire(
    block: &Cell,
    pins: &[Pin],
    nets: &[String],
    bounds: Rect,
) -> Result<(Vec<Shape>, Vec<(String, (Layer, Rect))>), (usize, String)> {
    let mut index = Index::new(block);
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
    let mut sides: Vec<(usize, Rect)> = Vec::new();

    // rows of tiles, each row centred over the widest
    let mut rows: Vec<Vec<Tile>> = Vec::new();
    for specs in floorplan() {
        let mut row = Vec::new();
        for spec in &specs {
            row.push(build_tile(spec, &all)?);
        }
        rows.push(row);
    }
    let row_width = |row: &[Tile]| -> Nm {
        row.iter().map(|t| t.extent.width()).sum::<Nm>() + TILE_GAP * (row.len() as Nm - 1)
    };
    let widest = rows.iter().map(|r| row_width(r)).max().unwrap_or(0);
    let mut y = 0;
    for row in &rows {
        let height = row.iter().map(|t| t.extent.height()).max().unwrap_or(0);
        let mut x = ((widest - row_width(row)) / 2 / GRID) * GRID;
        for tile in row {
            let (dx, dy) = (x - tile.extent.x0, y - tile.extent.y0);
            block.place(&tile.cell, dx, dy, "", &[]);
            pins.extend(tile.pins.iter().map(|p| Pin {
                rect: p.rect.translate(dx, dy),
                ..p.clone()
            }));
            let ring = sides.len();
            sides.extend(tile.vss_sides.iter().map(|s| (ring, s.translate(dx, dy))));
            x += tile.extent.width() + TILE_GAP;
        }
        y += height + TILE_GAP;
    }

    // the outer ring, and metal 1 across every gap between p-tap rings
    let inside = block.bbox().ok_or("an empty block")?.grow(TILE_GAP + IMPLANT_ENC_DIFF);
    let outer = GuardRing::new(RingKind::Ptap, inside, "vss").map_err(|e| e.to_string())?;
    outer.draw(&mut block);
    let ring = sides.len();
    sides.extend(outer.met1_sides().map(|s| (ring, s)));
    for (i, (ring_a, a)) in sides.iter().enumerate() {
        for (ring_b, b) in &sides[i + 1..] {
            if ring_a == ring_b {
                continue;
            }
            if let Some(join) = join_sides(a, b) {
                block.draw_net(Layer::Met1, join, "vss");
            }
        }
    }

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
    // nets drawn before it no longer stand in its way
    let mut tries = 0;
    let (wired, labels) = loop {
        match wire(&block, &pins, &nets, bounds) {
            Ok(done) => break done,
            Err((failed, message)) => {
                tries += 1;
                if tries > nets.len() {
                    return Err(message);
                }
                let net = nets.remove(failed);
                nets.insert(0, net);
            }
        }
    };
    for (net, (layer, rect)) in labels {
        block.add_pin(&net, layer, rect);
    }
    block.shapes.extend(wired);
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
        let placed: Vec<&str> = floorplan().iter().flatten().flat_map(|t| t.cores.iter().copied()).collect();
        for group in &all {
            assert_eq!(placed.iter().filter(|p| **p == group.prefix).count(), 1, "{}", group.prefix);
        }
        assert_eq!(placed.len(), all.len());
    }

    #[test]
    fn joins_cross_only_short_gaps_between_facing_sides() {
        let a = Rect::new(0, 0, 230, 5000);
        let b = Rect::new(1000, 2000, 1230, 9000);
        assert_eq!(join_sides(&a, &b), Some(Rect::new(230, 2000, 1000, 5000)));
        assert_eq!(join_sides(&b, &a), Some(Rect::new(230, 2000, 1000, 5000)));
        let far = Rect::new(3000, 0, 3230, 5000);
        assert_eq!(join_sides(&a, &far), None);
        let short = Rect::new(1000, 4500, 1230, 9000);
        assert_eq!(join_sides(&a, &short), None);
    }
}
