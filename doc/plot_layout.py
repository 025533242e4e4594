# ----------------------------------------------------------------------------
# plot_layout.py    PNG picture of a drawn block for the datasheet
# ----------------------------------------------------------------------------

# Run with KLayout from the project root, for example
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd gds=build/layout/zarect_rectifier.gds \
#       -rd png=doc/figures/zarect_rectifier_layout.png -r doc/plot_layout.py
# The picture is a generated file and is made again by this script.

import os

import pya

# ---------------------------------------------------------------- options
gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "900"))
if not gds or not png:
    raise SystemExit("plot_layout.py needs -rd gds=FILE and -rd png=FILE")
if not os.path.isfile(gds):
    raise SystemExit(f"plot_layout.py: {gds} does not exist")

# Layers drawn, by GDS number, with their drawing and text purposes.
# Implants, markers and fill stay hidden so that devices, wiring and
# capacitor plates read at a glance.
shown = {
    1,    # Activ
    5,    # GatPoly
    6,    # Cont
    8,    # Metal1
    10,   # Metal2
    30,   # Metal3
    50,   # Metal4
    67,   # Metal5
    36,   # MIM
    126,  # TopMetal1
    134,  # TopMetal2
}

# ---------------------------------------------------------------- view
technology = pya.Technology.technology_by_name("sg13g2")
view = pya.LayoutView()
view.load_layout(gds, technology.load_layout_options, "sg13g2")
view.load_layer_props(technology.eff_layer_properties_file())
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = props.source_layer in shown and props.source_datatype in (0, 25)
    view.set_layer_properties(layers, props)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# ---------------------------------------------------------------- picture
# The window is sized to the cell with a 5% margin, so the picture keeps
# the block's own aspect ratio.
cell = view.active_cellview().cell
box = cell.dbbox().enlarged(0.05 * cell.dbbox().width(), 0.05 * cell.dbbox().width())
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
