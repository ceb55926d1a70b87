"""Datasheet pictures of the drawn blocks: $PYTHON_EXE -m doc.layout_plots GDS... OUT_FOLDER

Each GDS is drawn with the kit's KLayout layer colours into OUT_FOLDER/BLOCK.png.
"""

import os
import sys

import klayout.lay as lay

LONG_SIDE = 800   # pixels


def picture(gds, layer_properties, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    view.save_image(out, max(200, int(box.width() * scale) + 40), max(200, int(box.height() * scale) + 40))


def main(argv):
    if len(argv) < 3:
        print("usage: layout_plots GDS... OUT_FOLDER", file=sys.stderr)
        return 2
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_properties):
        print(f"layout_plots: no layer properties at {layer_properties}", file=sys.stderr)
        return 1
    for gds in argv[1:-1]:
        if not os.path.isfile(gds):
            print(f"layout_plots: {gds} is missing", file=sys.stderr)
            return 1
        block = os.path.splitext(os.path.basename(gds))[0]
        picture(gds, layer_properties, os.path.join(argv[-1], f"{block}.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
