#!/bin/sh
# A user's met5 wire on the band that the LEF leaves free over the sinks, extracted with the block.
# Writes netlists/cccdta_m5_narrow.spice and _wide.spice with the wire as a tenth port, aggr.
set -e
here=$(cd "$(dirname "$0")" && pwd)
cd "$here"
mkdir -p netlists
"$PYTHON_EXE" add_wire.py ../../build/gds/cccdta.gds wires/cccdta_m5_narrow.gds 4.965 6.565
"$PYTHON_EXE" add_wire.py ../../build/gds/cccdta.gds wires/cccdta_m5_wide.gds 3.215 8.315
for variant in narrow wide; do
    (cd ../.. && signoff extract "study/review_dense/wires/cccdta_m5_$variant.toml" cccdta --to "study/review_dense/wires/$variant")
    sed -e 's/^\.subckt cccdta p n z x vref ib1 ib2 vdd vss$/& aggr/' -e '/^Rfloat0 aggr/d' \
        "wires/$variant/cccdta.spice" > "netlists/cccdta_m5_$variant.spice"
    grep "aggr" "netlists/cccdta_m5_$variant.spice" | grep -E " (fp|fn|z) " || true
    rm -rf "wires/$variant" "wires/cccdta_m5_$variant.gds"
done
