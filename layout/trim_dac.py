"""trim_dac: the 63 sinks and their 63-unit reference diode in one common-centroid array inside a
ring of dummies, the steering pairs, the output cascodes with their bias diodes and the inverters in
a channel below it, the reference chain and the DREF start-up kick in a channel below that, and the
blocks joined by met2 lines to their right. Every device, net and size comes from the netlist that
analog/gen_trim_dac.py types out.
Run: python3 layout/trim_dac.py prints the array's assignment map."""

import contextlib
import io
import math
import os
import re
import sys

import gdstk

import kit
from kit import (M1, M2, M3, M4, TAP, LayoutError, Placed, Row, brought_out, channel, label, rect, strapped, via,
                 wire)

sys.path.insert(0, os.path.join(kit.ROOT, "analog"))
import gen_trim_dac  # noqa: E402

ACTIVE_ROWS = 13
ACTIVE_COLUMNS = 11
BLOCK_GAP = 3.0
ROW_TRACK = 0.3       # met3 tracks over the array
SLOT_PITCH_MIN = 0.65
LINE = 0.3            # met2 lines joining the blocks
LINE_PITCH = 0.8
JOIN = 0.4            # met4 joining TP, TN and VCAS across the channels
REFERENCE_GAP = 1.4
STEERING_GAP = 1.2    # pads brought out 0.5 um past two neighbours' outlines, 0.2 um between them

GROUPS = {
    "unit": r"XU\d+_\d+|XND\d+",
    "punit": r"XP(D|F|SP|SN)\d+|XPCS",
    "nref": r"XNREF",
    "cascode_bias": r"XNC\d+",
    "switch": r"XS[PN]\d+",
    "cascode": r"XC[PN]",
    "inv_n": r"XIN\d+",
    "inv_p": r"XIP\d+",
    "kick_p": r"XKP\d+",
    "kick_sense": r"XKS_\d+",
    "kick": r"XKK",
}
# the short devices get one gate contact, on the side that faces their channel
GATE_SIDE = {"switch": {"botc": 0}, "inv_n": {"topc": 0}, "inv_p": {"topc": 0}}
# XKS (four W=3 instances in the schematic) as one device of four fingers, so that it stands no
# taller than the pfet units beside it
FINGERED = {"kick_sense"}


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


def device_name(group, width, several):
    """A group's device cell; a group of several widths (the steering switches) has one a width."""
    return f"td_{group}_w{width:g}".replace(".", "p") if several else f"td_{group}"


def device_table():
    """({cell: (kind, params)} for kit.generate, {instance: cell})."""
    claimed = [name for group in GROUPS for name in members(group)]
    unclaimed = sorted(set(NETLIST) - set(claimed))
    if unclaimed or len(claimed) != len(set(claimed)):
        raise LayoutError(f"gen_trim_dac: instances with no place in the drawing: {unclaimed}")
    devices, cells = {}, {}
    for group in GROUPS:
        names = members(group)
        if not names:
            raise LayoutError(f"gen_trim_dac: no instance of group {group}")
        models = {NETLIST[n]["model"] for n in names}
        lengths = {NETLIST[n]["l"] for n in names}
        widths = sorted({NETLIST[n]["w"] for n in names})
        if len(models) != 1 or len(lengths) != 1 or (len(widths) > 1 and group != "switch"):
            raise LayoutError(f"gen_trim_dac: the {group} devices differ in model or size")
        model, length = models.pop(), lengths.pop()
        if not model.startswith("sky130_fd_pr__"):
            raise LayoutError(f"gen_trim_dac: {model} is not a kit device")
        fingers = len(names) if group in FINGERED else 1
        for width in widths:
            params = {"w": width, "l": length, "viagl": 100}
            if fingers > 1:
                params["nf"] = fingers
            params.update(GATE_SIDE.get(group, {}))
            name = device_name(group, width, len(widths) > 1)
            devices[name] = (model[len("sky130_fd_pr__"):], params)
            for n in names:
                if NETLIST[n]["w"] == width:
                    cells[n] = name
    return devices, cells


NETLIST = read_netlist()
DEVICES, CELL_OF = device_table()
PORTS = ["VDD", "VSS", "VBN", "T0", "T1", "T2", "T3", "T4", "T5", "TP", "TN"]


def mos(name):
    inst = NETLIST[name]
    return {"left": inst["source"], "gate": inst["gate"], "right": inst["drain"], "body": inst["body"]}


# ARRAY ASSIGNMENT

def assignment(rows, columns, pitch=(1.0, 1.0)):
    """{(row, column): role} over the active grid, role 'B<k>' (a sink of bit k), 'D' (diode) or
    '.' (dummy). Checkerboard: the sinks on the centre's colour, the diode on the other. Every role
    but the diode's lone odd unit comes in pairs mirrored through the centre; pairs are taken
    outwards from the centre (distances in um for the unit pitch (x, y)), and the bits share them
    by the trailing zeros of the pair's index (the top bit every second pair, the next every fourth
    ...), so that each bit spans every radius."""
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
        dx, dy = (p[1] - middle[1]) * pitch[0], (p[0] - middle[0]) * pitch[1]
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


# REFERENCE ROWS

def spread(counts):
    """The keys of counts {key: n} in a sequence of sum(n) places, each key's places spread as
    evenly as the others allow."""
    total = sum(counts.values())
    used = {key: 0 for key in counts}
    sequence = []
    for step in range(1, total + 1):
        key = max(counts, key=lambda k: (counts[k] * step / total - used[k], counts[k]))
        used[key] += 1
        sequence.append(key)
    return sequence


def reference_rows(groups, middle):
    """Two rows of the groups {key: count}, each mirrored about its own middle. Every group is split
    between the rows, half of a row's share on each side; the groups in middle stand next to the
    row's middle, the others are spread along the rest, and a group's odd unit (one a row at most,
    never one of middle's) takes the middle place itself."""
    shares = [{}, {}]
    odd_first = True
    for key, count in groups.items():
        big, small = (count + 1) // 2, count // 2
        if big != small:
            shares[0][key], shares[1][key] = (big, small) if odd_first else (small, big)
            odd_first = not odd_first
        else:
            shares[0][key] = shares[1][key] = big
    rows = []
    for share in shares:
        odd = [key for key, n in share.items() if n % 2]
        if len(odd) > 1 or set(odd) & set(middle):
            raise LayoutError(f"reference groups {groups} do not split into two mirrored rows")
        half = {key: n // 2 for key, n in share.items() if n // 2}
        sequence = spread({k: n for k, n in half.items() if k not in middle})
        sequence += spread({k: half[k] for k in middle if k in half})
        rows.append(sequence + odd + sequence[::-1])
    return rows


# DRAWING

def centre(box):
    return round((box[0] + box[2]) / 2, 2), round((box[1] + box[3]) / 2, 2)


def tie_off(cell, placed):
    """A dummy's source, gate and drain tied to its guard ring."""
    _, body = placed.terminal("body")
    _, source = placed.terminal("left")
    _, drain = placed.terminal("right")
    _, gate = placed.terminal("gate_top")
    middle = centre(source)[1]
    rect(cell, M1, body[0], middle - 0.2, source[2], middle + 0.2)
    rect(cell, M1, body[0], gate[1], gate[0] + 0.1, gate[3])
    sx, dx = centre(source)[0], centre(drain)[0]
    via(cell, M1, M2, sx, middle)
    via(cell, M1, M2, dx, middle)
    wire(cell, M2, [(sx, middle), (dx, middle)], 0.2)


def draw_unit(cell, placed, role, slots):
    """Local wiring of one array unit; returns the via stacks it puts on the row's tracks as
    (net, x, y)."""
    if role == ".":
        tie_off(cell, placed)
        return []
    _, body = placed.terminal("body")
    _, source = placed.terminal("left")
    _, drain = placed.terminal("right")
    _, gate = placed.terminal("gate_top")
    middle = centre(source)[1]
    rect(cell, M1, body[0], middle - 0.2, source[2], middle + 0.2)      # source to the ring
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


def bit_slots(unit, bits, roles):
    """Each active row's bit track heights {row: {net: y}} over its units, inside their drain
    strips. Of the len(bits) slots between the bottom gate strip and the DREF track on the top one,
    a row's bits (the highest first) take those nearest the middle: a track beside either gate
    strip couples to DREF along the whole row, and DREF then takes microseconds to recover after a
    code change."""
    _, drain = unit.terminals["right"]
    _, top = unit.terminals["gate_top"]
    _, bottom = unit.terminals["gate_bottom"]
    low = drain[1] + 0.16
    high = (top[1] + top[3]) / 2 - 0.7
    pitch = (high - low) / (len(bits) - 1)
    if pitch < SLOT_PITCH_MIN:
        raise LayoutError(f"unit W too small for {len(bits)} bit tracks over it ({pitch:.3f} um apart)")
    middle = (top[1] + top[3] + bottom[1] + bottom[3]) / 4
    heights = sorted((round(low + k * pitch, 2) for k in range(len(bits))), key=lambda y: abs(y - middle))
    rows = {}
    for (r, _), role in roles.items():
        rows.setdefault(r, set())
        if role.startswith("B"):
            rows[r].add(role)
    return {r: dict(zip(sorted(present, key=lambda net: -int(net[1:])), heights)) for r, present in rows.items()}


def track_span(routed, net):
    xs = [s[0] for s in routed["stubs"] if s[3] == net]
    return min(xs), max(xs)


def draw_reference(cell, devices, x, y):
    """The pfet units in two mirrored rows, XPCS the top row's middle unit and the returns TP and TN
    next to the rows' middle; at the right ends the VBN unit and the start-up kick's nfets above,
    its pfet stack below. Adds 'middle': the x of XPCS's middle and of the gaps on either side of
    it."""
    groups = {}
    for name in members("punit"):
        groups.setdefault(NETLIST[name]["drain"], []).append(name)
    sequences = reference_rows({net: len(names) for net, names in groups.items()}, ["TP", "TN"])
    matched = []
    for sequence in sequences:
        row = []
        for net in sequence:
            name = groups[net].pop(0)
            row.append((devices[CELL_OF[name]], mos(name)))
        matched.append(row)
    pitch = round(devices["td_punit"].width + REFERENCE_GAP, 3)
    ends = ([(devices["td_nref"], mos("XNREF"), 2.0), (devices["td_kick"], mos("XKK")),
             (devices["td_kick_sense"], mos(members("kick_sense")[0]))],
            [(devices[CELL_OF[name]], mos(name)) for name in members("kick_p")])

    def rows(offset):
        bottom = list(matched[1])
        bottom[0] = bottom[0] + (offset,)
        return Row(matched[0] + ends[0], gap=REFERENCE_GAP), Row(bottom + ends[1], gap=REFERENCE_GAP)

    def evenly(routed):
        xs = [item.x for item, _ in routed["placed"]]
        top = xs[:len(matched[0])]
        bottom = xs[len(matched[0]) + len(ends[0]):][:len(matched[1])]
        return all(abs(b - a - pitch) < 0.003 for row in (top, bottom) for a, b in zip(row, row[1:]))

    # TN's track at the top, far from TP's: two tracks apart, the two coupled by 2.0 fF along the
    # returns.
    order = ["VDD", "PDG", "DREF", "VBN", "TP", "VSS", "KG", "KS1", "KS0", "VCAS", "TN"]

    # The bottom row's stubs would meet the top row's if its units stood right below them, and a
    # unit moved aside breaks the row's mirror. So the bottom row starts where none of its units
    # has to move, as near as can be to the start that puts both rows' middles one above the other.
    half = (len(matched[0]) - len(matched[1])) * pitch / 2
    for step in range(int(pitch / 0.02)):
        offset = round(half + (step + 1) // 2 * 0.02 * (1 if step % 2 else -1), 2)
        if offset < 0:
            continue
        try:
            trial = channel(gdstk.Cell("trial"), *rows(offset), x=x, y=y, order=order)
        except LayoutError:
            continue
        if evenly(trial):
            routed = channel(cell, *rows(offset), x=x, y=y, order=order)
            outlines = [item.outline() for item, _ in routed["placed"][:len(matched[0])]]
            k = len(outlines) // 2
            routed["middle"] = ((outlines[k][0] + outlines[k][2]) / 2, (outlines[k - 1][2] + outlines[k][0]) / 2,
                                (outlines[k][2] + outlines[k + 1][0]) / 2)
            return routed
    raise LayoutError("no start found for the reference's bottom row with its units evenly spaced")


def cascode_block(device):
    """The cascodes XCP and XCN side by side in the same orientation between two dummies, their
    guard rings drawn over each other, as one device for the channel: terminals 'XCP_left' ...
    'XCN_gate_top', and 'body' on the ring strip between the two cascodes."""
    pitch, _, _ = ring_pitch(device)
    cell = gdstk.Cell("td_cascode_block")
    placed = [Placed(cell, device, k * pitch, 0.0) for k in range(4)]
    tie_off(cell, placed[0])
    tie_off(cell, placed[3])
    terminals = {"body": placed[2].terminal("body")}
    for name, item in (("XCP", placed[1]), ("XCN", placed[2])):
        for terminal in ("left", "right", "gate_top", "gate_bottom"):
            terminals[f"{name}_{terminal}"] = item.terminal(terminal)
    return kit.Device(cell.name, device.kind, device.params, cell, terminals)


def cascode_nets():
    nets = {"body": "VSS"}
    for name in members("cascode"):
        for terminal, net in mos(name).items():
            if terminal != "body":
                nets[f"{name}_{'gate_top' if terminal == 'gate' else terminal}"] = net
    return nets


def draw_steering(cell, devices, x, y):
    """The inverters above, bit 5 to bit 0 from the left, then VCAS's diodes; the steering pairs
    below, mirrored about their middle: the TPS switches from bit 5 to bit 0, the cascode block,
    then the TNS switches from bit 0 to bit 5."""
    bit_count = len(members("inv_p"))
    bits = [f"B{k}" for k in range(bit_count)]
    top, bottom = [], []
    for k in reversed(range(bit_count)):
        top.append((devices["inv_p"], mos(f"XIP{k}")))
        top.append((devices["inv_n"], mos(f"XIN{k}"), 0.4))
    top += [(devices["td_cascode_bias"], mos(name)) for name in members("cascode_bias")]
    for k in reversed(range(bit_count)):
        bottom.append((devices[CELL_OF[f"XSP{k}"]], mos(f"XSP{k}")))
    bottom.append((devices["cascode_block"], cascode_nets()))
    for k in range(bit_count):
        bottom.append((devices[CELL_OF[f"XSN{k}"]], mos(f"XSN{k}")))
    order = ["VCAS", "TP", "TN", "TPS", "TNS", "VSS"] + bits + [f"T{k}B" for k in range(bit_count)] + \
            [f"T{k}" for k in range(bit_count)] + ["VC1", "VDD"]
    return channel(cell, Row(top, gap=STEERING_GAP), Row(bottom, gap=STEERING_GAP), x=x, y=y, order=order)


def pair_middle(routed):
    """x of the cascode block's middle."""
    boxes = [item.outline() for item, _ in routed["placed"] if item.device.name == "td_cascode_block"]
    if len(boxes) != 1:
        raise LayoutError("the steering channel does not hold the cascode block")
    return (boxes[0][0] + boxes[0][2]) / 2


def draw(generated):
    cell = gdstk.Cell("trim_dac")
    unit = generated["td_unit"]
    devices = dict(generated)
    for name in generated:
        if name.startswith("td_switch"):
            devices[name] = brought_out(generated[name])
    devices["inv_n"] = brought_out(generated["td_inv_n"])
    devices["inv_p"] = brought_out(generated["td_inv_p"])
    devices["td_kick_sense"] = strapped(generated["td_kick_sense"], toward=-1)
    devices["cascode_block"] = cascode_block(generated["td_cascode"])
    bit_count = len(members("inv_p"))
    bits = [f"B{k}" for k in range(bit_count)]

    # REFERENCE CHAIN AND START-UP KICK
    reference = draw_reference(cell, devices, 0.0, 0.0)

    # STEERING: drawn once aside to find the middle of its cascodes, then over the reference's top
    # row's middle unit (XPCS)
    middle, left_gap, right_gap = reference["middle"]
    trial = draw_steering(gdstk.Cell("trial"), devices, 0.0, 0.0)
    steering = draw_steering(cell, devices, round(middle - pair_middle(trial), 1), reference["y1"] + BLOCK_GAP)

    # TP, TN and VCAS: met4 from the steering's tracks down to the reference's, TP and TN in the gaps
    # on either side of XPCS, VCAS over it
    joins = {}
    for net, x in (("TP", left_gap), ("TN", right_gap), ("VCAS", middle)):
        x = joins[net] = round(x, 2)
        ys = []
        for routed in (reference, steering):
            y = routed["tracks"][net]
            lo, hi = track_span(routed, net)
            hi = max(hi, lo + 1.0)
            if not lo <= x <= hi:
                wire(cell, M3, [(x, y), (min(max(x, lo), hi), y)], kit.TRACK)
            via(cell, M3, M4, x, y)
            ys.append(y)
        wire(cell, M4, [(x, ys[0]), (x, ys[1])], JOIN)

    # ARRAY: the active grid inside a ring of dummies, rings drawn over each other
    pitch_x, pitch_y, (ux, uy) = ring_pitch(unit)
    roles = assignment(ACTIVE_ROWS, ACTIVE_COLUMNS, (pitch_x, pitch_y))
    slots = bit_slots(unit, bits, roles)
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
            for net, sx, sy in draw_unit(cell, placed, role, slots.get(r, {})):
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
            x_end = track_span(routed, net)[1]
            wire(cell, M3, [(x_end, y), (line_x[net], y)], kit.TRACK)
            via(cell, M2, M3, line_x[net], y)
            taps[net].append(y)
    for net, ys in taps.items():
        wire(cell, M2, [(line_x[net], min(ys)), (line_x[net], max(ys))], LINE)

    # LABELS
    for net in PORTS + ["TPS", "TNS", "VCAS"]:
        routed = reference if net == "VBN" else steering
        x = min(track_span(routed, net)[0], joins.get(net, math.inf))
        label(cell, M3, net, x, routed["tracks"][net])
    for net in ["DREF"] + bits:
        (r, _), points = min((key, points) for key, points in stacks.items() if key[1] == net)
        label(cell, M3, net, min(p[0] for p in points), points[0][1])
    return cell


def main():
    devices = kit.generate({"td_unit": DEVICES["td_unit"]},
                           os.path.join(kit.ROOT, "build", "layout", "devices", "trim_dac_map"))
    pitch_x, pitch_y, _ = ring_pitch(devices["td_unit"])
    roles = assignment(ACTIVE_ROWS, ACTIVE_COLUMNS, (pitch_x, pitch_y))
    print(array_map(roles, ACTIVE_ROWS, ACTIVE_COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
