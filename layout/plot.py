"""Comparator core picture"""
import os
import sys

try:
    import pya as lay
except ImportError:
    from klayout import lay

WIDTH = 800
args = [a for a in sys.argv[1:] if a.endswith((".gds", ".png"))]
gds = globals().get("gds") or (args[0] if args else "build/layout/sophy_comparator.gds")
png = globals().get("png") or (args[1] if len(args) > 1 else "doc/sophy_comparator_layout.png")
lyp = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
bbox = view.cellview(0).layout().top_cell().dbbox()
height = round(WIDTH * bbox.height() / bbox.width())
view.resize(WIDTH, height)
view.zoom_box(bbox.enlarged(0.5, 0.5))
box = view.box()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)
print(f"wrote {png}: {WIDTH} x {height} px, {os.path.getsize(png)} bytes")
