use stitchcells::sweep;
use stitchcells::{Mos, MosKind};

// rule values in nm
const LICON: i64 = 170; // licon.1
const DIFF_ENC_LICON: i64 = 40; // licon.5a
const DIFF_ENC_LICON_END: i64 = 60; // licon.5c
const LICON_GATE_SPACE: i64 = 55; // licon.11
const POLY_LICON_DIFF_SPACE: i64 = 190; // licon.14
const POLY_LICON_PSDM_SPACE: i64 = 110; // licon.9
const NPC_ENC_LICON: i64 = 100; // cifoutput NPC
const DIFF_SPACE: i64 = 270; // difftap.3
const IMPLANT_ENC_DIFF: i64 = 125; // nsd.5a, psd.5a
const MCON: i64 = 170; // ct.1
const MET1_ENC_MCON: i64 = 30; // m1.4
const MET1_ENC_MCON_END: i64 = 60; // m1.5
const MET1_SPACE: i64 = 140; // m1.2

const W: i64 = 420;
const L: i64 = 150;

/// Tap strip and metal 1 strap width
const TAP: i64 = DIFF_ENC_LICON_END + LICON + DIFF_ENC_LICON_END;
const STRAP: i64 = MET1_ENC_MCON_END + MCON + MET1_ENC_MCON_END;

/// Diffusion beyond the outer gate and between two gates
const END_SD: i64 = LICON_GATE_SPACE + LICON + DIFF_ENC_LICON;
const INNER_SD: i64 = LICON_GATE_SPACE + LICON + LICON_GATE_SPACE;

fn diffusion(fingers: i64) -> i64 {
    2 * END_SD + fingers * L + (fingers - 1) * INNER_SD
}

/// Lowest metal 1, the source strap, below the diffusion's lower edge.
/// A 0.42 um finger holds one contact, centred between its licon.5c ends.
fn source_strap_depth() -> i64 {
    let contact_y0 = (W - LICON) / 2;
    let column_y0 = contact_y0 - MET1_ENC_MCON_END;
    -(column_y0 - MET1_SPACE - STRAP)
}

/// Top of the gate contact above the diffusion's lower edge. It sits over
/// the first source column, licon.14 above the strip.
fn gate_contact_top() -> i64 {
    W + POLY_LICON_DIFF_SPACE + LICON
}

fn assert_area(actual_um2: f64, width: i64, height: i64) {
    let expected_um2 = (width * height) as f64 * 1e-6;
    assert!(
        (actual_um2 - expected_um2).abs() < 1e-9,
        "area {actual_um2} um2, hand value {expected_um2} um2 ({width} x {height} nm)"
    );
}

#[test]
fn nfet_two_fingers() {
    let mos = Mos::new(MosKind::Nfet, W, L, 2).unwrap();

    // tie implant, tap, tap to diffusion, diffusion, device implant
    let width = IMPLANT_ENC_DIFF + TAP + DIFF_SPACE + diffusion(2) + IMPLANT_ENC_DIFF;
    assert_eq!(width, 125 + 290 + 270 + 1110 + 125);

    // source strap below to the NPC over the gate contact above
    let height = source_strap_depth() + gate_contact_top() + NPC_ENC_LICON;
    assert_eq!(height, 365 + 780 + 100);

    assert_area(mos.area_um2(), width, height);
}

#[test]
fn nfet_one_finger_in_its_ring() {
    let cell = sweep::cells()
        .into_iter()
        .find(|c| c.name == "nfet_w420_l150_f1_ring")
        .expect("the sweep has nfet_w420_l150_f1_ring");

    // ring inner box: diffusion spacing each side of the strip, which has
    // no tie of its own inside the ring
    let inner_width = DIFF_SPACE + diffusion(1) + DIFF_SPACE;

    // metal 1 of the ring is centred on its tap, and the ring's psdm reaches
    // 125 inside its tap, where a poly contact keeps 110 from it
    let ring_met1_inset = (TAP - (LICON + 2 * MET1_ENC_MCON)) / 2;
    let contact_keep = POLY_LICON_PSDM_SPACE + IMPLANT_ENC_DIFF;
    let inner_height = (source_strap_depth() + MET1_SPACE - ring_met1_inset)
        + (gate_contact_top() + contact_keep);

    // tap and its implant on both sides
    let ring = 2 * (TAP + IMPLANT_ENC_DIFF);
    assert_eq!((inner_width, inner_height, ring), (1220, 1490, 830));

    assert_area(cell.area_um2(), inner_width + ring, inner_height + ring);
}

#[test]
fn nfet_mirror_one_to_two_in_its_ring() {
    let mirror = sweep::mirrors()
        .into_iter()
        .find(|m| m.name() == "mirror_nfet_w420_l150_f2_1to2_cc")
        .expect("the sweep has the 1:2 common-centroid nfet mirror");

    // BAB of two-finger units and a dummy at each end: eight fingers
    let inner_width = DIFF_SPACE + diffusion(8) + DIFF_SPACE;

    // The poly contacts set the height. The dummies' gate contacts sit
    // licon.14 below the strip, and the one gate level sits above it where
    // its local interconnect keeps li.3 (0.17 um) from the columns', which
    // end 0.085 um above the top diffusion licon (0.295 um). Each keeps the
    // ring at licon.9 plus psd.5a, as in the ringed transistor.
    let li_space = 170;
    let li_enc_licon = 80;
    let level = (W - (W - LICON) / 2) + (li_enc_licon + 5) + li_space + li_enc_licon;
    assert_eq!(level, 630);
    let bottom = POLY_LICON_DIFF_SPACE + LICON;
    let top = level + LICON;
    let contact_keep = POLY_LICON_PSDM_SPACE + IMPLANT_ENC_DIFF;
    let inner_height = bottom + top + 2 * contact_keep;

    let ring = 2 * (TAP + IMPLANT_ENC_DIFF);
    assert_eq!((inner_width, inner_height, ring), (4230, 1630, 830));

    assert_area(mirror.area_um2(), inner_width + ring, inner_height + ring);
}
