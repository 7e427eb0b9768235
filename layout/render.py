"""Render a built cell's GDS to a small PNG"""
import os
import sys

import klayout.lay as lay

# Visible layers, so that the picture shows devices, wiring and capacitors
SHOWN = {"1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "126/0", "36/0", "31/0"}


def render(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layers.next()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"render: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    for cell in sys.argv[1:]:
        render(f"build/layout/{cell}.gds", f"doc/{cell}.png")
