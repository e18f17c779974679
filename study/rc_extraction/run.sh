#!/bin/sh
# Extractions, resistor tables and bandwidth runs of the rc study, from the project's root
set -eu
here=study/rc_extraction
build=$here/build
python=${PYTHON_EXE:-python3}
export OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1

# both extractions of the block as built
mkdir -p "$build"
sha256sum build/gds/cccdta.gds build/lef/cccdta.lef > "$build/inputs.sha256"
signoff extract $here/cccdta_rc.toml cccdta --to $build/rc --out $build/job_rc -j 1
signoff extract $here/cccdta_c.toml cccdta --to $build/c --out $build/job_c -j 1

# resistor tables
cd $here
$python network.py build/job_rc --gds ../../build/gds/cccdta.gds --json build/network.json > build/network.txt
$python layers.py build/job_rc ../../build/gds/cccdta.gds --json build/layers.json > build/layers.txt
$python paths.py build/job_rc ../../build/gds/cccdta.gds --json build/paths.json > build/paths.txt

# bandwidth, every variant at tt 125 C and four of them at the other corners
$python bench.py --corner tt --temp 125 > build/bench.txt
for corner in "tt 27" "ss 27" "ff 27" "sf 27" "fs 27" "tt -40"; do
    set -- $corner
    echo "$1 $2"
    $python bench.py --corner "$1" --temp "$2" --only "c;rc;c, diffusion counted once;rc, diffusion counted once"
done > build/corners.txt

# diffusion per net, drawn and in each netlist
$python diffusion.py > build/diffusion.txt
$python shapes.py ../../build/gds/cccdta.gds --diffusion > build/diffusion_klayout.txt
