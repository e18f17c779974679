use std::fs;
use std::path::PathBuf;

use stitchcells::cell::Cell;
use stitchcells::connect::{check_single_net, read_gds};
use stitchcells::emit::gds;
use stitchcells::geom::Rect;
use stitchcells::prims::guard_ring::INNER_MIN;
use stitchcells::sweep::ring_alone;
use stitchcells::tech::Layer;
use stitchcells::RingKind;

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("stitchcells-ring-net-{}", std::process::id()));
    fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

fn written(cell: &Cell, name: &str) -> PathBuf {
    let path = scratch(name);
    gds::write(cell, &path).unwrap();
    path
}

fn port_of(cell: &Cell) -> String {
    cell.ports[0].clone()
}

const SIDE: i64 = 2000;

#[test]
fn ring_alone_is_one_net() {
    for kind in [RingKind::Ptap, RingKind::Ntap] {
        for side in [SIDE, INNER_MIN] {
            let cell = ring_alone(kind, side);
            let layout = read_gds(&written(&cell, &format!("{}.gds", cell.name))).unwrap();
            assert_eq!(check_single_net(&layout, &port_of(&cell)), Ok(()), "{}", cell.name);
        }
    }
}

#[test]
fn isolated_metal_is_a_second_net() {
    let mut cell = ring_alone(RingKind::Ptap, SIDE);
    cell.draw(Layer::Met1, Rect::new(1000, 1000, 1300, 1300));
    let layout = read_gds(&written(&cell, "isolated.gds")).unwrap();
    let error = check_single_net(&layout, &port_of(&cell)).unwrap_err();
    assert!(error.contains("2 separate nets"), "{error}");
}

#[test]
fn label_off_the_metal_fails() {
    let mut cell = ring_alone(RingKind::Ntap, SIDE);
    cell.pins[0].rect = Rect::new(1000, 1000, 1100, 1100);
    let layout = read_gds(&written(&cell, "label.gds")).unwrap();
    let error = check_single_net(&layout, &port_of(&cell)).unwrap_err();
    assert!(error.contains("not on metal 1"), "{error}");
}

#[test]
fn missing_label_fails() {
    let cell = ring_alone(RingKind::Ptap, SIDE);
    let layout = read_gds(&written(&cell, "unlabelled.gds")).unwrap();
    let error = check_single_net(&layout, "nolabel").unwrap_err();
    assert!(error.contains("no label"), "{error}");
}

#[test]
fn cut_off_its_layers_fails() {
    let mut cell = ring_alone(RingKind::Ptap, SIDE);
    let met1 = cell.shapes.iter().find(|s| s.layer == Layer::Met1).unwrap().rect;
    cell.draw(Layer::Mcon, Rect::at(met1.x0, met1.y0, 170, 170).translate(0, -400));
    let layout = read_gds(&written(&cell, "cut.gds")).unwrap();
    assert!(check_single_net(&layout, &port_of(&cell)).is_err());
}

#[test]
fn missing_or_garbled_gds_fails() {
    let missing = scratch("absent.gds");
    assert!(read_gds(&missing).unwrap_err().contains("cannot read GDS"));

    let garbled = scratch("garbled.gds");
    fs::write(&garbled, b"not a stream file at all").unwrap();
    assert!(read_gds(&garbled).unwrap_err().contains("cannot read GDS"));
}
