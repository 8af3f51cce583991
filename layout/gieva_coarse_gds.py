# Finishes Magic's GDS for gieva_coarse and, given a second path, draws the picture of it (KLayout).
# Usage: $PYTHON_EXE layout/gieva_coarse_gds.py build/layout/gieva_coarse.gds [doc/gieva_coarse_layout.png]

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1]
png = sys.argv[2] if len(sys.argv) > 2 else None
layout = db.Layout()
layout.read(gds)

# Magic leaves EXTBlock off rppd and rhigh, and nSD off rhigh. The kit's PCells draw both
# 0.18 um around the resistor's poly, heads included.
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
salblock = layout.layer(28, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    name = cell.name
    if not (name.startswith("rppd") or name.startswith("rhigh")):
        continue
    body = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(polyres))
    body = body.merged().interacting(db.Region(cell.begin_shapes_rec(salblock)))
    body = body.sized(int(round(0.18 / layout.dbu)))
    cell.shapes(extblock).insert(body)
    if name.startswith("rhigh"):
        cell.shapes(nsd).insert(body)
layout.write(gds)
if png is None:
    sys.exit(0)

# picture: devices and wiring only, with implants, markers and cuts hidden
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()
view.save_image_with_options(png, 1400, 800, 0, 0, 0, db.DBox(), False)
