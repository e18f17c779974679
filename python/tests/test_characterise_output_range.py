import shutil
from pathlib import Path

import pytest

from characterise import CharacterisationError, Output, runner
from characterise.sweeps import output_range

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "characterise" / "output_range"
NAME = "output_range_tt"


@pytest.fixture
def folder(tmp_path):
    for path in CASES.glob(f"{NAME}_*.txt"):
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def read(folder):
    return output_range.read(Output("", folder), NAME)


def edit(folder, table, change):
    path = folder / f"{NAME}_{table}.txt"
    path.write_text(change(path.read_text()))


# the recorded case

def test_output_range_reads_the_recorded_run(folder):
    figures = read(folder)
    assert len(figures["v_v"]) == 181 and figures["v_v"][90] == pytest.approx(0.9)
    assert figures["gm_ms"][90] == pytest.approx(0.19191, rel=1e-3)
    assert figures["z_chord_within_1pct_v"] == pytest.approx([0.150002, 1.5044], abs=1e-6)
    assert figures["z_rest_within_0p1ua_v"] == pytest.approx([0.349707, 1.48854], abs=1e-6)
    assert figures["x_within_1pct_v"] == pytest.approx([0.402878, 1.22894], abs=1e-6)
    assert figures["x_within_10pct_v"] == pytest.approx([0.286728, 1.6419], abs=1e-6)
    assert figures["x_line_within_0p1ua_v"] == pytest.approx([0.553627, 1.58459], abs=1e-6)
    assert figures["rx_at_vref_mohm"] == pytest.approx(0.503898)


def test_the_chords_and_rest_current_agree_with_the_tables_by_hand(folder):
    figures = read(folder)
    rows = {}
    for table in output_range.Z_TABLES:
        lines = (folder / f"{NAME}_{table}.txt").read_text().splitlines()
        rows[table] = float(lines[1 + 90].split()[2])
    span = 10e-6
    chords = [(rows["z_p_up"] - rows["z_rest"]) / span, (rows["z_p_down"] - rows["z_rest"]) / -span,
              -(rows["z_n_up"] - rows["z_rest"]) / span, -(rows["z_n_down"] - rows["z_rest"]) / -span]
    assert figures["alpha_worst"][90] == pytest.approx(min(chords, key=lambda alpha: min(alpha - 0.95, 1.05 - alpha)),
                                                       rel=1e-5)
    assert figures["iz_rest_ua"][90] == pytest.approx(rows["z_rest"] * 1e6, rel=1e-5)


def test_the_line_of_ix_agrees_with_the_tables_by_hand(folder):
    """Ix at 0.5 V, against the line through vref with the slope -1 / Rx, from the rows of the tables."""
    rows = {}
    for table in output_range.X_TABLES:
        lines = (folder / f"{NAME}_{table}.txt").read_text().splitlines()
        rows[table] = [float(lines[1 + index].split()[2]) for index in (50, 89, 90, 91)]
    ix = [(low + high) / 2 for low, high in zip(rows["x_below"], rows["x_above"])]
    slope = (ix[3] - ix[1]) / 0.02
    figures = read(folder)
    assert figures["rx_at_vref_mohm"] == pytest.approx(-1 / slope / 1e6, rel=1e-4)
    off_line_ua = abs(ix[0] - ix[2] - slope * (0.5 - 0.9)) * 1e6
    # past the 0.1 uA limit at 0.5 V, so the window's low end lies above 0.5 V
    assert off_line_ua > 0.1 and figures["x_line_within_0p1ua_v"][0] > 0.5


@pytest.mark.parametrize("table, change", [
    ("z_rest", lambda text: text.replace("v(z)", "v(x)", 1)),
    ("z_p_up", lambda text: "\n".join(text.splitlines()[:-1]) + "\n"),
    ("x_below", lambda text: text.replace("9.00000000e-01  9.00000000e-01", "9.00000000e-01  9.1e-01", 1)),
    ("x_above", lambda text: text.replace("e-04", "e-0x", 1)),
    ("z_n_down", lambda text: ""),
])
def test_output_range_refuses_a_garbled_table(folder, table, change):
    edit(folder, table, change)
    with pytest.raises(CharacterisationError):
        read(folder)


def test_output_range_refuses_a_missing_table(folder):
    (folder / f"{NAME}_x_above.txt").unlink()
    with pytest.raises(CharacterisationError):
        read(folder)


# the windows

VOLTAGES = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8]


@pytest.mark.parametrize("deviations, expected", [
    # a deviation just past the limit at one side of vref and just inside at the other
    ([0.5, 0.5, 0.0101, 0.0, 0.0099, 0.5, 0.5],
     [0.6 + 0.3 * (1 - 0.01 / 0.0101), 1.2 + 0.3 * (0.01 - 0.0099) / (0.5 - 0.0099)]),
    ([0.5, 0.5, 0.0099, 0.0, 0.0101, 0.5, 0.5],
     [0.3 + 0.3 * (0.5 - 0.01) / (0.5 - 0.0099), 0.9 + 0.3 * 0.01 / 0.0101]),
])
def test_window_edges_are_interpolated_either_side(deviations, expected):
    assert output_range.window(VOLTAGES, deviations, 0.01, "test") == pytest.approx(expected, abs=1e-5)


def test_window_that_holds_to_the_end_of_the_sweep_fails():
    with pytest.raises(CharacterisationError, match="end of the sweep"):
        output_range.window(VOLTAGES, [0.0, 0.0, 0.0, 0.0, 0.0, 0.5, 0.5], 0.01, "test")
    with pytest.raises(CharacterisationError, match="end of the sweep"):
        output_range.window(VOLTAGES, [0.5, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0], 0.01, "test")


def test_window_needs_one_point_at_vref():
    with pytest.raises(CharacterisationError):
        output_range.window([0.0, 0.5, 1.0], [0.5, 0.0, 0.5], 0.01, "test")


def test_worst_chord_in_both_orders():
    assert output_range.worst_chord([0.99, 0.96]) == 0.96
    assert output_range.worst_chord([0.96, 0.99]) == 0.96
    assert output_range.worst_chord([1.04, 0.99]) == 1.04
    assert output_range.worst_chord([0.99, 1.04]) == 1.04


# the check of Rx against the AC method

def section_with(rx):
    return {"tt": {"rx_at_vref_mohm": rx}}


def rx_outputs(tmp_path, text=None):
    stdout = (CASES / "output_rx_tt.out").read_text() if text is None else text
    return {"output_rx_tt": Output(stdout, tmp_path)}


@pytest.mark.parametrize("ratio, passed", [(1.0499, True), (0.9501, True), (1.0501, False), (0.9499, False),
                                           (2.0, False)])
def test_rx_check_holds_to_five_percent(tmp_path, ratio, passed):
    (check,) = output_range.checks(section_with(0.503875 * ratio), rx_outputs(tmp_path))
    assert check["reference"] == pytest.approx(0.503875)
    assert check["passed"] is passed


def test_rx_check_fails_on_a_missing_or_garbled_case(tmp_path):
    with pytest.raises(CharacterisationError):
        output_range.checks(section_with(0.5), {})
    garbled = (CASES / "output_rx_tt.out").read_text().replace("rx_1khz_mohm = 0.503875", "rx_1khz_mohm = 0.5x")
    with pytest.raises(CharacterisationError):
        output_range.checks(section_with(0.5), rx_outputs(tmp_path, garbled))
    with pytest.raises(CharacterisationError):
        output_range.checks({"ss": {"rx_at_vref_mohm": 0.5}}, rx_outputs(tmp_path))


def test_output_range_cases_hold_every_corner_and_the_ac_case():
    corners = runner.corners()
    cases = output_range.cases(corners)
    assert [case.name for case in cases] == [f"output_range_{name}" for name in corners] + ["output_rx_tt"]
