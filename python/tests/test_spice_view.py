import os
from pathlib import Path

import pytest

from stitchcells_sim import SimulationError, check_log, kit_library, parse_results, run_deck

BUILD = Path(os.environ.get("STITCHCELLS_BUILD", Path(__file__).resolve().parents[2] / "build"))

SUPPLY = 1.8
FINGERS = 8
RESULTS = ("id_cell", "id_one", "id_kit")


def spice_view(cell):
    path = BUILD / "spice" / f"{cell}.spice"
    assert path.is_file(), f"SPICE view {path} is missing; run make views first"
    return path


def finger_deck(kind):
    """Eight-finger cell, one-finger cell and eight kit devices at one bias point."""
    cell = f"{kind}_w420_l150_f{FINGERS}_ring"
    single = f"{kind}_w420_l150_f1_ring"
    device = f"sky130_fd_pr__{kind}_01v8 w=0.42 l=0.15"

    # nfet: source and body at ground, gate and drains at the supply
    # pfet: source and body at the supply, gate and drains at ground, outer ring at ground
    if kind == "nfet":
        drain, gate, source, ring = SUPPLY, SUPPLY, "0", ""
    else:
        drain, gate, source, ring = 0.0, 0.0, "vdd", " 0"

    lines = [
        f"* {cell} against {FINGERS} kit devices in parallel",
        f".lib {kit_library()} tt",
        f".include {spice_view(cell)}",
        f".include {spice_view(single)}",
        ".temp 27",
        f"vsupply vdd 0 {SUPPLY}",
        f"vgate g 0 {gate}",
        f"vcell d_cell 0 {drain}",
        f"vone d_one 0 {drain}",
        f"vkit d_kit 0 {drain}",
        f"xcell d_cell g {source} {source}{ring} {cell}",
        f"xone d_one g {source} {source}{ring} {single}",
    ]
    lines += [f"xkit{index} d_kit g {source} {source} {device}" for index in range(1, FINGERS + 1)]

    # Drain current into d is minus the current through each drain source
    lines += [
        ".control",
        "set numdgt=10",
        "op",
        "let id_cell = -vcell#branch",
        "let id_one = -vone#branch",
        "let id_kit = -vkit#branch",
        "print id_cell",
        "print id_one",
        "print id_kit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Expected sign of the drain current into d: the nfet sinks it, the pfet sources it
@pytest.mark.parametrize("kind, sign", [("nfet", 1), ("pfet", -1)])
def test_fingers_match_kit_devices(kind, sign, tmp_path):
    results = run_deck(finger_deck(kind), tmp_path, RESULTS)
    cell, one, kit = (results[name] for name in RESULTS)

    for name in RESULTS:
        assert results[name] * sign > 0, f"{kind} {name} = {results[name]:.6e} A has the wrong sign"

    assert abs(cell - kit) <= 1e-3 * abs(kit), f"{kind} cell {cell:.6e} A against kit devices {kit:.6e} A"
    assert 7.9 <= cell / one <= 8.1, f"{kind} eight fingers carry {cell / one:.4f} times one finger"


def test_parser_refuses_garbled_output():
    garbled = """
Circuit: * nfet_w420_l150_f8 against 8 kit devices
No. of Data Rows : 1
id_cell = 1.479137e-0x
id_one = 1.849e-04
"""
    with pytest.raises(SimulationError):
        parse_results(garbled, RESULTS)


def test_parser_refuses_missing_value():
    with pytest.raises(SimulationError):
        parse_results("id_cell = 1.479137e-03\nid_one = 1.849e-04\n", RESULTS)


def test_error_line_fails():
    with pytest.raises(SimulationError):
        check_log("Error: unknown subckt: xkit1 d_kit g 0 0 nokit_nfet w=0.42 l=0.15\n")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        kit_library()
