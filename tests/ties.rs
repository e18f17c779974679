use std::fs;

use stitchcells::connect::{nets, read_gds};
use stitchcells::emit::gds;
use stitchcells::prims::mos::{END_SD, INNER_SD, ONE_TIE_STRIP, TWO_TIE_STRIP};
use stitchcells::tech::Layer;
use stitchcells::{Mos, MosKind};

const W: i64 = 420;

fn mos(kind: MosKind, l: i64, fingers: u32) -> Mos {
    Mos::new(kind, W, l, fingers).unwrap()
}

/// Finger count of each strip, and the number of ties
fn layout(mos: &Mos) -> (Vec<u32>, usize) {
    let strips = mos.strips().iter().map(|s| s.fingers).collect();
    (strips, mos.tie_xs().len())
}

fn count(mos: &Mos, layer: Layer) -> usize {
    mos.cell().shapes.iter().filter(|s| s.layer == layer).count()
}

#[test]
fn one_tie_up_to_its_reach() {
    let at_reach = ONE_TIE_STRIP - 2 * END_SD;
    for kind in [MosKind::Nfet, MosKind::Pfet] {
        let held = mos(kind, at_reach, 1);
        assert_eq!(held.strip_length(1), ONE_TIE_STRIP);
        assert_eq!(layout(&held), (vec![1], 1));
        assert_eq!(count(&held, Layer::Met2), 0);

        // 5 nm longer takes a tie at the right end, joined on metal 2
        let past = mos(kind, at_reach + 5, 1);
        assert_eq!(layout(&past), (vec![1], 2));
        let ties = past.tie_xs();
        assert_eq!(ties[1], past.diff_length() + 270);
        assert_eq!((count(&past, Layer::Via1), count(&past, Layer::Met2)), (2, 1));
    }
}

#[test]
fn two_ties_up_to_their_reach() {
    let at_reach = (TWO_TIE_STRIP - 2 * END_SD - INNER_SD) / 2;
    for kind in [MosKind::Nfet, MosKind::Pfet] {
        let held = mos(kind, at_reach, 2);
        assert_eq!(held.strip_length(2), TWO_TIE_STRIP);
        assert_eq!(layout(&held), (vec![2], 2));

        // 5 nm longer is split, with a tie between the strips
        let past = mos(kind, at_reach + 5, 2);
        assert_eq!(layout(&past), (vec![1, 1], 3));
        assert_eq!((count(&past, Layer::Via1), count(&past, Layer::Met2)), (3, 1));
    }
}

#[test]
fn strips_share_fingers_evenly() {
    // at L = 2 um a strip holds at most 12 fingers
    let most = (TWO_TIE_STRIP - 2 * END_SD + INNER_SD) / (2000 + INNER_SD);
    assert_eq!(most, 12);
    assert_eq!(layout(&mos(MosKind::Nfet, 2000, 12)).0, vec![12]);
    assert_eq!(layout(&mos(MosKind::Nfet, 2000, 13)).0, vec![7, 6]);
    assert_eq!(layout(&mos(MosKind::Nfet, 2000, 25)), (vec![9, 8, 8], 4));
    for strip in mos(MosKind::Pfet, 2000, 25).strips() {
        assert!(strip.length <= TWO_TIE_STRIP, "{strip:?}");
    }
}

#[test]
fn gate_longer_than_two_ties_reach_has_a_strip_each() {
    let l = TWO_TIE_STRIP;
    assert_eq!(layout(&mos(MosKind::Nfet, l, 1)), (vec![1], 2));
    assert_eq!(layout(&mos(MosKind::Nfet, l, 3)), (vec![1, 1, 1], 4));
}

#[test]
fn untied_transistor_keeps_one_strip() {
    let untied = mos(MosKind::Nfet, 2000, 25).without_body_tie();
    assert_eq!(layout(&untied), (vec![25], 0));
    assert_eq!(count(&untied, Layer::Tap), 0);
    assert!(untied.name().ends_with("_notie"), "{}", untied.name());
}

#[test]
fn pfet_well_is_never_narrower_than_nwell_1() {
    // the well around the strip and its tie is W + 0.36 um before it is grown
    for (w, height) in [(420, 840), (475, 840), (480, 840), (485, 845)] {
        let cell = Mos::new(MosKind::Pfet, w, 150, 1).unwrap().cell();
        let well = cell.bbox_of(&[Layer::Nwell]).unwrap();
        assert_eq!(well.height(), height, "W = {w} nm");
    }
}

#[test]
fn every_tie_reads_back_as_the_body_net() {
    let device = mos(MosKind::Nfet, 2000, 14);
    assert_eq!(layout(&device).1, 3);
    let mut cell = device.cell();
    cell.normalize();
    let dir = std::env::temp_dir().join(format!("stitchcells-ties-{}", std::process::id()));
    fs::create_dir_all(&dir).unwrap();
    let path = dir.join("ties.gds");
    gds::write(&cell, &path).unwrap();
    let read = read_gds(&path).unwrap();
    let _ = fs::remove_dir_all(&dir);

    let net_of = nets(&read);
    let net_at = |layer: Layer, x: i64, y: i64| {
        read.shapes
            .iter()
            .zip(&net_of)
            .find(|((l, r), _)| *l == layer && r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
            .and_then(|(_, net)| *net)
            .unwrap_or_else(|| panic!("no {layer:?} at ({x}, {y})"))
    };
    let label = |name: &str| read.labels.iter().find(|l| l.text == name).unwrap();
    let body = net_at(Layer::Met1, label("b").x, label("b").y);

    let taps: Vec<_> = read.shapes.iter().zip(&net_of).filter(|((l, _), _)| *l == Layer::Tap).collect();
    assert_eq!(taps.len(), 3);
    for ((_, rect), net) in taps {
        assert_eq!(*net, Some(body), "tap at {rect}");
    }
    for port in ["s", "d", "g"] {
        assert_ne!(net_at(Layer::Met1, label(port).x, label(port).y), body, "{port}");
    }
}

#[test]
fn ring_replaces_the_ties_of_a_long_strip() {
    let long = Mos::new(MosKind::Pfet, 5000, 2000, 8).unwrap();
    assert_eq!(layout(&long), (vec![8], 2));
    let ringed = stitchcells::sweep::mos_in_rings(&long);
    let taps = ringed.shapes.iter().filter(|s| s.layer == Layer::Tap);
    // four sides of the n-tap ring and four of the outer p-tap ring
    assert_eq!(taps.count(), 8);
    assert_eq!(ringed.net_shapes("b", Layer::Met2).count(), 0);
}
