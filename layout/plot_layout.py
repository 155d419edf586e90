"""Picture of the drawn array for the datasheet: the whole cell on top, the left end (dummy column, preamps
0 to 2 and both resistor rows) below, rendered by KLayout in batch with the kit's layer colours.
Usage: python3 layout/plot_layout.py GDS PNG [WIDTH_PX] [ZOOM_X2_UM]"""
import os, sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
zx2 = float(sys.argv[4]) if len(sys.argv) > 4 else 112.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
full = view.active_cellview().cell.dbbox()
zoom = db.DBox(full.left, full.bottom, full.left + zx2, full.top)

def render(box):
    h = int(width * box.height() / box.width())
    return view.get_pixels_with_options(width, h, 0, 1, 0, box), h

pa, ha = render(full)
pb, hb = render(zoom)
gap = 12
out = lay.PixelBuffer(width, ha + gap + hb)
out.fill(0xffffffff)
for y in range(ha):
    for x in range(width):
        out.set_pixel(x, y, pa.pixel(x, y))
for y in range(hb):
    for x in range(width):
        out.set_pixel(x, ha + gap + y, pb.pixel(x, y))
out.write_png(png)
print(f"{png}: {width} x {ha + gap + hb} px; cell {full.width():.1f} x {full.height():.1f} um, "
      f"lower panel x {zoom.left:.0f} to {zoom.right:.0f} um")
