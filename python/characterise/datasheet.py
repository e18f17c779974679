"""The block's datasheet, written from the results file into reStructuredText and PNG plots."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import plots, results
from .errors import CharacterisationError
from .layout_picture import PictureError, png_text

RESULTS = Path("doc/cccdta_characterisation.json")
DATASHEET = Path("doc/cccdta_datasheet.rst")
PLOTS = Path("doc/cccdta_plots")
LAYOUT = PLOTS / "layout.png"
TEMPLATE = Path(__file__).with_name("datasheet_template.rst")
COMMAND = "python -m characterise datasheet"

FIELD = re.compile(r"\{\{\s*(\w+)\s*\}\}")
TYPICAL = "tt 27 C"
LAYOUT_KEYS = ("Commit", "Date", "Command", "Source", "Box")


# Picks over corners

def least(values):
    """The (where, value) of the least value of a dict; the first where two are equal."""
    if not values:
        raise CharacterisationError("there is no value to take the least of")
    return min(values.items(), key=lambda item: item[1])


def greatest(values):
    """The (where, value) of the greatest value of a dict; the first where two are equal."""
    if not values:
        raise CharacterisationError("there is no value to take the greatest of")
    return max(values.items(), key=lambda item: item[1])


# Text

def number(value):
    text = f"{value:.4g}"
    if "e" in text and abs(value) >= 1:
        text = f"{value:.0f}"
    return "0" if text == "-0" else text


def escape(text):
    return re.sub(r"([\\`*_|\[\]])", r"\\\1", " ".join(str(text).split()))


def literal(text):
    text = " ".join(str(text).split())
    return escape(text) if "``" in text or not text else f"``{text}``"


def words(items):
    """A list in prose: a, b and c."""
    items = [str(item) for item in items]
    if not items:
        raise CharacterisationError("there is nothing to list")
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def short(commit):
    """The first seven digits of a commit, and any words that follow it."""
    return commit[:7] + commit[40:]


def day(stamp):
    return stamp[:10]


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        if len(row) != len(header):
            raise CharacterisationError(f"a row of the table {title!r} has {len(row)} cells, not {len(header)}")
        for index, cell in enumerate(row):
            cell = str(cell).strip()
            if not cell:
                raise CharacterisationError(f"the table {title!r} has an empty cell")
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return "\n".join(lines)


def fill(template, values):
    """The template with every {{ field }} replaced; a field without a value, or a value without a field, fails."""
    used = set()

    def value_of(match):
        name = match.group(1)
        value = values.get(name)
        if not isinstance(value, str) or not value.strip():
            raise CharacterisationError(f"the template field {name!r} has no value")
        used.add(name)
        return value

    text = FIELD.sub(value_of, template)
    unused = sorted(set(values) - used)
    if unused:
        raise CharacterisationError(f"the template has no field for {', '.join(unused)}")
    if "{{" in text or "}}" in text:
        raise CharacterisationError("the template holds a field that is not written {{ name }}")
    return text


# Figures of the results

def typical_of(labels):
    for key, text in labels.items():
        if text == TYPICAL:
            return key
    raise CharacterisationError(f"no value at {TYPICAL} among {', '.join(labels.values())}")


def spread(parameter, condition, values, labels, unit, over):
    """A row of the characteristics: min, typical and max, each extreme with its corner."""
    low_key, low = least(values)
    high_key, high = greatest(values)
    typical = values[typical_of({key: labels[key] for key in values})]
    return [parameter, condition, f"{number(low)} ({labels[low_key]})", number(typical),
            f"{number(high)} ({labels[high_key]})", unit, over]


def at_20ua(ib_ua):
    for index, point in enumerate(ib_ua):
        if abs(point - 20.0) < 1e-9:
            return index
    raise CharacterisationError("the tuning sweep has no point at 20 uA")


def parasitics_words(text):
    resistors = re.search(r"\b(\d+) resistors? of wiring", text)
    capacitance = re.search(r"([0-9.]+) fF", text)
    if not resistors or not capacitance:
        raise CharacterisationError(f"the signoff run's parasitics do not give the wiring's fF and resistors: {text!r}")
    if int(resistors.group(1)) == 0:
        return f"{capacitance.group(1)} fF of wiring capacitance and no wire resistance"
    return f"{capacitance.group(1)} fF of wiring capacitance and {resistors.group(1)} resistors of wiring"


def area_of(rows):
    found = [row for row in rows if row["name"] == "area"]
    if len(found) != 1:
        raise CharacterisationError(f"the signoff rows hold {len(found)} rows named area, not one")
    value = re.match(r"([0-9]+(?:\.[0-9]+)?) um2\b", found[0]["text"])
    if not value:
        raise CharacterisationError(f"the signoff row area does not begin with its area in um2: {found[0]['text']!r}")
    return f"{value.group(1)} um2"


def layout_entries(path):
    try:
        entries = png_text(path)
    except PictureError as error:
        raise CharacterisationError(f"the layout picture {path}: {error}") from error
    missing = [key for key in LAYOUT_KEYS if not entries.get(key)]
    if missing:
        raise CharacterisationError(f"the layout picture {path} does not name its {', '.join(missing)}")
    if not results.COMMIT.fullmatch(entries["Commit"][:40]):
        raise CharacterisationError(f"the layout picture {path} names no commit of 40 hex digits")
    return entries


def offset_label(row, corners):
    section = corners[row["corner"]]["section"] if row["corner"] in corners else row["corner"]
    return plots.label(section, row["temp_c"])


# Tables

def characteristics(data, run_tag):
    corner_labels = plots.corner_labels(data)
    every_corner = f"the {len(corner_labels)} corners"
    tuning, index = data["tuning"], at_20ua(data["tuning"]["ib_ua"])

    def at_corners(key):
        return {corner: tuning[corner][key][index] for corner in corner_labels}

    rows = [
        spread("input resistance Rp", "1 kHz", at_corners("rp_kohm"), corner_labels, "kOhm", every_corner),
        spread("input resistance Rn", "1 kHz", at_corners("rn_kohm"), corner_labels, "kOhm", every_corner),
        spread("current gain alpha_p", "worst chord of Iz over Ip", at_corners("alpha_p"), corner_labels, "ratio",
               every_corner),
        spread("current gain alpha_n", "worst chord of -Iz over In", at_corners("alpha_n"), corner_labels, "ratio",
               every_corner),
        spread("bandwidth bw_p", "-3 dB of Iz/Ip", at_corners("bw_p_mhz"), corner_labels, "MHz", every_corner),
        spread("bandwidth bw_n", "-3 dB of Iz/In", at_corners("bw_n_mhz"), corner_labels, "MHz", every_corner),
        spread("transconductance gm", "Vz at vref +- 1 mV", at_corners("gm_ms"), corner_labels, "mS", every_corner),
    ]

    supply = data["supply"]
    rows += [
        spread("supply current", "bias sources included",
               {corner: supply[corner]["idd_ua"] for corner in corner_labels}, corner_labels, "uA", every_corner),
        spread("supply rejection abs(dIz/dVdd)", "1 kHz",
               {corner: supply[corner]["psrr_1khz_ua_per_v"] for corner in corner_labels}, corner_labels, "uA/V",
               every_corner),
        spread("supply rejection abs(dIz/dVdd)", "10 MHz",
               {corner: supply[corner]["psrr_10mhz_ua_per_v"] for corner in corner_labels}, corner_labels, "uA/V",
               every_corner),
    ]

    for section, key, parameter, condition, unit in (
        ("output_resistance", "z_1khz_mohm", "output resistance at z", "1 kHz, inputs open", "MOhm"),
        ("output_resistance", "x_1khz_mohm", "output resistance at x", "1 kHz, inputs open", "MOhm"),
        ("noise", "integrated_1k_50meg_na", "output noise current at z", "1 kHz to 50 MHz", "nA rms"),
        ("gm_range", "gm_at_vref_ms", "gm at vref", "x held at vref", "mS"),
    ):
        labels = plots.condition_labels(data[section])
        values = {condition_name: entry[key] for condition_name, entry in data[section].items()}
        rows.append(spread(parameter, condition, values, labels, unit, words(labels.values())))

    windows = data["gm_range"]
    labels = plots.condition_labels(windows)
    for side, end in ((0, "low"), (1, "high")):
        values = {name: entry["within_10pct_mv"][side] for name, entry in windows.items()}
        rows.append(spread(f"input range of gm, {end} end", "gm within 10% of its value at vref", values, labels,
                           "mV", words(labels.values())))

    quiescent = data["quiescent"]
    for key, pin in (("vp_v", "p"), ("vn_v", "n")):
        values, labels = {}, {}
        for section in (name for name in quiescent if name != "temp_c"):
            for temperature, value in zip(quiescent["temp_c"], quiescent[section][key]):
                where = plots.label(section, temperature)
                values[where], labels[where] = value, where
        rows.append(spread(f"input voltage at {pin}", "inputs open", values, labels, "V",
                           f"{len(quiescent) - 1} kit sections at {len(quiescent['temp_c'])} temperatures"))

    offset, corners = data["offset"], data["corners"]
    loads = dict.fromkeys(row["load"] for row in offset["rows"])
    for load in loads:
        values = {}
        for row in offset["rows"]:
            if row["load"] == load:
                where = offset_label(row, corners)
                if where in values:
                    raise CharacterisationError(f"the offset rows hold {where} {load} twice")
                values[where] = abs(row["mean_ua"]) + 3 * row["sigma_ua"]
        rows.append(spread(f"offset Iz, {escape(load)}", f"abs(mean) + 3 sigma, {offset['samples']} samples",
                           values, {where: where for where in values}, "uA", f"{len(values)} corners"))

    return list_table(f"Electrical characteristics, {run_tag}",
                      ["parameter", "condition", "min", "typical", "max", "unit", "over"], rows)


def runs_table(data, layout):
    run, signoff = data["run"], data["signoff"]
    rows = [
        ["characterisation", f"``{run['commit']}``", escape(run["date"]),
         f"{literal(run['command'])}, {run['workers']} workers, {number(run['wall_seconds'])} s of wall time"],
        ["signoff", f"``{signoff['commit']}``", escape(signoff["date"]),
         f"verdict {escape(signoff['verdict'])}, extracted netlist of md5 ``{signoff['netlist_md5']}``, "
         f"{escape(signoff['parasitics'])}"],
        ["layout picture", escape(layout["Commit"]), escape(layout["Date"]),
         f"{literal(layout['Command'])}, from {escape(layout['Source'])}"],
    ]
    return list_table("Runs", ["run", "commit", "date", "what it ran"], rows)


def values_of(data, out, plots_folder, layout_path):
    run, signoff = data["run"], data["signoff"]
    run_tag = f"characterisation run {short(run['commit'])} ({day(run['date'])})"
    signoff_tag = f"signoff run {short(signoff['commit'])} ({day(signoff['date'])})"
    layout = layout_entries(layout_path)
    corner_labels = plots.corner_labels(data)
    plots.typical_corner(data)

    def relative(path):
        return Path(os.path.relpath(path, out.parent)).as_posix()

    values = {
        "parasitics": parasitics_words(signoff["parasitics"]),
        "runs_table": runs_table(data, layout),
        "characterisation_tag": f"From the {run_tag}.",
        "signoff_tag": signoff_tag,
        "signoff_verdict": escape(signoff["verdict"]),
        "layout_picture": relative(layout_path),
        "layout_box": escape(layout["Box"]),
        "layout_tag": f"Rendered by {literal(layout['Command'])} on {escape(layout['Date'])} from "
                      f"{escape(layout['Source'])}, in the checkout of {escape(short(layout['Commit']))}.",
        "area": area_of(signoff["rows"]),
    }
    for name in plots.NAMES:
        values[f"plot_{name}"] = relative(Path(plots_folder) / f"{name}.png")

    values["corners_table"] = list_table(
        f"Corners, {run_tag}", ["corner", "kit section", "temperature"],
        [[escape(name), corner["section"], f"{number(corner['temp_c'])} C"]
         for name, corner in data["corners"].items()])
    values["characteristics_table"] = characteristics(data, run_tag)
    values["signoff_table"] = list_table(
        f"Rows of the specification, {signoff_tag}", ["row", "status", "worst and spread"],
        [[escape(row["name"]), escape(row["status"]), escape(row["text"])] for row in signoff["rows"]])

    tuning = data["tuning"]
    values["ib_points"] = words(number(point) for point in tuning["ib_ua"]) + " uA"
    fits = tuning["fits"]
    values["fits_table"] = list_table(
        f"Power laws fitted over the tuning sweep, {run_tag}",
        ["corner", "k of Rp", "Rp at 20 uA (kOhm)", "k of Rn", "Rn at 20 uA (kOhm)", "k of gm", "gm at 20 uA (mS)"],
        [[corner_labels[corner]] + [number(fits[corner][figure][key]) for figure in results.FITTED
                                    for key in ("exponent", "at_20ua")] for corner in corner_labels])

    values["ac_conditions"] = words(plots.condition_labels(data["ac"]).values())

    impedance = data["output_resistance"]
    labels = plots.condition_labels(impedance)
    values["output_resistance_table"] = list_table(
        f"Output resistance at 1 kHz, {run_tag}", ["condition", "at z (MOhm)", "at x (MOhm)"],
        [[labels[name], number(entry["z_1khz_mohm"]), number(entry["x_1khz_mohm"])]
         for name, entry in impedance.items()])

    noise = data["noise"]
    labels = plots.condition_labels(noise)
    values["noise_table"] = list_table(
        f"Output noise current at z, {run_tag}", ["condition", "1 kHz to 50 MHz (nA rms)"],
        [[labels[name], number(entry["integrated_1k_50meg_na"])] for name, entry in noise.items()])

    supply = data["supply"]
    values["supply_table"] = list_table(
        f"Supply current and rejection, {run_tag}",
        ["corner", "supply current (uA)", "abs(dIz/dVdd) at 1 kHz (uA/V)", "abs(dIz/dVdd) at 10 MHz (uA/V)"],
        [[corner_labels[corner], number(supply[corner]["idd_ua"]), number(supply[corner]["psrr_1khz_ua_per_v"]),
          number(supply[corner]["psrr_10mhz_ua_per_v"])] for corner in corner_labels])

    windows = data["gm_range"]
    labels = plots.condition_labels(windows)
    values["gm_range_table"] = list_table(
        f"Input range of the transconductor, {run_tag}",
        ["condition", "gm at vref (mS)", "within 1% (mV)", "within 10% (mV)"],
        [[labels[name], number(entry["gm_at_vref_ms"]),
          f"{number(entry['within_1pct_mv'][0])} to {number(entry['within_1pct_mv'][1])}",
          f"{number(entry['within_10pct_mv'][0])} to {number(entry['within_10pct_mv'][1])}"]
         for name, entry in windows.items()])
    low_where, low = greatest({labels[name]: entry["within_10pct_mv"][0] for name, entry in windows.items()})
    high_where, high = least({labels[name]: entry["within_10pct_mv"][1] for name, entry in windows.items()})
    values["gm_window_sentence"] = (
        f"In the {run_tag}, gm stays within 10% of its value at ``vref`` from Vz - vref = {number(low)} mV "
        f"(worst at {low_where}) to {number(high)} mV (worst at {high_where}) over {words(labels.values())}.")

    quiescent = data["quiescent"]
    sections = [name for name in quiescent if name != "temp_c"]
    values["quiescent_table"] = list_table(
        f"Input voltages Vp / Vn (V) with both inputs open, {run_tag}",
        ["kit section"] + [f"{number(temperature)} C" for temperature in quiescent["temp_c"]],
        [[section] + [f"{number(vp)} / {number(vn)}" for vp, vn in zip(quiescent[section]["vp_v"],
                                                                       quiescent[section]["vn_v"])]
         for section in sections])

    offset = data["offset"]
    source = f"The figures are read from *{escape(offset['source'])}*, {offset['samples']} samples of the " \
             f"kit's mismatch at each corner, and were not simulated again by the characterisation run."
    if offset["samples"] < 500:
        source += " A 500-sample run was not made."
    values["offset_source"] = source
    values["offset_table"] = list_table(
        f"Offset Iz over mismatch, read by the {run_tag}",
        ["corner", "load", "mean (uA)", "sigma (uA)", "mean - 3 sigma (uA)", "mean + 3 sigma (uA)",
         "abs(mean) + 3 sigma (uA)"],
        [[offset_label(row, data["corners"]), escape(row["load"]), number(row["mean_ua"]), number(row["sigma_ua"]),
          number(row["mean_ua"] - 3 * row["sigma_ua"]), number(row["mean_ua"] + 3 * row["sigma_ua"]),
          number(abs(row["mean_ua"]) + 3 * row["sigma_ua"])] for row in offset["rows"]])

    checks = data["checks"]
    if checks:
        values["checks_table"] = list_table(
            f"Cross-checks, {run_tag}",
            ["check", "figure", "reference", "unit", "tolerance", "how", "passed"],
            [[escape(check["name"]), number(check["figure"]), number(check["reference"]), escape(check["unit"]),
              escape(check["tolerance"]) if isinstance(check["tolerance"], str) else number(check["tolerance"]),
              escape(check["how"]), "yes" if check["passed"] else "no"] for check in checks])
    else:
        values["checks_table"] = f"The {run_tag} made no cross-check."

    return values


def render(data, results_path, out, plots_folder, layout_path, template=TEMPLATE):
    values = values_of(data, Path(out), plots_folder, layout_path)
    try:
        text = fill(Path(template).read_text(encoding="utf-8"), values)
    except OSError as error:
        raise CharacterisationError(f"cannot read the template {template}: {error}") from error

    header = (f".. Generated by ``{COMMAND}`` from {Path(results_path).as_posix()} with the template\n"
              f"   python/characterise/datasheet_template.rst. Do not edit this file.\n\n")
    if "synthetic" in data:
        title, rule, rest = text.split("\n", 2)
        warning = (f".. warning::\n\n   These figures are synthetic ({escape(data['synthetic'])}) and describe no "
                   f"simulation of the block.\n\n")
        text = f"{title}\n{rule}\n\n{warning}{rest.lstrip()}"
    return header + text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the CCCDTA datasheet and its plots.")
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--out", type=Path, default=DATASHEET)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    parser.add_argument("--layout", type=Path, default=LAYOUT,
                        help="picture written by python/characterise/layout_picture.py under $PYTHON_EXE")
    args = parser.parse_args(argv)

    # The text is rendered before any file is written, so a failure leaves no half-written datasheet
    try:
        data = results.load(args.results)
        text = render(data, args.results, args.out, args.plots, args.layout)
        plots.write(data, args.plots, args.results.as_posix())
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text, encoding="utf-8")
    except (CharacterisationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: written with {len(plots.NAMES)} plots under {args.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
