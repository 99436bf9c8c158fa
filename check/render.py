# Writes a PNG of a layout with the kit's layer colours: render.py GDS PNG [LAYER ...]
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 3:
    sys.exit("usage: render.py GDS PNG [LAYER/DATATYPE ...]")
gds, png = sys.argv[1], sys.argv[2]
shown = set(sys.argv[3:])
if not os.path.isfile(gds):
    sys.exit(f"render: no layout {gds}")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Only the layers asked for, when some are
if shown:
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = f"{props.source_layer}/{props.source_datatype}" in shown
        view.set_layer_properties(node, props)
        node.next()

view.zoom_fit()
view.save_image(png, 1600, 1600)
