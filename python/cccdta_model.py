"""Parameters of the CCCDTA's Verilog-A model from the characterisation, and the model against the transistor level."""

import argparse
import hashlib
import itertools
import json
import math
import re
import shutil
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy

from cccdta_bench import bench_text
from characterise.case import Output
from characterise.errors import CharacterisationError
from characterise.sweeps import ac, bias, chain, gm_range, impedance, on_grid, output_range, records, tuning
from stitchcells_sim import SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CHARACTERISATION = ROOT / "doc" / "cccdta_characterisation.json"
DESIGN = ROOT / "designs" / "cccdta"
MODEL = DESIGN / "cccdta.va"
WRAPPER = DESIGN / "cccdta_model.spice"
PARAMETERS = DESIGN / "cccdta_model_params.spice"
FIXTURES = ROOT / "tests" / "fixtures" / "cccdta_model"
PATHS = FIXTURES / "paths.json"
TRANSISTOR_LEVEL = FIXTURES / "transistor_level.json"
PATHS_DECK = ROOT / "tests" / "cases" / "cccdta_model" / "paths.sp"
DECKS = ROOT / "python" / "characterise" / "decks"
BUILD = ROOT / "build" / "model"

MODEL_NAME = "cccdta_tt"
MODULE = "cccdta_va"
CORNER = "tt"
CONDITION = "tt_27"
SECTION, TEMPERATURE_C = "tt", 27
VDD = 1.8
VREF = VDD / 2
LOAD_OHM = 1e3

REFERENCE_UA = 20
POINTS_UA = tuning.IB_UA
CHAIN_UA = chain.IB_UA
TOLERANCE = 0.10
VOLTAGE_TOLERANCE_V = 0.01

# AC grid of the decks' bandwidths (ac dec 40 1k 10g)
GRID_HZ = numpy.array(ac.log_grid(1e3, 1e10, 40))
PATHS_PER_DECADE = 10
PATHS_COLUMNS = ("frequency", "zp_ohm", "zn_ohm", "iz_ip_db", "iz_ip_deg", "iz_in_db", "iz_in_deg")

# the fits take the responses down to -10 dB and up to three bandwidths
FIT_FLOOR_DB = -10
FIT_SPAN = 3
# gm's shape is fitted where gm stays above 80 % of its value at vref, around the 10 % window
WINDOW_FIT_FLOOR = 0.8
# the output impedances and the transconductor's response are fitted up to 1 GHz, the latter down to 30 % of gm
FIT_STOP_HZ = 1e9
GM_FIT_FLOOR = 0.3
# the chords reach min(IB1 / 2, 10 uA), as the tuning sweep takes them
SPAN_FRACTION = 0.5

FIGURES = ("alpha_p", "alpha_n", "rp_kohm", "rn_kohm", "gm_ms", "bw_p_mhz", "bw_n_mhz")
BIAS_FIGURES = ("vib1_v", "vp_v", "vn_v", "idd_ib1_ua", "vib2_v", "idd_ib2_ua")
# the windows of the output-range sweep whose overlap is the range of z and of x
Z_WINDOWS = ("z_chord_within_1pct_v", "z_rest_within_0p1ua_v")
X_WINDOWS = ("x_within_1pct_v", "x_line_within_0p1ua_v")
OUTPUT_CURVES = ("v_v", "alpha_worst", "iz_rest_ua", "gm_ms", "ix_ua")
# at the ends of the ranges of z and x: the chords and gm within 10 %, and the change of Iz at rest and of Ix
# from vref within the 0.1 uA that the range allows, and 10 % of the change on top
CURRENT_TOLERANCE_UA = 0.1


class ModelError(Exception):
    pass


# reading

def load_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{what} {path} cannot be read: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{what} {path} is not JSON: {error}") from None


def entry(data, keys, what):
    """The value under a path of keys, which must be there."""
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"{what} has no {'.'.join(keys)}")
        value = value[key]
    return value


def numbers(data, keys, what, length=None, positive=False):
    """A list of finite numbers under a path of keys, of the given length."""
    values = entry(data, keys, what)
    name = ".".join(keys)
    if not isinstance(values, list) or not values:
        raise ModelError(f"{what}: {name} is not a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{what}: {name} holds {value!r}, not a finite number")
        if positive and value <= 0:
            raise ModelError(f"{what}: {name} holds {value!r}, not above zero")
    if length is not None and len(values) != length:
        raise ModelError(f"{what}: {name} has {len(values)} values, not {length}")
    return [float(value) for value in values]


def scalar(data, keys, what, positive=False):
    value = entry(data, keys, what)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what}: {'.'.join(keys)} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{what}: {'.'.join(keys)} is {value!r}, not above zero")
    return float(value)


def axis(data, keys, expected, what):
    values = numbers(data, keys, what)
    if len(values) != len(expected) or any(abs(a - b) > 1e-9 for a, b in zip(values, expected)):
        raise ModelError(f"{what}: {'.'.join(keys)} is {values}, not {list(expected)}")
    return values


# fitting

def cubic_fit(currents_ua, values, log=True):
    """Coefficients c0 to c3 of a cubic in ln(I / 20 uA), of ln(value) or of the value."""
    u = numpy.log(numpy.asarray(currents_ua, dtype=float) / REFERENCE_UA)
    y = numpy.asarray(values, dtype=float)
    if log:
        if numpy.any(y <= 0):
            raise ModelError(f"a logarithmic fit needs values above zero, not {list(y)}")
        y = numpy.log(y)
    return [float(value) for value in numpy.polyfit(u, y, 3)[::-1]]


def cubic(coefficients, current_ua, log=True):
    u = math.log(current_ua / REFERENCE_UA)
    value = sum(coefficient * u ** power for power, coefficient in enumerate(coefficients))
    return math.exp(value) if log else value


def pattern_search(cost, start, steps, smallest=1e-3, rounds=2000):
    """A local minimum by compass search: each coordinate stepped both ways, steps halved when none helps."""
    point = [float(value) for value in start]
    steps = [float(value) for value in steps]
    best = cost(point)
    for _ in range(rounds):
        moved = False
        for index, sign in itertools.product(range(len(point)), (1, -1)):
            trial = list(point)
            trial[index] += sign * steps[index]
            value = cost(trial)
            if value < best:
                point, best, moved = trial, value, True
        if not moved:
            steps = [step / 2 for step in steps]
            if max(steps) < smallest:
                break
    return point, best


def second_order(s, f0, q):
    w0 = 2 * math.pi * f0
    return 1 / (1 + s / (w0 * q) + (s / w0) ** 2)


def p_section(s, f0, q, zero_ratio, lag_ratio):
    """Second order, then a zero and a pole at their ratios to f0."""
    w0 = 2 * math.pi * f0
    return second_order(s, f0, q) * (1 + s / (w0 * zero_ratio)) / (1 + s / (w0 * lag_ratio))


def n_section(s, f0, q, lag_ratio):
    return second_order(s, f0, q) / (1 + s / (2 * math.pi * f0 * lag_ratio))


def path_gain(s, resistance, capacitance, section, rz, cz):
    """Iz over the current into an input driven by a source, into 1 kOhm: input pole, section, z pole."""
    load = LOAD_OHM * rz / (LOAD_OHM + rz)
    return section / (1 + s * resistance * capacitance) / (1 + s * load * cz)


def bandwidth_hz(frequencies, response):
    """-3 dB below the first point, as the decks measure it."""
    try:
        return ac.bandwidth(list(frequencies), list(20 * numpy.log10(numpy.abs(numpy.asarray(response)))))
    except CharacterisationError as error:
        raise ModelError(str(error)) from None


def solve_scale(bandwidth_of, target, low=1e-3, high=1e3):
    """The factor on a frequency at which bandwidth_of(factor) meets the target, by bisection in log."""
    low, high = math.log(low), math.log(high)
    if not bandwidth_of(math.exp(low)) < target < bandwidth_of(math.exp(high)):
        raise ModelError(f"no frequency gives a bandwidth of {target:g} Hz")
    for _ in range(80):
        middle = (low + high) / 2
        if bandwidth_of(math.exp(middle)) < target:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def corner_hz(frequencies, magnitudes):
    """Where a magnitude has fallen 3 dB below its first point."""
    return bandwidth_hz(frequencies, magnitudes)


def log_error(model, measured):
    return float(numpy.sum(numpy.abs(numpy.log(model / measured)) ** 2))


# the sections of the two current paths

SIDES = {
    # starts of the search at 20 uA: Q, then the ratios to f0 of the p path's zero and pole, or of the n path's pole
    "p": {"starts": list(itertools.product((0.4, 0.8), (0.3, 1, 3), (0.3, 1, 3, 30))), "section": p_section},
    "n": {"starts": list(itertools.product((0.5, 0.85, 1.2), (0.3, 1, 3))), "section": n_section},
}


def decode(side, point):
    """Section parameters from a search point: ln f0, Q, then ln of each ratio."""
    return [math.exp(point[0]), point[1]] + [math.exp(value) for value in point[2:]]


def path_fit(side, table, bandwidth, rz, cz):
    """The section of one path at one IB1, fitted to its Iz response over the input pole and the z pole."""
    frequencies = table["freq_hz"]
    resistance = table[f"z{side}_ohm"][0]
    capacitance = input_capacitance(frequencies, table[f"z{side}_ohm"])
    shift = 180 if side == "n" else 0
    gains = (10 ** (numpy.array(table[f"iz_i{side}_db"]) / 20)
             * numpy.exp(1j * numpy.radians(numpy.array(table[f"iz_i{side}_deg"]) - shift)))
    gains = gains / gains[0]
    chosen = (20 * numpy.log10(numpy.abs(gains)) > FIT_FLOOR_DB) & (numpy.array(frequencies) < FIT_SPAN * bandwidth)
    s = 2j * math.pi * numpy.array(frequencies)[chosen]
    measured = gains[chosen]
    section = SIDES[side]["section"]

    def cost(point):
        if not 0.2 < point[1] < 5:
            return math.inf
        return log_error(path_gain(s, resistance, capacitance, section(s, *decode(side, point)), rz, cz), measured)

    return cost


def input_capacitance(frequencies, magnitudes):
    """C of R || C from the frequency where |Z| has fallen 3 dB."""
    return 1 / (2 * math.pi * magnitudes[0] * corner_hz(frequencies, magnitudes))


def fit_path(side, paths, bandwidths_mhz, rz, cz):
    """Cubics over IB1 of the path's input capacitance and section.

    The section is fitted at 20 uA from several starts, then at each point
    outwards from its neighbour, so that all points sit in one minimum. The
    shape (Q and the ratios) is smoothed by its cubic first, and f0 is then
    solved at each point for the characterised bandwidth.
    """
    tables = paths["points"]
    order = sorted(range(len(POINTS_UA)), key=lambda index: (POINTS_UA[index] < REFERENCE_UA,
                                                               abs(POINTS_UA[index] - REFERENCE_UA)))
    found = {}
    for index in order:
        bandwidth = bandwidths_mhz[index] * 1e6
        cost = path_fit(side, tables[index], bandwidth, rz, cz)
        if POINTS_UA[index] == REFERENCE_UA:
            trials = [pattern_search(cost, [math.log(2 * bandwidth), q] + [math.log(r) for r in ratios],
                                     [0.5, 0.2] + [0.5] * len(ratios))
                      for q, *ratios in SIDES[side]["starts"]]
            found[index] = min(trials, key=lambda trial: trial[1])[0]
        else:
            neighbour = index - 1 if POINTS_UA[index] > REFERENCE_UA else index + 1
            start = list(found[neighbour])
            start[0] += math.log(bandwidth / (bandwidths_mhz[neighbour] * 1e6))
            found[index] = pattern_search(cost, start, [0.1, 0.05] + [0.1] * (len(start) - 2))[0]

    capacitances = [input_capacitance(table["freq_hz"], table[f"z{side}_ohm"]) for table in tables]
    shapes = [decode(side, found[index])[1:] for index in range(len(POINTS_UA))]
    shape_fits = [cubic_fit(POINTS_UA, [shape[column] for shape in shapes]) for column in range(len(shapes[0]))]
    return {"capacitance": cubic_fit(POINTS_UA, capacitances), "shape": shape_fits}


def solve_f0(side, resistance_fit, capacitance_fit, shape_fits, bandwidths_mhz, rz, cz):
    """f0 at each point for the characterised bandwidth, with the other figures from their cubics."""
    s = 2j * math.pi * GRID_HZ
    section = SIDES[side]["section"]
    f0 = []
    for current, bandwidth in zip(POINTS_UA, bandwidths_mhz):
        resistance = cubic(resistance_fit, current)
        capacitance = cubic(capacitance_fit, current)
        shape = [cubic(fit, current) for fit in shape_fits]
        start = bandwidth * 1e6

        def bandwidth_of(factor):
            return bandwidth_hz(GRID_HZ, path_gain(s, resistance, capacitance,
                                                   section(s, start * factor, *shape), rz, cz))

        f0.append(start * solve_scale(bandwidth_of, bandwidth * 1e6))
    return cubic_fit(POINTS_UA, f0)


def output_admittance(s, resistance, capacitance, slow_capacitance=0.0, slow_seconds=1e-9):
    """R || C, with a second capacitance behind a resistance where given."""
    return 1 / resistance + s * capacitance + s * slow_capacitance / (1 + s * slow_seconds)


def fit_output(frequencies, magnitudes, slow):
    """R at the first point, and C (and the slow branch where asked) fitted to ln |Z| up to 1 GHz."""
    resistance = magnitudes[0]
    frequencies = numpy.array(frequencies)
    chosen = frequencies <= FIT_STOP_HZ
    s = 2j * math.pi * frequencies[chosen]
    measured = numpy.array(magnitudes)[chosen]
    start = 1 / (2 * math.pi * resistance * corner_hz(list(frequencies), magnitudes))

    def cost(point):
        values = [math.exp(value) for value in point]
        model = 1 / numpy.abs(output_admittance(s, resistance, *values))
        return float(numpy.sum(numpy.log(model / measured) ** 2))

    if slow:
        point, _ = pattern_search(cost, [math.log(start), math.log(start / 5), math.log(1e-9)], [0.5, 0.5, 0.5])
        capacitance, slow_capacitance, slow_seconds = (math.exp(value) for value in point)
        return {"r": resistance, "c": capacitance, "c_slow": slow_capacitance, "t_slow": slow_seconds}
    point, _ = pattern_search(cost, [math.log(start)], [0.5])
    return {"r": resistance, "c": math.exp(point[0])}


def window_shape(vd_v, centre, width):
    """gm over Vz - vref of a tanh centred at centre, over its value at vref."""
    return numpy.cosh(centre / width) ** 2 / numpy.cosh((vd_v - centre) / width) ** 2


def fit_window(section):
    vd = numpy.array(section["vd_mv"]) / 1000
    ratio = numpy.array(section["gm_ms"]) / section["gm_at_vref_ms"]
    chosen = ratio > WINDOW_FIT_FLOOR
    vd, ratio = vd[chosen], ratio[chosen]

    def cost(point):
        if point[1] <= 0:
            return math.inf
        return float(numpy.sum((window_shape(vd, point[0], point[1]) - ratio) ** 2))

    (centre, width), _ = pattern_search(cost, [0.0, 0.1], [0.005, 0.02], smallest=1e-7)
    return centre, width


def transconductor_response(s, mirror_hz, pole_hz, direct):
    return (direct + (1 - direct) / (1 + s / (2 * math.pi * mirror_hz))) / (1 + s / (2 * math.pi * pole_hz))


def fit_transconductor(section):
    gains = numpy.array(section["ix_vz_ms"]) * numpy.exp(1j * numpy.radians(numpy.array(section["ix_vz_deg"])))
    gains = gains / gains[0]
    frequencies = numpy.array(section["freq_hz"])
    chosen = (numpy.abs(gains) > GM_FIT_FLOOR) & (frequencies <= FIT_STOP_HZ)
    s = 2j * math.pi * frequencies[chosen]
    measured = gains[chosen]

    def cost(point):
        if not 0 < point[2] < 1:
            return math.inf
        return log_error(transconductor_response(s, math.exp(point[0]), math.exp(point[1]), point[2]), measured)

    trials = [pattern_search(cost, [math.log(mirror), math.log(pole), direct], [0.5, 0.5, 0.1])
              for mirror, pole, direct in itertools.product((3e7, 1e8, 3e8), (3e8, 1e9, 1e10), (0.2, 0.35, 0.5))]
    point = min(trials, key=lambda trial: trial[1])[0]
    return math.exp(point[0]), math.exp(point[1]), point[2]


# the parameter file

def read_characterisation(path):
    """The figures at tt 27 C that the parameters come from, each checked for its shape."""
    data = load_json(path, "the characterisation")
    what = f"the characterisation {path}"
    count = len(POINTS_UA)
    axis(data, ["tuning", "ib_ua"], POINTS_UA, what)
    axis(data, ["bias", "ib_ua"], POINTS_UA, what)
    axis(data, ["chain", CONDITION, "ib_ua"], CHAIN_UA, what)
    found = {
        "tuning": {key: numbers(data, ["tuning", CORNER, key], what, count, positive=True) for key in FIGURES},
        "bias": {key: numbers(data, ["bias", CORNER, key], what, count, positive=True) for key in BIAS_FIGURES},
        "chain": {key: numbers(data, ["chain", CONDITION, key], what, len(CHAIN_UA), positive=True)
                  for key in ("gain", "bw_mhz")},
        "ac": {key: numbers(data, ["ac", CONDITION, key], what) for key in ("freq_hz", "ix_vz_ms", "ix_vz_deg")},
        "output_resistance": {key: numbers(data, ["output_resistance", CONDITION, key], what, positive=True)
                              for key in ("freq_hz", "z_ohm", "x_ohm")},
        "gm_range": {
            "vd_mv": numbers(data, ["gm_range", CONDITION, "vd_mv"], what),
            "gm_ms": numbers(data, ["gm_range", CONDITION, "gm_ms"], what),
            "gm_at_vref_ms": scalar(data, ["gm_range", CONDITION, "gm_at_vref_ms"], what, positive=True),
            "within_1pct_mv": numbers(data, ["gm_range", CONDITION, "within_1pct_mv"], what, 2),
            "within_10pct_mv": numbers(data, ["gm_range", CONDITION, "within_10pct_mv"], what, 2),
        },
        "output_range": {**{key: numbers(data, ["output_range", CORNER, key], what, 2)
                            for key in Z_WINDOWS + X_WINDOWS},
                         **{key: numbers(data, ["output_range", CORNER, key], what, len(output_range.grid()))
                            for key in OUTPUT_CURVES}},
        "run": {key: entry(data, ["run", key], what) for key in ("commit", "date", "command")},
        "signoff": {key: entry(data, ["signoff", key], what) for key in ("commit", "date", "netlist_md5")},
    }
    for section, keys in (("ac", ("ix_vz_ms", "ix_vz_deg")), ("output_resistance", ("z_ohm", "x_ohm")),
                          ("gm_range", ("gm_ms",))):
        scale = found[section]["vd_mv" if section == "gm_range" else "freq_hz"]
        for key in keys:
            if len(found[section][key]) != len(scale):
                raise ModelError(f"{what}: {section}.{CONDITION}.{key} does not run along its axis")
    return found


def read_paths(path, netlist_md5):
    """The paths fixture, which must be of the characterised netlist."""
    data = load_json(path, "the paths fixture")
    what = f"the paths fixture {path}"
    source = entry(data, ["source", "netlist_md5"], what)
    if source != netlist_md5:
        raise ModelError(f"{what} is of the netlist {source}, not of the characterised {netlist_md5}")
    axis(data, ["ib_ua"], POINTS_UA, what)
    frequencies = numbers(data, ["freq_hz"], what, positive=True)
    points = entry(data, ["points"], what)
    if not isinstance(points, list) or len(points) != len(POINTS_UA):
        raise ModelError(f"{what}: points is not a list of {len(POINTS_UA)} tables")
    tables = []
    for index, point in enumerate(points):
        table = {"freq_hz": frequencies}
        for key in PATHS_COLUMNS[1:]:
            table[key] = numbers({"point": point}, ["point", key], f"{what} point {index}", len(frequencies),
                                 positive=key.endswith("_ohm"))
        tables.append(table)
    return {"points": tables, "source": entry(data, ["source"], what)}


def parameters(characterisation, paths):
    """Every parameter of the model, by name, in the module's order."""
    figures = characterisation["tuning"]
    bias_figures = characterisation["bias"]
    output = characterisation["output_resistance"]
    z = fit_output(output["freq_hz"], output["z_ohm"], slow=False)
    x = fit_output(output["freq_hz"], output["x_ohm"], slow=True)
    rz, cz = z["r"], z["c"]
    found = {"ib_ref": REFERENCE_UA * 1e-6, "ib_min": POINTS_UA[0] * 1e-6, "ib_max": POINTS_UA[-1] * 1e-6,
             "span_fraction": SPAN_FRACTION, "span_max": tuning.SPAN_UA * 1e-6}

    # gm's 10 % window, and the output ranges of the output-range sweep, where every window of an output holds
    window = characterisation["gm_range"]["within_10pct_mv"]
    found["vd_min"], found["vd_max"] = window[0] / 1000, window[1] / 1000
    for pin in ("z", "x"):
        found[f"{pin}_min"], found[f"{pin}_max"] = output_ends(characterisation["output_range"], pin)
    found["temp_c"] = TEMPERATURE_C

    coefficients = {
        "vib1": cubic_fit(POINTS_UA, bias_figures["vib1_v"], log=False),
        "vib2": cubic_fit(POINTS_UA, bias_figures["vib2_v"], log=False),
        "rp": cubic_fit(POINTS_UA, [value * 1e3 for value in figures["rp_kohm"]]),
        "rn": cubic_fit(POINTS_UA, [value * 1e3 for value in figures["rn_kohm"]]),
    }
    p_path = fit_path("p", paths, figures["bw_p_mhz"], rz, cz)
    n_path = fit_path("n", paths, figures["bw_n_mhz"], rz, cz)
    coefficients["cp"] = p_path["capacitance"]
    coefficients["cn"] = n_path["capacitance"]
    coefficients["vp"] = cubic_fit(POINTS_UA, bias_figures["vp_v"], log=False)
    coefficients["vn"] = cubic_fit(POINTS_UA, bias_figures["vn_v"], log=False)
    coefficients["alpha_p"] = cubic_fit(POINTS_UA, figures["alpha_p"])
    coefficients["alpha_n"] = cubic_fit(POINTS_UA, figures["alpha_n"])
    coefficients["fp"] = solve_f0("p", coefficients["rp"], coefficients["cp"], p_path["shape"],
                                  figures["bw_p_mhz"], rz, cz)
    coefficients["qp"], coefficients["zp"], coefficients["lp"] = p_path["shape"]
    coefficients["fn"] = solve_f0("n", coefficients["rn"], coefficients["cn"], n_path["shape"],
                                  figures["bw_n_mhz"], rz, cz)
    coefficients["qn"], coefficients["ln"] = n_path["shape"]
    coefficients["gm"] = cubic_fit(POINTS_UA, [value / 1000 for value in figures["gm_ms"]])
    for name, values in coefficients.items():
        for power, value in enumerate(values):
            found[f"{name}_{power}"] = value

    centre, width = fit_window(characterisation["gm_range"])
    gm_reference = math.exp(coefficients["gm"][0])
    found["gm_centre"] = centre
    found["gm_width"] = width / (REFERENCE_UA * 1e-6 / gm_reference)
    mirror, pole, direct = fit_transconductor(characterisation["ac"])
    found["gm_direct"], found["gm_mirror_hz"], found["gm_pole_hz"] = direct, mirror, pole
    found.update({"rz": rz, "cz": cz, "rx": x["r"], "cx": x["c"], "cx_slow": x["c_slow"], "tx_slow": x["t_slow"]})
    found.update(supply_fit(bias_figures))
    return found


def output_ends(ranges, pin):
    """[low, high] of V(z) or V(x) where every window of the output-range sweep holds at tt 27 C."""
    keys = Z_WINDOWS if pin == "z" else X_WINDOWS
    low = max(ranges[key][0] for key in keys)
    high = min(ranges[key][1] for key in keys)
    if not low < VREF < high:
        raise ModelError(f"the output range of {pin}, {low} V to {high} V, does not hold vref")
    return [low, high]


def at_ends(curves, ends):
    """The curves of the output-range sweep at the two ends of a range, currents as their change from vref."""
    voltages = curves["v_v"]
    found = {"v_v": list(ends)}
    for key in ("alpha_worst", "iz_rest_ua", "gm_ms", "ix_ua"):
        values = [float(numpy.interp(end, voltages, curves[key])) for end in ends]
        if key.endswith("_ua"):
            middle = float(numpy.interp(VREF, voltages, curves[key]))
            values = [value - middle for value in values]
        found[key] = values
    return found


def supply_fit(bias_figures):
    """idd = idd_0 + idd_ib1 IB1 + idd_ib2 IB2, by least squares over both sweeps."""
    rows, values = [], []
    for current, idd in zip(POINTS_UA, bias_figures["idd_ib1_ua"]):
        rows.append([1, current * 1e-6, REFERENCE_UA * 1e-6])
        values.append(idd * 1e-6)
    for current, idd in zip(POINTS_UA, bias_figures["idd_ib2_ua"]):
        rows.append([1, REFERENCE_UA * 1e-6, current * 1e-6])
        values.append(idd * 1e-6)
    solution = numpy.linalg.lstsq(numpy.array(rows), numpy.array(values), rcond=None)[0]
    return {"idd_0": float(solution[0]), "idd_ib1": float(solution[1]), "idd_ib2": float(solution[2])}


def module_parameters(path=MODEL):
    """The parameter names of the Verilog-A module, in order."""
    names = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*parameter\s+real\s+(.*?);", line)
        if match:
            names += [part.split("=")[0].strip() for part in match.group(1).split(",")]
    if not names:
        raise ModelError(f"{path} declares no parameter")
    return names


def parameter_text(values, characterisation, names):
    missing = [name for name in names if name not in values]
    extra = [name for name in values if name not in names]
    if missing or extra:
        raise ModelError(f"the parameters written and the module's differ: missing {missing}, extra {extra}")
    run, signoff = characterisation["run"], characterisation["signoff"]
    lines = [
        "* Generated by `make model` (python/cccdta_model.py write); do not edit",
        f"* From doc/cccdta_characterisation.json, run {run['commit']} of {run['date']} ({run['command']}),",
        f"* on the netlist of signoff run {signoff['commit']}, and from tests/fixtures/cccdta_model/paths.json",
        f".model {MODEL_NAME} {MODULE}",
    ]
    lines += [f"+ {name}={values[name]:.10g}" for name in names]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """The .model card's values by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"the parameter file {path} cannot be read: {error}") from None
    values = {}
    for line in text.splitlines():
        if not line.startswith("+"):
            continue
        match = re.fullmatch(r"\+\s*(\w+)=(\S+)", line.strip())
        if not match:
            raise ModelError(f"{path}: garbled line {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: no number in {line!r}") from None
    if not values:
        raise ModelError(f"{path} holds no parameter")
    return values


def transistor_level(characterisation):
    """The figures that the model test compares, as the fixture holds them."""
    response = characterisation["ac"]
    output = characterisation["output_resistance"]
    window = characterisation["gm_range"]
    return {
        "generator": "python/cccdta_model.py write (make model); generated, not to be edited by hand",
        "source": {
            "characterisation": "doc/cccdta_characterisation.json",
            "run": characterisation["run"],
            "signoff": characterisation["signoff"],
        },
        "condition": CONDITION,
        "tuning": {"ib_ua": list(POINTS_UA), **characterisation["tuning"]},
        "bias": {"ib_ua": list(POINTS_UA), **characterisation["bias"]},
        "chain": {"ib_ua": list(CHAIN_UA), **characterisation["chain"]},
        "transconductor": {
            "bw_mhz": bandwidth_hz(response["freq_hz"], response["ix_vz_ms"]) / 1e6,
            "within_1pct_mv": window["within_1pct_mv"],
            "within_10pct_mv": window["within_10pct_mv"],
        },
        "outputs": outputs(output),
        "output_range": {pin: pick(at_ends(characterisation["output_range"],
                                           output_ends(characterisation["output_range"], pin)), pin)
                         for pin in ("z", "x")},
    }


def pick(ends, pin):
    """The figures that hold an output's range: the chords and Iz at rest at z, gm and Ix at x."""
    keys = ("alpha_worst", "iz_rest_ua") if pin == "z" else ("gm_ms", "ix_ua")
    return {"v_v": ends["v_v"], **{key: ends[key] for key in keys}}


def outputs(output):
    return {
        "z_1khz_mohm": output["z_ohm"][0] / 1e6,
        "x_1khz_mohm": output["x_ohm"][0] / 1e6,
        "z_corner_khz": corner_hz(output["freq_hz"], output["z_ohm"]) / 1e3,
        "x_corner_mhz": corner_hz(output["freq_hz"], output["x_ohm"]) / 1e6,
    }


def write(characterisation_path=CHARACTERISATION, paths_path=PATHS, parameters_path=PARAMETERS,
          fixture_path=TRANSISTOR_LEVEL, model_path=MODEL):
    characterisation = read_characterisation(characterisation_path)
    paths = read_paths(paths_path, characterisation["signoff"]["netlist_md5"])
    values = parameters(characterisation, paths)
    Path(parameters_path).write_text(parameter_text(values, characterisation, module_parameters(model_path)))
    Path(fixture_path).parent.mkdir(parents=True, exist_ok=True)
    Path(fixture_path).write_text(json.dumps(transistor_level(characterisation), indent=1) + "\n")


# measuring the paths on the extracted netlist

def measure(netlist, characterisation_path=CHARACTERISATION, out=PATHS, folder=BUILD / "paths"):
    """Zp, Zn, Iz/Ip and Iz/In over IB1 at tt 27 C on the characterised netlist, into the paths fixture."""
    netlist = Path(netlist)
    signoff = entry(load_json(characterisation_path, "the characterisation"), ["signoff"], "the characterisation")
    expected = entry(signoff, ["netlist_md5"], "the characterisation's signoff entry")
    found = hashlib.md5(netlist.read_bytes()).hexdigest()
    if found != expected:
        raise ModelError(f"{netlist} has the md5 {found}, not the characterised netlist's {expected}")
    points = " ".join(f"{current:g}e-6" for current in POINTS_UA)
    text = fill(bench_text(PATHS_DECK, netlist, SECTION, TEMPERATURE_C, vdd=VDD), {"points": points, "table": "paths"})
    shutil.rmtree(folder, ignore_errors=True)
    start = time.monotonic()
    stdout = run_ngspice(text, folder, "paths")
    seconds = time.monotonic() - start
    try:
        printed = records(stdout, "paths", ("ib1",))
        on_grid([row[0] * 1e6 for row in printed], POINTS_UA, "IB1 of the paths deck")
    except CharacterisationError as error:
        raise ModelError(str(error)) from None

    frequencies = ac.log_grid(1e3, 1e10, PATHS_PER_DECADE)
    tables = []
    for current in POINTS_UA:
        try:
            table = ac.table_of(Output(stdout, Path(folder)), f"paths_{current:g}e-6", PATHS_COLUMNS, frequencies)
        except CharacterisationError as error:
            raise ModelError(str(error)) from None
        tables.append({key: [float(f"{value:.7g}") for value in table[key]] for key in PATHS_COLUMNS[1:]})
    data = {
        "generator": "python/cccdta_model.py measure; generated, not to be edited by hand",
        "source": {
            "netlist_md5": found,
            "netlist": "the extracted netlist of the characterised signoff run",
            "signoff_commit": entry(signoff, ["commit"], "the characterisation's signoff entry"),
            "deck": "tests/cases/cccdta_model/paths.sp",
            "section": SECTION,
            "temp_c": TEMPERATURE_C,
            "date": datetime.now(timezone.utc).replace(microsecond=0).isoformat(),
            "command": f"python python/cccdta_model.py measure --netlist {netlist}",
            "seconds": round(seconds, 1),
        },
        "ib_ua": list(POINTS_UA),
        "freq_hz": [float(f"{value:.7g}") for value in frequencies],
        "points": tables,
    }
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(data) + "\n")


# the model in ngspice

def fill(text, fields):
    for key, value in fields.items():
        field = "{" + key + "}"
        if field not in text:
            raise ModelError(f"the deck has no field {field}")
        text = text.replace(field, str(value))
    return text


def compile_model(model, folder):
    """The OSDI file of the Verilog-A model, compiled by OpenVAF into the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "cccdta.osdi"
    try:
        result = subprocess.run(["openvaf", str(Path(model).resolve()), "-o", str(osdi.resolve())],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("openvaf is not on PATH") from None
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {model}:\n{result.stdout}{result.stderr}")
    return osdi


def model_deck(deck, osdi, wrapper, fields, temperature=TEMPERATURE_C):
    """A deck with the model's wrapper in place of the netlist, and the OSDI file loaded before the circuit."""
    text = bench_text(deck, wrapper, None, temperature, vdd=VDD)
    title, rest = text.split("\n", 1)
    return fill(f"{title}\n.control\npre_osdi {Path(osdi).resolve()}\n.endc\n{rest}", fields)


def run(text, folder, name):
    try:
        return run_ngspice(text, folder, name)
    except SimulationError as error:
        raise ModelError(f"ngspice failed on {name}: {error}") from None


def read(reader, *arguments):
    try:
        return reader(*arguments)
    except CharacterisationError as error:
        raise ModelError(str(error)) from None


def simulate(osdi, wrapper, folder):
    """The model's figures from the characterisation's own decks, one ngspice start each."""
    folder = Path(folder)
    grid = " ".join(f"{current:g}e-6" for current in POINTS_UA)
    chain_points = " ".join(f"{current:g}e-6" for current in CHAIN_UA)
    found = {}

    stdout = run(model_deck(DECKS / "tuning.sp", osdi, wrapper, {"points": grid}), folder, "tuning")
    found["tuning"] = {"ib_ua": list(POINTS_UA), **read(tuning.read, stdout)}

    stdout = run(model_deck(DECKS / "bias.sp", osdi, wrapper, {"points": grid}), folder, "bias")
    found["bias"] = {"ib_ua": list(POINTS_UA), **read(bias.read, stdout)}

    stdout = run(model_deck(DECKS / "chain.sp", osdi, wrapper, {"points": chain_points}), folder, "chain")
    found["chain"] = read(chain.read, stdout)

    name = ac.PREFIX + CONDITION
    stdout = run(model_deck(DECKS / "ac.sp", osdi, wrapper, {"table": f"{name}.txt"}), folder, name)
    response = read(ac.read, Output(stdout, folder), name)

    name = gm_range.PREFIX + CONDITION
    stdout = run(model_deck(DECKS / "gm_range.sp", osdi, wrapper, {"table": f"{name}.txt"}), folder, name)
    window = read(gm_range.read, Output(stdout, folder), name)

    name = impedance.PREFIX + CONDITION
    stdout = run(model_deck(DECKS / "impedance.sp", osdi, wrapper, {"table": f"{name}.txt", "operating_point": ""}),
                 folder, name)
    output = read(impedance.read, Output(stdout, folder), name)

    found["transconductor"] = {
        "bw_mhz": bandwidth_hz(response["freq_hz"], response["ix_vz_ms"]) / 1e6,
        "within_1pct_mv": window["within_1pct_mv"],
        "within_10pct_mv": window["within_10pct_mv"],
    }
    found["outputs"] = outputs(output)

    # the output-range sweep of the characterisation on the model, read at the ends of the fixture's ranges
    name = output_range.PREFIX + CONDITION
    fields = {"low": f"{output_range.LOW_V:g}", "high": f"{output_range.HIGH_V:g}", "step": f"{output_range.STEP_V:g}",
              "span": f"{output_range.SPAN_UA:g}u", "below": f"{VREF - output_range.NUDGE_MV / 1000:g}",
              "above": f"{VREF + output_range.NUDGE_MV / 1000:g}"}
    fields.update({table: f"{name}_{table}.txt" for table in output_range.Z_TABLES + output_range.X_TABLES})
    run(model_deck(DECKS / "output_range.sp", osdi, wrapper, fields), folder, name)
    found["output_curves"], _ = read(output_range.curves, Output("", folder), name)
    return found


# comparison

def relative_error(model, reference):
    if reference == 0:
        raise ModelError("a relative error needs a reference other than zero")
    return (model - reference) / abs(reference)


def row(figure, point, model, reference, absolute=None, unit="V"):
    """One comparison: within 10 % of the transistor level, or within an absolute tolerance in V or uA where
    given."""
    if absolute is None:
        error = relative_error(model, reference)
        passed = abs(error) <= TOLERANCE
    else:
        error = model - reference
        passed = abs(error) <= absolute
    return {"figure": figure, "point": point, "model": model, "transistor": reference, "error": error,
            "relative": absolute is None, "unit": unit, "passed": passed}


def compare(model, reference):
    """Every figure of the fixture against the model's, point by point."""
    rows = []
    for key in FIGURES:
        axis_name = "IB2" if key == "gm_ms" else "IB1"
        for current, value, target in zip(reference["tuning"]["ib_ua"], model["tuning"][key],
                                          reference["tuning"][key]):
            rows.append(row(key, f"{axis_name} {current:g} uA", value, target))
    for key in ("gain", "bw_mhz"):
        for current, value, target in zip(reference["chain"]["ib_ua"], model["chain"][key], reference["chain"][key]):
            rows.append(row(f"chain_{key}", f"IB {current:g} uA", value, target))
    for key in BIAS_FIGURES:
        axis_name = "IB2" if key.endswith("ib2_ua") or key == "vib2_v" else "IB1"
        for current, value, target in zip(reference["bias"]["ib_ua"], model["bias"][key], reference["bias"][key]):
            absolute = VOLTAGE_TOLERANCE_V if key.endswith("_v") else None
            rows.append(row(key, f"{axis_name} {current:g} uA", value, target, absolute))
    rows.append(row("gm_bw_mhz", "IB2 20 uA", model["transconductor"]["bw_mhz"], reference["transconductor"]["bw_mhz"]))
    for key in ("within_1pct_mv", "within_10pct_mv"):
        for side, value, target in zip(("low", "high"), model["transconductor"][key], reference["transconductor"][key]):
            rows.append(row(f"gm_{key}", f"{side}, IB2 20 uA", value, target))
    for key, target in reference["outputs"].items():
        rows.append(row(key, "IB 20 uA", model["outputs"][key], target))
    for pin, ends in reference["output_range"].items():
        found = pick(at_ends(model["output_curves"], ends["v_v"]), pin)
        for key in (key for key in ends if key != "v_v"):
            for side, voltage, value, target in zip(("low", "high"), ends["v_v"], found[key], ends[key]):
                point = f"V({pin}) {side} {voltage:.3f} V"
                if key.endswith("_ua"):
                    rows.append(row(f"{pin}_end_{key}_change", point, value, target,
                                    CURRENT_TOLERANCE_UA + TOLERANCE * abs(target), "uA"))
                else:
                    rows.append(row(f"{pin}_end_{key}", point, value, target))
    return rows


def read_fixture(path=TRANSISTOR_LEVEL):
    """The transistor-level figures, each checked for its shape."""
    data = load_json(path, "the transistor-level fixture")
    what = f"the transistor-level fixture {path}"
    count, chained = len(POINTS_UA), len(CHAIN_UA)
    axis(data, ["tuning", "ib_ua"], POINTS_UA, what)
    axis(data, ["bias", "ib_ua"], POINTS_UA, what)
    axis(data, ["chain", "ib_ua"], CHAIN_UA, what)
    for key in FIGURES:
        numbers(data, ["tuning", key], what, count, positive=True)
    for key in BIAS_FIGURES:
        numbers(data, ["bias", key], what, count, positive=True)
    for key in ("gain", "bw_mhz"):
        numbers(data, ["chain", key], what, chained, positive=True)
    scalar(data, ["transconductor", "bw_mhz"], what, positive=True)
    for key in ("within_1pct_mv", "within_10pct_mv"):
        numbers(data, ["transconductor", key], what, 2)
    for key in ("z_1khz_mohm", "x_1khz_mohm", "z_corner_khz", "x_corner_mhz"):
        scalar(data, ["outputs", key], what, positive=True)
    for pin, keys in (("z", ("alpha_worst", "iz_rest_ua")), ("x", ("gm_ms", "ix_ua"))):
        ends = numbers(data, ["output_range", pin, "v_v"], what, 2, positive=True)
        if not ends[0] < VREF < ends[1]:
            raise ModelError(f"{what}: output_range.{pin}.v_v {ends} does not hold vref")
        for key in keys:
            numbers(data, ["output_range", pin, key], what, 2)
    for key in ("commit", "date", "command"):
        entry(data, ["source", "run", key], what)
    return data


def table_text(rows):
    lines = [f"{'figure':<24} {'point':<18} {'model':>12} {'transistor':>12} {'error':>9}"]
    for item in rows:
        if item["relative"]:
            error = f"{item['error'] * 100:+.2f} %"
        elif item["unit"] == "uA":
            error = f"{item['error']:+.3f} uA"
        else:
            error = f"{item['error'] * 1000:+.2f} mV"
        mark = "" if item["passed"] else "  MISS"
        lines.append(f"{item['figure']:<24} {item['point']:<18} {item['model']:>12.6g} {item['transistor']:>12.6g} "
                     f"{error:>9}{mark}")
    return "\n".join(lines)


def check(folder=BUILD / "check", model=MODEL, wrapper=WRAPPER, fixture=TRANSISTOR_LEVEL):
    reference = read_fixture(fixture)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    osdi = compile_model(model, folder)
    rows = compare(simulate(osdi, wrapper, folder), reference)
    return rows


# timing

ANALYSIS = "ac dec 40 1k 10g"
AC_TIME = re.compile(r"^\s*AC analysis time\s*=\s*(\S+)")
TOTAL_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)")


def chain_seconds(text, folder, name):
    """What ngspice reports for one chain at 20 uA: its AC analysis time, all analyses (the operating point
    too), and the run's wall time, the kit's loading included."""
    if text.count(ANALYSIS) != 1:
        raise ModelError(f"the chain deck holds {text.count(ANALYSIS)} analyses '{ANALYSIS}', not one")
    text = text.replace(ANALYSIS, f"{ANALYSIS}\n  rusage all")
    start = time.monotonic()
    stdout = run(text, folder, name)
    wall = time.monotonic() - start
    found = []
    for pattern in (AC_TIME, TOTAL_TIME):
        values = [float(match.group(1)) for match in map(pattern.match, stdout.splitlines()) if match]
        if len(values) != 1:
            raise ModelError(f"ngspice printed {len(values)} lines of {pattern.pattern} for {name}, not one")
        found.append(values[0])
    return found[0], found[1], wall


def timing(netlist, folder=BUILD / "timing"):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    point = f"{REFERENCE_UA:g}e-6"
    osdi = compile_model(MODEL, folder)
    model = chain_seconds(model_deck(DECKS / "chain.sp", osdi, WRAPPER, {"points": point}), folder, "chain_model")
    text = fill(bench_text(DECKS / "chain.sp", netlist, SECTION, TEMPERATURE_C, vdd=VDD), {"points": point})
    transistor = chain_seconds(text, folder, "chain_transistor")
    return {"model": model, "transistor": transistor}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("write", help="write the parameter file and the transistor-level fixture")
    command.add_argument("--characterisation", type=Path, default=CHARACTERISATION)
    command.add_argument("--paths", type=Path, default=PATHS)
    command.add_argument("--parameters", type=Path, default=PARAMETERS)
    command.add_argument("--fixture", type=Path, default=TRANSISTOR_LEVEL)
    command = commands.add_parser("measure", help="run the paths deck on the characterised extracted netlist")
    command.add_argument("--netlist", type=Path, required=True)
    command.add_argument("--characterisation", type=Path, default=CHARACTERISATION)
    command.add_argument("--out", type=Path, default=PATHS)
    command = commands.add_parser("check", help="compile the model and compare it with the transistor level")
    command.add_argument("--folder", type=Path, default=BUILD / "check")
    command = commands.add_parser("timing", help="time one chain's AC analysis with the model and the netlist")
    command.add_argument("--netlist", type=Path, required=True)
    options = parser.parse_args(arguments)

    try:
        if options.command == "write":
            write(options.characterisation, options.paths, options.parameters, options.fixture)
        elif options.command == "measure":
            measure(options.netlist, options.characterisation, options.out)
        elif options.command == "check":
            rows = check(options.folder)
            print(table_text(rows))
            misses = [item for item in rows if not item["passed"]]
            print(f"{len(rows) - len(misses)} of {len(rows)} figures within their tolerance")
            return 1 if misses else 0
        else:
            for name, (analysis, total, wall) in timing(options.netlist).items():
                print(f"{name:<11} AC analysis {analysis:.4f} s, all analyses {total:.4f} s, ngspice run {wall:.2f} s")
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
