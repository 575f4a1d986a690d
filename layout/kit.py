"""Drawing kit of the core layout: the kit's devices from Magic's sky130 generators, sky130A layers,
vias, wires and labels as plain gdstk shapes."""

import os
import subprocess

import gdstk

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
PR_BOUNDARY = (235, 4)

# label (text) datatypes of the routing layers
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# metal stack from li1 up: (lower metal, cut, upper metal, cut size, lower enclosure, upper enclosure)
CUTS = {
    (LI, M1): (MCON, 0.17, 0.0, 0.06),
    (M1, M2): (VIA1, 0.15, 0.085, 0.085),
    (M2, M3): (VIA2, 0.20, 0.085, 0.065),
    (M3, M4): (VIA3, 0.20, 0.09, 0.065),
}
STACK = [LI, M1, M2, M3, M4]
MIN_WIDTH = {LI: 0.17, M1: 0.14, M2: 0.14, M3: 0.30, M4: 0.30}
MIN_AREA = {M1: 0.083, M2: 0.0676, M3: 0.24}     # of a via pad between the stack's ends

GRID = 0.005
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                       "sky130A.magicrc")


class LayoutError(RuntimeError):
    """A drawing step that cannot be done as asked."""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on the manufacturing grid, corners in any order."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise LayoutError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    """A port or probe label on a routing layer, over metal that the caller has drawn there."""
    layer_number, texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def via(cell, lower, upper, x, y, columns=1, rows=1, exact=False):
    """Cuts from layer lower up to layer upper centred on (x, y), with pads on every layer between;
    a pad between the two ends is grown to its layer's minimum area. (x, y) is rounded to 0.01 um,
    or with exact only to the manufacturing grid (for a cut centred on a strip 0.005 um off)."""
    x, y = (snap(x), snap(y)) if exact else (round(x, 2), round(y, 2))
    i, j = STACK.index(lower), STACK.index(upper)
    if j <= i:
        raise LayoutError(f"via from {lower} up to {upper}")
    pads = {}
    for bottom, top in zip(STACK[i:j], STACK[i + 1:j + 1]):
        cut, size, enc_low, enc_high = CUTS[(bottom, top)]
        pitch = size * 2
        width = size + (columns - 1) * pitch
        height = size + (rows - 1) * pitch
        for c in range(columns):
            for r in range(rows):
                cx = x - width / 2 + size / 2 + c * pitch
                cy = y - height / 2 + size / 2 + r * pitch
                rect(cell, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        for layer, enc in ((bottom, enc_low), (top, enc_high)):
            half_w = max(width / 2 + enc, MIN_WIDTH[layer] / 2)
            half_h = max(height / 2 + enc, MIN_WIDTH[layer] / 2)
            pads[layer] = (max(pads.get(layer, (0, 0))[0], half_w), max(pads.get(layer, (0, 0))[1], half_h))
            rect(cell, layer, x - half_w, y - half_h, x + half_w, y + half_h)
    for layer in STACK[i + 1:j]:
        half_w, half_h = pads[layer]
        if 4 * half_w * half_h < MIN_AREA[layer]:
            half = snap(MIN_AREA[layer] ** 0.5 / 2 + GRID)
            rect(cell, layer, x - half, y - half, x + half, y + half)


def wire(cell, layer, points, width=None):
    """Straight segments through points (each segment horizontal or vertical), square ends that
    reach width/2 past each point."""
    width = width or max(MIN_WIDTH[layer], 0.2)
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
            raise LayoutError(f"segment {xa},{ya} -> {xb},{yb} is neither horizontal nor vertical")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# DEVICES

class Device:
    """One device drawn by the kit's generator, with its terminals found on the drawn metal.

    terminals: name -> (layer, (x0, y0, x1, y1)) in the device's own coordinates. MOSFETs: 'left'
    and 'right' (source and drain strips, met1), 'gate_top' and 'gate_bottom' (met1; only the one
    drawn when the generator is given topc 0 or botc 0), 'body'
    (the guard ring's met1 strip on its left side). Resistors: 'end_top' and 'end_bottom' of each
    leg ('leg0_top' ...), met1. MIM capacitors: 'top' (met4 over capm) and 'bottom' (met4 strip on
    the bottom plate).
    """

    def __init__(self, name, kind, params, cell, terminals=None):
        self.name = name
        self.kind = kind
        self.params = params
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        self.terminals = terminals if terminals is not None else find_terminals(kind, cell, params)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def _boxes(cell, layer):
    out = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            out.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return out


def find_terminals(kind, cell, params):
    if kind.startswith(("nfet", "pfet")) and int(params.get("nf", 1)) > 1:
        return _finger_terminals(kind, cell, int(params["nf"]))
    if kind.startswith(("nfet", "pfet")):
        metal = _boxes(cell, M1)
        strips = [b for b in metal if (b[3] - b[1]) > (b[2] - b[0])]
        gates = sorted((b for b in metal if (b[2] - b[0]) >= (b[3] - b[1])), key=lambda b: b[1])
        strips.sort(key=lambda b: b[0])
        if len(strips) != 3 or len(gates) not in (1, 2):
            raise LayoutError(f"{kind}: expected a body strip, two source/drain strips and one or two "
                              f"gate strips on met1, found {len(strips)} and {len(gates)}")
        body, left, right = strips
        terminals = {"body": (M1, body), "left": (M1, left), "right": (M1, right)}
        if len(gates) == 2:
            terminals.update({"gate_bottom": (M1, gates[0]), "gate_top": (M1, gates[1])})
            return terminals
        # one gate contact (topc 0 or botc 0): named by its side
        side = "gate_top" if gates[0][1] > (left[1] + left[3]) / 2 else "gate_bottom"
        terminals[side] = (M1, gates[0])
        return terminals
    if kind.startswith("res"):
        ends = sorted(_boxes(cell, M1), key=lambda b: (b[0], b[1]))
        terminals = {}
        for leg in range(len(ends) // 2):
            bottom, top = sorted(ends[2 * leg: 2 * leg + 2], key=lambda b: b[1])
            terminals[f"leg{leg}_bottom"] = (M1, bottom)
            terminals[f"leg{leg}_top"] = (M1, top)
        return terminals
    if kind.startswith("cap"):
        plates = sorted(_boxes(cell, M4), key=lambda b: -(b[2] - b[0]) * (b[3] - b[1]))
        if len(plates) != 2:
            raise LayoutError(f"{kind}: expected two met4 shapes, found {len(plates)}")
        return {"top": (M4, plates[0]), "bottom": (M4, plates[1])}
    raise LayoutError(f"unknown device kind {kind}")


def _finger_terminals(kind, cell, fingers):
    """A MOSFET of several fingers: 'body', the source and drain strips 'sd0' ... from the left, and
    each finger's gate strips 'gate_top0' ... and 'gate_bottom0' ... (those drawn)."""
    metal = _boxes(cell, M1)
    strips = sorted((b for b in metal if (b[3] - b[1]) > (b[2] - b[0])), key=lambda b: b[0])
    gates = sorted((b for b in metal if (b[2] - b[0]) >= (b[3] - b[1])), key=lambda b: b[0])
    if len(strips) != fingers + 2:
        raise LayoutError(f"{kind}: expected a body strip and {fingers + 1} source/drain strips on met1 "
                          f"for {fingers} fingers, found {len(strips)}")
    terminals = {"body": (M1, strips[0])}
    for k, strip in enumerate(strips[1:]):
        terminals[f"sd{k}"] = (M1, strip)
    middle = (strips[1][1] + strips[1][3]) / 2
    top = [b for b in gates if b[1] > middle]
    bottom = [b for b in gates if b[3] < middle]
    for side, found in (("gate_top", top), ("gate_bottom", bottom)):
        if found and len(found) != fingers:
            raise LayoutError(f"{kind}: {len(found)} {side} strips for {fingers} fingers")
        for k, box in enumerate(found):
            terminals[f"{side}{k}"] = (M1, box)
    if not top and not bottom:
        raise LayoutError(f"{kind}: no gate strips on met1")
    return terminals


def generate(devices, folder):
    """Draws each device {name: (kind, params)} with Magic's sky130 generator into folder/NAME.gds
    (one Magic run for all) and returns {name: Device}. kind is the kit's name without its
    sky130_fd_pr__ prefix (nfet_01v8, pfet_01v8_lvt, res_high_po_0p35, cap_mim_m3_1)."""
    os.makedirs(folder, exist_ok=True)
    lines = []
    for name, (kind, params) in sorted(devices.items()):
        lines.append(f"load {name}")
        lines.append(f"set p [sky130::sky130_fd_pr__{kind}_defaults]")
        for key, value in params.items():
            lines.append(f"dict set p {key} {value}")
        lines.append(f"sky130::sky130_fd_pr__{kind}_draw $p")
        lines.append(f"gds write {os.path.join(folder, name)}.gds")
    lines.append("quit -noprompt")
    script = os.path.join(folder, "generate.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for name in devices:
        path = os.path.join(folder, name + ".gds")
        if os.path.exists(path):
            os.remove(path)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=folder,
                         capture_output=True, text=True)
    with open(os.path.join(folder, "generate.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    out = {}
    for name, (kind, params) in devices.items():
        path = os.path.join(folder, name + ".gds")
        if run.returncode != 0 or not os.path.exists(path):
            raise LayoutError(f"Magic did not draw {name} ({kind} {params}); see {folder}/generate.log")
        library = gdstk.read_gds(path)
        cells = [c for c in library.cells if c.name == name]
        if len(cells) != 1:
            raise LayoutError(f"{path}: no cell {name}")
        for polygon in cells[0].polygons:
            if (polygon.layer, polygon.datatype) == PR_BOUNDARY:
                cells[0].remove(polygon)
        out[name] = Device(name, kind, params, cells[0])
    return out


CLEAR = 0.35      # from a device's outline to the centre of a pad brought out past it


def brought_out(device):
    """A MOSFET drawn with one gate contact (topc 0 or botc 0) in a cell of its own, with its source
    and drain strips run out on met1 across the guard ring's contactless side and sideways to pads
    past the outline, and its gate strip run out across the opposite side. Used where the channel
    is too short for a via on each strip (0.15 um leaves 0.1 um between their pads). The pads are
    the new 'left', 'right' and gate terminals; 'body' stays."""
    if "gate_bottom" in device.terminals and "gate_top" in device.terminals:
        raise LayoutError(f"{device.name}: draw it with one gate contact (topc 0 or botc 0)")
    gate = "gate_bottom" if "gate_bottom" in device.terminals else "gate_top"
    toward = -1 if gate == "gate_bottom" else 1
    cell = gdstk.Cell(device.name + "_out")
    cell.add(gdstk.Reference(device.cell))
    half = 0.15
    y_gate = round((device.y0 - CLEAR) if toward < 0 else (device.y1 + CLEAR), 2)
    y_pads = round((device.y1 + CLEAR) if toward < 0 else (device.y0 - CLEAR), 2)
    terminals = {"body": device.terminals["body"]}

    _, (gx0, gy0, gx1, gy1) = device.terminals[gate]
    gx = round((gx0 + gx1) / 2, 2)
    rect(cell, M1, gx0, gy1 if toward < 0 else gy0, gx1, y_gate)
    terminals[gate] = (M1, rect(cell, M1, gx - half, y_gate - half, gx + half, y_gate + half))

    for name, x_pad in (("left", round(device.x0 - CLEAR, 2)), ("right", round(device.x1 + CLEAR, 2))):
        _, (sx0, sy0, sx1, sy1) = device.terminals[name]
        rect(cell, M1, sx0, sy0 if toward < 0 else sy1, sx1, y_pads - toward * 0.1)
        rect(cell, M1, x_pad, y_pads - 0.1, sx1 if name == "left" else sx0, y_pads + 0.1)
        terminals[name] = (M1, rect(cell, M1, x_pad - half, y_pads - half, x_pad + half, y_pads + half))
    return Device(cell.name, device.kind, device.params, cell, terminals)


def strapped(device, toward=1):
    """A MOSFET of several fingers in a cell of its own, its fingers joined: the gate strips on the
    side toward the channel (toward 1: above, -1: below) by a met1 bar, the even source/drain strips
    and the odd ones by two met2 bars on the far half of the strips, so that stubs from the strips'
    middles toward the channel cross neither. Terminals as for one finger: 'left' (the even strips,
    from sd0), 'right' (the odd strips, from sd1), 'gate_top' or 'gate_bottom' (a finger's strip
    on the bar), 'body'."""
    side = "gate_top" if toward > 0 else "gate_bottom"
    strips = sorted((k for k in device.terminals if k.startswith("sd")), key=lambda k: int(k[2:]))
    gates = [k for k in device.terminals if k.startswith(side)]
    if len(strips) < 3 or not gates:
        raise LayoutError(f"{device.name}: strapped() needs several fingers and gate strips on its {side[5:]}")
    cell = gdstk.Cell(device.name + "_strap")
    cell.add(gdstk.Reference(device.cell))
    terminals = {"body": device.terminals["body"]}

    boxes = [device.terminals[k][1] for k in gates]
    bar = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    rect(cell, M1, *bar)
    # the gate's via goes on one finger's strip, clear of the source/drain strips' ends
    terminals[side] = device.terminals[f"{side}{len(gates) // 2}"]

    _, first = device.terminals["sd0"]
    middle = (first[1] + first[3]) / 2
    half = (first[3] - first[1]) / 2
    if half < 1.3:
        raise LayoutError(f"{device.name}: fingers {2 * half:.2f} um wide leave no room for two bars")
    for parity, offset in ((1, 0.5), (0, 1.1)):
        y = round(middle - toward * offset, 2)
        xs = []
        for k in strips[parity::2]:
            _, box = device.terminals[k]
            x = round((box[0] + box[2]) / 2, 2)
            via(cell, M1, M2, x, y)
            xs.append(x)
        if len(xs) > 1:
            wire(cell, M2, [(min(xs), y), (max(xs), y)], 0.2)
    terminals["left"] = device.terminals["sd0"]
    terminals["right"] = device.terminals["sd1"]
    return Device(cell.name, device.kind, device.params, cell, terminals)


class Placed:
    """A device placed in a cell: a reference with translation and an optional mirror about x
    (x_reflection) or rotation by 90 degree steps; terminal(name) gives its box in the cell."""

    def __init__(self, cell, device, x, y, rotation=0, mirror=False):
        self.device = device
        self.x, self.y = snap(x), snap(y)
        self.rotation = rotation
        self.mirror = mirror
        self.reference = gdstk.Reference(device.cell, (self.x, self.y), rotation=rotation * 1.5707963267948966,
                                         x_reflection=mirror)
        cell.add(self.reference)

    def transform(self, px, py):
        if self.mirror:
            py = -py
        for _ in range(self.rotation % 4):
            px, py = -py, px
        return px + self.x, py + self.y

    def box(self, box):
        xa, ya = self.transform(box[0], box[1])
        xb, yb = self.transform(box[2], box[3])
        return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    def terminal(self, name):
        layer, box = self.device.terminals[name]
        return layer, self.box(box)

    def centre(self, name):
        _, (x0, y0, x1, y1) = self.terminal(name)
        return (x0 + x1) / 2, (y0 + y1) / 2

    def outline(self):
        return self.box((self.device.x0, self.device.y0, self.device.x1, self.device.y1))


# ROWS AND A ROUTING CHANNEL

STUB = 0.2        # met2 stub width
TRACK = 0.4       # met3 track width
TRACK_PITCH = 0.9


class Row:
    """Devices side by side, their outlines gap apart, each with its terminals' nets:
    [(device, {'left': net, 'right': net, 'gate': net, 'body': net}), ...]. A device may be given
    as (device, nets, extra_gap) to move it further right."""

    def __init__(self, entries, gap=0.6):
        self.entries = [e if len(e) == 3 else (e[0], e[1], 0.0) for e in entries]
        self.gap = gap

    @property
    def height(self):
        return max(d.height for d, _, _ in self.entries)


def channel(cell, top, bottom, x=0.0, y=0.0, separation=1.2, order=None):
    """Places row top above a channel of met3 tracks (one a net) and row bottom below it, each
    row's gate strip on the channel's side in use; every terminal is brought by a met2 stub to its
    net's track. A bottom-row device moves right, 0.2 um at a time, until none of its stubs meets a
    top-row stub. Returns {'tracks': {net: y}, 'x0', 'x1', 'y0', 'y1', 'placed', 'stubs'}."""
    nets = []
    for row in (bottom, top):
        for _, terminals, _ in row.entries:
            for net in terminals.values():
                if net not in nets:
                    nets.append(net)
    if order:
        nets = [n for n in order if n in nets] + [n for n in nets if n not in order]
    y_bottom_row = y + bottom.height / 2
    channel_y0 = y + bottom.height + separation
    tracks = {net: channel_y0 + (k + 0.5) * TRACK_PITCH for k, net in enumerate(nets)}
    channel_y1 = channel_y0 + len(nets) * TRACK_PITCH
    y_top_row = channel_y1 + separation + top.height / 2

    def stubs_of(device, terminals, px, py, gate):
        probe = Placed(gdstk.Cell("probe"), device, px, py)
        out = []
        for name, net in terminals.items():
            cx, cy = probe.centre(gate if name == "gate" else name)
            out.append((cx, cy, net))
        return out

    def crossing(a, b):
        (xa, ya, ta, na), (xb, yb, tb, nb) = a, b
        near = abs(xa - xb) < 0.6 if na != nb else 0.005 < abs(xa - xb) < 0.6
        return near and min(ya, ta) < max(yb, tb) + 0.4 and min(yb, tb) < max(ya, ta) + 0.4

    placed, stubs = [], []
    x_max = x
    for row, row_y, gate in ((top, y_top_row, "gate_bottom"), (bottom, y_bottom_row, "gate_top")):
        cursor = x
        for device, terminals, extra in row.entries:
            cursor += extra
            py = row_y - (device.y0 + device.y1) / 2
            for _ in range(50):
                found = [(cx, cy, tracks[net], net)
                         for cx, cy, net in stubs_of(device, terminals, cursor - device.x0, py, gate)]
                if not any(crossing(a, b) for a in found for b in stubs):
                    break
                cursor += 0.2
            else:
                raise LayoutError(f"no place found for {device.name} clear of the other row's stubs")
            item = Placed(cell, device, cursor - device.x0, py)
            placed.append((item, terminals))
            for cx, cy, ty, net in found:
                cx, cy = round(cx, 2), round(cy, 2)
                via(cell, M1, M2, cx, cy)
                wire(cell, M2, [(cx, cy), (cx, ty)], STUB)
                via(cell, M2, M3, cx, ty)
                stubs.append((cx, cy, ty, net))
            cursor += device.width + row.gap
        x_max = max(x_max, cursor - row.gap)
    for net, ty in tracks.items():
        xs = [round(s[0], 2) for s in stubs if s[3] == net]
        x0, x1 = min(xs), max(xs)
        if x1 - x0 < 1.0:
            x1 = x0 + 1.0
        wire(cell, M3, [(x0, ty), (x1, ty)], TRACK)
    return {"tracks": tracks, "x0": x, "x1": x_max, "y0": y, "y1": y_top_row + top.height / 2,
            "placed": placed, "stubs": [(s[0], min(s[1], s[2]), max(s[1], s[2]), s[3]) for s in stubs]}
