import hashlib
import json
import math
import shutil
from datetime import date
from pathlib import Path

import pytest

import cccdta_model as model
from characterise import runner
from characterise.sweeps import tuning
from stitchcells_faults import apply_patch

REPO = Path(__file__).resolve().parents[2]
FAULTS = REPO / "tests" / "faults"
MODEL_FILES = ("cccdta.va", "cccdta_model.spice", "cccdta_model_params.spice")
ISSUE_POINTS_UA = (5, 20, 50)
ISSUE_FIGURES = ("alpha_p", "alpha_n", "rp_kohm", "rn_kohm", "gm_ms", "bw_p_mhz", "bw_n_mhz")


def model_copy(folder, patch=None):
    """The model's three files in a folder of their own, with a fault patch applied where given."""
    target = Path(folder) / "designs" / "cccdta"
    target.mkdir(parents=True)
    for name in MODEL_FILES:
        shutil.copy2(model.DESIGN / name, target / name)
    if patch:
        apply_patch(patch, folder)
    return target


def figures_of(folder, patch=None):
    design = model_copy(folder / "copy", patch)
    osdi = model.compile_model(design / "cccdta.va", folder / "run")
    return model.simulate(osdi, design / "cccdta_model.spice", folder / "run")


def rows_of(rows, figure):
    return {item["point"]: item for item in rows if item["figure"] == figure}


@pytest.fixture(scope="module")
def reference():
    return model.read_fixture()


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.compile_model(model.MODEL, folder), folder


@pytest.fixture(scope="module")
def comparison(compiled, reference):
    osdi, folder = compiled
    return model.compare(model.simulate(osdi, model.WRAPPER, folder / "benches"), reference)


@pytest.fixture(scope="module")
def parameters():
    return model.read_parameters(model.PARAMETERS)


# the model against the transistor level

@pytest.mark.parametrize("figure", ISSUE_FIGURES + ("chain_gain", "chain_bw_mhz"))
def test_figure_within_10_percent_of_the_transistor_level(comparison, figure):
    rows = [item for item in comparison if item["figure"] == figure]
    assert rows
    misses = [item for item in rows if not item["passed"]]
    assert not misses, model.table_text(misses)


def test_bias_supply_transconductor_and_outputs_within_their_tolerance(comparison):
    rows = [item for item in comparison if item["figure"] not in ISSUE_FIGURES + ("chain_gain", "chain_bw_mhz")]
    # bias pins and supply at every point, the transconductor's pole and windows, the outputs, and the ends of
    # the output ranges
    assert len(rows) == 6 * len(tuning.IB_UA) + 1 + 4 + 4 + 8
    misses = [item for item in rows if not item["passed"]]
    assert not misses, model.table_text(misses)


def test_comparison_covers_the_issue_points(comparison):
    for figure in ISSUE_FIGURES:
        axis_name = "IB2" if figure == "gm_ms" else "IB1"
        points = rows_of(comparison, figure)
        assert all(f"{axis_name} {current} uA" in points for current in ISSUE_POINTS_UA)
    for figure in ("chain_gain", "chain_bw_mhz"):
        assert set(rows_of(comparison, figure)) == {f"IB {current} uA" for current in ISSUE_POINTS_UA}


# hand calculations from the parameter file

def hand_input_pole_mhz(parameters, current_ua):
    """1 / (2 pi Rp Cp), both from their cubics in ln(IB1 / 20 uA)."""
    u = math.log(current_ua / 20)
    resistance = math.exp(sum(parameters[f"rp_{power}"] * u ** power for power in range(4)))
    capacitance = math.exp(sum(parameters[f"cp_{power}"] * u ** power for power in range(4)))
    return 1 / (2 * math.pi * resistance * capacitance) / 1e6


INPUT_POLE_DECK = """* model input pole: |V(p)| with a unit AC current into p, and where it has fallen 3 dB
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Iib1 vdd ib1 {ib}
Iib2 vdd ib2 20u
Iip 0 p dc 0 ac 1
Vzm z vref 0
Vxm x vref 0
Xdut p n z x vref ib1 ib2 vdd 0 cccdta

.control
ac dec 40 1k 10g
let zdb = db(v(p))
meas ac low find zdb at=1k
let target = low - 3.0103
meas ac corner when zdb=target fall=1
let f = corner / 1e6
echo input_pole = $&f
.endc
.end
"""


@pytest.mark.parametrize("current_ua", (5, 20))
def test_input_pole_against_rp_cp_of_the_parameter_file(compiled, parameters, current_ua, tmp_path):
    osdi, _ = compiled
    deck = tmp_path / "input_pole.sp"
    deck.write_text(INPUT_POLE_DECK)
    text = model.model_deck(deck, osdi, model.WRAPPER, {"ib": f"{current_ua}u"})
    stdout = model.run(text, tmp_path, "input_pole")
    simulated = model.read(lambda out: tuning.figures(out, ["input_pole"])["input_pole"], stdout)
    expected = hand_input_pole_mhz(parameters, current_ua)
    # a factor of 2 in Rp or in Cp is far outside
    assert simulated == pytest.approx(expected, rel=0.02)


def test_chain_gain_against_the_product_of_alphas_and_dividers(comparison, parameters):
    """alpha_p of each block, z of the first into Rp of the second, and z of the second into 1 kOhm."""
    for current, item in zip(ISSUE_POINTS_UA, [rows_of(comparison, "chain_gain")[f"IB {c} uA"]
                                              for c in ISSUE_POINTS_UA]):
        u = math.log(current / 20)
        alpha = math.exp(sum(parameters[f"alpha_p_{power}"] * u ** power for power in range(4)))
        rp = math.exp(sum(parameters[f"rp_{power}"] * u ** power for power in range(4)))
        rz = parameters["rz"]
        expected = alpha * rz / (rz + rp) * alpha * rz / (rz + model.LOAD_OHM)
        assert item["model"] == pytest.approx(expected, rel=0.005)


# ranges

def range_deck(cases):
    """One model instance a case, each with its own sources, and the sum of ranges each reports."""
    lines = ["* model ranges, one instance a case", "Vdd vdd 0 1.8", "Vref vref 0 0.9"]
    for name, case in cases.items():
        ib1, ib2 = case.get("ib1", 20e-6), case.get("ib2", 20e-6)
        ip, current_n = case.get("ip", 0), case.get("in", 0)
        vz, vx = case.get("vz", 0.9), case.get("vx", 0.9)
        lines += [
            f"I{name}_1 vdd {name}_ib1 {ib1!r}", f"I{name}_2 vdd {name}_ib2 {ib2!r}",
            f"I{name}_p 0 {name}_p {ip!r}", f"I{name}_n 0 {name}_n {current_n!r}",
            f"V{name}_z {name}_z 0 {vz!r}", f"V{name}_x {name}_x 0 {vx!r}",
            f"X{name} {name}_p {name}_n {name}_z {name}_x vref {name}_ib1 {name}_ib2 vdd 0 cccdta",
        ]
    lines += [".control", "op"]
    for name in cases:
        lines += [f"let outside = @n.x{name}.ncccdta[outside]", f"echo range {name} $&outside"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ranges_of(compiled, folder, cases, temperature=27):
    osdi, _ = compiled
    deck = Path(folder) / "ranges.sp"
    deck.write_text(range_deck(cases))
    text = model.model_deck(deck, osdi, model.WRAPPER, {}, temperature)
    stdout = model.run(text, folder, "ranges")
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] == ["range"]:
            found[words[1].lower()] = int(float(words[2]))
    assert set(found) == set(cases)
    return found


def test_each_range_reports_just_past_its_limit_and_not_just_inside(compiled, parameters, tmp_path):
    low, high = parameters["ib_min"], parameters["ib_max"]
    span = parameters["span_max"]
    vref = 0.9
    cases = {
        "base": ({}, 0),
        "ib1high": ({"ib1": high * 1.001}, 1), "ib1top": ({"ib1": high * 0.999}, 0),
        "ib1low": ({"ib1": low * 0.999}, 1), "ib1bottom": ({"ib1": low * 1.001}, 0),
        "ib2high": ({"ib2": high * 1.001}, 2), "ib2top": ({"ib2": high * 0.999}, 0),
        "ib2low": ({"ib2": low * 0.999}, 2), "ib2bottom": ({"ib2": low * 1.001}, 0),
        "ib1open": ({"ib1": 0.0}, 1), "ib2open": ({"ib2": 0.0}, 2),
        "ipout": ({"ip": span * 1.001}, 4), "ipin": ({"ip": span * 0.999}, 0),
        "ipback": ({"ip": -span * 1.001}, 4), "ipsmall": ({"ib1": 5e-6, "ip": 2.5e-6 * 1.001}, 4),
        "inout": ({"in": span * 1.001}, 8), "inin": ({"in": -span * 0.999}, 0),
        "vdhigh": ({"vz": vref + parameters["vd_max"] + 1e-3}, 16),
        "vdtop": ({"vz": vref + parameters["vd_max"] - 1e-3}, 0),
        "vdlow": ({"vz": vref + parameters["vd_min"] - 1e-3}, 16),
        "vdbottom": ({"vz": vref + parameters["vd_min"] + 1e-3}, 0),
        "zhigh": ({"vz": parameters["z_max"] + 1e-3}, 32 + 16), "ztop": ({"vz": parameters["z_max"] - 1e-3}, 16),
        "zlow": ({"vz": parameters["z_min"] - 1e-3}, 32 + 16), "zbottom": ({"vz": parameters["z_min"] + 1e-3}, 16),
        "xhigh": ({"vx": parameters["x_max"] + 1e-3}, 64), "xtop": ({"vx": parameters["x_max"] - 1e-3}, 0),
        "xlow": ({"vx": parameters["x_min"] - 1e-3}, 64), "xbottom": ({"vx": parameters["x_min"] + 1e-3}, 0),
    }
    found = ranges_of(compiled, tmp_path, {name: case for name, (case, _) in cases.items()})
    assert found == {name: code for name, (_, code) in cases.items()}


@pytest.mark.parametrize("temperature, code", ((27.4, 0), (27.6, 128), (26.4, 128)))
def test_temperature_range(compiled, temperature, code, tmp_path):
    assert ranges_of(compiled, tmp_path, {"base": {}}, temperature) == {"base": code}


def test_comparison_benches_stay_inside_every_range(parameters):
    """The chords and the chain's z, at the points the test compares, fall inside the model's ranges."""
    for current in tuning.IB_UA:
        span = min(parameters["span_fraction"] * current * 1e-6, parameters["span_max"])
        assert max(abs(value) for value in tuning.chord_currents(current)) * 1e-6 <= span * (1 + 1e-9)
    vp_high = max(sum(parameters[f"vp_{power}"] * math.log(c / 20) ** power for power in range(4))
                  for c in model.CHAIN_UA)
    assert parameters["z_min"] < 0.9 < vp_high < parameters["z_max"]


# the 10 % comparison

@pytest.mark.parametrize("value, passed", ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)))
def test_relative_tolerance_either_side(value, passed):
    assert model.row("f", "p", value, 1.0)["passed"] is passed
    # a reference below zero, as a window's low edge is
    assert model.row("f", "p", -value, -1.0)["passed"] is passed


def test_relative_error_takes_the_transistor_level_as_reference():
    # 1.2 against 1.09 is 10.1 % off, 1.09 against 1.2 is 9.2 % off
    assert not model.row("f", "p", 1.2, 1.09)["passed"]
    assert model.row("f", "p", 1.09, 1.2)["passed"]


@pytest.mark.parametrize("offset, passed", ((0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)))
def test_voltage_tolerance_either_side(offset, passed):
    assert model.row("v", "p", 0.7 + offset, 0.7, model.VOLTAGE_TOLERANCE_V)["passed"] is passed


@pytest.mark.parametrize("offset, passed", ((0.1499, True), (0.1501, False), (-0.1499, True), (-0.1501, False)))
def test_current_tolerance_at_a_range_end_either_side(offset, passed):
    # 0.1 uA that the range allows, and 10 % of a change of -0.5 uA
    tolerance = model.CURRENT_TOLERANCE_UA + model.TOLERANCE * 0.5
    assert model.row("x_end_ix_ua_change", "p", -0.5 + offset, -0.5, tolerance, "uA")["passed"] is passed


def test_a_current_miss_is_marked_in_uA():
    text = model.table_text([model.row("x_end_ix_ua_change", "V(x) low 0.554 V", 0.52, 0.79, 0.179, "uA")])
    assert "MISS" in text and "-0.270 uA" in text


# the ends of the output ranges

RANGES = {"z_chord_within_1pct_v": [0.15, 1.5], "z_rest_within_0p1ua_v": [0.35, 1.49],
          "x_within_1pct_v": [0.40, 1.23], "x_line_within_0p1ua_v": [0.55, 1.58]}


def test_output_ends_take_the_overlap_of_the_windows_in_either_order():
    assert model.output_ends(RANGES, "z") == [0.35, 1.49]
    assert model.output_ends(RANGES, "x") == [0.55, 1.23]
    swapped = {**RANGES, "z_chord_within_1pct_v": [0.35, 1.49], "z_rest_within_0p1ua_v": [0.15, 1.5],
               "x_within_1pct_v": [0.55, 1.58], "x_line_within_0p1ua_v": [0.40, 1.23]}
    assert model.output_ends(swapped, "z") == [0.35, 1.49]
    assert model.output_ends(swapped, "x") == [0.55, 1.23]


def test_output_range_that_misses_vref_fails():
    with pytest.raises(model.ModelError, match="does not hold vref"):
        model.output_ends({**RANGES, "x_line_within_0p1ua_v": [0.95, 1.58]}, "x")


def test_at_ends_interpolates_and_takes_currents_from_vref():
    """By hand: on a grid of 0.3 V, a current of 2 uA/V plus 1 uA reads -1.1 uA from vref at 0.35 V."""
    curves = {"v_v": [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8], "alpha_worst": [1.0, 1.0, 1.0, 1.0, 1.0, 1.03, 1.1],
              "iz_rest_ua": [1 + 2 * v for v in (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8)],
              "gm_ms": [0.1, 0.2, 0.2, 0.2, 0.2, 0.2, 0.1], "ix_ua": [0.0] * 7}
    ends = model.at_ends(curves, [0.35, 1.4])
    assert ends["iz_rest_ua"] == pytest.approx([-1.1, 1.0])
    assert ends["alpha_worst"] == pytest.approx([1.0, 1.02])
    assert ends["ix_ua"] == pytest.approx([0.0, 0.0])


def test_a_reference_of_zero_fails():
    with pytest.raises(model.ModelError, match="reference other than zero"):
        model.row("f", "p", 0.1, 0.0)


def test_a_miss_is_marked_in_the_table():
    text = model.table_text([model.row("rp_kohm", "IB1 5 uA", 9.0, 7.7)])
    assert "MISS" in text and "+16.88 %" in text


# the fixture and the parameter file

def test_missing_fixture_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot be read"):
        model.read_fixture(tmp_path / "none.json")


def test_garbled_fixture_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(model.TRANSISTOR_LEVEL.read_text()[:-40])
    with pytest.raises(model.ModelError, match="not JSON"):
        model.read_fixture(path)


@pytest.mark.parametrize("change, message", (
    (lambda data: data["tuning"]["rp_kohm"].pop(), "has 10 values"),
    (lambda data: data["tuning"]["gm_ms"].__setitem__(3, "0.15"), "not a finite number"),
    (lambda data: data["chain"].pop("bw_mhz"), "no chain.bw_mhz"),
    (lambda data: data["tuning"]["bw_n_mhz"].__setitem__(0, -12.1), "not above zero"),
    (lambda data: data["bias"]["ib_ua"].__setitem__(1, 6), "bias.ib_ua"),
    (lambda data: data["source"]["run"].pop("commit"), "no source.run.commit"),
    (lambda data: data["output_range"]["x"]["ix_ua"].pop(), "has 1 values"),
    (lambda data: data["output_range"].pop("z"), "no output_range.z"),
    (lambda data: data["output_range"]["z"].__setitem__("v_v", [0.95, 1.4]), "does not hold vref"),
))
def test_fixture_of_the_wrong_shape_fails(tmp_path, change, message):
    data = json.loads(model.TRANSISTOR_LEVEL.read_text())
    change(data)
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match=message):
        model.read_fixture(path)


def test_fixture_names_its_source_run(reference):
    characterisation = json.loads(model.CHARACTERISATION.read_text())
    assert reference["source"]["run"] == {key: characterisation["run"][key] for key in ("commit", "date", "command")}
    assert reference["source"]["signoff"]["netlist_md5"] == characterisation["signoff"]["netlist_md5"]


def test_parameter_file_and_fixture_are_those_the_generator_writes(tmp_path):
    parameters, fixture = tmp_path / "params.spice", tmp_path / "fixture.json"
    model.write(model.CHARACTERISATION, model.PATHS, parameters, fixture)
    assert parameters.read_text().splitlines()[:4] == model.PARAMETERS.read_text().splitlines()[:4]
    written, committed = model.read_parameters(parameters), model.read_parameters(model.PARAMETERS)
    assert list(written) == list(committed)
    for name, value in committed.items():
        assert written[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name
    assert_close(json.loads(fixture.read_text()), json.loads(model.TRANSISTOR_LEVEL.read_text()))


def assert_close(written, committed, where="fixture"):
    if isinstance(committed, dict):
        assert isinstance(written, dict) and set(written) == set(committed), where
        for key in committed:
            assert_close(written[key], committed[key], f"{where}.{key}")
    elif isinstance(committed, list):
        assert isinstance(written, list) and len(written) == len(committed), where
        for index, (a, b) in enumerate(zip(written, committed)):
            assert_close(a, b, f"{where}[{index}]")
    elif isinstance(committed, float):
        assert written == pytest.approx(committed, rel=1e-6), where
    else:
        assert written == committed, where


def test_parameter_file_says_it_is_generated_and_sets_every_parameter():
    lines = model.PARAMETERS.read_text().splitlines()
    assert lines[0].startswith("* Generated by `make model`")
    assert list(model.read_parameters(model.PARAMETERS)) == model.module_parameters(model.MODEL)


def test_garbled_parameter_line_fails(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text(model.PARAMETERS.read_text().replace("+ rz=", "+ rz 1e7 ", 1))
    with pytest.raises(model.ModelError, match="garbled line"):
        model.read_parameters(path)


def test_parameter_set_twice_fails(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text(model.PARAMETERS.read_text() + "+ rz=1\n")
    with pytest.raises(model.ModelError, match="rz is set twice"):
        model.read_parameters(path)


def test_paths_fixture_of_another_netlist_fails():
    with pytest.raises(model.ModelError, match="not of the characterised"):
        model.read_paths(model.PATHS, "nokit0000000000000000000000000000")


def test_characterisation_without_the_chain_fails(tmp_path):
    data = json.loads(model.CHARACTERISATION.read_text())
    del data["chain"]
    path = tmp_path / "characterisation.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="no chain"):
        model.read_characterisation(path)


# tools and ngspice output

def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="openvaf is not on PATH"):
        model.compile_model(model.MODEL, tmp_path / "build")


def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text(model.MODEL.read_text().replace("analog begin", "analog begn", 1))
    with pytest.raises(model.ModelError, match="openvaf failed"):
        model.compile_model(broken, tmp_path / "build")


def test_unparsed_ngspice_line_fails():
    stdout = "input_resistance ib1 2.5e-6 rp 15.27 rn\n"
    with pytest.raises(model.ModelError, match="garbled line"):
        model.read(model.tuning.read, stdout)


def test_deck_without_its_field_fails(compiled):
    osdi, _ = compiled
    with pytest.raises(model.ModelError, match="no field"):
        model.model_deck(model.DECKS / "tuning.sp", osdi, model.WRAPPER, {"table": "x.txt"})


# planted faults

def test_rp_fixed_at_its_20ua_value_fails_at_5_and_50_ua(tmp_path, reference):
    rows = model.compare(figures_of(tmp_path, FAULTS / "model_rp_fixed.patch"), reference)
    rp = rows_of(rows, "rp_kohm")
    assert not rp["IB1 5 uA"]["passed"]
    assert not rp["IB1 50 uA"]["passed"]
    assert rp["IB1 20 uA"]["passed"]
    assert all(item["passed"] for item in rows_of(rows, "gm_ms").values())


def test_model_ignoring_ib2_fails_at_5_and_50_ua(tmp_path, reference):
    rows = model.compare(figures_of(tmp_path, FAULTS / "model_ignores_ib2.patch"), reference)
    gm = rows_of(rows, "gm_ms")
    assert not gm["IB2 5 uA"]["passed"]
    assert not gm["IB2 50 uA"]["passed"]
    assert gm["IB2 20 uA"]["passed"]
    assert all(item["passed"] for item in rows_of(rows, "rp_kohm").values())


def test_a_failed_analysis_that_ngspice_carries_on_after_fails_the_model_run(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "run_ngspice", lambda text, folder, name: "doAnalyses: TRAN:  Timestep too small\n"
                        "simulation(s) aborted\nrp = 2000\n")
    with pytest.raises(model.ModelError, match="ngspice failed on tuning: simulation\\(s\\) aborted"):
        model.run("* deck\n.end\n", tmp_path, "tuning")


# the record of the check that the datasheet quotes

def test_worst_errors_take_the_greatest_of_each_figure_in_either_order():
    small = model.row("rp_kohm", "IB1 5 uA", 1.01, 1.0)
    large = model.row("rp_kohm", "IB1 50 uA", 0.97, 1.0)
    other = model.row("gm_ms", "IB2 5 uA", 1.02, 1.0)
    assert model.worst_errors([small, large, other]) == [large, other]
    assert model.worst_errors([large, small, other]) == [large, other]
    assert model.worst_errors([other, small, large]) == [other, large]


def test_check_record_counts_the_misses_and_hashes_its_inputs():
    rows = [model.row("rp_kohm", "IB1 5 uA", 1.01, 1.0), model.row("rp_kohm", "IB1 50 uA", 1.2, 1.0),
            model.row("x_end_ix_ua_change", "V(x) low 0.554 V", 0.52, 0.79, 0.179, "uA")]
    record = model.check_record(rows, today=date(2000, 1, 2))
    assert (record["date"], record["figures"], record["passed"]) == ("2000-01-02", 3, 1)
    assert record["worst"] == [
        {"figure": "rp_kohm", "point": "IB1 50 uA", "error": "+20.00 %", "passed": False},
        {"figure": "x_end_ix_ua_change", "point": "V(x) low 0.554 V", "error": "-0.270 uA", "passed": False}]
    assert record["inputs"]["designs/cccdta/cccdta_model_params.spice"] == \
        hashlib.md5(model.PARAMETERS.read_bytes()).hexdigest()
    json.dumps(record)
