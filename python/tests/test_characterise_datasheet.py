import copy
import json
import re
import shutil
import struct
import zlib
from pathlib import Path

import matplotlib
import pytest

from characterise import datasheet, layout_picture, plots, results
from characterise.errors import CharacterisationError
from characterise.layout_picture import PictureError, png_text, with_text

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tests" / "cases" / "characterise" / "datasheet" / "results.json"


def fixture():
    return json.loads(FIXTURE.read_text())


def tiny_png():
    """A 1 by 1 white PNG without text chunks."""
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", 1, 1, 8, 2, 0, 0, 0)
    pixels = zlib.compress(b"\x00\xff\xff\xff")
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", pixels) + chunk(b"IEND", b"")


def layout_png(folder, **changes):
    entries = {
        "Commit": "fedcba9876543210fedcba9876543210fedcba98",
        "Date": "2000-01-01",
        "Command": "$PYTHON_EXE python/characterise/layout_picture.py",
        "Source": "build/gds/cccdta.gds, md5 0123456789abcdef0123456789abcdef",
        "Box": "48.51 um by 44.31 um",
    } | changes
    path = Path(folder) / "layout.png"
    path.write_bytes(with_text(tiny_png(), {key: value for key, value in entries.items() if value is not None}))
    return path


def generate(folder, data=None, layout=None):
    """Run the datasheet's main on the fixture, or on data written next to it, into folder."""
    folder = Path(folder)
    source = FIXTURE
    if data is not None:
        source = folder / "results.json"
        source.write_text(json.dumps(data))
    out = folder / "doc" / "cccdta_datasheet.rst"
    symbol = folder / "symbol" / "cccdta_symbol.svg"
    symbol.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "doc" / "cccdta_plots" / "cccdta_symbol.svg", symbol)
    status = datasheet.main(["--results", str(source), "--out", str(out), "--plots", str(folder / "doc" / "plots"),
                             "--layout", str(layout or layout_png(folder)), "--symbol", str(symbol)])
    return status, out


# The results file

def test_fixture_loads_and_is_marked_synthetic():
    data = results.load(FIXTURE)
    assert "synthetic" in data
    assert set(results.SECTIONS) <= set(data)


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read"):
        results.load(tmp_path / "absent.json")


def test_load_fails_on_garbled_json(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(FIXTURE.read_text()[:-40])
    with pytest.raises(CharacterisationError, match="not JSON"):
        results.load(path)


@pytest.mark.parametrize("constant", ["NaN", "Infinity", "-Infinity"])
def test_load_fails_on_a_non_finite_number(tmp_path, constant):
    path = tmp_path / "results.json"
    path.write_text(FIXTURE.read_text().replace('"wall_seconds": 600.0', f'"wall_seconds": {constant}'))
    assert constant in path.read_text()
    with pytest.raises(CharacterisationError, match="not a finite number"):
        results.load(path)


def remove(path):
    def change(data):
        *parents, last = path
        table = data
        for key in parents:
            table = table[key]
        del table[last]
    return change


def assign(path, value):
    def change(data):
        *parents, last = path
        table = data
        for key in parents:
            table = table[key]
        table[last] = value
    return change


def shorten(path):
    def change(data):
        table = data
        for key in path:
            table = table[key]
        table.pop()
    return change


def lengthen(path):
    def change(data):
        table = data
        for key in path:
            table = table[key]
        table.append(table[-1])
    return change


FAULTS = {
    "missing section": (remove(["noise"]), "no section 'noise'"),
    "missing bias section": (remove(["bias"]), "no section 'bias'"),
    "missing chain section": (remove(["chain"]), "no section 'chain'"),
    "missing bias figure": (remove(["bias", "fs", "idd_ib2_ua"]), "bias.fs.idd_ib2_ua: is missing"),
    "missing bias corner": (remove(["bias", "tt_cold"]), "missing \\['tt_cold'\\]"),
    "bias shorter than its axis": (shorten(["bias", "ss", "vib1_v"]), "holds 4 values along ib_ua of 5"),
    "chain longer than its axis": (lengthen(["chain", "tt_27", "bw_mhz"]), "holds 4 values along ib_ua of 3"),
    "garbled chain condition": (assign(["chain", "typical"], {}), "SECTION_TEMP"),
    "missing output range section": (remove(["output_range"]), "no section 'output_range'"),
    "missing output range window": (remove(["output_range", "sf", "x_within_1pct_v"]),
                                    "output_range.sf.x_within_1pct_v: is missing"),
    "output range window reversed": (assign(["output_range", "tt", "z_chord_within_1pct_v"], [1.5, 0.15]),
                                     "low end above"),
    "output range shorter than its axis": (shorten(["output_range", "ff", "gm_ms"]), "holds 6 values along v_v of 7"),
    "missing figure": (remove(["tuning", "tt", "gm_ms"]), "tuning.tt.gm_ms: is missing"),
    "missing scalar figure": (remove(["supply", "ss", "idd_ua"]), "supply.ss.idd_ua: is missing"),
    "missing fit": (remove(["tuning", "fits", "ff", "rn"]), "tuning.fits.ff.rn: is missing"),
    "missing corner": (remove(["transfer", "tt_hot"]), "missing \\['tt_hot'\\]"),
    "list shorter than its axis": (shorten(["tuning", "sf", "rp_kohm"]), "holds 4 values along ib_ua of 5"),
    "list longer than its axis": (lengthen(["ac", "tt_27", "iz_in_deg"]), "holds 6 values along freq_hz of 5"),
    "quiescent shorter than its axis": (shorten(["quiescent", "ff", "vn_v"]), "along temp_c"),
    "axis not rising": (assign(["tuning", "ib_ua"], [2.5, 5.0, 10.0, 20.0, 20.0]), "does not rise"),
    "run without a commit": (remove(["run", "commit"]), "run.commit: is missing"),
    "run commit of 39 digits": (assign(["run", "commit"], "0" * 39), "40 hex digits"),
    "run commit not hex": (assign(["run", "commit"], "g" * 40), "40 hex digits"),
    "run without a date": (remove(["run", "date"]), "run.date: is missing"),
    "run date garbled": (assign(["run", "date"], "2000-13-01"), "not an ISO date"),
    "signoff without a commit": (remove(["signoff", "commit"]), "signoff.commit: is missing"),
    "signoff without a date": (remove(["signoff", "date"]), "signoff.date: is missing"),
    "signoff md5 of 31 digits": (assign(["signoff", "netlist_md5"], "0" * 31), "32 hex digits"),
    "signoff without rows": (assign(["signoff", "rows"], []), "non-empty list"),
    "garbled condition": (assign(["noise", "typical"], {}), "SECTION_TEMP"),
    "ac entry against its name": (assign(["ac", "tt_125", "temp_c"], 27), "against its name"),
    "window low above high": (assign(["gm_range", "tt_27", "within_10pct_mv"], [20.0, 19.0]), "low end above"),
    "window of three ends": (assign(["gm_range", "tt_27", "within_1pct_mv"], [-5.0, 0.0, 5.0]), "pair"),
    "negative sigma": (assign(["offset", "rows", 0, "sigma_ua"], -0.001), "negative"),
    "offset row at a corner name": (assign(["offset", "rows", 10, "corner"], "tt_cold"), "not a section of the kit"),
    "figure as text": (assign(["supply", "tt", "idd_ua"], "180"), "not a number"),
    "check without passed": (remove(["checks", 0, "passed"]), "passed: is missing"),
    "check passed past its tolerance": (assign(["checks", 0, "figure"], 2.87), "checks.0.passed: is True"),
    "check failed within its tolerance": (assign(["checks", 1, "figure"], 24.5), "checks.1.passed: is False"),
    "check tolerance as text": (assign(["checks", 0, "tolerance"], "30%"), "not a number"),
    "check tolerance negative": (assign(["checks", 1, "tolerance"], -0.5), "negative"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_load_fails_on_a_malformed_file(tmp_path, fault):
    change, message = FAULTS[fault]
    data = fixture()
    change(data)
    path = tmp_path / "results.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CharacterisationError, match=message):
        results.load(path)


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_write_refuses_a_malformed_file(tmp_path, fault):
    change, message = FAULTS[fault]
    data = fixture()
    change(data)
    path = tmp_path / "results.json"
    with pytest.raises(CharacterisationError, match=message):
        results.write(path, data)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_write_refuses_a_non_finite_number(tmp_path, value):
    data = fixture()
    data["noise"]["tt_27"]["iz_pa_rthz"][2] = value
    with pytest.raises(CharacterisationError, match="not a finite number"):
        results.write(tmp_path / "results.json", data)
    assert list(tmp_path.iterdir()) == []


def test_write_then_load_gives_the_same_data(tmp_path):
    path = tmp_path / "deeper" / "results.json"
    results.write(path, fixture())
    assert results.load(path) == fixture()
    assert [item.name for item in path.parent.iterdir()] == ["results.json"]


def test_conditions_are_named_by_section_and_temperature():
    assert results.parse_condition("tt_27") == ("tt", 27)
    assert results.parse_condition("ss_-40") == ("ss", -40)
    assert results.parse_condition("ss_m40") == ("ss", -40)
    for name in ("tt27", "nokit_27", "tt_hot", "tt_27_x"):
        with pytest.raises(CharacterisationError):
            results.parse_condition(name)


# Picks and text

def test_least_and_greatest_in_both_orders():
    assert datasheet.least({"a": 1.0, "b": 2.0}) == ("a", 1.0)
    assert datasheet.least({"a": 2.0, "b": 1.0}) == ("b", 1.0)
    assert datasheet.greatest({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert datasheet.greatest({"a": 2.0, "b": 1.0}) == ("a", 2.0)
    assert datasheet.least({"a": -3.0, "b": -2.9}) == ("a", -3.0)
    assert datasheet.greatest({"a": -3.0, "b": -2.9}) == ("b", -2.9)


def test_least_and_greatest_of_nothing_fail():
    with pytest.raises(CharacterisationError):
        datasheet.least({})
    with pytest.raises(CharacterisationError):
        datasheet.greatest({})


def test_spread_names_where_each_extreme_falls():
    labels = {"tt": "tt 27 C", "cold": "tt -40 C", "hot": "tt 125 C"}
    row = datasheet.spread("gm", "20 uA", {"tt": 0.2, "cold": 0.25, "hot": 0.16}, labels, "mS", "3 corners")
    assert row[2:5] == ["0.16 (tt 125 C)", "0.2", "0.25 (tt -40 C)"]
    with pytest.raises(CharacterisationError, match="tt 27 C"):
        datasheet.spread("gm", "20 uA", {"cold": 0.25, "hot": 0.16}, labels, "mS", "2 corners")


def test_fill_replaces_every_field():
    assert datasheet.fill("a {{ one }} b {{two}}", {"one": "1", "two": "2"}) == "a 1 b 2"


@pytest.mark.parametrize("values", [{"one": "1"}, {"one": "1", "two": ""}, {"one": "1", "two": None}])
def test_fill_fails_on_a_field_without_a_value(values):
    with pytest.raises(CharacterisationError, match="'two' has no value"):
        datasheet.fill("a {{ one }} b {{ two }}", values)


def test_fill_fails_on_a_value_without_a_field():
    with pytest.raises(CharacterisationError, match="no field for three"):
        datasheet.fill("a {{ one }}", {"one": "1", "three": "3"})


def test_fill_fails_on_a_malformed_field():
    with pytest.raises(CharacterisationError, match="not written"):
        datasheet.fill("a {{ one }} {{ two-three }}", {"one": "1"})


def test_template_fields_all_get_values(tmp_path):
    template = datasheet.TEMPLATE.read_text()
    values = datasheet.values_of(results.load(FIXTURE), tmp_path / "out.rst", tmp_path / "plots",
                                 layout_png(tmp_path))
    assert set(datasheet.FIELD.findall(template)) == set(values)


def test_parasitics_and_area_must_read():
    assert datasheet.parasitics_words("516.8 fF and 0 resistors of wiring in x") == \
        "516.8 fF of wiring capacitance and no wire resistance"
    assert "12 resistors" in datasheet.parasitics_words("516.8 fF and 12 resistors of wiring in x")
    with pytest.raises(CharacterisationError):
        datasheet.parasitics_words("516.8 fF of wiring")
    assert datasheet.area_of([{"name": "area", "status": "pass", "text": "2149.478 um2 (at most 3000)"}]) == \
        "2149.478 um2"
    for rows in ([], [{"name": "area", "status": "pass", "text": "no value was measured"}]):
        with pytest.raises(CharacterisationError):
            datasheet.area_of(rows)


def test_png_text_round_trip_and_garbled_png(tmp_path):
    path = tmp_path / "picture.png"
    path.write_bytes(with_text(tiny_png(), {"Commit": "abc", "Date": "2000-01-01"}))
    assert png_text(path) == {"Commit": "abc", "Date": "2000-01-01"}
    path.write_bytes(tiny_png()[:30])
    with pytest.raises(PictureError):
        png_text(path)
    path.write_bytes(b"GIF89a")
    with pytest.raises(PictureError):
        png_text(path)


# The datasheet and its plots

@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheet")
    status, out = generate(folder)
    return status, out, folder


def test_datasheet_is_written_from_the_fixture_and_names_its_runs(generated):
    status, out, _ = generated
    assert status == 0
    text = out.read_text()
    assert text.startswith(".. Generated by ``python -m characterise datasheet`` from ")
    assert "Do not edit this file." in text.splitlines()[1]
    assert ".. warning::" in text and "synthetic" in text
    data = fixture()
    assert data["run"]["commit"] in text and data["signoff"]["commit"] in text
    assert data["run"]["command"] in text
    assert "{{" not in text and "}}" not in text

    # every figure's caption and every table of results names its run, the model's tables the run that the
    # committed parameter file was written from
    model_run = "run " + re.search(r"run ([0-9a-f]{7})", MODEL_PARAMETERS.read_text()).group(1)
    blocks = text.split("\n\n")
    for index, block in enumerate(blocks):
        if block.startswith(".. figure::"):
            assert "run" in blocks[index + 1] or "Rendered by" in blocks[index + 1], block
        if block.startswith(".. list-table::") and block.splitlines()[0] != ".. list-table:: Runs":
            title = block.splitlines()[0]
            assert "run 0123456" in title or "run 89abcde" in title or model_run in title, block

    assert "2000.5 um2" in text
    assert "A 500-sample run was not made." in text
    assert "500 fF of wiring capacitance and no wire resistance" in text


def test_datasheet_gives_the_bias_pins_and_the_chain(generated):
    text = generated[1].read_text()
    assert ".. list-table:: Bias pin voltages, characterisation run 0123456" in text
    assert ".. list-table:: Supply current of the block, bias sources not counted" in text
    assert ".. list-table:: Two blocks in a chain" in text
    # the fixture's pins run from 0.55 V (ib2 at 2.5 uA) to 0.83 V (ib1 at 50 uA) at every corner,
    # so the first corner holds both ends
    assert "the bias pins sit from 0.55 V (at tt 27 C) to 0.83 V (at tt 27 C)" in text
    chain_block = text[text.index(".. list-table:: Two blocks in a chain"):]
    chain_block = chain_block[:chain_block.index("\n\n", chain_block.index("* - condition"))]
    assert chain_block.count("   * - tt 27 C") == 3
    assert "     - 140" in chain_block


def test_datasheet_pin_table_follows_the_subckt_order(generated):
    lines = generated[1].read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith("pin ") and "direction" in line))
    end = next(index for index in range(start + 2, len(lines)) if lines[index].startswith("===="))
    pins = [line.split()[0].strip("`") for line in lines[start + 2:end]]
    assert pins == ["p", "n", "z", "x", "vref", "ib1", "ib2", "vdd", "vss"]


def test_plots_are_written_with_their_metadata(generated):
    _, _, folder = generated
    for name in plots.NAMES:
        path = folder / "doc" / "plots" / f"{name}.png"
        entries = png_text(path)
        assert entries["Description"].startswith("Generated by characterise.plots from ")
        assert entries["Description"].endswith("results.json; do not edit.")
        assert "0123456789abcdef0123456789abcdef01234567" in entries["Source"]
        assert "Software" not in entries


def test_plots_give_the_same_bytes_again(generated, tmp_path):
    _, _, folder = generated
    assert matplotlib.get_backend().lower() == "agg"
    written = plots.write(results.load(FIXTURE), tmp_path, FIXTURE.as_posix())
    for name, path in written.items():
        assert path.read_bytes() == (folder / "doc" / "plots" / f"{name}.png").read_bytes(), name


@pytest.mark.parametrize("change, message", [
    (remove(["signoff", "rows", 3]), "rows named area"),
    (assign(["signoff", "rows", 3, "text"], "no value was measured"), "does not begin with its area"),
    (assign(["signoff", "parasitics"], "wiring extracted"), "parasitics"),
    (assign(["corners", "tt", "temp_c"], 30), "tt 27 C"),
    (assign(["tuning", "ib_ua"], [2.5, 5.0, 10.0, 25.0, 50.0]), "no point at 20 uA"),
    (assign(["transfer", "ss", "in_ua"], [-20.0, -10.0, 1.0, 10.0, 20.0]), "no point at zero input"),
])
def test_datasheet_fails_on_what_it_cannot_state(tmp_path, capsys, change, message):
    data = fixture()
    change(data)
    status, out = generate(tmp_path, data)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
    assert not (tmp_path / "doc" / "plots").exists()


def test_datasheet_fails_on_a_missing_results_file(tmp_path, capsys):
    out = tmp_path / "doc.rst"
    status = datasheet.main(["--results", str(tmp_path / "absent.json"), "--out", str(out),
                             "--plots", str(tmp_path / "plots"), "--layout", str(layout_png(tmp_path))])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("changes", [{"Commit": None}, {"Box": None}, {"Commit": "not a commit"}])
def test_datasheet_fails_on_a_layout_picture_that_names_no_run(tmp_path, capsys, changes):
    status, out = generate(tmp_path, layout=layout_png(tmp_path, **changes))
    assert status == 1
    assert "layout picture" in capsys.readouterr().err
    assert not out.exists()


def test_datasheet_fails_on_a_missing_layout_picture(tmp_path, capsys):
    status, out = generate(tmp_path, layout=tmp_path / "absent.png")
    assert status == 1
    assert "layout picture" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("content", [None, "<svg></svg>\n", "not a picture\n"])
def test_datasheet_fails_on_a_missing_or_unnamed_symbol_picture(tmp_path, capsys, content):
    symbol = tmp_path / "symbol.svg"
    if content is not None:
        symbol.write_text(content)
    out = tmp_path / "doc" / "cccdta_datasheet.rst"
    status = datasheet.main(["--results", str(FIXTURE), "--out", str(out), "--plots", str(tmp_path / "plots"),
                             "--layout", str(layout_png(tmp_path)), "--symbol", str(symbol)])
    assert status == 1
    assert "symbol picture" in capsys.readouterr().err
    assert not out.exists()


MODEL_PARAMETERS = ROOT / "designs" / "cccdta" / "cccdta_model_params.spice"


@pytest.mark.parametrize("change", [
    lambda text: None,
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("+ rz=", "+ rz=x", 1),
    lambda text: text.replace("+ rz=", "+ rz ", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("+ gm_3=")) + "\n",
    lambda text: text + "+ rz=1\n",
    lambda text: text + "+ extra=1\n",
])
def test_datasheet_fails_on_a_missing_or_garbled_model_parameter_file(tmp_path, capsys, change):
    text = change(MODEL_PARAMETERS.read_text())
    model = tmp_path / "params.spice"
    if text is not None:
        model.write_text(text)
    out = tmp_path / "doc" / "cccdta_datasheet.rst"
    symbol = tmp_path / "cccdta_symbol.svg"
    shutil.copy(ROOT / "doc" / "cccdta_plots" / "cccdta_symbol.svg", symbol)
    status = datasheet.main(["--results", str(FIXTURE), "--out", str(out), "--plots", str(tmp_path / "plots"),
                             "--layout", str(layout_png(tmp_path)), "--symbol", str(symbol), "--model", str(model)])
    assert status == 1
    assert "parameter file" in capsys.readouterr().err
    assert not out.exists()


def test_datasheet_gives_the_model_parameters_and_ranges(generated):
    text = generated[1].read_text()
    assert ".. list-table:: Ranges of the model, flagged in the output variable outside, from the " in text
    ranges = text[text.index(".. list-table:: Ranges of the model"):]
    # ib_min and ib_max of the committed parameter file, 2.5e-06 and 5e-05
    assert "   * - IB1\n     - 2.5 uA\n     - 50 uA\n     - 1" in ranges
    assert "   * - IB2\n     - 2.5 uA\n     - 50 uA\n     - 2" in ranges
    assert "The file was written from doc/cccdta\\_characterisation.json, run " in text


def test_datasheet_shows_the_committed_symbol(generated):
    text = generated[1].read_text()
    assert ".. figure:: ../symbol/cccdta_symbol.svg" in text
    assert "Rendered by xschem" in text


def test_results_are_not_changed_by_the_datasheet(tmp_path):
    data = results.load(FIXTURE)
    before = copy.deepcopy(data)
    datasheet.values_of(data, tmp_path / "out.rst", tmp_path / "plots", layout_png(tmp_path))
    assert data == before


def test_layout_picture_fails_without_its_gds(tmp_path, capsys):
    out = tmp_path / "layout.png"
    assert layout_picture.main(["--gds", str(tmp_path / "absent.gds"), "--out", str(out)]) == 1
    assert "error:" in capsys.readouterr().err
    assert not out.exists()


def test_the_committed_datasheet_is_the_one_its_results_give(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    doc = ROOT / "doc"
    plots_out = tmp_path / "doc" / "cccdta_plots"
    plots_out.mkdir(parents=True)
    shutil.copy(doc / "cccdta_plots" / "layout.png", plots_out / "layout.png")
    shutil.copy(doc / "cccdta_plots" / "cccdta_symbol.svg", plots_out / "cccdta_symbol.svg")
    out = tmp_path / "doc" / "cccdta_datasheet.rst"
    assert datasheet.main(["--results", "doc/cccdta_characterisation.json", "--out", str(out),
                           "--plots", str(plots_out), "--layout", str(plots_out / "layout.png")]) == 0
    assert out.read_text() == (doc / "cccdta_datasheet.rst").read_text()
    for name in plots.NAMES:
        png = f"{name}.png"
        assert (plots_out / png).read_bytes() == (doc / "cccdta_plots" / png).read_bytes(), png


def test_bias_tables_find_20_ua_within_rounding(tmp_path):
    data = fixture()
    index = data["bias"]["ib_ua"].index(20.0)
    data["bias"]["ib_ua"][index] = 20.0 + 1e-10
    status, out = generate(tmp_path, data)
    assert status == 0
    assert "IB1 = IB2 = 20 uA (uA)" in out.read_text()


# the record of the model's check

def test_model_check_quotes_the_committed_record():
    found = datasheet.model_check(datasheet.MODEL_CHECK, datasheet.MODEL_PARAMETERS, "test run")
    assert "166 of 166 figures within their tolerance" in found["model_check_sentence"]
    assert "   * - ``bw_n_mhz``\n     - +3.10 %\n     - IB1 50 uA" in found["model_check_table"]


def test_model_check_refuses_a_record_of_other_parameters(tmp_path):
    parameters = tmp_path / "params.spice"
    parameters.write_text(datasheet.MODEL_PARAMETERS.read_text().replace("+ rz=", "+ rz=1", 1))
    with pytest.raises(CharacterisationError, match="not of .*params.spice as it is now"):
        datasheet.model_check(datasheet.MODEL_CHECK, parameters, "test run")


@pytest.mark.parametrize("change", [
    lambda record: None,
    lambda record: "{",
    lambda record: json.dumps({key: value for key, value in record.items() if key != "worst"}),
    lambda record: json.dumps({**record, "worst": []}),
    lambda record: json.dumps({**record, "worst": [{"figure": "rp_kohm"}]}),
    lambda record: json.dumps({**record, "figures": "many"}),
    lambda record: json.dumps({**record, "inputs": {name: digest for name, digest in list(record["inputs"].items())[1:]}}),
])
def test_model_check_refuses_a_missing_or_garbled_record(tmp_path, change):
    text = change(json.loads(datasheet.MODEL_CHECK.read_text()))
    path = tmp_path / "check.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacterisationError, match="check record"):
        datasheet.model_check(path, datasheet.MODEL_PARAMETERS, "test run")
