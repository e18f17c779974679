#!/usr/bin/env bash
# Tests of area_bench.sh and gds_bbox.py, run by hand like the benchmark
set -uo pipefail

tools=$(cd "$(dirname "$0")" && pwd)
repo=$(dirname "$tools")
python=${PYTHON_EXE:-python3}
passed=0
failed=0

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

pass() {
    echo "ok    $1"
    passed=$((passed + 1))
}

flunk() {
    echo "FAIL  $1: $2"
    failed=$((failed + 1))
}

# name, text the error must contain, command
refused() {
    local name=$1 message=$2 output
    shift 2
    if output=$("$@" 2>&1); then
        flunk "$name" "succeeded"
    elif [[ $output != *"$message"* ]]; then
        flunk "$name" "no '$message' in: $output"
    else
        pass "$name"
    fi
}

# name, exact output, command
prints() {
    local name=$1 expected=$2 output
    shift 2
    if ! output=$("$@" 2>&1); then
        flunk "$name" "failed: $output"
    elif [[ $output != "$expected" ]]; then
        flunk "$name" "printed '$output', expected '$expected'"
    else
        pass "$name"
    fi
}

bbox() {
    "$python" "$tools/gds_bbox.py" "$@"
}

# test layouts: a 1 x 2 um diffusion crossed by a 0.15 um gate, and odd cases
"$python" - "$work" <<'PY' || { echo "cannot write the test layouts"; exit 1; }
import sys
import klayout.db as db

def write(name, shapes, texts=(), tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"top{index}")
        for (layer, datatype), box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
        for (layer, datatype), x, y in texts:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Text("s", x, y))
    layout.write(f"{sys.argv[1]}/{name}.gds")

diff = ((65, 20), (0, 0, 1000, 2000))
gate = ((66, 20), (400, -130, 550, 2130))
write("gate", [diff, gate])
write("pin_past", [diff, gate, ((68, 16), (0, 0, 1000, 2131))], [((68, 5), 5000, 5000)])
write("drawn_past", [diff, gate, ((68, 20), (0, 0, 1000, 2131))])
write("text_only", [((68, 16), (0, 0, 100, 100))], [((68, 5), 0, 0)])
write("two_tops", [diff, gate], tops=2)
PY
echo "not a GDS stream" >"$work/garbled.gds"

# bounding box and gates
prints "bounding box of the drawn layers" "1.000 2.260" bbox "$work/gate.gds" --gates 1 2.0 0.15
prints "pin and text past the drawn shapes leave it" "1.000 2.260" bbox "$work/pin_past.gds"
prints "a drawn shape 1 nm past grows it" "1.000 2.261" bbox "$work/drawn_past.gds"
refused "a missing GDS" "gds_bbox:" bbox "$work/none.gds"
refused "a garbled GDS" "gds_bbox:" bbox "$work/garbled.gds"
refused "texts and pins only" "no drawn shape" bbox "$work/text_only.gds"
refused "two top cells" "2 top cells" bbox "$work/two_tops.gds"
refused "a gate 5 nm longer than drawn" "expected 1 gates" bbox "$work/gate.gds" --gates 1 2.0 0.155
refused "a gate 5 nm wider than drawn" "expected 1 gates" bbox "$work/gate.gds" --gates 1 2.005 0.15
refused "garbled gate size" "is not a count and two lengths" bbox "$work/gate.gds" --gates 1 2.0 short
refused "one gate more than drawn" "expected 2 gates" bbox "$work/gate.gds" --gates 2 2.0 0.15

# stand-ins for stitchcells
printf '#!/bin/sh\nexit 0\n' >"$work/writes_nothing"
printf '#!/bin/sh\nexit 3\n' >"$work/crashes"
chmod +x "$work/writes_nothing" "$work/crashes"

# a kit whose Magic files load but hold no generator, made outside the repository
kit=$work/kit/sky130A/libs.tech/magic
mkdir -p "$kit"
real_kit=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/magic
ln -s "$real_kit/sky130A.magicrc" "$real_kit/sky130A.tech" "$kit/"
: >"$kit/sky130A.tcl"

bench=$tools/area_bench.sh
refused "Magic missing" "no Magic" env MAGIC="$work/none/magic" "$bench"
refused "PDK_ROOT unset" "PDK_ROOT is not set" env -u PDK_ROOT "$bench"
refused "kit missing" "no Magic startup file" env PDK_ROOT="$work/nokit" "$bench"
refused "generator missing" "generator for nfet_01v8 is not loaded" env PDK_ROOT="$work/kit" "$bench"
refused "klayout missing" "cannot import klayout.db" env PYTHON_EXE="$work/none/python3" "$bench"
refused "binary missing" "no executable stitchcells" "$bench" "$work/none/stitchcells"
refused "binary writes no GDS" "wrote 0 GDS files for nfet 0.42/0.15/1" "$bench" "$work/writes_nothing"
refused "binary fails" "stitchcells failed for nfet 0.42/0.15/1" "$bench" "$work/crashes"

# the full benchmark
if (cd "$repo" && cargo build --release --locked --quiet --bin stitchcells); then
    binary=${CARGO_TARGET_DIR:-$repo/target}/release/stitchcells
    if output=$("$bench" "$binary" 2>&1); then
        rows=$(grep -cE '^[np]fet +[0-9.]+ +[0-9.]+ +[0-9]+ ' <<<"$output")
        if [[ $rows == 7 ]]; then pass "the benchmark prints seven devices"; else flunk "the benchmark prints seven devices" "$rows rows in: $output"; fi
    else
        flunk "the benchmark runs" "$output"
    fi
else
    flunk "the benchmark runs" "cargo build failed"
fi

echo "$passed passed, $failed failed"
(( failed == 0 ))
