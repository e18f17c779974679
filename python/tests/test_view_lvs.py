import os
import re
from pathlib import Path

import pytest

from stitchcells_view_lvs import UNIQUE, ViewCheckError, compare, parse_report

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("STITCHCELLS_BUILD", ROOT / "build"))
RECORD = ROOT / "designs/cccdta/cccdta.spice"

# Fingers of the record, every one of them also in the view
FINGERS = sum(1 for line in RECORD.read_text().splitlines() if line.startswith("X"))


def dummies_in_view():
    fields = [line.split() for line in emitted_view().read_text().splitlines() if line.startswith("X")]
    return sum(1 for f in fields if f[1] == f[2] == f[3])


def emitted_view():
    path = BUILD / "spice" / "cccdta.spice"
    assert path.is_file(), f"SPICE view {path} is missing; run make views first"
    return path


def planted(tmp_path, old, new, source=None):
    """A copy of the view, or of another file, with one exact piece of text replaced."""
    text = (source or emitted_view()).read_text()
    assert text.count(old) == 1, f"{old!r} is not in the file exactly once"
    path = tmp_path / "planted.spice"
    path.write_text(text.replace(old, new))
    return path


def fake_netgen(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    netgen = folder / "netgen"
    netgen.write_text("#!/bin/sh\n" + script)
    netgen.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# Clean views
def test_emitted_view_matches_record(tmp_path):
    fingers, dummies = compare(emitted_view(), RECORD, tmp_path)
    assert fingers == FINGERS
    assert dummies > 0


def test_record_matches_itself(tmp_path):
    assert compare(RECORD, RECORD, tmp_path) == (FINGERS, 0)


# Planted differences
def test_pair_gates_swapped_fail(tmp_path):
    # the first finger of M22 (gate z) and the first of M23 (gate vref)
    text = emitted_view().read_text()
    text, m22 = re.subn(r"^(X\S+ od) z (tail )", r"\1 vref \2", text, count=1, flags=re.M)
    text, m23 = re.subn(r"^(X\S+ x) vref (tail )", r"\1 z \2", text, count=1, flags=re.M)
    assert (m22, m23) == (1, 1)
    view = tmp_path / "planted.spice"
    view.write_text(text)
    with pytest.raises(ViewCheckError, match="do not match"):
        compare(view, RECORD, tmp_path / "netgen")


# netgen's W tolerance is 1% of the mean of the two fingers: one finger of
# M12 at 5.055 or 4.945 um is 1.09% or 1.11% off, at 5.045 or 4.955 um 0.90%
@pytest.mark.parametrize("width, passes", [("5.055", False), ("4.945", False), ("5.045", True), ("4.955", True)])
def test_one_finger_width(tmp_path, width, passes):
    view = planted(tmp_path, "Xm12_M3 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 ", f"Xm12_M3 z vcn fp vss sky130_fd_pr__nfet_01v8 w={width} ")
    if passes:
        assert compare(view, RECORD, tmp_path / "netgen") == (FINGERS, dummies_in_view())
    else:
        with pytest.raises(ViewCheckError, match="property error"):
            compare(view, RECORD, tmp_path / "netgen")


def test_port_order_fails(tmp_path):
    view = planted(tmp_path, ".subckt cccdta p n z", ".subckt cccdta n p z")
    with pytest.raises(ViewCheckError, match="another order"):
        compare(view, RECORD, tmp_path / "netgen")


# netgen ends in either failure, depending on how it partitions the nets once
# the lone M28 is left out
def test_real_finger_wired_as_dummy_fails(tmp_path):
    view = planted(tmp_path, "Xm28_M2 vcn vcn vss vss", "Xm28_M2 vcn vcn vcn vss")
    with pytest.raises(ViewCheckError, match="netgen: Final result: (Netlists do not match|Top level cell failed pin matching)"):
        compare(view, RECORD, tmp_path / "netgen")


def test_record_with_shorted_device_is_refused(tmp_path):
    record = planted(tmp_path, "XM28_0 vcn vcn vss vss", "XM28_0 vcn vcn vcn vss", source=RECORD)
    with pytest.raises(ViewCheckError, match="one net: XM28_0"):
        compare(emitted_view(), record, tmp_path / "netgen")


def test_other_model_is_refused(tmp_path):
    view = planted(tmp_path, "Xm28_M2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 ", "Xm28_M2 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt ")
    with pytest.raises(ViewCheckError, match="none of"):
        compare(view, RECORD, tmp_path / "netgen")


# Missing and garbled inputs
def test_missing_view_fails(tmp_path):
    with pytest.raises(ViewCheckError, match="does not exist"):
        compare(tmp_path / "cccdta.spice", RECORD, tmp_path / "netgen")


def test_missing_record_fails(tmp_path):
    with pytest.raises(ViewCheckError, match="does not exist"):
        compare(emitted_view(), tmp_path / "cccdta.spice", tmp_path / "netgen")


def test_cut_view_fails(tmp_path):
    text = emitted_view().read_text()
    view = tmp_path / "cut.spice"
    view.write_text(text[: len(text) // 2])
    with pytest.raises(ViewCheckError):
        compare(view, RECORD, tmp_path / "netgen")


def test_garbled_width_fails(tmp_path):
    view = planted(tmp_path, "Xm12_M3 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5 ", "Xm12_M3 z vcn fp vss sky130_fd_pr__nfet_01v8 w=5.o ")
    with pytest.raises(ViewCheckError, match="no number"):
        compare(view, RECORD, tmp_path / "netgen")


def test_binary_view_fails(tmp_path):
    view = tmp_path / "garbled.spice"
    view.write_bytes(bytes(range(256)))
    with pytest.raises(ViewCheckError):
        compare(view, RECORD, tmp_path / "netgen")


def test_missing_setup_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ViewCheckError, match="PDK_ROOT"):
        compare(emitted_view(), RECORD, tmp_path)


# netgen's runs and reports
def test_netgen_crash_fails(tmp_path, monkeypatch):
    fake_netgen(tmp_path, monkeypatch, "kill -SEGV $$\n")
    with pytest.raises(ViewCheckError, match="exited with"):
        compare(emitted_view(), RECORD, tmp_path / "netgen")


def test_netgen_without_report_fails(tmp_path, monkeypatch):
    fake_netgen(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(ViewCheckError, match="no report"):
        compare(emitted_view(), RECORD, tmp_path / "netgen")


def test_netgen_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ViewCheckError, match="not on PATH"):
        compare(emitted_view(), RECORD, tmp_path / "netgen")


@pytest.fixture(scope="module")
def clean_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    compare(emitted_view(), RECORD, folder)
    return (folder / "netgen.out").read_text()


def test_clean_report_passes(clean_report):
    parse_report(clean_report, (FINGERS, FINGERS), "cccdta")


def test_cut_report_fails(clean_report):
    with pytest.raises(ViewCheckError, match="cut short"):
        parse_report(clean_report[: clean_report.index("Final result")], (FINGERS, FINGERS), "cccdta")


def test_property_errors_after_match_fail(clean_report):
    report = clean_report.replace(f"{UNIQUE}\n", f"{UNIQUE}\nProperty errors were found.\n")
    with pytest.raises(ViewCheckError, match="Property errors"):
        parse_report(report, (FINGERS, FINGERS), "cccdta")


# Unequal counts in both orders
@pytest.mark.parametrize("counts", [(FINGERS, FINGERS - 1), (FINGERS - 1, FINGERS)])
def test_device_count_other_than_read_fails(clean_report, counts):
    with pytest.raises(ViewCheckError, match="netgen read"):
        parse_report(clean_report, counts, "cccdta")


def test_other_top_cell_fails(clean_report):
    with pytest.raises(ViewCheckError, match="equivalent"):
        parse_report(clean_report, (FINGERS, FINGERS), "nocell")
