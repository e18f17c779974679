import math
import re
import shutil
from pathlib import Path

import pytest

from characterise import runner
from characterise.case import Output
from characterise.errors import CharacterisationError
from characterise.sweeps import ac, gm_range, impedance, noise

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "characterise" / "ac"
RECORD = ROOT / "designs" / "cccdta" / "cccdta.spice"


def recorded(name):
    return Output((CASES / f"{name}.stdout").read_text(), CASES)


def write_table(folder, name, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    return Output("", folder)


# ac tables and the -3 dB finder

def ac_rows(pole_hz=50e6):
    rows = []
    for frequency in ac.log_grid(ac.START_HZ, ac.STOP_HZ, ac.PER_DECADE):
        gain = -10 * math.log10(1 + (frequency / pole_hz) ** 2)
        phase = -math.degrees(math.atan(frequency / pole_hz))
        rows.append((frequency, gain, phase, gain, 180 + phase, 0.2, phase))
    return rows


def test_ac_reads_its_table(tmp_path):
    output = write_table(tmp_path, "ac_tt_27", ac.COLUMNS, ac_rows())
    section = ac.read(output, "ac_tt_27")
    assert section["section"] == "tt" and section["temp_c"] == 27
    assert len(section["freq_hz"]) == 141 and section["ix_vz_ms"][0] == pytest.approx(0.2)
    assert ac.bandwidth(section["freq_hz"], section["iz_ip_db"]) == pytest.approx(50e6, rel=0.01)


@pytest.mark.parametrize("spoil", ["missing", "empty", "header", "short", "word", "nan", "grid"])
def test_ac_table_fails_when_missing_or_garbled(tmp_path, spoil):
    output = write_table(tmp_path, "ac_tt_27", ac.COLUMNS, ac_rows())
    path = tmp_path / "ac_tt_27.txt"
    lines = path.read_text().splitlines()
    if spoil == "missing":
        path.unlink()
    elif spoil == "empty":
        path.write_text("\n")
    elif spoil == "header":
        path.write_text("\n".join([lines[0].replace("iz_in_db", "iz_n_db")] + lines[1:]))
    elif spoil == "short":
        path.write_text("\n".join(lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]))
    elif spoil == "word":
        path.write_text("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[2], "abc")] + lines[6:]))
    elif spoil == "nan":
        path.write_text("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[2], "nan")] + lines[6:]))
    else:
        path.write_text("\n".join(lines[:-1]))
    with pytest.raises(CharacterisationError):
        ac.read(output, "ac_tt_27")


def test_ac_collect_needs_every_condition(tmp_path):
    output = write_table(tmp_path, "ac_tt_27", ac.COLUMNS, ac_rows())
    with pytest.raises(CharacterisationError, match="cases"):
        ac.collect({"ac_tt_27": output})


def test_bandwidth_takes_the_first_fall():
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    # a dip below -3 dB at 100 kHz, then a recovery and a second fall
    gains = [0.0, -1.0, -4.0, 0.0, -10.0]
    assert ac.bandwidth(frequencies, gains) == pytest.approx(10 ** (4 + (1 - 3.0103) / (1 - 4)))
    assert ac.bandwidth(frequencies, [0.0, 0.0, 0.0, -2.0, -4.0]) > 1e6


def test_bandwidth_fails_without_a_fall_or_points():
    with pytest.raises(CharacterisationError, match="never falls"):
        ac.bandwidth([1e3, 1e4, 1e5], [0.0, -1.0, -3.0])
    with pytest.raises(CharacterisationError):
        ac.bandwidth([1e3], [0.0])
    with pytest.raises(CharacterisationError):
        ac.bandwidth([1e3, 1e4], [0.0])


# the gm window

def gm_curve(low_scale_mv, high_scale_mv):
    """gm of 0.2 mS at vref falling as a parabola of its own width on each side."""
    vd_mv = [float(value) for value in range(-200, 201)]
    gm = [0.2 * (1 - (value / (low_scale_mv if value < 0 else high_scale_mv)) ** 2) for value in vd_mv]
    return vd_mv, gm


@pytest.mark.parametrize("low_scale, high_scale", [(30.0, 50.0), (50.0, 30.0)])
def test_window_on_an_asymmetric_curve_in_both_orders(low_scale, high_scale):
    vd_mv, gm = gm_curve(low_scale, high_scale)
    for tolerance in (0.01, 0.1):
        low, high = gm_range.window(vd_mv, gm, tolerance)
        assert low == pytest.approx(-low_scale * math.sqrt(tolerance), abs=0.05)
        assert high == pytest.approx(high_scale * math.sqrt(tolerance), abs=0.05)


def test_window_fails_on_a_curve_that_never_leaves_the_band():
    vd_mv = [float(value) for value in range(-200, 201)]
    gm = [0.2 * (1 - (value / 30.0) ** 2) if value < 0 else 0.2 for value in vd_mv]
    with pytest.raises(CharacterisationError, match="above vref"):
        gm_range.window(vd_mv, gm, 0.01)


def test_window_fails_without_a_point_at_vref_or_a_positive_gm():
    vd_mv, gm = gm_curve(30.0, 50.0)
    with pytest.raises(CharacterisationError, match="Vz = vref"):
        gm_range.window([value + 0.5 for value in vd_mv], gm, 0.01)
    with pytest.raises(CharacterisationError, match="not above zero"):
        gm_range.window(vd_mv, [-value for value in gm], 0.01)


def gm_rows(low_scale=30.0, high_scale=50.0):
    """Ix whose derivative is the parabola of gm_curve, in A against V."""
    rows = []
    for value in range(-200, 201):
        scale = low_scale if value < 0 else high_scale
        volts = value / 1000
        ix = 0.2e-3 * (volts - volts ** 3 / (3 * (scale / 1000) ** 2)) - 0.5e-6
        rows.append((volts, volts, ix))
    return rows


def test_gm_range_reads_its_table(tmp_path):
    output = write_table(tmp_path, "gm_range_tt_27", gm_range.COLUMNS, gm_rows())
    section = gm_range.read(output, "gm_range_tt_27")
    assert section["gm_at_vref_ms"] == pytest.approx(0.2, rel=1e-3)
    assert section["within_1pct_mv"] == pytest.approx([-3.0, 5.0], abs=0.05)
    assert section["within_10pct_mv"] == pytest.approx([-30 * math.sqrt(0.1), 50 * math.sqrt(0.1)], abs=0.05)
    assert len(section["vd_mv"]) == len(section["gm_ms"]) == 401


@pytest.mark.parametrize("spoil", ["missing", "step", "column", "word"])
def test_gm_range_fails_on_a_missing_or_garbled_table(tmp_path, spoil):
    rows = gm_rows()
    if spoil == "step":
        rows = rows[::2]
    output = write_table(tmp_path, "gm_range_tt_27", gm_range.COLUMNS, rows)
    path = tmp_path / "gm_range_tt_27.txt"
    if spoil == "missing":
        path.unlink()
    elif spoil == "column":
        path.write_text(path.read_text().replace("ix", "i(vxm)", 1))
    elif spoil == "word":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:9] + ["-1.92000000e-01 -1.92000000e-01 x"] + lines[10:]))
    with pytest.raises(CharacterisationError):
        gm_range.read(output, "gm_range_tt_27")


def test_derivative_needs_a_rising_sweep():
    assert gm_range.derivative([0.0, 1.0, 2.0], [0.0, 2.0, 6.0]) == [2.0, 3.0, 4.0]
    with pytest.raises(CharacterisationError):
        gm_range.derivative([0.0, 0.0, 1.0], [0.0, 1.0, 2.0])


# devices of the netlists

SMALL_RECORD = """\
* record
.subckt cccdta z vss
XM1_0 z g a vss sky130_fd_pr__nfet_01v8 w=1 l=1
XM1_1 z g a vss sky130_fd_pr__nfet_01v8 w=1 l=1
XM3_0 a vss z vss sky130_fd_pr__pfet_01v8 w=1 l=1
XM6_0 a vss z vss sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
"""

SMALL_EXTRACTED = """\
.subckt cccdta z vss
X0 a g z vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 z g
+ a vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 z vss a vss sky130_fd_pr__pfet_01v8 w=1 l=1
X3 a vss z vss sky130_fd_pr__pfet_01v8 w=1 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 z vss 1f
.ends
"""


def test_fingers_are_named_after_the_record():
    fingers = noise.device_fingers(SMALL_EXTRACTED, SMALL_RECORD)
    assert fingers == {"M1": [("x0", "nfet"), ("x1", "nfet")], "M3+M6": [("x2", "pfet"), ("x3", "pfet")]}


@pytest.mark.parametrize("netlist, message", [
    (SMALL_EXTRACTED.replace("X3 a vss z", "X3 a vss q"), "matches no device"),
    (SMALL_EXTRACTED.replace("X3 a vss z vss sky130_fd_pr__pfet_01v8 w=1 l=1\n", ""), "fingers of M3"),
    (SMALL_EXTRACTED.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet", 1), "not a kit transistor"),
    (SMALL_EXTRACTED.replace(".subckt cccdta", ".subckt other"), "no subcircuit"),
])
def test_fingers_fail_on_a_netlist_unlike_the_record(netlist, message):
    with pytest.raises(CharacterisationError, match=message):
        noise.device_fingers(netlist, SMALL_RECORD)


def test_record_holds_every_device_of_the_checks():
    fingers = noise.device_fingers(RECORD.read_text(), RECORD.read_text())
    for device in noise.NOISE_DEVICES + noise.PATH_DEVICES + impedance.DEVICES:
        assert fingers[device]
    assert len(fingers["M14"]) == 10 and len(fingers["M3+M6"]) == 16


def test_operating_point_lines_name_the_kit_vectors():
    lines = noise.operating_point_lines(noise.device_fingers(SMALL_EXTRACTED, SMALL_RECORD), ["M3+M6"])
    assert lines.splitlines()[0] == "echo fingers M3+M6 2"
    assert "let op_gm = @m.xdut.x2.msky130_fd_pr__pfet_01v8[gm]" in lines
    assert "echo op M3+M6 x3 pfet gm $&op_gm gmbs $&op_gmbs gds $&op_gds id $&op_id vdseff $&op_vdseff" in lines
    with pytest.raises(CharacterisationError, match="no device M9"):
        noise.operating_point_lines({}, ["M9"])


def fields(text):
    return set(re.findall(r"\{([^{}]*)\}", text))


@pytest.mark.parametrize("module", [ac, impedance, gm_range, noise])
def test_cases_fill_every_field_of_their_deck(module):
    found = module.cases({}, RECORD) if module in (impedance, noise) else module.cases({})
    assert [case.name.removeprefix(module.PREFIX) for case in found] == ["tt_27", "tt_125", "fs_125"]
    assert {(case.section, case.temperature) for case in found} == {("tt", 27), ("tt", 125), ("fs", 125)}
    for case in found:
        assert fields(runner.deck_path(case).read_text()) == set(case.params)


# the operating point and the hand calculations

def test_recorded_operating_point_reads():
    op = noise.operating_point(recorded("noise_tt_27").stdout)
    assert len(op["M14"]) == 10 and len(op["M2+M5"]) == 16
    assert op["M14"][0] == {"kind": "nfet", "gm": 5.34265e-05, "gmbs": 1.2755e-05, "gds": 5.82753e-07,
                            "id": 4.86685e-06, "vdseff": 0.152617}


def op_stdout():
    return recorded("noise_tt_27").stdout


@pytest.mark.parametrize("spoil, message", [
    (lambda text: re.sub(r"(?m)^fingers M16 8\n", "", text), "without their fingers line"),
    (lambda text: re.sub(r"(?m)^op M16 .*\n", "", text, count=1), "op lines of M16"),
    (lambda text: re.sub(r"(?m)^(op M17 \S+ pfet gm )\S+", r"\1abc", text, count=1), "no number"),
    (lambda text: re.sub(r"(?m)^(op M17 \S+ pfet gm )\S+", r"\1nan", text, count=1), "finite"),
    (lambda text: re.sub(r"(?m)^(op M17 .*) vdseff \S+$", r"\1", text, count=1), "garbled"),
    (lambda text: re.sub(r"(?m)^fingers M17 8$", "fingers M17 eight", text), "garbled"),
    (lambda text: re.sub(r"(?m)^(op|fingers) .*\n", "", text), "no operating point"),
])
def test_operating_point_fails_when_garbled_or_short(spoil, message):
    with pytest.raises(CharacterisationError, match=message):
        noise.operating_point(spoil(op_stdout()))


def test_white_density_of_the_recorded_point():
    op = noise.operating_point(op_stdout())
    density, least, greatest = noise.white_density(op, 27)
    assert density == pytest.approx(6.948, abs=0.001)
    assert 0.85 < least < 1.0 and 2.0 < greatest < 2.2


def test_white_density_fails_without_a_device():
    op = noise.operating_point(op_stdout())
    for device in ("M16", "M20"):
        short = {name: fingers for name, fingers in op.items() if name != device}
        with pytest.raises(CharacterisationError, match=f"no operating point of {device}"):
            noise.white_density(short, 27)


def test_gamma_fails_on_a_finger_without_current():
    finger = {"kind": "nfet", "gm": 5e-5, "gmbs": 1e-5, "gds": 5e-7, "id": 0.0, "vdseff": 0.15}
    with pytest.raises(CharacterisationError):
        noise.gamma(finger)


def test_gamma_of_a_long_nfet_by_hand():
    finger = {"kind": "nfet", "gm": 5e-5, "gmbs": 1e-5, "gds": 0.0, "id": 5e-6, "vdseff": 0.15}
    # (0.94 * 6e-5)^2 - 0.26^2 * (6e-5)^2 = 2.9376e-9, times 0.15 / (5e-6 * 5e-5)
    assert noise.gamma(finger) == pytest.approx(1.76256)


def test_output_resistance_of_the_recorded_point():
    op = noise.operating_point(recorded("impedance_tt_27").stdout)
    assert impedance.output_resistance(op) == pytest.approx(16.886, abs=0.001)


def test_output_resistance_by_hand():
    def finger(kind, gm, gmbs, gds):
        return {"kind": kind, "gm": gm, "gmbs": gmbs, "gds": gds, "id": 1e-5, "vdseff": 0.1}
    op = {"M12": [finger("nfet", 4e-4, 1e-4, 4e-6)], "M14": [finger("nfet", 5e-4, 1e-4, 5e-6)],
          "M20": [finger("pfet", 3e-4, 1e-4, 2e-6)], "M17": [finger("pfet", 2e-4, 0.0, 1e-6)]}
    n_side = 5e-4 / (4e-6 * 5e-6) + 1 / 4e-6 + 1 / 5e-6
    p_side = 3e-4 / (2e-6 * 1e-6) + 1 / 2e-6 + 1 / 1e-6
    assert impedance.output_resistance(op) == pytest.approx(n_side * p_side / (n_side + p_side) / 1e6)
    with pytest.raises(CharacterisationError, match="no operating point of M17"):
        impedance.output_resistance({key: value for key, value in op.items() if key != "M17"})
    op["M14"][0]["gds"] = 0.0
    with pytest.raises(CharacterisationError, match="cascode"):
        impedance.output_resistance(op)


@pytest.mark.parametrize("ratio, passed", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_white_check_just_inside_and_past_its_tolerance(ratio, passed):
    assert noise.white_check(ratio * 7.0, 7.0, (0.9, 2.1), "tt_27")["passed"] is passed


@pytest.mark.parametrize("ratio, passed", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_resistance_check_just_inside_and_past_its_tolerance(ratio, passed):
    assert impedance.resistance_check(ratio * 17.0, 17.0, "tt_27")["passed"] is passed


@pytest.mark.parametrize("ratio, passed", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_integral_check_just_inside_and_past_its_tolerance(ratio, passed):
    assert noise.integral_check(ratio * 70.0, 70.0, "tt_27")["passed"] is passed


def test_checks_of_the_recorded_cases():
    output = recorded("noise_tt_27")
    white, integral = noise.checks({"tt_27": noise.read(output, "noise_tt_27")}, {"noise_tt_27": output})
    assert white["figure"] == pytest.approx(7.2768, abs=1e-4) and white["passed"]
    assert integral["figure"] == pytest.approx(integral["reference"], rel=0.001) and integral["passed"]

    output = recorded("impedance_tt_27")
    section = {"tt_27": impedance.read(output, "impedance_tt_27")}
    assert section["tt_27"]["z_1khz_mohm"] == pytest.approx(16.8965, abs=1e-4)
    (resistance,) = impedance.checks(section, {"impedance_tt_27": output})
    assert resistance["passed"]


def test_checks_fail_without_their_case_or_total(tmp_path):
    with pytest.raises(CharacterisationError, match="did not run"):
        noise.checks({}, {})
    with pytest.raises(CharacterisationError, match="did not run"):
        impedance.checks({}, {})

    shutil.copy(CASES / "noise_tt_27.txt", tmp_path)
    stdout = re.sub(r"(?m)^total = .*\n", "", op_stdout())
    output = Output(stdout, tmp_path)
    with pytest.raises(CharacterisationError, match="noise total 0 times"):
        noise.checks({"tt_27": noise.read(output, "noise_tt_27")}, {"noise_tt_27": output})


# the noise integral

@pytest.mark.parametrize("exponent", [0.0, -1.0, -2.0, 0.5])
def test_integral_of_a_power_law(exponent):
    frequencies = noise.log_grid(1e3, 1e8, 20)
    densities = [math.sqrt(1e-24 * (frequency / 1e3) ** exponent) for frequency in frequencies]
    stop = 5e7
    if exponent == -1.0:
        exact = 1e-24 * 1e3 * math.log(stop / 1e3)
    else:
        exact = 1e-24 * 1e3 / (exponent + 1) * ((stop / 1e3) ** (exponent + 1) - 1)
    assert noise.integrated(frequencies, densities, stop) == pytest.approx(math.sqrt(exact), rel=1e-9)


def test_integral_fails_outside_the_spectrum_or_on_bad_points():
    frequencies = [1e3, 1e4, 1e5]
    with pytest.raises(CharacterisationError, match="outside"):
        noise.integrated(frequencies, [1.0, 1.0, 1.0], 2e5)
    with pytest.raises(CharacterisationError):
        noise.integrated(frequencies, [1.0, 0.0, 1.0], 1e5)
    with pytest.raises(CharacterisationError):
        noise.integrated(frequencies, [1.0, 1.0], 1e5)


def test_noise_table_fails_on_a_zero_density(tmp_path):
    lines = (CASES / "noise_tt_27.txt").read_text().splitlines()
    words = lines[3].split()
    lines[3] = f" {words[0]}  0.00000000e+00 "
    (tmp_path / "noise_tt_27.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacterisationError, match="not above zero"):
        noise.read(Output("", tmp_path), "noise_tt_27")


@pytest.mark.parametrize("line, message", [("total = abc", "no number"), ("total = -1e-8", "noise total is"),
                                           ("total = 7e-08\ntotal = 7e-08", "2 times")])
def test_ngspice_total_fails_when_garbled_or_twice(line, message):
    stdout = re.sub(r"(?m)^total = .*$", line, op_stdout())
    with pytest.raises(CharacterisationError, match=message):
        noise.ngspice_total(stdout)


def test_cases_fail_on_a_missing_netlist(tmp_path):
    for module in (impedance, noise):
        with pytest.raises(CharacterisationError, match="cannot be read"):
            module.cases({}, tmp_path / "cccdta.spice")
