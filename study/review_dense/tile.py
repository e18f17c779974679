"""Two copies of the block placed at the LEF's pitch, as a user tiling filters would place them."""
import sys
import klayout.db as db

SOURCE = "../../build/gds/cccdta.gds"
CASES = {
    # name: (transformation of the second copy)
    "column": db.Trans(0, False, 0, 44310),
    "top_to_top": db.Trans(db.Trans.M0, 0, 2 * 44310),
    "bottom_to_bottom": db.Trans(db.Trans.M0, 0, 0),
    "side": db.Trans(0, False, 48510, 0),
    "side_mirrored": db.Trans(db.Trans.M90, 2 * 48510, 0),
}
for name, trans in CASES.items():
    layout = db.Layout()
    layout.read(SOURCE)
    block = layout.cell("cccdta")
    top = layout.create_cell("tile_" + name)
    top.insert(db.CellInstArray(block.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(block.cell_index(), trans))
    layout.write(f"tiles/tile_{name}.gds")
    print(name, top.bbox().to_dtype(layout.dbu))
