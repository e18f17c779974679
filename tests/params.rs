use stitchcells::geom::Rect;
use stitchcells::prims::guard_ring::INNER_MIN;
use stitchcells::{GuardRing, Mos, MosKind, ParamError, RingKind};

fn refused(kind: MosKind, w: i64, l: i64, fingers: u32) -> ParamError {
    Mos::new(kind, w, l, fingers).expect_err("parameters past the limit")
}

#[test]
fn width_limit() {
    for kind in [MosKind::Nfet, MosKind::Pfet] {
        let err = refused(kind, 415, 150, 1);
        assert_eq!(err.param, "w");
        assert!(err.message.contains("0.42"), "{err}");
        assert!(Mos::new(kind, 420, 150, 1).is_ok());
    }
}

#[test]
fn length_limit() {
    for kind in [MosKind::Nfet, MosKind::Pfet] {
        let err = refused(kind, 420, 145, 1);
        assert_eq!(err.param, "l");
        assert!(err.message.contains("0.15"), "{err}");
        assert!(Mos::new(kind, 420, 150, 1).is_ok());
    }
}

#[test]
fn finger_limit() {
    for kind in [MosKind::Nfet, MosKind::Pfet] {
        let err = refused(kind, 420, 150, 0);
        assert_eq!(err.param, "fingers");
        assert!(err.message.contains("at least 1"), "{err}");
        assert!(Mos::new(kind, 420, 150, 1).is_ok());
    }
}

#[test]
fn lengths_off_grid() {
    let err = refused(MosKind::Nfet, 423, 150, 1);
    assert_eq!(err.param, "w");
    assert!(err.message.contains("5 nm"), "{err}");

    let err = refused(MosKind::Pfet, 420, 152, 1);
    assert_eq!(err.param, "l");
    assert!(err.message.contains("5 nm"), "{err}");
}

#[test]
fn guard_ring_inner_box() {
    // inner.x0 at 2 nm is off the grid
    let err = GuardRing::new(RingKind::Ptap, Rect::new(2, 0, 2002, 2000), "vss").unwrap_err();
    assert_eq!(err.param, "inner");
    assert!(err.message.contains("5 nm"), "{err}");

    // the least side is nsdm.2 380 plus nsd.5a 125 on each side
    let small = INNER_MIN - 5;
    let err = GuardRing::new(RingKind::Ptap, Rect::new(0, 0, small, 2000), "vss").unwrap_err();
    assert_eq!(err.param, "inner width");
    assert!(err.message.contains("0.63"), "{err}");
    let err = GuardRing::new(RingKind::Ntap, Rect::new(0, 0, 2000, small), "vdd").unwrap_err();
    assert_eq!(err.param, "inner height");

    let least = Rect::new(0, 0, INNER_MIN, INNER_MIN);
    assert!(GuardRing::new(RingKind::Ptap, least, "vss").is_ok());
    assert!(GuardRing::new(RingKind::Ntap, least, "vdd").is_ok());
}
