#!/usr/bin/env bash
# Bounding-box area of untied stitchcells transistors against the kit's Magic generator
# usage: tools/area_bench.sh [STITCHCELLS_BINARY], with MAGIC and PYTHON_EXE naming other tools
set -euo pipefail
shopt -s nullglob

tools=$(cd "$(dirname "$0")" && pwd)
repo=$(dirname "$tools")
python=${PYTHON_EXE:-python3}
magic=${MAGIC:-magic}
binary=${1:-}

fail() {
    echo "area_bench: $*" >&2
    exit 1
}

# name, kind, W per finger (um), L (um), fingers
devices=(
    "nfet1 nfet 0.42 0.15 1"
    "pfet2 pfet 0.42 0.15 1"
    "nfet3 nfet 1.0 0.15 1"
    "nfet4 nfet 2.0 0.5 4"
    "pfet5 pfet 2.0 0.5 4"
    "nfet6 nfet 5.0 1.0 2"
    "pfet7 pfet 5.0 2.0 8"
)

# tools and kit
command -v "$magic" >/dev/null || fail "no Magic at '$magic'"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
magic_dir=$PDK_ROOT/sky130A/libs.tech/magic
[[ -f $magic_dir/sky130A.magicrc ]] || fail "no Magic startup file $magic_dir/sky130A.magicrc"
[[ -f $magic_dir/sky130A.tcl ]] || fail "no device generator $magic_dir/sky130A.tcl"
"$python" -c "import klayout.db" 2>/dev/null || fail "$python cannot import klayout.db"
if [[ -n $binary ]]; then
    [[ -x $binary ]] || fail "no executable stitchcells at $binary"
else
    command -v cargo >/dev/null || fail "cargo is not on PATH"
fi

stitchcells() {
    if [[ -n $binary ]]; then
        "$binary" "$@"
    else
        (cd "$repo" && cargo run --release --locked --quiet --bin stitchcells -- "$@")
    fi
}

measure() {
    "$python" "$tools/gds_bbox.py" "$@"
}

commit=$(git -C "$repo" rev-parse --short HEAD)
if [[ -z $(git -C "$repo" status --porcelain) ]]; then
    tree="clean tree"
else
    tree="tree with uncommitted changes"
fi
echo "commit $commit, $tree"
echo "stitchcells: ${binary:-cargo run --release --locked} mos ... --tie none"
echo "Magic $("$magic" --version): magic::gencell sky130::sky130_fd_pr__KIND_01v8 M1 w W l L nf FINGERS guard 0"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# kit generator
mkdir "$work/magic"
if ! (cd "$work/magic" && AREA_BENCH_DEVICES="${devices[*]}" timeout 600 \
        "$magic" -dnull -noconsole -rcfile "$magic_dir/sky130A.magicrc" "$tools/magic_mos.tcl" \
        </dev/null >"$work/magic.log" 2>&1); then
    tail -n 20 "$work/magic.log" >&2
    fail "Magic failed (last lines above)"
fi
[[ -s $work/magic/defaults.txt ]] || fail "Magic did not report the generator's defaults"
echo "generator defaults kept:"
sed 's/^/  /' "$work/magic/defaults.txt"
echo "  (topc and botc are the gate contacts above and below, viasrc, viadrn and viagate the"
echo "  mcon coverage in percent, and full_metal acts on the guard ring only)"
echo "area: bounding box of every layer in the GDS, without texts and the pin (16) and label (5) datatypes"
echo "each GDS must hold exactly FINGERS gates (poly over diff) of W x L"
echo

echo "device (W per finger/L/fingers), cell width x height (um) = area (um2) on each side, ratio ours/Magic:"
printf "%-4s %5s %5s %2s  %-26s  %-26s  %s\n" kind W L nf "  Magic" "  ours" ratio
for device in "${devices[@]}"; do
    read -r name kind w l fingers <<<"$device"
    label="$kind $w/$l/$fingers"

    magic_gds=$work/magic/$name.gds
    [[ -s $magic_gds ]] || fail "Magic wrote no GDS for $label"
    magic_size=$(measure "$magic_gds" --gates "$fingers" "$w" "$l")

    out=$work/ours/$name
    stitchcells mos --kind "$kind" --w "$w" --l "$l" --fingers "$fingers" --tie none --out "$out" >/dev/null ||
        fail "stitchcells failed for $label"
    written=("$out"/gds/*.gds)
    (( ${#written[@]} == 1 )) || fail "stitchcells wrote ${#written[@]} GDS files for $label, expected one"
    our_size=$(measure "${written[0]}" --gates "$fingers" "$w" "$l")

    awk -v kind="$kind" -v w="$w" -v l="$l" -v nf="$fingers" -v m="$magic_size" -v o="$our_size" 'BEGIN {
        split(m, a, " "); split(o, b, " ")
        printf "%-4s %5.2f %5.2f %2d  %6.3f x %6.3f = %7.3f  %6.3f x %6.3f = %7.3f  %6.3f\n",
            kind, w, l, nf, a[1], a[2], a[1] * a[2], b[1], b[2], b[1] * b[2], (b[1] * b[2]) / (a[1] * a[2])
    }'
done

echo
echo "ours, nfet 0.42/0.15/1, bounding box of each layer (um) and the cell edges it sets:"
smallest=("$work/ours/nfet1"/gds/*.gds)
measure "${smallest[0]}" --layers | tail -n +2
