#!/usr/bin/env python3
"""The block's xschem symbol and testbench, netlisted by xschem and run in ngspice beside the dc bench."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from cccdta_bench import bench_text, parse_figures, run_bench
from stitchcells_sim import SimulationError, kit_file, run_ngspice
from stitchcells_view_lvs import ViewCheckError, read_subcircuit

ROOT = Path(__file__).resolve().parents[1]
CELL = "cccdta"
TESTBENCH = ROOT / "designs" / CELL / "cccdta_tb.sch"
RECORD = ROOT / "designs" / CELL / "cccdta.spice"
DC_BENCH = ROOT / "benches" / "dc.sp"
DESIGN_DOC = ROOT / "doc" / "cccdta_design.rst"
PICTURE = ROOT / "doc" / "cccdta_plots" / "cccdta_symbol.svg"

# alpha_p of the testbench against the dc bench's, chord by chord
TOLERANCE = 1e-3

# xschem has no supply direction, and the kit's symbols give their supply pins inout
DIRECTIONS = {"in": "in", "out": "out", "supply": "inout"}

# the testbench names each net as its port, with vss on ground
TESTBENCH_NETS = {"vss": "0"}

PIN_LINE = re.compile(r"^B\s+5\s+(?:\S+\s+){4}\{(.*)\}\s*$")
PORT_ROW = re.compile(r"^``(\w+)``\s+(\w+)\s")


class XschemError(Exception):
    pass


# Static checks

def subckt_ports(netlist):
    try:
        subcircuit = read_subcircuit(netlist)
    except ViewCheckError as error:
        raise XschemError(str(error)) from None
    if subcircuit.name.lower() != CELL:
        raise XschemError(f"{netlist} holds the subcircuit {subcircuit.name}, not {CELL}")
    return [port.lower() for port in subcircuit.ports]


def symbol_pins(symbol):
    """The pins of a symbol as (name, direction), in the order that @pinlist emits them."""
    symbol = Path(symbol)
    if not symbol.is_file():
        raise XschemError(f"{symbol} does not exist")

    pins = []
    for number, line in enumerate(symbol.read_text().splitlines(), 1):
        if not re.match(r"^B\s+5\s", line):
            continue
        match = PIN_LINE.match(line)
        if not match:
            raise XschemError(f"{symbol}:{number}: a pin line that is not understood: {line}")
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if "name" not in attributes or "dir" not in attributes:
            raise XschemError(f"{symbol}:{number}: a pin without name= and dir=: {line}")
        # sim_pinnumber reorders @pinlist, and this reader takes the file order
        if "sim_pinnumber" in attributes:
            raise XschemError(f"{symbol}:{number}: sim_pinnumber is not supported: {line}")
        pins.append((attributes["name"].lower(), attributes["dir"]))

    if not pins:
        raise XschemError(f"{symbol} has no pins")
    return pins


def port_directions(document=DESIGN_DOC):
    """The direction of each port in the Ports table of the design document, in xschem's words."""
    try:
        lines = Path(document).read_text().splitlines()
    except OSError as error:
        raise XschemError(f"cannot read {document}: {error}") from None
    try:
        start = lines.index("Ports")
    except ValueError:
        raise XschemError(f"{document} has no Ports section") from None

    directions = {}
    for number in range(start + 2, len(lines)):
        line = lines[number]
        # the underline of the next heading
        if line and set(line) == {"-"}:
            break
        match = PORT_ROW.match(line)
        if match:
            name, direction = match.groups()
            if direction not in DIRECTIONS:
                raise XschemError(f"{document}: port {name} has the direction {direction}")
            directions[name.lower()] = DIRECTIONS[direction]
    if not directions:
        raise XschemError(f"{document}: the Ports section has no table rows")
    return directions


def check_symbol(symbol, netlist, document=DESIGN_DOC):
    pins = symbol_pins(symbol)
    ports = subckt_ports(netlist)
    names = [name for name, _ in pins]
    if names != ports:
        raise XschemError(f"{symbol} emits its pins as {' '.join(names)}, "
                          f"but the .subckt line of {netlist} is {' '.join(ports)}")

    directions = port_directions(document)
    if set(directions) != set(ports):
        raise XschemError(f"the Ports table names {' '.join(sorted(directions))}, "
                          f"but the .subckt line is {' '.join(ports)}")
    wrong = [f"{name} is {direction}, not {directions[name]}"
             for name, direction in pins if direction != directions[name]]
    if wrong:
        raise XschemError(f"{symbol}: pin directions differ from the Ports table: {'; '.join(wrong)}")
    return ports


# Netlisting

def xschem_environment(folder):
    """An empty HOME for xschem's own files and no display."""
    home = Path(folder) / "home"
    home.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    environment.pop("DISPLAY", None)
    return environment


def run_xschem(arguments, cwd, folder):
    environment = xschem_environment(folder)
    program = shutil.which("xschem", path=environment.get("PATH", ""))
    if program is None:
        raise XschemError("xschem is not on PATH")
    rcfile = kit_file("sky130A/libs.tech/xschem/xschemrc", "the kit's xschemrc", XschemError)

    # xschem exits with 10 when a pin is left unconnected, so anything but 0 fails
    completed = subprocess.run(
        [program, "-q", "-x", "--rcfile", str(rcfile), *arguments],
        cwd=cwd,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    output = completed.stdout + completed.stderr
    (Path(folder) / "xschem.log").write_text(output)
    if completed.returncode != 0:
        raise XschemError(f"xschem exited with {completed.returncode} in {cwd}:\n{output}")
    return output


def netlist_schematic(schematic, folder):
    """The SPICE netlist of a schematic, written into folder.

    xschem looks for a symbol named without a path in the kit's libraries and
    then in its working folder, so it runs in the schematic's folder.
    """
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    if not schematic.is_file():
        raise XschemError(f"{schematic} does not exist")
    folder.mkdir(parents=True, exist_ok=True)

    netlist = folder / schematic.with_suffix(".spice").name
    netlist.unlink(missing_ok=True)
    run_xschem(["-n", "-s", "-o", str(folder), schematic.name], schematic.parent, folder)
    if not netlist.is_file():
        raise XschemError(f"xschem wrote no netlist {netlist}")

    # a symbol that is not found leaves only a comment and no error
    text = netlist.read_text()
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise XschemError(f"{schematic}: a symbol is missing: {'; '.join(missing)}")
    return netlist


def instance_nodes(text):
    """The nodes of the one instance of the block in a netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1].lower() == CELL:
            found.append(words[1:-1])
    if len(found) != 1:
        raise XschemError(f"the netlist holds {len(found)} instances of {CELL}, not one")
    return [node.lower() for node in found[0]]


def check_instance(text, ports):
    nodes = instance_nodes(text)
    expected = [TESTBENCH_NETS.get(port, port) for port in ports]
    if nodes != expected:
        raise XschemError(f"the testbench's {CELL} connects {' '.join(nodes)}, "
                          f"where the .subckt order needs {' '.join(expected)}")


# Simulation

def testbench_alpha(netlist, folder):
    output = run_ngspice(Path(netlist).read_text(), folder, Path(netlist).stem)
    return parse_figures(output, ["alpha_p"])["alpha_p"]


def bench_alpha(folder, netlist=RECORD):
    text = bench_text(DC_BENCH, netlist, "tt", 27)
    return run_bench(text, folder, ["alpha_p"])["alpha_p"]


def compare(testbench, bench, tolerance=TOLERANCE):
    """The relative difference of each chord from the dc bench's; any beyond tolerance fails."""
    if len(testbench) != len(bench):
        raise XschemError(f"the testbench printed {len(testbench)} alpha_p chords, the dc bench {len(bench)}")
    if not bench:
        raise XschemError("no alpha_p chord to compare")

    differences = []
    for number, (ours, theirs) in enumerate(zip(testbench, bench), 1):
        if not (math.isfinite(ours) and math.isfinite(theirs)):
            raise XschemError(f"alpha_p chord {number} is not finite: {ours} against {theirs}")
        if theirs == 0:
            raise XschemError(f"the dc bench's alpha_p chord {number} is zero")
        differences.append(abs(ours - theirs) / abs(theirs))
    worst = max(range(len(differences)), key=differences.__getitem__)
    if differences[worst] > tolerance:
        raise XschemError(f"alpha_p chord {worst + 1} of the testbench is {testbench[worst]}, "
                          f"{100 * differences[worst]:.3f}% from the dc bench's {bench[worst]}, "
                          f"beyond {100 * tolerance:g}%")
    return differences


def check(folder, schematic=TESTBENCH, record=RECORD, bench=None):
    """Every check of the testbench, whose symbol and netlist sit beside it.

    The dc bench is run on the netlist of record unless its alpha_p chords are given.
    """
    schematic = Path(schematic)
    folder = Path(folder)
    ports = check_symbol(schematic.with_name(f"{CELL}.sym"), schematic.with_name(f"{CELL}.spice"))
    netlist = netlist_schematic(schematic, folder / "xschem")
    check_instance(netlist.read_text(), ports)
    testbench = testbench_alpha(netlist, folder / "testbench")
    if bench is None:
        bench = bench_alpha(folder / "dc", record)
    return testbench, bench, compare(testbench, bench)


# Picture

def picture(symbol, out):
    """The symbol as placed in a schematic, drawn by xschem as SVG."""
    symbol = Path(symbol).resolve()
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        placed = folder / "placed.sch"
        placed.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                          f"C {{{symbol}}} 0 0 0 0 {{name=x1}}\n")
        drawing = folder / "placed.svg"
        run_xschem(["--tcl", "set dark_colorscheme 0", "--svg", "--plotfile", str(drawing), placed.name],
                   folder, folder)
        if not drawing.is_file():
            raise XschemError(f"xschem drew no {drawing}")
        lines = drawing.read_text().splitlines()

    if not lines or not lines[0].startswith("<svg") or lines[-1] != "</svg>":
        raise XschemError("xschem's SVG does not open and close as one svg element")
    if not any(line.startswith("<text") for line in lines):
        raise XschemError("xschem's SVG holds no text")

    # xschem names no font, so viewers fall back to a serif one
    lines = [line.replace("<text ", '<text font-family="DejaVu Sans" ', 1) for line in lines]
    source = symbol.relative_to(ROOT) if symbol.is_relative_to(ROOT) else symbol
    note = (f"<!-- Generated by python/cccdta_xschem.py picture from {source} "
            "by xschem; do not edit. -->")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines[:1] + [note] + lines[1:]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check or draw the block's xschem views.")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="netlist the testbench and compare alpha_p with the dc bench")
    checking.add_argument("--schematic", type=Path, default=TESTBENCH)
    checking.add_argument("--out", type=Path, default=ROOT / "build" / "xschem")
    drawing = commands.add_parser("picture", help="draw the symbol as SVG for the datasheet")
    drawing.add_argument("--symbol", type=Path, default=TESTBENCH.with_name(f"{CELL}.sym"))
    drawing.add_argument("--out", type=Path, default=PICTURE)
    args = parser.parse_args(argv)

    try:
        if args.command == "picture":
            picture(args.symbol, args.out)
            print(f"{args.out}: drawn from {args.symbol}")
            return 0

        testbench, bench, differences = check(args.out, args.schematic)
    except (XschemError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("chord  testbench  dc bench  difference")
    for number, (ours, theirs, difference) in enumerate(zip(testbench, bench, differences), 1):
        print(f"{number:5d}  {ours:9.6f}  {theirs:8.6f}  {100 * difference:8.4f}%")
    print(f"worst difference {100 * max(differences):.4f}%, limit {100 * TOLERANCE:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
