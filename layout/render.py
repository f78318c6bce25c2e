# ------------------------------------------------------------------------------
# render.py    Generates doc/integrator1_layout.png from the GDS
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay


def render(gds="build/integrator1.gds", png="doc/integrator1_layout.png", width=480):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    layers = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (1, 3, 4):
        sys.exit("usage: render.py [LAYOUT.gds PICTURE.png [WIDTH]]")
    arguments = sys.argv[1:3] + [int(a) for a in sys.argv[3:]]
    render(*arguments)
