"""The paper's figures for our CCCDTA, read from one operating point of its netlist."""

from pathlib import Path

from . import equations
from .netlist import group_fingers, mos_instances
from .runner import operating_point

# Bench conditions of the specification: IB1 = IB2 = 20 uA into the bias pins,
# vref at mid-rail, inputs open, z into 1 kOhm to vref and x held at vref
TESTBENCH = """\
* CCCDTA operating point for the sizing code
.include {netlist}
vdd vdd 0 1.8
vref vref 0 0.9
iib1 vdd ib1 20u
iib2 vdd ib2 20u
rz z vref 1k
vx x vref 0
xdut p n z x vref ib1 ib2 vdd 0 cccdta
"""


def figures(netlist, folder, section="tt", temperature=27):
    """Rp, Rn (kOhm), alpha_p, alpha_n and gm (mS) from the paper's expressions.

    Both common-gate devices of an input end at one folding node, so each of
    their paths has the same gain: the folded cascode's transfer against the
    conductance of its node (sink and common-gate drains), times the mirror
    ratio on the n side.
    """
    netlist = Path(netlist).resolve()
    instances = {f"xdut.{device.name}": device.kind for device in mos_instances(netlist, "cccdta")}
    point = operating_point(TESTBENCH.format(netlist=netlist), folder, section, temperature, instances)
    devices = group_fingers(point.devices)

    def value(name, key):
        return devices[name].values[key]

    def fold_gain(cascode, sink, inputs):
        load = value(sink, "gds") + sum(value(name, "gds") for name in inputs)
        return equations.cascode_transfer(value(cascode, "gm"), value(cascode, "gmbs"), load)

    gain_p = fold_gain("M12", "M14", ("M3", "M6"))
    gain_n = fold_gain("M11", "M15", ("M2", "M5")) * equations.mirror_ratio(value("M17", "gm"), value("M16", "gm"))
    amplifier = equations.transconductor(value("M22", "gm"), value("M23", "gm"), value("M24", "gm"), value("M25", "gm"))
    return {
        "rp": equations.input_resistance(value("M3", "gm"), value("M6", "gm")) / 1e3,
        "rn": equations.input_resistance(value("M2", "gm"), value("M5", "gm")) / 1e3,
        "alpha_p": equations.current_gain([(value("M3", "gm"), gain_p), (value("M6", "gm"), gain_p)]),
        "alpha_n": equations.current_gain([(value("M2", "gm"), gain_n), (value("M5", "gm"), gain_n)]),
        "gm": amplifier.gm * 1e3,
        "beta_1": amplifier.beta_1,
        "beta_2": amplifier.beta_2,
    }
