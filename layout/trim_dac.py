"""trim_dac: the 63 sinks and their 63-unit reference diode in one common-centroid array inside a
ring of dummies, the steering pairs and inverters in a channel below it, the reference chain in a
channel below that, and the blocks joined by met2 lines to their right. Every device, net and size
comes from the netlist that analog/gen_trim_dac.py types out.
Run: python3 layout/trim_dac.py prints the array's assignment map."""

import contextlib
import io
import math
import os
import re
import sys

import gdstk

import kit
from kit import M1, M2, M3, TAP, LayoutError, Placed, Row, brought_out, channel, label, rect, via, wire

sys.path.insert(0, os.path.join(kit.ROOT, "analog"))
import gen_trim_dac  # noqa: E402

ACTIVE_ROWS = 9
ACTIVE_COLUMNS = 15
BLOCK_GAP = 3.0
ROW_TRACK = 0.3       # met3 tracks over the array
SLOT_PITCH_MIN = 0.65
LINE = 0.3            # met2 lines joining the blocks
LINE_PITCH = 0.8

GROUPS = {
    "unit": r"XU\d+_\d+|XND\d+",
    "punit": r"XP(D|F|SP|SN)\d+",
    "nref": r"XNREF",
    "switch": r"XS[PN]\d+",
    "inv_n": r"XIN\d+",
    "inv_p": r"XIP\d+",
}
# the short devices get one gate contact, on the side that faces their channel
GATE_SIDE = {"switch": {"botc": 0}, "inv_n": {"topc": 0}, "inv_p": {"topc": 0}}


# NETLIST

def read_netlist():
    """{instance: {'drain', 'gate', 'source', 'body', 'model', 'w', 'l'}} from gen_trim_dac's output."""
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        gen_trim_dac.main()
    instances = {}
    for line in text.getvalue().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if not fields[0].upper().startswith("X") or len(fields) < 6:
            raise LayoutError(f"gen_trim_dac: no drawing for the element {line.strip()!r}")
        params = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            params[key.lower()] = value
        if params.get("nf", "1") != "1" or "m" in params:
            raise LayoutError(f"gen_trim_dac: {fields[0]} has nf or m; the drawing has one finger a device")
        drain, gate, source, body = fields[1:5]
        instances[fields[0]] = {"drain": drain, "gate": gate, "source": source, "body": body,
                                "model": fields[5], "w": float(params["w"]), "l": float(params["l"])}
    return instances


def members(group):
    found = [name for name in NETLIST if re.fullmatch(GROUPS[group], name)]
    return sorted(found, key=lambda n: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", n)])


def device_table():
    claimed = [name for group in GROUPS for name in members(group)]
    unclaimed = sorted(set(NETLIST) - set(claimed))
    if unclaimed or len(claimed) != len(set(claimed)):
        raise LayoutError(f"gen_trim_dac: instances with no place in the drawing: {unclaimed}")
    devices = {}
    for group in GROUPS:
        names = members(group)
        if not names:
            raise LayoutError(f"gen_trim_dac: no instance of group {group}")
        sizes = {(NETLIST[n]["model"], NETLIST[n]["w"], NETLIST[n]["l"]) for n in names}
        if len(sizes) != 1:
            raise LayoutError(f"gen_trim_dac: the {group} devices differ in model or size: {sorted(sizes)}")
        model, w, l = sizes.pop()
        if not model.startswith("sky130_fd_pr__"):
            raise LayoutError(f"gen_trim_dac: {model} is not a kit device")
        params = {"w": w, "l": l, "viagl": 100}
        params.update(GATE_SIDE.get(group, {}))
        devices[f"td_{group}"] = (model[len("sky130_fd_pr__"):], params)
    return devices


NETLIST = read_netlist()
DEVICES = device_table()
PORTS = ["VDD", "VSS", "VBN", "T0", "T1", "T2", "T3", "T4", "T5", "TP", "TN"]


def mos(name):
    inst = NETLIST[name]
    return {"left": inst["source"], "gate": inst["gate"], "right": inst["drain"], "body": inst["body"]}


# ARRAY ASSIGNMENT

def assignment(rows, columns):
    """{(row, column): role} over the active grid, role 'B<k>' (a sink of bit k), 'D' (diode) or
    '.' (dummy). Checkerboard: the sinks on the centre's colour, the diode on the other. Every role
    but the diode's lone odd unit comes in pairs mirrored through the centre; pairs are taken
    outwards from the centre (in unit pitches), and the bits share them by the trailing zeros of
    the pair's index (the top bit every second pair, the next every fourth ...), so that each bit
    spans every radius."""
    weights = {}
    for name in members("unit"):
        net = NETLIST[name]["drain"]
        weights[net] = weights.get(net, 0) + 1
    diodes = weights.pop("DREF", 0)
    order = sorted(weights, key=lambda net: weights[net])
    if [weights[net] for net in order] != [2 ** k for k in range(len(order))] or not diodes:
        raise LayoutError(f"unit counts {weights} are not binary weights 1, 2, 4 ... with a diode")
    if rows % 2 == 0 or columns % 2 == 0:
        raise LayoutError("the array needs an odd number of rows and columns (bit 0 at its centre)")
    middle = (rows // 2, columns // 2)

    def mirror(p):
        return (rows - 1 - p[0], columns - 1 - p[1])

    def sort_key(p):
        dx, dy = p[1] - middle[1], p[0] - middle[0]
        return (round(math.hypot(dx, dy), 6), round(math.atan2(dy, dx), 6))

    def pairs(colour):
        out = []
        for r in range(rows):
            for c in range(columns):
                p = (r, c)
                upper = (r - middle[0], c - middle[1]) > (0, 0)
                if p != middle and (r + c) % 2 == colour and upper:
                    out.append(p)
        return sorted(out, key=sort_key)

    sink_pairs = pairs(sum(middle) % 2)
    diode_pairs = pairs(1 - sum(middle) % 2)
    needed = 2 ** (len(order) - 1) - 1
    if len(sink_pairs) < needed or len(diode_pairs) < (diodes + 1) // 2:
        raise LayoutError(f"a {rows} x {columns} array holds too few units")
    roles = {(r, c): "." for r in range(rows) for c in range(columns)}
    roles[middle] = order[0]
    for i, p in enumerate(sink_pairs[:needed]):
        t = i + 1
        trailing = (t & -t).bit_length() - 1
        roles[p] = roles[mirror(p)] = order[len(order) - 1 - trailing]
    lone = diodes % 2
    for i, p in enumerate(diode_pairs[:(diodes + 1) // 2]):
        roles[p] = "D"
        if not (lone and i == 0):
            roles[mirror(p)] = "D"
    counts = {}
    for role in roles.values():
        counts[role] = counts.get(role, 0) + 1
    if counts.get("D") != diodes or any(counts.get(net) != weights[net] for net in order):
        raise LayoutError(f"array assignment came out as {counts}")
    return roles


def ring_pitch(device):
    """Unit pitch with neighbouring guard rings drawn over each other: the tap ring's outer size
    less one strip."""
    taps = []
    for polygon in device.cell.polygons:
        if (polygon.layer, polygon.datatype) == TAP:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            taps.append((x0, y0, x1, y1))
    x0, y0 = min(t[0] for t in taps), min(t[1] for t in taps)
    x1, y1 = max(t[2] for t in taps), max(t[3] for t in taps)
    strip = min(min(t[2] - t[0], t[3] - t[1]) for t in taps)
    return round(x1 - x0 - strip, 3), round(y1 - y0 - strip, 3), ((x0 + x1) / 2, (y0 + y1) / 2)


def array_map(roles, rows, columns):
    lines = []
    for r in reversed(range(-1, rows + 1)):
        cells = []
        for c in range(-1, columns + 1):
            role = roles.get((r, c), "x")
            cells.append({"D": "D", ".": "o", "x": "x"}.get(role, role[1:] if role.startswith("B") else role))
        lines.append(" ".join(cells))
    return "\n".join(lines)


# DRAWING

def centre(box):
    return round((box[0] + box[2]) / 2, 2), round((box[1] + box[3]) / 2, 2)


def draw_unit(cell, placed, role, slots):
    """Local wiring of one array unit; returns the via stacks it puts on the row's tracks as
    (net, x, y)."""
    _, body = placed.terminal("body")
    _, source = placed.terminal("left")
    _, drain = placed.terminal("right")
    _, gate = placed.terminal("gate_top")
    middle = centre(source)[1]
    rect(cell, M1, body[0], middle - 0.2, source[2], middle + 0.2)      # source to the ring
    if role == ".":
        rect(cell, M1, body[0], gate[1], gate[0] + 0.1, gate[3])       # gate to the ring
        sx, dx = centre(source)[0], centre(drain)[0]
        via(cell, M1, M2, sx, middle)
        via(cell, M1, M2, dx, middle)
        wire(cell, M2, [(sx, middle), (dx, middle)], 0.2)
        return []
    gx, gy = centre(gate)
    via(cell, M1, M3, gx, gy)
    stacks = [("DREF", gx, gy)]
    if role == "D":
        rect(cell, M1, drain[0], drain[3] - 0.1, drain[2], gate[3])
        rect(cell, M1, gate[2] - 0.1, gate[1], drain[2], gate[3])
    else:
        dx = centre(drain)[0]
        y = round(placed.y + slots[role], 2)
        via(cell, M1, M3, dx, y)
        stacks.append((role, dx, y))
    return stacks


def bit_slots(unit, bits):
    """Each bit's track height over a unit, inside its drain strip and clear of the DREF track on
    the top gate strip."""
    _, drain = unit.terminals["right"]
    _, gate = unit.terminals["gate_top"]
    low = drain[1] + 0.16
    high = (gate[1] + gate[3]) / 2 - 0.7
    pitch = (high - low) / (len(bits) - 1)
    if pitch < SLOT_PITCH_MIN:
        raise LayoutError(f"unit W too small for {len(bits)} bit tracks over it ({pitch:.3f} um apart)")
    return {net: round(low + k * pitch, 2) for k, net in enumerate(bits)}


def interleave(groups, centre):
    """A row of the groups {key: count} mirrored about its middle: the groups in centre side by
    side in the middle, the others spread along the rest."""
    if any(count % 4 for count in groups.values()):
        raise LayoutError(f"pfet groups {groups} do not split into two mirrored rows")
    half = {key: count // 4 for key, count in groups.items() if key not in centre}
    total = sum(half.values())
    used = {key: 0 for key in half}
    sequence = []
    for step in range(1, total + 1):
        key = max(half, key=lambda k: (half[k] * step / total - used[k], half[k]))
        used[key] += 1
        sequence.append(key)
    for key in centre:
        sequence += [key] * (groups[key] // 4)
    return sequence + sequence[::-1]


def draw(devices):
    cell = gdstk.Cell("trim_dac")
    unit = devices["td_unit"]
    switch = brought_out(devices["td_switch"])
    inverter_n = brought_out(devices["td_inv_n"])
    inverter_p = brought_out(devices["td_inv_p"])
    bit_count = len(members("inv_p"))
    bits = [f"B{k}" for k in range(bit_count)]

    # REFERENCE CHAIN: pfet units in two equal rows, mirrored groups; the VBN unit at the end
    groups = {}
    for name in members("punit"):
        groups.setdefault(NETLIST[name]["drain"], []).append(name)
    sequence = interleave({net: len(names) for net, names in groups.items()}, ["TP", "TN"])
    rows = []
    for _ in range(2):
        row = []
        for net in sequence:
            row.append((devices["td_punit"], mos(groups[net].pop(0))))
        rows.append(row)
    rows[1].append((devices["td_nref"], mos("XNREF"), 2.0))
    reference = channel(cell, Row(rows[0], gap=1.4), Row(rows[1], gap=1.4), x=0.0, y=0.0,
                        order=["VDD", "PDG", "TP", "DREF", "TN", "VBN", "VSS"])

    # STEERING: inverters above, steering pairs below
    top, bottom = [], []
    for k in range(bit_count):
        top.append((inverter_p, mos(f"XIP{k}")))
        top.append((inverter_n, mos(f"XIN{k}"), 0.4))
        bottom.append((switch, mos(f"XSP{k}")))
        bottom.append((switch, mos(f"XSN{k}")))
    order = ["TP", "VSS", "TN"] + bits + [f"T{k}B" for k in range(bit_count)] + \
            [f"T{k}" for k in range(bit_count)] + ["VDD"]
    steering = channel(cell, Row(top, gap=1.0), Row(bottom, gap=0.6), x=0.0,
                       y=reference["y1"] + BLOCK_GAP, order=order)

    # ARRAY: the active grid inside a ring of dummies, rings drawn over each other
    pitch_x, pitch_y, (ux, uy) = ring_pitch(unit)
    roles = assignment(ACTIVE_ROWS, ACTIVE_COLUMNS)
    slots = bit_slots(unit, bits)
    base_x = round(-unit.x0 - ux, 2)
    base_y = round(steering["y1"] + BLOCK_GAP - unit.y0 - uy, 2)
    stacks = {}
    rail = []
    for r in range(-1, ACTIVE_ROWS + 1):
        for c in range(-1, ACTIVE_COLUMNS + 1):
            role = roles.get((r, c), ".")
            x = base_x + (c + 1) * pitch_x
            y = base_y + (r + 1) * pitch_y
            placed = Placed(cell, unit, x, y)
            for net, sx, sy in draw_unit(cell, placed, role, slots):
                stacks.setdefault((r, net), []).append((sx, sy))
            if r == -1:
                rail.append(placed)
    array_x1 = base_x + (ACTIVE_COLUMNS + 1) * pitch_x + unit.x1

    # body strips joined up each column (the rings' strips end 0.05 um short of the next unit's)
    _, body = unit.terminals["body"]
    for c in range(ACTIVE_COLUMNS + 2):
        x = base_x + c * pitch_x
        rect(cell, M1, x + body[0], base_y + body[1], x + body[2],
             base_y + (ACTIVE_ROWS + 1) * pitch_y + body[3])

    # LINES: met2 verticals right of every block, one a net
    ends = [array_x1, reference["x1"], steering["x1"]]
    ends += [s[0] + 1.0 for routed in (reference, steering) for s in routed["stubs"]]
    line_nets = ["VSS", "VDD", "DREF"] + bits
    first = round(max(ends) + 1.5, 2)
    line_x = {net: round(first + i * LINE_PITCH, 2) for i, net in enumerate(line_nets)}
    taps = {net: [] for net in line_nets}

    for (r, net), points in sorted(stacks.items()):
        y = points[0][1]
        x0 = min(p[0] for p in points)
        wire(cell, M3, [(x0, y), (line_x[net], y)], ROW_TRACK)
        via(cell, M2, M3, line_x[net], y)
        taps[net].append(y)

    # VSS rail through the bottom dummies, met2 straight into its line
    rail_y = round(centre(rail[0].terminal("left")[1])[1], 2)
    rail_x0 = centre(rail[0].terminal("left")[1])[0]
    wire(cell, M2, [(rail_x0, rail_y), (line_x["VSS"], rail_y)], LINE)
    taps["VSS"].append(rail_y)

    for routed, nets in ((steering, ["VSS", "VDD"] + bits), (reference, ["VSS", "VDD", "DREF"])):
        for net in nets:
            y = routed["tracks"][net]
            x_end = max(s[0] for s in routed["stubs"] if s[3] == net)
            wire(cell, M3, [(x_end, y), (line_x[net], y)], kit.TRACK)
            via(cell, M2, M3, line_x[net], y)
            taps[net].append(y)
    for net, ys in taps.items():
        wire(cell, M2, [(line_x[net], min(ys)), (line_x[net], max(ys))], LINE)

    # TP and TN joined at the left end, where both channels' tracks start
    for k, net in enumerate(["TP", "TN"]):
        x = -1.5 - k * LINE_PITCH
        ys = []
        for routed in (steering, reference):
            y = routed["tracks"][net]
            x_start = min(s[0] for s in routed["stubs"] if s[3] == net)
            wire(cell, M3, [(x, y), (x_start, y)], kit.TRACK)
            via(cell, M2, M3, x, y)
            ys.append(y)
        wire(cell, M2, [(x, min(ys)), (x, max(ys))], LINE)

    # LABELS
    for net in PORTS:
        routed = reference if net == "VBN" else steering
        x = min(s[0] for s in routed["stubs"] if s[3] == net)
        label(cell, M3, net, x, routed["tracks"][net])
    for net in ["DREF"] + bits:
        (r, _), points = min((key, points) for key, points in stacks.items() if key[1] == net)
        label(cell, M3, net, min(p[0] for p in points), points[0][1])
    return cell


def main():
    roles = assignment(ACTIVE_ROWS, ACTIVE_COLUMNS)
    print(array_map(roles, ACTIVE_ROWS, ACTIVE_COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
