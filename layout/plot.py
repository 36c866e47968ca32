#------------------------------------------------------------------------------
# plot.py  PNG of a drawn layout with the kit's layer colours
#------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/plot.py LAYOUT.gds OUT.png  (PDK_ROOT set)

import os
import sys

import klayout.lay as lay


def main(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3 or "PDK_ROOT" not in os.environ:
        print("usage: plot.py LAYOUT.gds OUT.png, with PDK_ROOT set")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
