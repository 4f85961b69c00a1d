# Writes doc/layout.png from the drawn core: klayout -zz -r layout/snapshot.py
# -rd gds=build/layout/ta_rampcore.gds -rd out=doc/layout.png
import os

import pya

WIDTH, HEIGHT = 700, 760
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

# Device labels inside the generator cells would cover the picture, so only the
# top cell's port labels are kept.
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index():
        continue
    for index in layout.layer_indexes():
        for shape in [shape for shape in cell.shapes(index).each() if shape.is_text()]:
            cell.shapes(index).erase(shape)

view = pya.LayoutView()
view.show_layout(layout, False)
view.max_hier()
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("default-text-size", "1.2")
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)
