# Run by KLayout: klayout -zz -r layout/picture.py -rd gds=build/layout/divider.gds,build/layout/trim_dac.gds -rd out=doc/img/core_layout.png
import os

import pya

paths = gds.split(",")  # noqa: F821 (set by -rd)
width = int(globals().get("pixels", "1400"))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# implants, blocks and recognition markers, which would cover the wiring
hidden = {(14, 0), (111, 0), (28, 0), (40, 0), (52, 0), (63, 0), (51, 0), (44, 0), (26, 0), (7, 21), (1, 20)}

# cells side by side in one layout, so that they share a scale
layout = pya.Layout()
top = layout.create_cell("core")
x = 0
for path in paths:
    source = pya.Layout()
    source.read(path)
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(20 / layout.dbu)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
view.show_layout(layout, False)
view.load_layer_props(properties)
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) not in hidden
view.max_hier()
view.zoom_fit()
box = top.dbbox()
height = int(width * box.height() / box.width())
view.save_image(out, width, height)  # noqa: F821 (set by -rd)
