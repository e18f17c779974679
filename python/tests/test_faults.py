import struct
from pathlib import Path

import pytest

from stitchcells_faults import FaultError, apply_patch, boundaries, build_views, tracked_copy

REPO = Path(__file__).resolve().parents[2]
FAULTS = REPO / "tests" / "faults"
# One target folder per variant, kept under build/ so that the crates compile
# once. A shared folder rebuilt nothing for the second copy, because cargo's
# fingerprint lists the first copy's files and found them unchanged.
TARGET = REPO / "build" / "fault-target"


@pytest.fixture(scope="module")
def clean_and_cut(tmp_path_factory):
    """Views of the clean sources and of the sources with the poly spacing cut."""
    views = {}
    for name, patch in [("clean", None), ("cut", FAULTS / "poly_spacing_cut.patch")]:
        folder = tracked_copy(REPO, tmp_path_factory.mktemp(name))
        if patch:
            apply_patch(patch, folder)
        views[name] = build_views(folder, folder / "views", TARGET / name)
    return views


def test_every_fault_patch_says_what_it_is_and_applies(tmp_path):
    patches = sorted(FAULTS.glob("*.patch"))
    assert len(patches) == 12
    for patch in patches:
        apply_patch(patch, tracked_copy(REPO, tmp_path / patch.stem))


def test_poly_spacing_cut_moves_the_pairs_arrays_and_block(clean_and_cut):
    clean, cut = clean_and_cut["clean"], clean_and_cut["cut"]
    moved = sorted(
        path.stem for path in clean.glob("*.gds")
        if boundaries(path) != boundaries(cut / path.name)
    )
    # the block is drawn from arrays too
    drawn_from_arrays = sorted(
        path.stem for path in clean.glob("*.gds") if path.stem.startswith(("pair_", "array_", "cccdta"))
    )
    assert moved == drawn_from_arrays
    assert len(moved) == 7


def test_a_patch_without_its_header_is_refused(tmp_path):
    patch = tmp_path / "plain.patch"
    patch.write_text((FAULTS / "poly_spacing_cut.patch").read_text().split("\n", 5)[-1])
    with pytest.raises(FaultError, match="does not say"):
        apply_patch(patch, tmp_path)


def test_a_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "stale.patch"
    text = (FAULTS / "poly_spacing_cut.patch").read_text()
    patch.write_text(text.replace("pub const POLY_SPACE: Nm = 210", "pub const POLY_SPACE: Nm = 215"))
    folder = tracked_copy(REPO, tmp_path / "copy")
    with pytest.raises(FaultError, match="does not apply"):
        apply_patch(patch, folder)


def record(kind, body=b""):
    return struct.pack(">HBB", 4 + len(body), kind, 0) + body


def test_gds_reader_takes_a_boundary_and_refuses_a_cut_stream(tmp_path):
    points = struct.pack(">10i", 0, 0, 0, 5, 5, 5, 5, 0, 0, 0)
    stream = (record(0x08) + record(0x0D, struct.pack(">h", 68)) + record(0x0E, struct.pack(">h", 20))
              + record(0x10, points) + record(0x11))
    good = tmp_path / "good.gds"
    good.write_bytes(stream)
    assert boundaries(good) == [(68, 20, (0, 0, 0, 5, 5, 5, 5, 0, 0, 0))]
    cut = tmp_path / "cut.gds"
    cut.write_bytes(stream[:-3])
    with pytest.raises(FaultError):
        boundaries(cut)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(FaultError, match="no boundary"):
        boundaries(empty)
