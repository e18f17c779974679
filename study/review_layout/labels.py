# Labels of the top cell by layer
import collections
import klayout.db as db

layout = db.Layout()
layout.read("build/gds/cccdta.gds")
top = layout.top_cell()
found = collections.defaultdict(list)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            found[(info.layer, info.datatype)].append(
                (shape.text_string, round(shape.text_pos.x * layout.dbu, 3), round(shape.text_pos.y * layout.dbu, 3)))
for key, texts in sorted(found.items()):
    print(key, texts)
print("cells", [cell.name for cell in layout.each_cell()][:10], layout.cells())
