import os
import sys

import klayout.lay as lay

# marker layers that would cover the whole picture
HIDDEN = {(75, 20), (125, 20), (235, 4)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rinda_buf.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/rinda_buf_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1200)


if __name__ == "__main__":
    main()
