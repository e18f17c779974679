#!/bin/sh
# Two copies of the block at the LEF pitch, checked with the kit's KLayout deck and Magic's full rules.
set -e
here=$(cd "$(dirname "$0")" && pwd)
cd "$here"
mkdir -p tiles klayout_drc
cp ../../build/gds/cccdta.gds tiles/alone.gds
"$PYTHON_EXE" tile.py

check() {
    name=$1
    top=$2
    klayout -b -rd input="$here/tiles/$name.gds" -rd top_cell="$top" -rd report="$here/klayout_drc/$name.lyrdb" \
        -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 \
        -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" > "klayout_drc/$name.log" 2>&1
    TILE_GDS="tiles/$name.gds" TILE_TOP="$top" magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" drc_tile.tcl > "tiles/drc_$name.log" 2>&1
}

# two at a time
check alone cccdta &
check tile_side tile_side
wait
check tile_side_mirrored tile_side_mirrored &
check tile_column tile_column
wait
check tile_top_to_top tile_top_to_top &
check tile_bottom_to_bottom tile_bottom_to_bottom
wait

for name in alone tile_side tile_side_mirrored tile_column tile_top_to_top tile_bottom_to_bottom; do
    echo "== $name"
    echo "KLayout sky130A_mr.drc:"
    python3 lyrdb_count.py "klayout_drc/$name.lyrdb" | sed 's/^/  /'
    echo "Magic drc(full):"
    grep -E "^DRC [0-9]|^DRC_TOTAL" "tiles/drc_$name.log" | sed 's/^/  /' || true
done
rm -f tiles/*.gds klayout_drc/*.log
