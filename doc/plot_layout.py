# Makes doc/CELL_layout.png from build/layout/CELL.gds: klayout -b -r doc/plot_layout.py -rd cell=CELL
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(f"build/layout/{cell}.gds")  # noqa: F821  set by -rd
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the kit's layer colours, with markers and implants left out
hidden = {"pSD", "nSD", "EXTBlock", "PWell", "NWell", "nBuLay", "TRANS", "SalBlock", "Substrate"}
for layer in view.each_layer():
    if layer.source_layer in (14, 7, 111, 46, 31, 32, 26, 28, 40) or layer.name.split(".")[0] in hidden:
        layer.visible = False

box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(2, 2))
width = 1000
view.save_image(f"doc/{cell}_layout.png", width, round(width * (box.height() + 4) / (box.width() + 4)))
