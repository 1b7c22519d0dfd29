# A cell's GDS as a PNG in the kit's layer colours: klayout -zz -r doc/picture.py -rd gds=IN.gds -rd png=OUT.png
import os
import sys

import pya


def refuse(message):
    sys.stderr.write(f"picture: {message}\n")
    sys.exit(1)


# Arguments
gds = globals().get("gds", "")
png = globals().get("png", "")
width_px = int(globals().get("width", "1600"))
if not gds or not png:
    refuse("give -rd gds=IN.gds -rd png=OUT.png")
if not os.path.isfile(gds):
    refuse(f"no GDS at {gds}: run make, or give a built cell with CELL=")
if "PDK_ROOT" not in os.environ:
    refuse("PDK_ROOT is not set, so the kit's layer properties cannot be found")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(layers):
    refuse(f"no layer properties at {layers}")

# Layout with every level of the hierarchy
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
cell = view.active_cellview().cell
if cell is None or cell.bbox().empty():
    refuse(f"{gds} holds no drawn top cell")

# White background, no grid lines, the grid's scale bar in the lower left corner
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "true")
view.set_config("grid-show-ruler", "true")
for style in ("grid-style0", "grid-style1", "grid-style2"):
    view.set_config(style, "invisible")

# Fitted to the cell with a margin, and 50 px below it for the scale bar
box = cell.dbbox()
margin_um = 0.02 * box.width()
um_per_px = (box.width() + 2 * margin_um) / width_px
frame = pya.DBox(box.left - margin_um, box.bottom - margin_um - 50 * um_per_px, box.right + margin_um, box.top + margin_um)
height_px = round(frame.height() / um_per_px)
view.resize(width_px, height_px)
view.zoom_box(frame)

os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, width_px, height_px)
print(f"picture: wrote {png}, {width_px} x {height_px} px, {box.width():.2f} x {box.height():.2f} um")
