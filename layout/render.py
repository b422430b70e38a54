# talon-rail layout pictures

import os
import sys

import klayout.lay as lay

from draw import CELLS

SIZE = 400

# the top cell holds every leaf, so it gets a larger picture
SIZES = {"ldo_core": 800}


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    names = sys.argv[1:] or CELLS
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    folder = os.path.join(root, "doc", "layout")
    os.makedirs(folder, exist_ok=True)

    # render each built cell with the kit's layer colours
    for name in names:
        view = lay.LayoutView()
        view.load_layout(os.path.join(root, "build", "gds", name + ".gds"), 0)
        view.load_layer_props(layers)
        view.max_hier()
        view.zoom_fit()
        path = os.path.join(folder, name + ".png")
        size = SIZES.get(name, SIZE)
        view.save_image(path, size, size)
        print(f"{name} -> {path}")


if __name__ == "__main__":
    main()
