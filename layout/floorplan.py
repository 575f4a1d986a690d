"""Floorplan of the core: the three drawn cells placed side by side, the nets between them drawn as
straight met3 runs between their ports' labels, and each run's wire load estimated from its length.
Run: python3 layout/floorplan.py (after layout/core.py) prints the estimates and writes
build/layout/core.gds (a picture of the placement; no check reads it)."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

OUT = os.path.join(kit.ROOT, "build", "layout")
GAP = 5.0                  # um between the cells' outlines
FF_PER_UM = 0.1            # met3 at 0.4 um with its fringe, over the substrate
# nets between drawn cells: (net, from cell, its label, to cell, its label); CMSP and CMSN join
# TP and TN at the comparator's edge, so their runs count with TP and TN
RUNS = [
    ("NCTL", "replica_bias", "NCTL", "comparator", "NCTL"),
    ("PCTL", "replica_bias", "PCTL", "comparator", "PCTL"),
    ("TP", "trim_dac", "TP", "comparator", "TP"),
    ("TP", "comparator", "TP", "comparator", "CMSP"),
    ("TN", "trim_dac", "TN", "comparator", "TN"),
    ("TN", "comparator", "TN", "comparator", "CMSN"),
]


class FloorplanError(RuntimeError):
    """A cell or a port label that the floorplan needs is missing."""


def read_cell(name, folder=OUT):
    path = os.path.join(folder, f"{name}.gds")
    if not os.path.isfile(path):
        raise FloorplanError(f"{path}: no such file (run layout/core.py first)")
    library = gdstk.read_gds(path)
    tops = [c for c in library.top_level() if c.name == name]
    if len(tops) != 1:
        raise FloorplanError(f"{path}: no top cell {name}")
    labels = {}
    for text in tops[0].labels:
        labels.setdefault(text.text, text.origin)
    return tops[0], labels


def placement(boxes):
    """Origins of the cells: the comparator at the origin, the trim DAC to its right, bottoms level,
    the replica above the comparator, left edges level. boxes: name -> ((x0, y0), (x1, y1))."""
    (cx0, cy0), (cx1, cy1) = boxes["comparator"]
    (dx0, dy0), _ = boxes["trim_dac"]
    (rx0, ry0), _ = boxes["replica_bias"]
    return {
        "comparator": (-cx0, -cy0),
        "trim_dac": (cx1 - cx0 + GAP - dx0, -dy0),
        "replica_bias": (-rx0, cy1 - cy0 + GAP - ry0),
    }


def runs(labels, origins):
    """[(net, length_um, start, end)] of RUNS, each an L of one horizontal and one vertical leg."""
    out = []
    for net, cell_a, label_a, cell_b, label_b in RUNS:
        points = []
        for cell, label in ((cell_a, label_a), (cell_b, label_b)):
            if label not in labels[cell]:
                raise FloorplanError(f"{cell}: no label {label}")
            x, y = labels[cell][label]
            ox, oy = origins[cell]
            points.append((x + ox, y + oy))
        (xa, ya), (xb, yb) = points
        out.append((net, abs(xa - xb) + abs(ya - yb), points[0], points[1]))
    return out


def estimates(run_list):
    """{net: fF}, each net's runs summed, rounded up to a whole fF."""
    total = {}
    for net, length, _, _ in run_list:
        total[net] = total.get(net, 0.0) + length
    return {net: int(-(-length * FF_PER_UM // 1)) for net, length in total.items()}


def load(folder=OUT):
    cells, labels, boxes = {}, {}, {}
    for name in ("comparator", "replica_bias", "trim_dac"):
        cells[name], labels[name] = read_cell(name, folder)
        boxes[name] = cells[name].bounding_box()
    origins = placement(boxes)
    return cells, origins, runs(labels, origins)


def draw(cells, origins, run_list):
    top = gdstk.Cell("core")
    for name, cell in cells.items():
        top.add(gdstk.Reference(cell, origins[name]))
    for net, _, (xa, ya), (xb, yb) in run_list:
        kit.wire(top, kit.M3, [(xa, ya), (xb, ya), (xb, yb)], 0.4)
        kit.label(top, kit.M3, net, xa, ya)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = os.path.join(OUT, "core.gds")
    library.write_gds(path)
    return path


def main():
    try:
        cells, origins, run_list = load()
    except FloorplanError as error:
        print(f"floorplan.py: error: {error}", file=sys.stderr)
        return 1
    for net, length, _, _ in run_list:
        print(f"run {net}: {length:.1f} um")
    for net, value in estimates(run_list).items():
        print(f"Cw_{net.lower()} = {value} fF")
    print(draw(cells, origins, run_list))
    return 0


if __name__ == "__main__":
    sys.exit(main())
