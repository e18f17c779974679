"""Output impedance at z and at x by the AC voltage method, and Rout at z by hand from the operating point."""

from ..errors import CharacterisationError
from ..runner import SIGNOFF
from ..signoff_run import NETLIST
from . import check, digits, read_case
from .ac import collect_conditions, condition_cases, log_grid, table_of
from .noise import netlist_fingers, operating_point, operating_point_lines, summed

PREFIX = "impedance_"
START_HZ = 1e3
STOP_HZ = 1e9
PER_DECADE = 20
COLUMNS = ("frequency", "z_ohm", "x_ohm")
DEVICES = ("M12", "M14", "M20", "M17")

# a factor of 2 either way falls outside
TOLERANCE = 0.3
CHECK_CONDITION = "tt_27"


def cases(corners, netlist=None):
    fingers = netlist_fingers(netlist or SIGNOFF / NETLIST)
    return condition_cases(PREFIX, "impedance.sp", {"operating_point": operating_point_lines(fingers, DEVICES)})


def read(output, name):
    table = table_of(output, name, COLUMNS, log_grid(START_HZ, STOP_HZ, PER_DECADE))
    for key in ("z_ohm", "x_ohm"):
        if any(value <= 0 for value in table[key]):
            raise CharacterisationError(f"{name}.txt has a {key} that is not above zero")
    return {
        "freq_hz": table["frequency"],
        "z_ohm": table["z_ohm"],
        "x_ohm": table["x_ohm"],
        "z_1khz_mohm": digits(table["z_ohm"][0], 1e-6),
        "x_1khz_mohm": digits(table["x_ohm"][0], 1e-6),
    }


def collect(outputs):
    return collect_conditions(outputs, PREFIX, read, "impedance")


# hand calculation

def cascode_resistance(gm, gds, gds_below):
    """Resistance into a cascode's drain over a resistance 1/gds_below: gm ro ro_below + ro + ro_below."""
    if not (gm > 0 and gds > 0 and gds_below > 0):
        raise CharacterisationError(f"a cascode needs gm and both gds above zero, not {gm}, {gds}, {gds_below}")
    return gm / (gds * gds_below) + 1 / gds + 1 / gds_below


def output_resistance(op):
    """Rout at z in MOhm: the M12 cascode over the sink M14 in parallel with the M20 cascode over M17.

    M12's body is at vss, so gmbs adds to its gm. M20's body is at its own
    source, so it has no body effect. The common-gate devices at the folding
    node are fed by the high-impedance source M4 and are left out.
    """
    n_side = cascode_resistance(summed(op, "M12", "gm") + summed(op, "M12", "gmbs"),
                                summed(op, "M12", "gds"), summed(op, "M14", "gds"))
    p_side = cascode_resistance(summed(op, "M20", "gm"), summed(op, "M20", "gds"), summed(op, "M17", "gds"))
    return n_side * p_side / (n_side + p_side) / 1e6


def resistance_check(figure, reference, condition):
    return check("output_resistance.z_1khz", figure, reference, "MOhm",
                 f"|Z| at z at 1 kHz at {condition}, against the cascode M12 over the sink M14 in parallel with the "
                 f"cascode M20 over the mirror output M17, each gm ro ro_below + ro + ro_below with ro = 1/gds and "
                 f"M12's gmbs added to its gm, from the fingers' values printed by the same deck, within "
                 f"{TOLERANCE * 100:g} % of it", TOLERANCE * reference)


def checks(section, outputs):
    name = PREFIX + CHECK_CONDITION
    if name not in outputs or CHECK_CONDITION not in section:
        raise CharacterisationError(f"the output-resistance check needs the case {name}, which did not run")
    reference = output_resistance(read_case(name, outputs[name], operating_point))
    return [resistance_check(section[CHECK_CONDITION]["z_1khz_mohm"], reference, CHECK_CONDITION)]
