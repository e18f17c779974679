"""The output ranges: the chords of Iz against V(z), and gm and Ix against V(x), at every corner."""

from ..case import Case
from ..errors import CharacterisationError
from . import check, digits, figures, on_grid, point_at, read_case, reference_case, relative
from . import window as deviation_window
from .ac import read_table
from .gm_range import derivative
from .tuning import typical, worst_chord

PREFIX = "output_range_"
RX_PREFIX = "output_rx_"
LOW_V, HIGH_V, STEP_V = 0.0, 1.8, 0.01
VREF_V = 0.9
SPAN_UA = 10
NUDGE_MV = 1
Z_TABLES = ("z_rest", "z_p_up", "z_p_down", "z_n_up", "z_n_down")
X_TABLES = ("x_below", "x_above")

# z holds while the worst chord stays within 1 % of its value at vref and Iz at rest within 0.1 uA of its
# value there; x holds while gm stays within 1 % (and 10 %) of its value at vref, and while Ix stays within
# 0.1 uA of the line through its value at vref with the slope -1 / Rx there
CHORD_TOLERANCE = 0.01
REST_TOLERANCE_UA = 0.1
LINE_TOLERANCE_UA = 0.1
GM_TOLERANCES = {"x_within_1pct_v": 0.01, "x_within_10pct_v": 0.1}

# checks: 1 / (dIx/dVx) at vref against |Vx/Ix| at 1 kHz by the AC method
RX_TOLERANCE = 0.05

# the windows whose overlap is the range of an output
RANGE_WINDOWS = {"z": ("z_chord_within_1pct_v", "z_rest_within_0p1ua_v"),
                 "x": ("x_within_1pct_v", "x_line_within_0p1ua_v")}


def params(case):
    """The fields of the deck for the case, which writes each table as CASE_TABLE.txt."""
    fields = {"low": f"{LOW_V:g}", "high": f"{HIGH_V:g}", "step": f"{STEP_V:g}", "span": f"{SPAN_UA:g}u",
              "below": f"{VREF_V - NUDGE_MV / 1000:g}", "above": f"{VREF_V + NUDGE_MV / 1000:g}"}
    return fields | {table: f"{case}_{table}.txt" for table in Z_TABLES + X_TABLES}


def cases(corners):
    found = [Case(PREFIX + name, "output_range.sp", corner["section"], corner["temp_c"], params(PREFIX + name))
             for name, corner in corners.items()]
    return found + [Case(RX_PREFIX + typical(corners), "output_rx.sp", "tt", 27)]


def grid():
    count = round((HIGH_V - LOW_V) / STEP_V)
    return [digits(LOW_V + index * STEP_V, 1, 6) for index in range(count + 1)]


def table(output, name, table_name, node, source):
    path = output.folder / f"{name}_{table_name}.txt"
    columns = read_table(path, ("v-sweep", f"v({node})", f"i({source})"))
    voltages = [digits(value, 1, 6) for value in columns[f"v({node})"]]
    on_grid(voltages, grid(), f"V({node}) of {path.name}")
    return voltages, columns[f"i({source})"]


def vref_index(voltages):
    return point_at(voltages, VREF_V, "vref")


def window(voltages, deviations, limit, what):
    """[low, high] in V around vref where the deviation stays within its limit."""
    return deviation_window(voltages, deviations, vref_index(voltages), limit, what)


def curves(output, name):
    """The curves of one case against the forced voltage of z and of x, without the windows, and Ix in A as
    ngspice wrote it, for the slope at vref."""
    span = SPAN_UA * 1e-6
    voltages, rest = table(output, name, "z_rest", "z", "vzs")
    chords = []
    for table_name, sign, current in (("z_p_up", 1, span), ("z_p_down", 1, -span), ("z_n_up", -1, span),
                                      ("z_n_down", -1, -span)):
        _, iz = table(output, name, table_name, "z", "vzs")
        chords.append([sign * (moved - still) / current for moved, still in zip(iz, rest)])
    _, below = table(output, name, "x_below", "x", "vxs")
    _, above = table(output, name, "x_above", "x", "vxs")
    ix = [(low + high) / 2 for low, high in zip(below, above)]
    return {
        "v_v": voltages,
        "alpha_worst": [digits(worst_chord(point), 1, 6) for point in zip(*chords)],
        "iz_rest_ua": [digits(value * 1e6, 1, 6) for value in rest],
        "gm_ms": [digits((high - low) / (2 * NUDGE_MV / 1000) * 1000, 1, 6) for low, high in zip(below, above)],
        "ix_ua": [digits(value * 1e6, 1, 6) for value in ix],
    }, ix


def read(output, name):
    found, ix = curves(output, name)
    voltages, alpha, rest_ua, gm_ms = found["v_v"], found["alpha_worst"], found["iz_rest_ua"], found["gm_ms"]
    middle = vref_index(voltages)
    chord_window = window(voltages, relative(alpha, middle, "the worst chord"), CHORD_TOLERANCE,
                          "the worst chord within 1 %")
    rest_window = window(voltages, [abs(value - rest_ua[middle]) for value in rest_ua], REST_TOLERANCE_UA,
                         "Iz at rest within 0.1 uA")
    gm_windows = {key: window(voltages, relative(gm_ms, middle, "gm"), tolerance,
                              f"gm within {tolerance * 100:g} %")
                  for key, tolerance in GM_TOLERANCES.items()}

    # Ix flows out of x, so it falls as V(x) rises and the resistance is -dV(x)/dIx
    slope = derivative(voltages, ix)[middle]
    if not slope < 0:
        raise CharacterisationError(f"dIx/dV(x) at vref is {slope} S, where a falling current is expected")
    line = [abs(current - ix[middle] - slope * (voltage - voltages[middle])) * 1e6
            for voltage, current in zip(voltages, ix)]
    line_window = window(voltages, line, LINE_TOLERANCE_UA, "Ix within 0.1 uA of its line through vref")
    return {
        **found,
        "z_chord_within_1pct_v": chord_window,
        "z_rest_within_0p1ua_v": rest_window,
        **gm_windows,
        "x_line_within_0p1ua_v": line_window,
        "rx_at_vref_mohm": digits(-1 / slope / 1e6, 1, 6),
    }


def output_ends(entry, pin):
    """[low, high] of V(z) or V(x) where every window of the pin holds: the greatest low end and the least high
    end, which must hold vref."""
    keys = RANGE_WINDOWS[pin]
    low = max(entry[key][0] for key in keys)
    high = min(entry[key][1] for key in keys)
    if not low < VREF_V < high:
        raise CharacterisationError(f"the output range of {pin}, {low} V to {high} V, does not hold vref")
    return [low, high]


def collect(outputs):
    return {name.removeprefix(PREFIX): read_case(name, output, lambda _: read(output, name))
            for name, output in outputs.items() if not name.startswith(RX_PREFIX)}


def checks(section, outputs):
    name, corner = reference_case(outputs, RX_PREFIX, section, "the output-range check")
    reference = read_case(name, outputs[name], lambda stdout: figures(stdout, ["rx_1khz_mohm"]))["rx_1khz_mohm"]
    return [check("output_range.rx_at_vref", section[corner]["rx_at_vref_mohm"], reference, "MOhm",
                  f"-dV(x)/dIx at V(x) = vref from the DC sweep at {corner}, against |V(x)/Ix| at 1 kHz by the AC "
                  f"voltage method in a second simulation, within {RX_TOLERANCE * 100:g} %",
                  RX_TOLERANCE * reference)]
