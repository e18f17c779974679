import math

import pytest

from sizing import OperatingPointError, SizingError, equations, group_fingers, mos_instances, operating_point, read_raw
from sizing.runner import check_output

NFET = "sky130_fd_pr__nfet_01v8"

DIODE = """\
* two-finger nfet_01v8 diode
.subckt diode d g s b
xm1_0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1_1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends diode
"""

# Probes: drain copied from d, gates 0.5 mV below and above d
BENCH = """\
* nfet_01v8 diode at 10 uA with two probes 1 mV apart in gate voltage
.include diode.spice
iin 0 d 10u
xdut d d 0 0 diode
edrain dp 0 d 0 1
elow glow_ref 0 d 0 1
vlow glow_ref glow 0.5m
ehigh ghigh_ref 0 d 0 1
vhigh ghigh ghigh_ref 0.5m
xlow dp glow 0 0 diode
xhigh dp ghigh 0 0 diode
.end
"""

RAW = """\
Title: * nfet_01v8 diode at 10 uA
Date: Thu Dec 24 05:35:39  2026
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(d)\tvoltage
\t1\t@m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[gm]\tnotype
Values:
 0\t7.689293726919618e-01
\t6.045738909991124e-05
"""
GM_VECTOR = "@m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[gm]"


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "diode.spice").write_text(DIODE)
    (tmp_path / "bench.sp").write_text(BENCH)
    return tmp_path / "bench.sp"


def instances_of(*parents):
    return {f"{parent}.{mos.name}": mos.kind for parent in parents for mos in mos_instances(DIODE, "diode")}


def below(devices, parent):
    return {path: values for path, values in devices.items() if path.startswith(parent + ".")}


# Paper expressions


def test_input_resistance_against_hand_figures():
    assert equations.input_resistance(300e-6, 200e-6) == pytest.approx(2000.0, rel=0.01)
    assert equations.input_resistance(200e-6, 300e-6) == pytest.approx(2000.0, rel=0.01)
    assert equations.input_resistance(150e-6, 50e-6) == pytest.approx(5000.0, rel=0.01)


# (0.392 + 0.202)/0.6 = 0.99, and with the gains swapped (0.404 + 0.196)/0.6 = 1.0
@pytest.mark.parametrize(
    "terms, alpha",
    [
        ([(400e-6, 0.98), (200e-6, 1.01)], 0.99),
        ([(200e-6, 1.01), (400e-6, 0.98)], 0.99),
        ([(400e-6, 1.01), (200e-6, 0.98)], 1.0),
        ([(200e-6, 0.98), (400e-6, 1.01)], 1.0),
    ],
)
def test_alpha_of_two_unequal_paths(terms, alpha):
    assert equations.current_gain(terms) == pytest.approx(alpha, rel=1e-9)


def test_alpha_n_of_three_factor_paths():
    # 1.02 x 0.97 x 0.99 = 0.979506 and 1.05 x 1.02 x 0.98 = 1.04958
    path_a = (
        equations.mirror_ratio(102e-6, 100e-6)
        * equations.mirror_ratio(97e-6, 100e-6)
        * equations.cascode_transfer(90e-6, 9e-6, 1e-6)
    )
    path_b = (
        equations.mirror_ratio(105e-6, 100e-6)
        * equations.mirror_ratio(102e-6, 100e-6)
        * equations.cascode_transfer(45e-6, 4e-6, 1e-6)
    )
    assert path_a == pytest.approx(0.979506, rel=1e-9)
    assert path_b == pytest.approx(1.04958, rel=1e-9)

    # (250 x 0.979506 + 150 x 1.04958)/400, then the two input devices swapped
    assert equations.current_gain([(250e-6, path_a), (150e-6, path_b)]) == pytest.approx(1.00578375, rel=1e-9)
    assert equations.current_gain([(150e-6, path_a), (250e-6, path_b)]) == pytest.approx(1.02330225, rel=1e-9)


def test_transconductor_matched():
    stage = equations.transconductor(100e-6, 100e-6, 50e-6, 50e-6)
    assert stage.beta_1 == pytest.approx(1.0, rel=1e-12)
    assert stage.beta_2 == pytest.approx(1.0, rel=1e-12)
    assert stage.gm == pytest.approx(100e-6, rel=1e-12)


# gm24 = 200 uS, gm25 = 220 uS: imbalance (300 x 200 - 100 x 220)/(200 x 400) = 0.475,
# and -0.575 with the pair swapped; gm = 2.1 x 100 x 300/400 = 157.5 uS either way
@pytest.mark.parametrize("gm22, gm23, beta_1, beta_2", [(100e-6, 300e-6, 1.575, 0.525), (300e-6, 100e-6, 0.525, 1.575)])
def test_transconductor_unequal(gm22, gm23, beta_1, beta_2):
    stage = equations.transconductor(gm22, gm23, 200e-6, 220e-6)
    assert stage.beta_1 == pytest.approx(beta_1, rel=1e-9)
    assert stage.beta_2 == pytest.approx(beta_2, rel=1e-9)
    assert stage.gm == pytest.approx(157.5e-6, rel=1e-9)
    assert stage.beta_2 * gm23 == pytest.approx(stage.gm, rel=1e-9)


CALLS = {
    "input_resistance": lambda value: equations.input_resistance(300e-6, value),
    "current_gain gm": lambda value: equations.current_gain([(400e-6, 0.98), (value, 1.01)]),
    "current_gain gain": lambda value: equations.current_gain([(400e-6, 0.98), (200e-6, value)]),
    "mirror_ratio out": lambda value: equations.mirror_ratio(value, 100e-6),
    "mirror_ratio diode": lambda value: equations.mirror_ratio(100e-6, value),
    "cascode_transfer": lambda value: equations.cascode_transfer(value, 9e-6, 1e-6),
    "transconductor gm22": lambda value: equations.transconductor(value, 100e-6, 50e-6, 50e-6).gm,
    "transconductor gm23": lambda value: equations.transconductor(100e-6, value, 50e-6, 50e-6).gm,
    "transconductor gm24": lambda value: equations.transconductor(100e-6, 100e-6, value, 50e-6).gm,
    "transconductor gm25": lambda value: equations.transconductor(100e-6, 100e-6, 50e-6, value).gm,
}


@pytest.mark.parametrize("call", CALLS)
@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf])
def test_rejects_non_positive_or_non_finite(call, value):
    with pytest.raises(SizingError):
        CALLS[call](value)


@pytest.mark.parametrize("call", CALLS)
def test_accepts_small_positive(call):
    assert math.isfinite(CALLS[call](1e-12))


@pytest.mark.parametrize("gmbs, gds_load", [(-1e-12, 1e-6), (9e-6, -1e-12), (math.nan, 1e-6), (9e-6, math.nan)])
def test_cascode_rejects_negative_or_non_finite_load(gmbs, gds_load):
    with pytest.raises(SizingError):
        equations.cascode_transfer(90e-6, gmbs, gds_load)


def test_cascode_takes_zero_load():
    assert equations.cascode_transfer(90e-6, 0.0, 0.0) == 1.0


def test_current_gain_needs_a_path():
    with pytest.raises(SizingError):
        equations.current_gain([])


# Netlist and fingers


def test_lists_nested_transistors():
    netlist = DIODE + (
        ".subckt pair a b tail vss\n"
        "xleft a a tail vss diode\n"
        "XM3 b a tail vss sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
        "r1 a b 1k\n"
        "xres a b vss sky130_fd_pr__res_high_po_0p35 l=3.5\n"
        ".ends pair\n"
    )
    listed = {mos.name: mos for mos in mos_instances(netlist, "PAIR")}
    assert sorted(listed) == ["xleft.xm1_0", "xleft.xm1_1", "xm3"]
    assert listed["xm3"].kind == "sky130_fd_pr__pfet_01v8"
    assert (listed["xm3"].drain, listed["xm3"].gate, listed["xm3"].source, listed["xm3"].body) == ("b", "a", "tail", "vss")
    assert (listed["xleft.xm1_1"].w, listed["xleft.xm1_1"].l) == (1.0, 0.5)


@pytest.mark.parametrize(
    "netlist, subcircuit",
    [
        (DIODE, "nokit"),
        (".subckt top a b\nxcell a b cell\n.ends top\n", "top"),
        (".subckt top a b\nxm1 a b b b sky130_fd_pr__nfet_01v8 w={wn} l=0.5\n.ends top\n", "top"),
        (".subckt top a b\nm1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends top\n", "top"),
    ],
)
def test_listing_refuses_what_it_cannot_resolve(netlist, subcircuit):
    with pytest.raises(OperatingPointError):
        mos_instances(netlist, subcircuit)


# Finger 1 comes first and differs from finger 0, so a device taking the first entry shows
def test_fingers_sum_and_take_finger_zero():
    devices = {
        "xdut.xm2_1": {"gm": 70e-6, "gds": 2e-6, "id": 7e-6, "vdsat": 0.12},
        "xdut.xm2_0": {"gm": 50e-6, "gds": 1e-6, "id": 5e-6, "vdsat": 0.10},
        "xdut.xm5_0": {"gm": 30e-6, "gds": 1e-6, "id": 3e-6, "vdsat": 0.09},
    }
    grouped = group_fingers(devices)
    assert sorted(grouped) == ["M2", "M5"]
    assert grouped["M2"].instances == ("xdut.xm2_0", "xdut.xm2_1")
    assert grouped["M2"].values["gm"] == pytest.approx(120e-6)
    assert grouped["M2"].values["id"] == pytest.approx(12e-6)
    assert grouped["M2"].values["vdsat"] == 0.10


@pytest.mark.parametrize(
    "paths",
    [
        ("xdut.xm2_0", "xdut.xm2_2"),
        ("xdut.xm2_0", "xother.xm2_1"),
        ("xdut.xm2", "xdut.xm2_0"),
        ("xdut.xr1",),
    ],
)
def test_fingers_refuse_gaps_clashes_and_strangers(paths):
    with pytest.raises(OperatingPointError):
        group_fingers({path: {"gm": 1e-6} for path in paths})


# Raw files and refusals before ngspice starts


def test_reads_raw(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    assert read_raw(tmp_path / "op.raw", ["v(d)", GM_VECTOR]) == {"v(d)": 0.7689293726919618, GM_VECTOR: 6.045738909991124e-05}


@pytest.mark.parametrize("garbled", ["6.0457389x9991124e-05", "nan"])
def test_garbled_raw_fails(tmp_path, garbled):
    (tmp_path / "op.raw").write_text(RAW.replace("6.045738909991124e-05", garbled))
    with pytest.raises(OperatingPointError):
        read_raw(tmp_path / "op.raw", [GM_VECTOR])


def test_missing_raw_output_fails(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    with pytest.raises(OperatingPointError, match="xm1_1"):
        read_raw(tmp_path / "op.raw", [GM_VECTOR.replace("xm1_0", "xm1_1")])
    with pytest.raises(OperatingPointError):
        read_raw(tmp_path / "none.raw", [GM_VECTOR])
    (tmp_path / "short.raw").write_text(RAW.rsplit("\n", 2)[0])
    with pytest.raises(OperatingPointError):
        read_raw(tmp_path / "short.raw", [GM_VECTOR])


# Lines of failed ngspice 45 runs that came without an error line or exit status
@pytest.mark.parametrize(
    "line",
    [
        "write: too many args.",
        "Warning from checkvalid: vector @m.xdut.xm9_0.msky130_fd_pr__nfet_01v8[gm] is not available or has zero length.",
        "DC solution failed -",
        "op simulation(s) aborted",
    ],
)
def test_failure_lines_fail(line):
    with pytest.raises(OperatingPointError):
        check_output(f"No. of Data Rows : 1\n{line}\n", "run")


def test_clean_output_passes():
    check_output("No. of Data Rows : 1\nNote: Simulation executed from .control section \n", "run")


def test_missing_pdk_root_fails(monkeypatch, bench, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(OperatingPointError, match="PDK_ROOT"):
        operating_point(bench, tmp_path / "run", "tt", 27, nodes=["d"])


def test_missing_kit_fails(monkeypatch, bench, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(OperatingPointError, match="kit library"):
        operating_point(bench, tmp_path / "run", "tt", 27, nodes=["d"])


def test_unknown_section_fails(bench, tmp_path):
    with pytest.raises(OperatingPointError, match="nokit"):
        operating_point(bench, tmp_path / "run", "nokit", 27, nodes=["d"])


def test_bench_with_its_own_control_fails(bench, tmp_path):
    text = bench.read_text().replace(".end\n", ".control\nop\n.endc\n.end\n")
    with pytest.raises(OperatingPointError, match="control"):
        operating_point(text, tmp_path / "run", "tt", 27, nodes=["d"])


# ngspice runs, three in all


def test_gm_matches_slope_of_two_gate_biases(bench, tmp_path):
    point = operating_point(bench, tmp_path / "run", "tt", 27, instances_of("xdut", "xlow", "xhigh"), nodes=["d"])
    gm = group_fingers(below(point.devices, "xdut"))["M1"].values["gm"]
    low = group_fingers(below(point.devices, "xlow"))["M1"].values["id"]
    high = group_fingers(below(point.devices, "xhigh"))["M1"].values["id"]
    slope = (high - low) / 1e-3

    assert group_fingers(below(point.devices, "xdut"))["M1"].values["id"] == pytest.approx(10e-6, rel=1e-3)
    assert gm == pytest.approx(slope, rel=0.02), f"gm {gm:.4e} S against slope {slope:.4e} S at v(d) {point.nodes['d']:.4f} V"


def test_missing_instance_fails(bench, tmp_path):
    with pytest.raises(OperatingPointError, match="xm9_0"):
        operating_point(bench, tmp_path / "run", "tt", 27, {"xdut.xm9_0": NFET})


def test_deck_error_fails(bench, tmp_path):
    text = bench.read_text().replace(".end\n", "xbad d d 0 0 nokit_nfet w=1 l=0.5\n.end\n")
    (tmp_path / "bad.sp").write_text(text)
    with pytest.raises(OperatingPointError):
        operating_point(tmp_path / "bad.sp", tmp_path / "run", "tt", 27, nodes=["d"])
