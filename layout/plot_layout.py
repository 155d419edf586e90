"""Render a GDS cell to a PNG with KLayout in batch (sky130A layer colours).
Usage: python3 layout/plot_layout.py GDS PNG [WIDTH_PX] [x1 y1 x2 y2 (um)]"""
import os, sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(lyp)
view.max_hier()
bbox = view.active_cellview().cell.dbbox()
if len(sys.argv) > 7:
    import klayout.db as db
    bbox = db.DBox(*[float(v) for v in sys.argv[4:8]])
height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-3)))
view.save_image_with_options(png, width, height, 0, 0, 0, bbox, False)
print(f"{png}: {width} x {height} px, cell {bbox.width():.1f} x {bbox.height():.1f} um")
