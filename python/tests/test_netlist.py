import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("make_netlist", ROOT / "designs/cccdta/make_netlist.py")
make_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_netlist)

DEVICE = """\
subckt = "cell"
ports = "d g s"

[device.M1]
kind = "nfet"
d = "d"
g = "g"
s = "s"
b = "s"
w = 2
l = 0.5
nf = 3
"""


def table(tmp_path, text):
    path = tmp_path / "devices.toml"
    path.write_text(text)
    return path


def test_netlist_of_record_is_its_table_typed_out(tmp_path):
    output = tmp_path / "cccdta.spice"
    assert make_netlist.main([str(ROOT / "designs/cccdta/devices.toml"), str(output)]) == 0
    assert output.read_text() == (ROOT / "designs/cccdta/cccdta.spice").read_text()


def test_netlist_of_record_has_no_multiplier():
    text = (ROOT / "designs/cccdta/cccdta.spice").read_text().lower()
    assert " m=" not in text and " mult=" not in text


def test_one_instance_per_finger_with_shared_junctions(tmp_path):
    text = make_netlist.netlist(make_netlist.load(table(tmp_path, DEVICE)))
    lines = [line for line in text.splitlines() if line.startswith("XM1_")]
    assert [line.split()[0] for line in lines] == ["XM1_0", "XM1_1", "XM1_2"]

    # three fingers share two inner regions of 0.28 um and have two ends of 0.265 um
    length = (0.28 * 2 + 2 * 0.265) / 6
    assert f"ad={2 * length:.6g}" in lines[0]
    assert f"pd={2 * length + 2:.6g}" in lines[0]


def test_probes_put_a_source_before_every_gate(tmp_path):
    text = make_netlist.netlist(make_netlist.load(table(tmp_path, DEVICE)), probes=True)
    assert "Vprobe_m1 g gprobe_m1 0" in text
    assert "XM1_0 d gprobe_m1 s s" in text


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('kind = "nfet"', 'kind = "nokit"', "is not nfet or pfet"),
        ("w = 2", "w = 0", "must be positive"),
        ("nf = 3", "nf = 0", "must be positive"),
        ("nf = 3", "nf = 1.5", "must be positive"),
        ('b = "s"\n', "", "'b' is missing"),
    ],
)
def test_bad_device_fails(tmp_path, old, new, message):
    path = table(tmp_path, DEVICE.replace(old, new))
    with pytest.raises(make_netlist.TableError, match=message):
        make_netlist.netlist(make_netlist.load(path))


def test_missing_or_garbled_table_fails(tmp_path, capsys):
    assert make_netlist.main([str(tmp_path / "none.toml"), str(tmp_path / "out.spice")]) == 1
    assert make_netlist.main([str(table(tmp_path, "subckt = [")), str(tmp_path / "out.spice")]) == 1
    assert make_netlist.main([str(table(tmp_path, DEVICE.replace('ports = "d g s"\n', ""))), str(tmp_path / "o")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert "error:" in capsys.readouterr().err
