# Core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/core_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Gather the drawn cells into one layout, the multiplier above the clamp
core = db.Layout()
core.dbu = 0.001
top = core.create_cell("core")
y = 0
for name in ("clamp_shunt", "clamp_drive", "multiplier"):
    print(f"reading {name}")
    part = db.Layout()
    part.read(os.path.join(GDS, f"{name}.gds"))
    source = part.top_cell()
    target = core.create_cell(name)
    target.copy_tree(source)
    bbox = target.bbox()
    top.insert(db.CellInstArray(target.cell_index(), db.Trans(-bbox.left, y - bbox.bottom)))
    y += bbox.height() + 20000

# Draw with the kit's layer colours
merged = os.path.join(GDS, "core_layout.gds")
core.write(merged)
view = lay.LayoutView()
view.load_layout(merged, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1600, 900)
os.remove(merged)
print(f"wrote {PNG}")
