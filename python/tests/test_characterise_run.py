import hashlib
import json
import math
import subprocess
from pathlib import Path

import pytest

from characterise import Case, CharacterisationError, Output, runner, signoff_run
from characterise import __main__ as cli
from characterise.sweeps import offset, power_law, quiescent, records, supply, transfer, tuning
from printouts import recorded, replaced, without
from stitchcells_sim import SimulationError

ROOT = Path(__file__).resolve().parents[2]
MC_REPORT = ROOT / "doc" / "cccdta_mc.rst"


# deck printouts

def test_transfer_reads_the_recorded_run():
    section = transfer.read(recorded("transfer_tt"))
    assert section["in_ua"] == [float(current) for current in range(-20, 21)]
    assert section["iz_from_p_ua"][0] == pytest.approx(-19.7948)
    assert section["iz_from_p_ua"][-1] == pytest.approx(19.2071)
    assert section["iz_from_n_ua"][0] == pytest.approx(19.725)
    assert len(section["iz_from_n_ua"]) == 41


@pytest.mark.parametrize("change", [
    lambda text: without(text, lambda line: line.startswith("iz_from_n in 1E-05 ")),
    lambda text: without(text, lambda line: line.startswith("iz_from_p")),
    lambda text: replaced(text, "iz 9.83111E-06", "iz 9.83111E-0x"),
    lambda text: replaced(text, "iz 9.83111E-06", "iz nan"),
    lambda text: replaced(text, "iz_from_p in 1E-05 iz", "iz_from_p in 1E-05 out"),
    lambda text: replaced(text, "iz_from_p in 1E-05 iz 9.83111E-06", "iz_from_p in 1E-05 iz"),
    lambda text: replaced(text, "iz_from_p in 1E-05 ", "iz_from_p in 1.1E-05 "),
])
def test_transfer_refuses_a_missing_or_garbled_point(change):
    with pytest.raises(CharacterisationError):
        transfer.read(change(recorded("transfer_tt")))


def test_tuning_reads_the_recorded_run():
    figures = tuning.read(recorded("tuning_tt"))
    assert figures["rp_kohm"][tuning.IB_UA.index(20)] == pytest.approx(2.14438)
    assert figures["rn_kohm"][0] == pytest.approx(15.2733)
    assert figures["bw_n_mhz"][tuning.IB_UA.index(20)] == pytest.approx(74.0831)
    assert figures["gm_ms"][-1] == pytest.approx(0.413939)
    # the worst of the eight chords at 2.5 uA is the one to +1.25 uA
    assert figures["alpha_p"][0] == pytest.approx(0.965715)
    assert all(len(values) == len(tuning.IB_UA) for values in figures.values())


@pytest.mark.parametrize("change", [
    lambda text: without(text, lambda line: line.startswith("chord_n ib1 20e-6 in -5E-06")),
    lambda text: without(text, lambda line: line.startswith("input_resistance ib1 35e-6")),
    lambda text: without(text, lambda line: line.startswith("bandwidth")),
    lambda text: without(text, lambda line: line.startswith("transconductance ib2 2.5e-6")),
    lambda text: replaced(text, "rp 2.14438", "rp 2.14438.1"),
    lambda text: replaced(text, "bw_n 74.0831", "bw_n -74.0831"),
    lambda text: replaced(text, "chord_p ib1 20e-6 in 5E-06", "chord_p ib1 20e-6 in 6E-06"),
    lambda text: replaced(text, "transconductance ib2 2.5e-6 gm", "transconductance ib2 2.5e-6 gm_ms"),
    lambda text: text + "input_resistance ib1 55e-6 rp 1 rn 1\n",
])
def test_tuning_refuses_a_missing_or_garbled_figure(change):
    with pytest.raises(CharacterisationError):
        tuning.read(change(recorded("tuning_tt")))


def test_supply_reads_the_recorded_run():
    assert supply.read(recorded("supply_tt")) == {
        "idd_ua": 184.501, "psrr_1khz_ua_per_v": 0.07488, "psrr_10mhz_ua_per_v": 4.43991}


@pytest.mark.parametrize("change", [
    lambda text: without(text, lambda line: line.startswith("psrr_10mhz")),
    lambda text: replaced(text, "idd = 184.501", "idd = 184.5.01"),
    lambda text: replaced(text, "idd = 184.501", "idd = -184.501"),
    lambda text: text + "psrr_1khz = 0.07\n",
])
def test_supply_refuses_a_missing_or_garbled_figure(change):
    with pytest.raises(CharacterisationError):
        supply.read(change(recorded("supply_tt")))


def test_quiescent_reads_the_recorded_run():
    figures = quiescent.read(recorded("quiescent_tt"))
    assert figures["vp_v"][0] == pytest.approx(1.11803)
    assert figures["vn_v"][-1] == pytest.approx(0.818138)


@pytest.mark.parametrize("change", [
    lambda text: without(text, lambda line: line.startswith("quiescent temp 85")),
    lambda text: replaced(text, "vn 0.996272", "vn"),
    lambda text: replaced(text, "quiescent temp 0 ", "quiescent temp 10 "),
])
def test_quiescent_refuses_a_missing_or_garbled_point(change):
    with pytest.raises(CharacterisationError):
        quiescent.read(change(recorded("quiescent_tt")))


def test_records_name_the_garbled_line():
    with pytest.raises(CharacterisationError, match="garbled line: tag a 1 b"):
        records("tag a 1 b\n", "tag", ("a", "b"))
    with pytest.raises(CharacterisationError, match="no tag line"):
        records("other a 1 b 2\n", "tag", ("a", "b"))


# offset table of the Monte Carlo report

def test_offset_reads_the_monte_carlo_report():
    section = offset.collect({}, MC_REPORT)
    assert section["source"] == offset.TITLE
    assert section["samples"] > 0
    assert {row["load"] for row in section["rows"]} == {"standalone", "chained"}
    assert all(row["sigma_ua"] > 0 for row in section["rows"])
    assert {(row["corner"], row["temp_c"]) for row in section["rows"]} >= {("tt", 27), ("tt", -40), ("tt", 125)}


def first_row(text):
    return next(line for line in text.splitlines() if line.startswith("tt 27 C   standalone"))


def with_field(row, index, value):
    """The row with one whitespace-separated field replaced, the corner counting as fields 0 to 2."""
    fields = row.split()
    assert index >= 3 and fields[index] != value
    start = 0
    for field in fields[:index]:
        start = row.index(field, start) + len(field)
    start = row.index(fields[index], start)
    return row[:start] + value + row[start + len(fields[index]):]


@pytest.mark.parametrize("change", [
    lambda text: replaced(text, offset.TITLE, "CCCDTA offset"),
    lambda text: without(text, lambda line: offset.RULE.match(line) is not None),
    lambda text: without(text, lambda line: line.startswith("tt ") or line.startswith("ss ") or line.startswith("ff ")
                         or line.startswith("sf ") or line.startswith("fs ")),
    lambda text: replaced(text, first_row(text), first_row(text).replace("standalone", "alone     ")),
    lambda text: replaced(text, first_row(text), first_row(text).replace("tt 27 C", "tt 27 K")),
    lambda text: replaced(text, first_row(text), with_field(first_row(text), 3, "40")),
    lambda text: replaced(text, first_row(text), with_field(first_row(text), 5, "0.4x5")),
    lambda text: replaced(text, first_row(text), with_field(first_row(text), 6, "-1.900")),
    lambda text: replaced(text, "sigma uA", "spread  "),
])
def test_offset_refuses_a_missing_or_garbled_table(change):
    with pytest.raises(CharacterisationError):
        offset.read(change(MC_REPORT.read_text()))


def test_offset_refuses_a_missing_report(tmp_path):
    with pytest.raises(CharacterisationError):
        offset.collect({}, tmp_path / "cccdta_mc.rst")


# power law and the picks

def test_power_law_returns_a_known_exponent():
    currents = [2.5, 5, 10, 20, 40, 50]
    fit = power_law(currents, [3.0 * current ** -0.8 for current in currents])
    assert fit["exponent"] == pytest.approx(-0.8, abs=1e-12)
    assert fit["at_20ua"] == pytest.approx(3.0 * 20 ** -0.8, rel=1e-12)


@pytest.mark.parametrize("values", [[1.0, 0.0, 2.0], [1.0, -2.0, 2.0], [1.0, math.nan, 2.0], [1.0, 2.0]])
def test_power_law_refuses_points_it_cannot_fit(values):
    with pytest.raises(CharacterisationError):
        power_law([2.5, 5, 10], values)


@pytest.mark.parametrize("chords, worst", [
    ([0.97, 0.96], 0.96),
    ([0.96, 0.97], 0.96),
    ([1.045, 0.96], 1.045),
    ([0.96, 1.045], 1.045),
    ([1.03, 0.98], 1.03),
    ([0.98, 1.03], 1.03),
])
def test_worst_chord_is_the_one_of_least_margin(chords, worst):
    assert tuning.worst_chord(chords) == worst


# checks of the tuning sweep

def section_with(rp, exponent=None):
    values = [2.0 * (current / 20) ** -0.9 for current in tuning.IB_UA]
    values[tuning.IB_UA.index(20)] = rp
    fits = {"tt": {figure: {"exponent": -0.9 if exponent is None else exponent, "at_20ua": 2.0}
                   for figure in tuning.FITTED}}
    entry = {"rp_kohm": values, "rn_kohm": values, "gm_ms": [1 / value for value in values]}
    return {"ib_ua": list(tuning.IB_UA), "tt": entry, "fits": fits}


@pytest.mark.parametrize("offset_by, passed", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_exponent_check_holds_to_0_05(offset_by, passed):
    check = tuning.exponent_check(section_with(2.0, -0.9 + offset_by), "tt", "rp")
    assert check["reference"] == pytest.approx(-0.9, abs=1e-12)
    assert check["passed"] is passed


def report_with(text):
    return {"checks": {"spec": {"items": [{"name": "rp", "status": "pass", "text": text}]}}}


TT_ROW = "2 kOhm (at least 1, at most 4) at tt; 7 values from 1.7639 to 2.5871"
COLD_ROW = "1.76394 kOhm (at least 1, at most 4) at tt_cold; 7 values from 1.7639 to 2.5871"


@pytest.mark.parametrize("ratio, passed", [(1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)])
def test_rp_check_against_the_report_holds_to_half_a_percent(ratio, passed):
    check = tuning.rp_check(section_with(2.0 * ratio), {}, "tt", report_with(TT_ROW))
    assert check["reference"] == 2.0
    assert "signoff report" in check["how"] and "second simulation" not in check["how"]
    assert check["passed"] is passed


@pytest.mark.parametrize("ratio, passed", [(1.0049, True), (1.0051, False), (0.9949, False)])
def test_rp_check_runs_on_the_rin_bench_where_the_report_lacks_tt(ratio, passed, tmp_path):
    outputs = {"rin_bench_tt": Output(recorded("rin_bench_tt"), tmp_path)}
    check = tuning.rp_check(section_with(2.14438 * ratio), outputs, "tt", report_with(COLD_ROW))
    assert check["reference"] == pytest.approx(2.14438)
    assert "benches/rin.sp" in check["how"] and "tt_cold" in check["how"]
    assert check["passed"] is passed


def test_rp_check_fails_on_a_garbled_row_or_a_missing_bench(tmp_path):
    with pytest.raises(CharacterisationError):
        tuning.rp_check(section_with(2.0), {}, "tt", report_with("about two kOhm at tt"))
    with pytest.raises(CharacterisationError):
        tuning.rp_check(section_with(2.0), {}, "tt", report_with(COLD_ROW))
    garbled = Output(replaced(recorded("rin_bench_tt"), "rp = 2.14438", "rp = 2.1x"), tmp_path)
    with pytest.raises(CharacterisationError):
        tuning.rp_check(section_with(2.0), {"rin_bench_tt": garbled}, "tt", report_with(COLD_ROW))


def test_tuning_cases_hold_every_corner_and_the_rin_bench():
    corners = runner.corners()
    cases = tuning.cases(corners)
    assert [case.name for case in cases] == [f"tuning_{name}" for name in corners] + ["rin_bench_tt"]
    assert cases[-1].deck == "benches/rin.sp" and cases[-1].section == "tt" and cases[-1].temperature == 27


# corners and cases

def test_corners_are_the_seven_of_the_specification():
    corners = runner.corners()
    assert corners["tt_cold"] == {"section": "tt", "temp_c": -40}
    assert corners["tt_hot"] == {"section": "tt", "temp_c": 125}
    assert [corners[name]["section"] for name in ("tt", "ss", "ff", "sf", "fs")] == ["tt", "ss", "ff", "sf", "fs"]
    assert len(corners) == 7


@pytest.mark.parametrize("entry", [
    'name = "tt"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27',
    'name = "tt"\nprocess = "tt"\nvdd = 1.65\ntemp = 27',
    'name = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = "hot"',
])
def test_corners_refuse_what_the_sweeps_cannot_run(entry, tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[corner]]\n{entry}\n")
    with pytest.raises(CharacterisationError):
        runner.corners(path)


def test_case_text_fills_only_the_case_fields(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "bench_text", lambda path, *rest, **keywords: Path(path).read_text())
    case = Case("quiescent_tt", "quiescent.sp", "tt", -40, {"temperatures": "-40 27"})
    text = runner.case_text(case, tmp_path / "cccdta.spice")
    assert "foreach celsius -40 27" in text and "{vdd/2}" in text
    with pytest.raises(CharacterisationError, match="no field"):
        runner.case_text(Case("supply_tt", "supply.sp", "tt", 27, {"points": "1"}), tmp_path / "cccdta.spice")
    with pytest.raises(CharacterisationError, match="does not exist"):
        runner.case_text(Case("nothing_tt", "nothing.sp", "tt", 27), tmp_path / "cccdta.spice")


def fake_ngspice(failing=(), printing="done = 1\n"):
    calls = []

    def run(text, folder, name):
        calls.append((name, Path(folder)))
        if name in failing:
            raise SimulationError(f"ngspice exited with 1 on {folder / name}.sp")
        return printing

    return run, calls


def test_run_cases_gives_each_worker_its_own_folder(tmp_path, monkeypatch):
    run, calls = fake_ngspice()
    monkeypatch.setattr(runner, "run_ngspice", run)
    netlist = tmp_path / "cccdta.spice"
    netlist.write_text("* netlist\n")
    cases = [Case(f"supply_{index}", "supply.sp", "tt", 27) for index in range(5)]
    outputs, seconds = runner.run_cases(cases, netlist, 2, tmp_path / "runs")
    assert list(outputs) == [case.name for case in cases] and set(seconds) == set(outputs)
    assert {folder for _, folder in calls} <= {tmp_path / "runs" / "0", tmp_path / "runs" / "1"}


@pytest.mark.parametrize("failing, printing", [(("supply_1",), "done = 1\n"), ((), "op simulation(s) aborted\n")])
def test_run_cases_names_the_deck_and_folder_of_a_failed_case(failing, printing, tmp_path, monkeypatch):
    run, _ = fake_ngspice(failing, printing)
    monkeypatch.setattr(runner, "run_ngspice", run)
    netlist = tmp_path / "cccdta.spice"
    netlist.write_text("* netlist\n")
    cases = [Case(f"supply_{index}", "supply.sp", "tt", 27) for index in range(3)]
    with pytest.raises(CharacterisationError, match=r"case supply_\d \(deck .*supply\.sp, folder .*runs/\d\) failed"):
        runner.run_cases(cases, netlist, 1, tmp_path / "runs")


def test_run_cases_refuses_a_case_named_twice(tmp_path):
    case = Case("supply_tt", "supply.sp", "tt", 27)
    with pytest.raises(CharacterisationError, match="twice"):
        runner.run_cases([case, case], tmp_path / "cccdta.spice", 1, tmp_path / "runs")


def test_a_second_run_is_refused_while_the_folders_are_held(tmp_path):
    with runner.holding(tmp_path / "runs"):
        with pytest.raises(CharacterisationError, match="another characterisation run"):
            with runner.holding(tmp_path / "runs"):
                pass
    with runner.holding(tmp_path / "runs"):
        pass


# the copy of a signoff run

def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=characterise", "-c", "user.email=characterise@localhost",
                    *arguments], check=True, capture_output=True)


def signoff_checkout(tmp_path, verdict="PASS"):
    checkout = tmp_path / "checkout"
    (checkout / "benches").mkdir(parents=True)
    (checkout / "benches" / "rin.sp").write_text("* rin\n")
    (checkout / ".gitignore").write_text("build/\n")
    git(checkout, "init", "-q")
    git(checkout, "add", ".")
    git(checkout, "commit", "-q", "-m", "benches")

    run = checkout / "build" / "signoff" / "cccdta"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "cccdta.spice").write_text("* cccdta\n")
    digest = hashlib.sha256(b"* rin\n").hexdigest()
    report = {
        "verdict": verdict,
        "inputs": {"benches/rin.sp": digest},
        "checks": {
            "spec": {"items": [{"name": "rp", "status": "pass", "text": COLD_ROW}]},
            "pex": {"items": [{"name": "cccdta", "status": "pass", "text": "516.8 fF of wiring"}], "notes": []},
        },
    }
    (run / "report.json").write_text(json.dumps(report))
    return checkout, run


def test_copy_writes_the_netlist_report_and_run_text(tmp_path):
    checkout, run = signoff_checkout(tmp_path)
    fields = signoff_run.copy(run, tmp_path / "signoff")
    commit = subprocess.run(["git", "-C", str(checkout), "rev-parse", "HEAD"], capture_output=True, text=True).stdout
    assert fields["commit"] == commit.strip() and fields["verdict"] == "PASS"
    assert (tmp_path / "signoff" / "cccdta.spice").read_text() == "* cccdta\n"

    netlist, entry, _ = signoff_run.read(tmp_path / "signoff")
    assert netlist == tmp_path / "signoff" / "cccdta.spice"
    assert entry["commit"] == fields["commit"] and entry["date"] == fields["date"]
    assert entry["netlist_md5"] == hashlib.md5(b"* cccdta\n").hexdigest()
    assert entry["rows"] == [{"name": "rp", "status": "pass", "text": COLD_ROW}]
    assert entry["parasitics"] == "516.8 fF of wiring"


def test_copy_refuses_a_fail_verdict(tmp_path):
    _, run = signoff_checkout(tmp_path, verdict="FAIL")
    with pytest.raises(CharacterisationError, match="FAIL"):
        signoff_run.copy(run, tmp_path / "signoff")
    assert not (tmp_path / "signoff").exists()


@pytest.mark.parametrize("name", ["netlists/cccdta.spice", "report.json"])
def test_copy_refuses_a_missing_file(name, tmp_path):
    _, run = signoff_checkout(tmp_path)
    (run / name).unlink()
    with pytest.raises(CharacterisationError, match="does not exist"):
        signoff_run.copy(run, tmp_path / "signoff")


def test_copy_refuses_a_dirty_checkout_and_keeps_the_last_copy(tmp_path):
    checkout, run = signoff_checkout(tmp_path)
    signoff_run.copy(run, tmp_path / "signoff")
    before = (tmp_path / "signoff" / "run.txt").read_text()
    (checkout / "benches" / "rin.sp").write_text("* rin, changed\n")
    with pytest.raises(CharacterisationError, match="uncommitted changes to tracked files: benches/rin.sp"):
        signoff_run.copy(run, tmp_path / "signoff")
    assert (tmp_path / "signoff" / "run.txt").read_text() == before


def test_copy_refuses_an_input_committed_after_the_run(tmp_path):
    checkout, run = signoff_checkout(tmp_path)
    (checkout / "benches" / "rin.sp").write_text("* rin, changed\n")
    git(checkout, "commit", "-q", "-am", "change the bench")
    with pytest.raises(CharacterisationError, match="has changed since"):
        signoff_run.copy(run, tmp_path / "signoff")


def test_copy_refuses_a_folder_outside_a_checkout(tmp_path):
    _, run = signoff_checkout(tmp_path)
    outside = tmp_path / "outside"
    (outside / "netlists").mkdir(parents=True)
    for name in ("netlists/cccdta.spice", "report.json"):
        (outside / name).write_bytes((run / name).read_bytes())
    with pytest.raises(CharacterisationError, match="git rev-parse"):
        signoff_run.copy(outside, tmp_path / "signoff")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("verdict = PASS", "verdict = FAIL"),
    lambda text: text.replace("commit = ", "commit = x"),
    lambda text: without(text, lambda line: line.startswith("date")),
    lambda text: text + "colour = green\n",
])
def test_read_refuses_a_garbled_run_text(change, tmp_path):
    _, run = signoff_checkout(tmp_path)
    signoff_run.copy(run, tmp_path / "signoff")
    path = tmp_path / "signoff" / "run.txt"
    path.write_text(change(path.read_text()))
    with pytest.raises(CharacterisationError):
        signoff_run.read(tmp_path / "signoff")


# the command line

@pytest.fixture
def quick_run(tmp_path, monkeypatch):
    """The run command over a made-up sweep of supply, with results.write standing in."""
    written = {}
    monkeypatch.setattr(cli, "RESULTS", tmp_path / "doc" / "cccdta_characterisation.json")
    monkeypatch.setattr(cli, "PARTIAL", tmp_path / "partial.json")
    monkeypatch.setattr(cli, "TIMES", tmp_path / "case_seconds.json")
    monkeypatch.setattr(cli.runner, "BUILD", tmp_path)
    holding = runner.holding
    monkeypatch.setattr(cli.runner, "holding", lambda: holding(tmp_path / "runs"))
    monkeypatch.setattr(cli.signoff_run, "read", lambda: (tmp_path / "cccdta.spice", {"commit": "0" * 40}, {}))
    monkeypatch.setattr(cli.runner, "corners", lambda: {"tt": {"section": "tt", "temp_c": 27}})
    monkeypatch.setattr(cli, "MODULES", ("supply",))
    monkeypatch.setattr(cli, "commit_of_project", lambda full=True: "1" * 40)
    monkeypatch.setattr(cli.results, "write", lambda path, data: written.update({path: data}))
    return written


def test_run_writes_the_results_through_results_write(quick_run, monkeypatch):
    outputs = {"supply_tt": Output(recorded("supply_tt"), Path("runs/0"))}
    monkeypatch.setattr(cli.runner, "run_cases", lambda cases, netlist, workers: (outputs, {"supply_tt": 1.0}))
    assert cli.main(["run", "--workers", "2"]) == 0
    (path, data), = quick_run.items()
    assert path == cli.RESULTS
    assert data["supply"]["tt"]["idd_ua"] == 184.501
    assert data["run"]["workers"] == 2 and "only" not in data["run"]
    assert data["run"]["command"] == "python -m characterise run --workers 2"


def test_run_of_some_sweeps_is_marked_and_kept_out_of_doc(quick_run, monkeypatch):
    outputs = {"supply_tt": Output(recorded("supply_tt"), Path("runs/0"))}
    monkeypatch.setattr(cli.runner, "run_cases", lambda cases, netlist, workers: (outputs, {"supply_tt": 1.0}))
    assert cli.main(["run", "--workers", "1", "--only", "supply"]) == 0
    assert not quick_run and not cli.RESULTS.exists()
    assert json.loads(cli.PARTIAL.read_text())["run"]["only"] == ["supply"]


def test_a_failed_case_fails_the_run_and_writes_nothing(quick_run, monkeypatch, capsys):
    def failing(cases, netlist, workers):
        raise CharacterisationError("case supply_tt (deck decks/supply.sp, folder runs/0) failed: ngspice exited")

    monkeypatch.setattr(cli.runner, "run_cases", failing)
    assert cli.main(["run", "--workers", "1"]) == 1
    assert not quick_run and not cli.RESULTS.exists() and not cli.PARTIAL.exists()
    assert "decks/supply.sp" in capsys.readouterr().err


@pytest.mark.parametrize("only", ["supply,nothing", "supply,supply", ","])
def test_only_names_each_sweep_once(only, quick_run):
    assert cli.main(["run", "--workers", "1", "--only", only]) == 1


def test_a_full_run_refuses_a_checkout_with_changes(tmp_path, monkeypatch):
    checkout = tmp_path / "project"
    checkout.mkdir()
    (checkout / "deck.sp").write_text("* deck\n")
    git(checkout, "init", "-q")
    git(checkout, "add", ".")
    git(checkout, "commit", "-q", "-m", "deck")
    monkeypatch.setattr(runner, "ROOT", checkout)
    assert signoff_run.COMMIT.match(cli.commit_of_project())

    (checkout / "deck.sp").write_text("* deck, changed\n")
    with pytest.raises(CharacterisationError, match="deck.sp"):
        cli.commit_of_project()
    assert signoff_run.COMMIT.match(cli.commit_of_project(full=False))
