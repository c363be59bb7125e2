# Generates doc/ring_core_layout.png from the drawn core: make layout-png
# (or $PYTHON_EXE layout/plot_layout.py build/gds/ring_core.gds doc/ring_core_layout.png).
import os
import sys

import klayout.lay as lay

# via4 and above are hidden, since the decoupling capacitors cover the devices
HIDDEN = {(36, 0), (66, 0), (67, 0), (125, 0), (126, 0), (129, 0)}


def main(gds, png):
    if not os.path.getsize(gds):
        sys.exit(f"{gds} is empty")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layers.next()
    view.zoom_fit()
    view.save_image(png, 1100, 520)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
