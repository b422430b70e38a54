# talon-rail layout

import importlib
import os
import sys

import klayout.db as db

from devices import DBU

# Leaves first, each a module of its own name; ldo_core places them
CELLS = ["pass_device", "rzcz", "trim_dac", "ea", "divider", "bleeder", "comparator", "mid_ref", "cal_switches", "brown_out", "keep_alive", "ldo_core"]


def main():
    names = sys.argv[1:] or CELLS
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)

    # build each cell in a layout of its own
    for name in names:
        if not os.path.exists(os.path.join(root, "layout", name + ".py")):
            sys.exit("unknown cell: " + name)
        layout = db.Layout()
        layout.dbu = DBU
        top = importlib.import_module(name).draw(layout)
        path = os.path.join(folder, name + ".gds")
        layout.write(path)
        bounds = top.dbbox()
        print(f"{name}: {bounds.width():.2f} x {bounds.height():.2f} um -> {path}")


if __name__ == "__main__":
    main()
