"""Run one review deck at a corner and temperature in its own folder under runs/."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess

HERE = pathlib.Path(__file__).resolve().parent

parser = argparse.ArgumentParser()
parser.add_argument("deck")
parser.add_argument("--corner", default="tt")
parser.add_argument("--temp", type=float, default=27)
parser.add_argument("--set", action="append", default=[], help="NAME=VALUE replaces a .param")
parser.add_argument("--seed", type=int)
parser.add_argument("--tag", default="")
args = parser.parse_args()

deck = (HERE / args.deck).read_text()
deck = deck.replace("{HERE}", str(HERE)).replace("{PDK_ROOT}", os.environ["PDK_ROOT"])
deck = re.sub(r"(\.lib \S+sky130\.lib\.spice) \w+", r"\1 " + args.corner, deck)
deck = re.sub(r"^\.temp .*$", ".temp %g" % args.temp, deck, flags=re.M)
if args.seed is not None:
    deck = deck.replace(".control", ".option seed=%d\n.control" % args.seed, 1)
for item in args.set:
    name, value = item.split("=")
    deck, count = re.subn(r"^(\.param\b.*?\s)%s=\S+" % name, r"\g<1>%s=%s" % (name, value), deck, flags=re.M)
    if count == 0:
        raise SystemExit("no .param %s in %s" % (name, args.deck))

name = "%s_%s_%g%s%s" % (pathlib.Path(args.deck).stem, args.corner, args.temp,
                         "" if args.seed is None else "_s%d" % args.seed, args.tag)
folder = HERE / "runs" / name
folder.mkdir(parents=True, exist_ok=True)
shutil.copy(HERE / ".spiceinit", folder / ".spiceinit")
(folder / "deck.sp").write_text(deck)
with open(folder / "log", "w") as log:
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                   env=dict(os.environ, OMP_NUM_THREADS="1"))
for line in (folder / "log").read_text().splitlines():
    if re.match(r"^\w+ = ", line):
        print(name, line)
