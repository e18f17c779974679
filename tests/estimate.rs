use std::path::PathBuf;
use std::process::{Command, Output};

use stitchcells::{ArrayDevice, DeviceArray, Mos, MosKind};

// rule values in nm
const LICON: i64 = 170; // licon.1
const DIFF_ENC_LICON_END: i64 = 60; // licon.5c
const IMPLANT_ENC_DIFF: i64 = 125; // psd.5a

fn estimate(case: &str) -> Output {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/estimate").join(case);
    Command::new(env!("CARGO_BIN_EXE_stitchcells"))
        .arg("estimate")
        .arg(path)
        .output()
        .expect("the binary starts")
}

/// The figure on the line that starts with `label`
fn figure(stdout: &str, label: &str) -> f64 {
    let line = stdout
        .lines()
        .find(|line| line.starts_with(label))
        .unwrap_or_else(|| panic!("no line '{label}' in\n{stdout}"));
    line[label.len()..].split_whitespace().next().unwrap().parse().unwrap()
}

/// The area column of a group's line: name, devices, width, height, area
fn group_area(stdout: &str, name: &str) -> f64 {
    let line = stdout
        .lines()
        .find(|line| line.split_whitespace().next() == Some(name))
        .unwrap_or_else(|| panic!("no group '{name}' in\n{stdout}"));
    line.split_whitespace().nth(4).unwrap().parse().unwrap()
}

fn own(letters: &str) -> Vec<ArrayDevice> {
    letters.chars().map(ArrayDevice::own).collect()
}

#[test]
fn two_groups_by_hand() {
    let output = estimate("two_groups.toml");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);

    // the same arrays, drawn by the library
    let sinks = Mos::new(MosKind::Nfet, 4000, 2000, 2).unwrap();
    let sinks = DeviceArray::new(sinks, &["ABBA", "BAAB"], own("AB"), 1).unwrap();
    let tail = Mos::new(MosKind::Pfet, 2500, 1000, 4).unwrap();
    let tail = DeviceArray::new(tail, &["A"], own("A"), 2).unwrap();
    let sum = sinks.area_um2() + tail.area_um2();
    for (name, array) in [("sinks", &sinks), ("tail", &tail)] {
        assert!((group_area(&stdout, name) - array.area_um2()).abs() < 0.001, "{name}\n{stdout}");
    }

    // outer ring: tap and its implant on each side of the square, whose
    // side is rounded up to the 5 nm grid
    let placed = 1.25 * sum;
    let side = ((placed.sqrt() * 1000.0 / 5.0).ceil() * 5.0) as i64;
    let band = LICON + 2 * DIFF_ENC_LICON_END + IMPLANT_ENC_DIFF;
    assert_eq!(band, 415);
    let ring = ((side + 2 * band).pow(2) - side.pow(2)) as f64 * 1e-6;

    let expected = placed + ring;
    let printed = figure(&stdout, "estimate ");
    assert!((printed - expected).abs() < 0.01, "estimate {printed} um2, hand value {expected} um2\n{stdout}");

    // 8 units of 2 fingers of 4 x 2 um, 1 unit of 4 fingers of 2.5 x 1 um,
    // and 4 dummies in each array
    assert_eq!(figure(&stdout, "gate area"), 8.0 * 2.0 * 8.0 + 4.0 * 2.5);
    assert!(stdout.contains("(dummies 42.000 um2 more)"), "{stdout}");
}

#[test]
fn refused_files() {
    for (case, message) in [
        ("no_routing.toml", "routing is missing"),
        ("negative_routing.toml", "routing -0.01 is not a fraction of zero or more"),
        ("unknown_key.toml", "unknown field `dummy`"),
        ("device_twice.toml", "device 'M15' is named in group 'sinks' and again in group 'tail'"),
        ("narrow_finger.toml", "group 'sinks': w: 0.415 um is below the nfet_01v8 finger width minimum"),
        ("no_dummies.toml", "group 'tail': dummies: 0: every strip end needs a dummy"),
        ("nokit.toml", "group 'tail': kind 'nokit' is neither nfet nor pfet"),
        ("garbled.toml", "not a floorplan file"),
        ("absent.toml", "no such file"),
    ] {
        let output = estimate(case);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{case}: {stderr}");
        assert!(stderr.contains(message), "{case}: {stderr}");
        assert!(output.stdout.is_empty(), "{case}");
    }
}

#[test]
fn shared_ring_by_hand() {
    use stitchcells::prims::guard_ring::{clearance, GuardRing, RingKind};
    use stitchcells::geom::Rect;

    let output = estimate("shared_ring.toml");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);

    let load = DeviceArray::new(Mos::new(MosKind::Pfet, 2000, 1000, 2).unwrap(), &["AB"], own("AB"), 1).unwrap();
    let source = DeviceArray::new(Mos::new(MosKind::Pfet, 3000, 2000, 1).unwrap(), &["A"], own("A"), 1).unwrap();
    let pair = DeviceArray::new(Mos::new(MosKind::Nfet, 2000, 500, 2).unwrap(), &["AB"], own("AB"), 1).unwrap();
    let boxes: Vec<Rect> = [&load, &source, &pair].iter().map(|a| clearance(&a.core())).collect();

    // each group counts its clearance box only
    for (name, bbox) in ["load", "source", "pair"].iter().zip(&boxes) {
        let area = bbox.area() as f64 * 1e-6;
        assert!((group_area(&stdout, name) - area).abs() < 0.001, "{name}\n{stdout}");
    }

    // one n-tap ring around the two pfet boxes side by side, none for the nfet pair
    let inner = Rect::new(0, 0, boxes[0].width() + boxes[1].width(), boxes[0].height().max(boxes[1].height()));
    let ring = GuardRing::new(RingKind::Ntap, inner, "b").unwrap();
    let ring_um2 = ring.area_um2() - inner.area() as f64 * 1e-6;
    let groups: f64 = boxes.iter().map(|b| b.area() as f64 * 1e-6).sum();
    let sum = figure(&stdout, "sum of groups");
    assert!((sum - (groups + ring_um2)).abs() < 0.01, "sum {sum}, hand {}\n{stdout}", groups + ring_um2);
    assert!(stdout.contains("ring vdd around 2 groups"), "{stdout}");

    // drawn alone, each would be larger than its box inside a shared ring
    assert!(load.area_um2() > boxes[0].area() as f64 * 1e-6);
    assert!(pair.area_um2() > boxes[2].area() as f64 * 1e-6);
}

#[test]
fn refused_rings() {
    for (case, message) in [
        ("outer_pfet.toml", "group 'load': a pfet group needs an n-tap ring"),
        ("mixed_ring.toml", "ring 'vdd' holds both nfet and pfet groups"),
    ] {
        let output = estimate(case);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{case}: {stderr}");
        assert!(stderr.contains(message), "{case}: {stderr}");
    }
}
