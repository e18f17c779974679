import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1] if len(sys.argv) > 1 else "../../build/gds/cccdta.gds")
top = layout.top_cell()
print("top", top.name, "dbu", layout.dbu, "cells", layout.cells())
print("bbox um", top.dbbox())
for li in layout.layer_indexes():
    info = layout.get_info(li)
    region = db.Region(top.begin_shapes_rec(li))
    texts = db.Texts(top.begin_shapes_rec(li))
    print(f"{info.layer}/{info.datatype}", "bbox", region.bbox().to_dtype(layout.dbu) if not region.is_empty() else "-",
          "polys", region.count(), "texts", texts.count())
for li in layout.layer_indexes():
    info = layout.get_info(li)
    for text in db.Texts(top.begin_shapes_rec(li)).each():
        if info.datatype == 5 or info.datatype == 16:
            print("label", f"{info.layer}/{info.datatype}", text.string, text.bbox().center().to_dtype(layout.dbu))
