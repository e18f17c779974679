"""Run one deck in its own folder under runs/, with the kit section, temperature and netlist set."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import time

HERE = pathlib.Path(__file__).resolve().parent
parser = argparse.ArgumentParser()
parser.add_argument("deck")
parser.add_argument("--netlist", default="netlists/cccdta_c.spice")
parser.add_argument("--corner", default="tt")
parser.add_argument("--temp", type=float, default=27)
parser.add_argument("--seed", type=int)
parser.add_argument("--set", action="append", default=[], help="NAME=VALUE replaces a .param")
parser.add_argument("--tag", default="")
args = parser.parse_args()

deck = (HERE / args.deck).read_text()
deck = deck.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]).replace("{NETLIST}", str(HERE / args.netlist))
deck = deck.replace("{CORNER}", args.corner).replace("{TEMP}", "%g" % args.temp)
if args.seed is not None:
    deck = deck.replace(".control", ".option seed=%d\n.control" % args.seed, 1)
for item in args.set:
    name, value = item.split("=")
    deck, count = re.subn(r"^(\.param\b.*?\s)%s=\S+" % name, r"\g<1>%s=%s" % (name, value), deck, flags=re.M)
    if count == 0:
        raise SystemExit("no .param %s in %s" % (name, args.deck))
name = "%s_%s_%s_%g%s%s" % (pathlib.Path(args.deck).stem, pathlib.Path(args.netlist).stem, args.corner, args.temp,
                            "" if args.seed is None else "_s%d" % args.seed, args.tag)
folder = HERE / "runs" / name
folder.mkdir(parents=True, exist_ok=True)
shutil.copy(HERE / ".spiceinit", folder / ".spiceinit")
(folder / "deck.sp").write_text(deck)
start = time.time()
with open(folder / "log", "w") as log:
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                   env=dict(os.environ, OMP_NUM_THREADS="1"))
for line in (folder / "log").read_text().splitlines():
    if re.match(r"^\w+ = ", line):
        print(name, line)
print(name, "seconds = %.1f" % (time.time() - start))
