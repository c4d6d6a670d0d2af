"""PNG of a layout with the kit's layer colours: plot_layout.py IN.gds OUT.png [WIDTH]."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(arguments):
    if len(arguments) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    source, target = arguments[1], arguments[2]
    width = int(arguments[3]) if len(arguments) == 4 else 900
    if not os.path.isfile(source):
        print(f"plot_layout: no layout {source}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(source, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(target, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
