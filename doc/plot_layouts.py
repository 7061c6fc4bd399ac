# Small PNG views of the drawn cells for the docs, from build/gds; run with klayout -zz -r
import os

import pya

CELLS = ("vco_core", "vco_varactor", "vco_bank", "vco_tail", "vco_buffer")
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
SIZE = 480

for cell in CELLS:
    view = pya.LayoutView()
    view.load_layout(os.path.join("build", "gds", cell + ".gds"), True)
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = SIZE / max(box.width(), box.height())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # plain fills keep the PNG small
    view.set_config("no-stipple", "true")
    view.save_image(os.path.join("doc", cell + ".png"), max(120, int(box.width() * scale)), max(80, int(box.height() * scale)))
    print(f"doc/{cell}.png: {box.width():.1f} x {box.height():.1f} um")
