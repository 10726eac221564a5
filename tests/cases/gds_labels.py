# Top-cell labels of a GDS
import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
print(f"cell {top.name} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            print(f"label {shape.text.string} {info.layer}/{info.datatype}")
