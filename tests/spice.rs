use std::fs;
use std::path::Path;

use stitchcells::emit::spice;
use stitchcells::sweep;

#[test]
fn two_finger_nfet_matches_case() {
    let cell = sweep::cells()
        .into_iter()
        .find(|c| c.name == "nfet_w420_l150_f2_ring")
        .expect("the sweep has nfet_w420_l150_f2_ring");
    let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/nfet_w420_l150_f2_ring.spice");
    let expected = fs::read_to_string(case).unwrap();
    assert_eq!(spice::to_string(&cell), expected);
}

#[test]
fn no_multiplier_in_any_sweep_cell() {
    for cell in sweep::cells() {
        let text = spice::to_string(&cell);
        for line in text.lines() {
            assert!(!line.to_lowercase().contains("m="), "{}: {line}", cell.name);
        }
    }
}
