"""Draws the core's leaf cells (comparator, replica_bias, trim_dac) into build/layout/CELL.gds.
Run: python3 layout/core.py [CELL ...]"""

import importlib
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELLS = ["comparator", "replica_bias", "trim_dac"]
OUT = os.path.join(kit.ROOT, "build", "layout")


def build(name):
    module = importlib.import_module(name)
    devices = kit.generate(module.DEVICES, os.path.join(OUT, "devices", name))
    top = module.draw(devices)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = os.path.join(OUT, f"{name}.gds")
    library.write_gds(path)
    return path


def main(argv):
    names = argv[1:] or CELLS
    for name in names:
        if name not in CELLS:
            print(f"core.py: error: no cell {name} (cells: {', '.join(CELLS)})", file=sys.stderr)
            return 2
        try:
            print(build(name))
        except kit.LayoutError as error:
            print(f"core.py: error: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
