"""Output noise current at z into a short to vref, and its hand check from the operating point."""

import math
import re
from pathlib import Path

from ..errors import CharacterisationError
from ..runner import ROOT, SIGNOFF
from ..signoff_run import NETLIST
from . import check, digits, number, read_case
from .ac import CONDITIONS, collect_conditions, condition_cases, log_grid, table_of

PREFIX = "noise_"
RECORD = ROOT / "designs" / "cccdta" / "cccdta.spice"
START_HZ = 1e3
STOP_HZ = 1e8
PER_DECADE = 20
COLUMNS = ("frequency", "onoise_spectrum")
INTEGRAL_STOP_HZ = 50e6

KINDS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
PARAMETERS = ("gm", "gmbs", "gds", "id", "vdseff")
RECORD_NAME = re.compile(r"^x(m\d+)_\d+$", re.IGNORECASE)

# the sources, sinks and mirror carry the white noise to z, and the cascodes and common-gate
# devices set the fraction of it that arrives there
NOISE_DEVICES = ("M14", "M15", "M4", "M1", "M16", "M17")
PATH_DEVICES = ("M12", "M11", "M3+M6", "M2+M5", "M20")

BOLTZMANN = 1.380649e-23

# The kit's transistors use BSIM4's holistic thermal noise (tnoimod = 1), whose channel noise is
# 4kT ((rnoia (gm + gmbs) + gds)^2 - rnoib^2 (gm + gmbs + gds)^2) Vdseff / Id, so gamma is about 2
# for its nfets and 0.9 for its pfets here rather than 2/3. These are the kit's rnoia and rnoib, the
# same at every section. We leave out their terms in (Vgsteff / EsatL)^2, which are small at
# these lengths.
RNOIA = {"nfet": 0.94, "pfet": 0.69}
RNOIB = {"nfet": 0.26, "pfet": 0.34}

# The density is flat here, a decade and a half above the flicker corner (near 200 kHz at tt 27 C,
# where it is sqrt(2) times its white level) and a sixth of bw_n
WHITE_HZ = 10e6
WHITE_TOLERANCE = 0.2
INTEGRAL_TOLERANCE = 0.01
CHECK_CONDITION = "tt_27"


# devices of the netlists

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def transistors(text, subcircuit="cccdta"):
    """Every kit transistor of the subcircuit as (instance, kind, drain, gate, source), names in lower case."""
    found = []
    inside = False
    seen = False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            seen = seen or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith("x"):
            continue
        if len(words) < 6 or words[5] not in KINDS:
            raise CharacterisationError(f"the instance {words[0]} of {subcircuit} is not a kit transistor: {line}")
        found.append((words[0], KINDS[words[5]], words[1], words[2], words[3]))
    if not seen:
        raise CharacterisationError(f"the netlist holds no subcircuit {subcircuit}")
    if not found:
        raise CharacterisationError(f"the subcircuit {subcircuit} holds no kit transistor")
    return found


def connection(kind, drain, gate, source):
    return kind, gate, frozenset((drain, source))


def record_devices(record_text):
    """The netlist of record's devices by connection, and their finger counts.

    Devices on the same nets, such as M3 and M6, are one entry named M3+M6.
    """
    names = {}
    counts = {}
    for instance, kind, drain, gate, source in transistors(record_text):
        match = RECORD_NAME.match(instance)
        if not match:
            raise CharacterisationError(f"the netlist of record has the instance {instance}, not XM<n>_<finger>")
        names.setdefault(connection(kind, drain, gate, source), set()).add(match.group(1).upper())
    devices = {key: "+".join(sorted(found, key=lambda name: int(name[1:]))) for key, found in names.items()}
    for instance, kind, drain, gate, source in transistors(record_text):
        device = devices[connection(kind, drain, gate, source)]
        counts[device] = counts.get(device, 0) + 1
    return devices, counts


def device_fingers(netlist_text, record_text):
    """Every finger of the netlist under the name of its device in the netlist of record.

    Dummies (drain, gate and source on one net) are left out. A finger on nets
    that no device of the record has, and a device whose finger count differs
    from the record's, fail.
    """
    devices, counts = record_devices(record_text)
    fingers = {}
    for instance, kind, drain, gate, source in transistors(netlist_text):
        if drain == gate == source:
            continue
        key = connection(kind, drain, gate, source)
        if key not in devices:
            raise CharacterisationError(f"the finger {instance} ({kind}, d {drain}, g {gate}, s {source}) "
                                        f"matches no device of the netlist of record")
        fingers.setdefault(devices[key], []).append((instance, kind))
    for device, count in counts.items():
        if len(fingers.get(device, [])) != count:
            raise CharacterisationError(f"the netlist has {len(fingers.get(device, []))} fingers of {device}, "
                                        f"and the netlist of record {count}")
    return fingers


def operating_point_lines(fingers, devices):
    """Control lines that print each finger of the devices as `op DEVICE INSTANCE gm ... vdseff ...`."""
    lines = []
    for device in devices:
        if device not in fingers:
            raise CharacterisationError(f"the netlist has no device {device}")
        lines.append(f"echo fingers {device} {len(fingers[device])}")
        for instance, kind in fingers[device]:
            for parameter in PARAMETERS:
                lines.append(f"let op_{parameter} = @m.xdut.{instance}.msky130_fd_pr__{kind}_01v8[{parameter}]")
            values = " ".join(f"{parameter} $&op_{parameter}" for parameter in PARAMETERS)
            lines.append(f"echo op {device} {instance} {kind} {values}")
    return "\n".join(lines)


def netlist_fingers(netlist):
    netlist = Path(netlist)
    try:
        return device_fingers(netlist.read_text(), RECORD.read_text())
    except OSError as error:
        raise CharacterisationError(f"a netlist cannot be read: {error}") from None


def operating_point(stdout):
    """Each device's fingers as dicts of kind and PARAMETERS, as the deck printed them.

    Every device needs its `fingers` line and exactly that many `op` lines.
    """
    expected = {}
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] == ["fingers"]:
            if len(words) != 3 or not words[2].isdigit() or words[1] in expected:
                raise CharacterisationError(f"garbled line: {line.strip()}")
            expected[words[1]] = int(words[2])
        elif words[:1] == ["op"]:
            pairs = words[4:]
            if len(words) < 4 or words[3] not in RNOIA or pairs[0::2] != list(PARAMETERS) \
                    or len(pairs) != 2 * len(PARAMETERS):
                raise CharacterisationError(f"garbled line: {line.strip()}")
            values = {name: number(text, line.strip()) for name, text in zip(pairs[0::2], pairs[1::2])}
            found.setdefault(words[1], []).append({"kind": words[3], **values})
    if not expected:
        raise CharacterisationError("ngspice printed no operating point")
    for device, count in expected.items():
        if len(found.get(device, [])) != count:
            raise CharacterisationError(f"{len(found.get(device, []))} op lines of {device}, where {count} are expected")
    if set(found) != set(expected):
        raise CharacterisationError(f"op lines of {sorted(set(found) - set(expected))} without their fingers line")
    return found


# hand calculation

def summed(op, device, parameter):
    if device not in op or not op[device]:
        raise CharacterisationError(f"no operating point of {device}")
    return sum(finger[parameter] for finger in op[device])


def transfer(gm, gds_load):
    """The fraction of a current at a cascode's source that leaves at its drain."""
    if not gm > 0 or gds_load < 0:
        raise CharacterisationError(f"a cascode needs gm > 0 and gds >= 0, not gm {gm}, gds {gds_load}")
    return gm / (gm + gds_load)


def gamma(finger):
    """gamma of one finger in 4kT gamma gm, from the kit's thermal-noise model at its operating point."""
    gm, gmbs, gds = finger["gm"], finger["gmbs"], finger["gds"]
    current, vdseff = abs(finger["id"]), abs(finger["vdseff"])
    if not (gm > 0 and current > 0 and vdseff > 0 and gds >= 0):
        raise CharacterisationError(f"a finger needs gm, id and vdseff above zero and gds not below: {finger}")
    kind = finger["kind"]
    bracket = (RNOIA[kind] * (gm + gmbs) + gds) ** 2 - RNOIB[kind] ** 2 * (gm + gmbs + gds) ** 2
    return bracket * vdseff / (current * gm)


def path_fractions(op):
    """The fraction of each noise device's drain current that reaches z with z shorted."""
    p_path = transfer(summed(op, "M12", "gm") + summed(op, "M12", "gmbs"),
                      summed(op, "M14", "gds") + summed(op, "M3+M6", "gds"))
    n_path = transfer(summed(op, "M11", "gm") + summed(op, "M11", "gmbs"),
                      summed(op, "M15", "gds") + summed(op, "M2+M5", "gds"))
    mirror = summed(op, "M17", "gm") / summed(op, "M16", "gm")

    # The bodies of M20 and of the common-gate devices are at their sources, so gmbs does not act
    output = transfer(summed(op, "M20", "gm"), summed(op, "M17", "gds"))
    p_node = transfer(summed(op, "M3+M6", "gm"), summed(op, "M4", "gds"))
    n_node = transfer(summed(op, "M2+M5", "gm"), summed(op, "M1", "gds"))
    return {
        "M14": p_path,
        "M4": p_node * p_path,
        "M15": n_path * mirror * output,
        "M1": n_node * n_path * mirror * output,
        "M16": mirror * output,
        "M17": output,
    }


def white_density(op, temperature_c):
    """sqrt of the sum of 4kT gamma gm over the noise devices' fingers, each device times its fraction squared.

    Gives the density in pA/sqrt(Hz) and the least and greatest gamma used.
    """
    kelvin = temperature_c + 273.15
    fractions = path_fractions(op)
    power = 0.0
    gammas = []
    for device in NOISE_DEVICES:
        if device not in op or not op[device]:
            raise CharacterisationError(f"no operating point of {device}")
        for finger in op[device]:
            gammas.append(gamma(finger))
            power += fractions[device] ** 2 * 4 * BOLTZMANN * kelvin * gammas[-1] * finger["gm"]
    return math.sqrt(power) * 1e12, min(gammas), max(gammas)


# measured figures

def integrated(frequencies, densities, stop):
    """sqrt of the integral of the density squared from the first frequency to stop.

    Each interval is taken as a power law in frequency, as ngspice integrates
    its noise, and the interval that holds stop is cut there.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise CharacterisationError(f"an integral needs two points or more, not {len(frequencies)} "
                                    f"frequencies and {len(densities)} densities")
    if not frequencies[0] < stop <= frequencies[-1]:
        raise CharacterisationError(f"{stop:g} Hz lies outside the spectrum, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    if any(density <= 0 for density in densities) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise CharacterisationError("an integral needs rising frequencies and densities above zero")

    total = 0.0
    for index in range(1, len(frequencies)):
        low_f, high_f = frequencies[index - 1], frequencies[index]
        low_s, high_s = densities[index - 1] ** 2, densities[index] ** 2
        exponent = math.log(high_s / low_s) / math.log(high_f / low_f)
        end = min(high_f, stop)
        if abs(exponent + 1) < 1e-9:
            total += low_s * low_f * math.log(end / low_f)
        else:
            total += low_s * low_f / (exponent + 1) * ((end / low_f) ** (exponent + 1) - 1)
        if end == stop:
            break
    return math.sqrt(total)


def spectrum(output, name):
    table = table_of(output, name, COLUMNS, log_grid(START_HZ, STOP_HZ, PER_DECADE))
    if any(value <= 0 for value in table["onoise_spectrum"]):
        raise CharacterisationError(f"{name}.txt has a noise density that is not above zero")
    return table["frequency"], table["onoise_spectrum"]


def read(output, name):
    frequencies, densities = spectrum(output, name)
    return {
        "freq_hz": frequencies,
        "iz_pa_rthz": [digits(density, 1e12) for density in densities],
        "integrated_1k_50meg_na": digits(integrated(frequencies, densities, INTEGRAL_STOP_HZ), 1e9, 6),
    }


def cases(corners, netlist=None):
    fingers = netlist_fingers(netlist or SIGNOFF / NETLIST)
    lines = operating_point_lines(fingers, NOISE_DEVICES + PATH_DEVICES)
    return condition_cases(PREFIX, "noise.sp", {"operating_point": lines})


def collect(outputs):
    return collect_conditions(outputs, PREFIX, read, "noise")


# checks

def ngspice_total(stdout):
    """onoise_total of the deck's 1 kHz to 100 MHz analysis, printed as `total = value`."""
    values = [line.split("=", 1)[1].strip() for line in stdout.splitlines()
              if line.split("=", 1)[0].strip() == "total" and "=" in line]
    if len(values) != 1:
        raise CharacterisationError(f"ngspice printed the noise total {len(values)} times where once is expected")
    value = number(values[0], "total")
    if value <= 0:
        raise CharacterisationError(f"the noise total is {value}")
    return value


def white_check(figure, reference, gammas, condition):
    return check("noise.white_density_z", figure, reference, "pA/sqrt(Hz)",
                 f"density at z at {WHITE_HZ / 1e6:g} MHz at {condition}, against sqrt of the sum of 4kT gamma gm "
                 f"over the fingers of M14, M15, M4, M1, M16 and M17, each times the square of the fraction of its "
                 f"current that reaches z (M12, M11 and M20 as cascodes, M17/M16 as the mirror), with gamma "
                 f"{gammas[0]:.2f} to {gammas[1]:.2f} from the kit's thermal-noise model (rnoia, rnoib) at each "
                 f"finger's printed operating point, within {WHITE_TOLERANCE * 100:g} % of it",
                 WHITE_TOLERANCE * reference)


def integral_check(figure, reference, condition):
    return check("noise.integral_1k_100meg", figure, reference, "nA",
                 f"rms noise at z from 1 kHz to 100 MHz at {condition}, integrated over the written density as the "
                 f"sweep integrates it to 50 MHz, against ngspice's onoise_total of the same analysis, within "
                 f"{INTEGRAL_TOLERANCE * 100:g} % of it", INTEGRAL_TOLERANCE * reference)


def checks(section, outputs):
    name = PREFIX + CHECK_CONDITION
    if name not in outputs or CHECK_CONDITION not in section:
        raise CharacterisationError(f"the noise checks need the case {name}, which did not run")
    output = outputs[name]
    frequencies = section[CHECK_CONDITION]["freq_hz"]
    points = [index for index, frequency in enumerate(frequencies) if abs(frequency - WHITE_HZ) <= 1e-6 * WHITE_HZ]
    if len(points) != 1:
        raise CharacterisationError(f"the noise spectrum of {CHECK_CONDITION} has no point at {WHITE_HZ:g} Hz")
    figure = section[CHECK_CONDITION]["iz_pa_rthz"][points[0]]

    op = read_case(name, output, operating_point)
    reference, *gammas = white_density(op, CONDITIONS[CHECK_CONDITION][1])

    frequencies, densities = spectrum(output, name)
    total = read_case(name, output, ngspice_total)
    whole = integrated(frequencies, densities, frequencies[-1])
    return [white_check(figure, reference, gammas, CHECK_CONDITION),
            integral_check(whole * 1e9, total * 1e9, CHECK_CONDITION)]
