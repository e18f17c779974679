import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cccdta_bench import bench_text, run_bench
from cccdta_tune import POINTS, TuneError, chords, check_points, expected_currents, extremes, report
from stitchcells_sim import run_ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "tune.sp"
SCRIPT = ROOT / "python" / "cccdta_tune.py"
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "designs" / "cccdta" / "cccdta.spice"

# signoff reads a line that starts with a name and "=" as a figure
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")

# ngspice prints six significant digits
DIGITS = 1e-5


def log(alpha=lambda ib1, ib2, gain, current: 1.0, skip=()):
    """A log as the deck prints it, every chord at alpha(...) unless the point is skipped."""
    lines = ["Circuit: * tune", ""]
    for ib1, ib2 in POINTS:
        if (ib1, ib2) in skip:
            continue
        for gain in ("alpha_p", "alpha_n"):
            for current in expected_currents(ib1):
                value = alpha(ib1, ib2, gain, current)
                lines.append(f"tune ib1 {ib1 * 1e-6:.6g} ib2 {ib2 * 1e-6:.6g} {gain} {current * 1e-6:.6g} {value:.6g}")
    return "\n".join(lines) + "\n"


def with_two(low, high):
    """Every chord at 1 but Ip = -2.5 uA at IB1 = 5 uA, printed early, at low and In = 10 uA at IB2 = 40 uA at high."""
    def alpha(ib1, ib2, gain, current):
        if (ib1, ib2, gain, current) == (5, 20, "alpha_p", -2.5):
            return low
        if (ib1, ib2, gain, current) == (20, 40, "alpha_n", 10):
            return high
        return 1.0
    return log(alpha)


def command(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# figure code

@pytest.mark.parametrize("low, high", [(0.96, 1.03), (1.03, 0.96)])
def test_least_and_greatest_in_both_orders(low, high):
    least, greatest = extremes(chords(with_two(low, high)))
    assert least.alpha == min(low, high)
    assert greatest.alpha == max(low, high)
    first, last = ("IB1 5 uA, IB2 20 uA, Ip -2.5 uA", "IB1 20 uA, IB2 40 uA, In 10 uA")
    assert least.where().endswith(first if low < high else last)
    assert greatest.where().endswith(last if low < high else first)


@pytest.mark.parametrize("first, second", [(0.97, 0.96), (0.96, 0.97)])
def test_least_of_two_low_chords_in_both_orders(first, second):
    least, _ = extremes(chords(with_two(first, 1.0).replace(
        "tune ib1 2e-05 ib2 5e-05 alpha_p 2.5e-06 1", f"tune ib1 2e-05 ib2 5e-05 alpha_p 2.5e-06 {second}")))
    assert least.alpha == 0.96
    assert least.ib1 == pytest.approx(5e-6 if first == 0.96 else 20e-6)


def test_report_gives_two_figures_and_the_places_as_text():
    lines = report(with_two(0.96, 1.03)).splitlines()
    figures = [line for line in lines if FIGURE_LINE.match(line)]
    assert figures == ["alpha_least = 0.96", "alpha_greatest = 1.03"]
    assert "least alpha_p 0.96 at IB1 5 uA, IB2 20 uA, Ip -2.5 uA" in lines
    assert "greatest alpha_n 1.03 at IB1 20 uA, IB2 40 uA, In 10 uA" in lines


def test_the_sweep_has_thirteen_points_and_its_chords_follow_ib1():
    assert len(POINTS) == len(set(POINTS)) == 13
    assert expected_currents(2.5) == [-1.25, -0.9375, -0.625, -0.3125, 0.3125, 0.625, 0.9375, 1.25]
    assert expected_currents(50) == [-10, -7.5, -5, -2.5, 2.5, 5, 7.5, 10]
    check_points(chords(log()))


@pytest.mark.parametrize("text, message", [
    (log().replace("alpha_p 2.5e-06 1\n", "alpha_p 2.5e-06\n", 1), "garbled line"),
    (log().replace("alpha_p 2.5e-06 1\n", "alpha_p 2.5e-06 0.98x\n", 1), "no number"),
    (log().replace("alpha_p 2.5e-06 1\n", "alpha_p 2.5e-06 nan\n", 1), "not a finite number"),
    (log().replace("alpha_p 2.5e-06 1\n", "alpha_p 2.5e-06 -inf\n", 1), "not a finite number"),
    (log(skip=[(40, 20)]), "no chords at IB1 40 uA, IB2 20 uA"),
    (re.sub(r"(?m)^tune ib1 2e-05 ib2 2e-05 alpha_n -1e-05 1\n", "", log(), count=1), "has chords to"),
    (log() + "tune ib1 6e-05 ib2 2e-05 alpha_p 1e-05 1\n", "outside the sweep"),
    (log().replace("tune ib1", "tune  ib1 ib1", 1), "garbled line"),
    ("", "holds no line"),
    ("Circuit: * tune\nalpha_p = 0.98\n", "holds no line"),
])
def test_missing_or_garbled_input_fails(tmp_path, text, message):
    with pytest.raises(TuneError, match=message):
        report(text)

    path = tmp_path / "run.log"
    path.write_text(text)
    done = command(path)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_missing_log_fails(tmp_path):
    done = command(tmp_path / "run.log")
    assert done.returncode != 0
    assert done.stdout == ""


def test_post_command_of_the_configuration_reads_the_run_log(tmp_path):
    bench = next(entry for entry in tomllib.loads((ROOT / "signoff" / "cccdta.toml").read_text())["bench"]
                 if entry["name"] == "tune")
    assert bench["deck"] == "benches/tune.sp"
    (tmp_path / "run.log").write_text(with_two(0.96, 1.03))
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["post"].replace("python3", sys.executable, 1)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:2] == ["alpha_least = 0.96", "alpha_greatest = 1.03"]

    (tmp_path / "run.log").unlink()
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["post"].replace("python3", sys.executable, 1)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0


# deck on the stand-ins, without the kit

def deck_chords(tmp_path, netlist):
    output = run_ngspice(bench_text(DECK, netlist, None, 27), tmp_path / netlist.stem)
    return output, chords(output)


def test_linear_stand_in_gives_its_gains_at_every_point(tmp_path):
    output, found = deck_chords(tmp_path, CASES / "linear_cccdta.spice")
    check_points(found)
    assert len(found) == 13 * 16
    for chord in found:
        assert chord.alpha == pytest.approx(0.98 if chord.gain == "alpha_p" else 1.02, abs=DIGITS), chord
    assert report(output).splitlines()[:2] == ["alpha_least = 0.98", "alpha_greatest = 1.02"]


def test_tuned_stand_in_follows_ib1_ib2_and_the_chord(tmp_path):
    # alpha_p = 1 - 1000 IB1 + 1000 Ip and alpha_n = 1 + 1000 IB2 + 1000 In, so a chord that
    # misses its point or its fraction of min(IB1/2, 10 uA) reads a different value
    output, found = deck_chords(tmp_path, CASES / "tuned_cccdta.spice")
    check_points(found)
    for chord in found:
        base = 1 - 1000 * chord.ib1 if chord.gain == "alpha_p" else 1 + 1000 * chord.ib2
        assert chord.alpha == pytest.approx(base + 1000 * chord.current, abs=DIGITS), chord

    lines = report(output).splitlines()
    assert lines[:2] == ["alpha_least = 0.94", "alpha_greatest = 1.06"]
    assert lines[2] == "least alpha_p 0.94 at IB1 50 uA, IB2 20 uA, Ip -10 uA"
    assert lines[3] == "greatest alpha_n 1.06 at IB1 20 uA, IB2 50 uA, In 10 uA"


# deck on the netlist of record

def test_point_at_20_ua_equals_the_dc_bench_at_tt_27_c(tmp_path):
    # one point only, because every ngspice start loads the kit
    text = bench_text(DECK, NETLIST, "tt", 27)
    text, count = re.subn(r"(?m)^set (ib[12])_points = \(.*\)$", r"set \1_points = ( 20e-6 )", text)
    assert count == 2
    found = chords(run_ngspice(text, tmp_path / "tune"))
    assert {(chord.ib1, chord.ib2) for chord in found} == {(20e-6, 20e-6)}

    dc = run_bench(bench_text(ROOT / "benches" / "dc.sp", NETLIST, "tt", 27), tmp_path / "dc", ["alpha_p", "alpha_n"])
    for gain in ("alpha_p", "alpha_n"):
        tuned = [chord for chord in found if chord.gain == gain]
        assert [chord.current for chord in tuned] == pytest.approx([2.5e-6, 5e-6, 7.5e-6, 10e-6, -2.5e-6, -5e-6, -7.5e-6, -10e-6])
        assert [chord.alpha for chord in tuned] == pytest.approx(dc[gain], abs=1e-6)
