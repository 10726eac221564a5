# Gate area of a GDS, poly over active in the whole hierarchy
import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
print(f"gate_area_um2 {(active & poly).area() * layout.dbu ** 2:.6f}")
