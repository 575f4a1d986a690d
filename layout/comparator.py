"""comparator: the two degeneration resistors in one array of interleaved legs at the bottom, stage 1
in a channel above it, stage 2 above that, and on top the Schmitt trigger with the output inverter
(left) beside the first stage's CM loop (right). Every channel has its pfets above its tracks and
its nfets below; met4 lines join the channels and bring NCTL and PCTL to the top edge."""

import gdstk

import kit
from kit import LI, M1, M2, M3, M4, LayoutError, Device, Placed, Row, brought_out, channel, label, rect, \
    via, wire

# Stage-1 fingers: each stage-1 device is two of these in parallel (ABBA with dummies), and the
# replica repeats them. Every pfet unit on PCTL (W=2 L=2) is two p_tail fingers, here and in the
# replica's PCTL diode: in the kit's models two W=1 fingers carry 1.7 times the current of one W=2
# device at the same gate voltage, so a mirror keeps its ratio only if all its devices are drawn alike.
STAGE1 = {
    "p_tail": ("pfet_01v8", {"w": 1, "l": 2, "viagl": 100, "topc": 0}),
    "p_in": ("pfet_01v8_lvt", {"w": 1, "l": 1, "viagl": 100, "topc": 0}),
    "n_in": ("nfet_01v8_lvt", {"w": 0.5, "l": 4, "viagl": 100, "botc": 0}),
    "n_tail": ("nfet_01v8", {"w": 0.5, "l": 2, "viagl": 100, "botc": 0}),
}
LEG_LENGTH = 56       # 10 legs a resistor, 560 um
LEGS = 10

DEVICES = {f"cmp_{key}": value for key, value in STAGE1.items()}
DEVICES.update({
    "cmp_p2_in": ("pfet_01v8_lvt", {"w": 0.5, "l": 1, "viagl": 100, "topc": 0}),
    "cmp_n_mirror": ("nfet_01v8", {"w": 1, "l": 2, "viagl": 100, "botc": 0}),
    "cmp_n_unit": ("nfet_01v8", {"w": 2, "l": 2, "viagl": 100, "botc": 0}),
    "cmp_p3": ("pfet_01v8_lvt", {"w": 0.42, "l": 1, "viagl": 100, "topc": 0}),
    "cmp_n3": ("nfet_01v8_lvt", {"w": 0.42, "l": 1, "viagl": 100, "botc": 0}),
    "cmp_p4": ("pfet_01v8", {"w": 0.84, "l": 0.5, "viagl": 100, "topc": 0}),
    "cmp_n4": ("nfet_01v8", {"w": 0.42, "l": 0.5, "viagl": 100, "botc": 0}),
    "cmp_rd": ("res_high_po_0p35", {"l": LEG_LENGTH, "nx": 2 * LEGS + 2}),
})
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "TP", "TN", "NCTL", "PCTL", "VREF", "CMSP", "CMSN"]
PROBES = ["S2", "SCH"]

BLOCK_GAP = 2.0
LINE = 0.4            # met4 lines
LINE_PITCH = 1.0
EDGE = 1.0            # from the outermost device to a port label at the edge


def mos(source, gate, drain, body):
    return {"left": source, "gate": gate, "right": drain, "body": body}


def dummy(rail):
    return mos(rail, rail, rail, rail)


# ROWS WITH MATCHED GROUPS

class Slot:
    """A device in a row: the device's key, its nets and the matched group it belongs to (its
    members sit at the group's pitch, so the channel must not move one alone)."""

    def __init__(self, key, nets, group=None):
        self.key, self.nets, self.group = key, nets, group


def lefts(slots, devices, gap, pitches, offsets):
    out = []
    for i, slot in enumerate(slots):
        device = devices[slot.key]
        if i and slot.group and slot.group == slots[i - 1].group:
            left = out[-1] + pitches[slot.group]
        elif i:
            previous = devices[slots[i - 1].key]
            left = out[-1] + previous.width + gap
        else:
            left = 0.0
        out.append(round(left + offsets.get(i, 0.0), 3))
    return out


def as_row(slots, devices, targets):
    entries, cursor = [], 0.0
    for slot, left in zip(slots, targets):
        device = devices[slot.key]
        entries.append((device, slot.nets, left - cursor))
        cursor = left + device.width
    return Row(entries, gap=0.0)


def block(name, devices, top, bottom, order, gaps=(1.4, 0.6), pitches=None, offsets=None):
    """A channel in a cell of its own, the matched groups kept on their pitch: where the channel
    moves a device clear of the other row's stubs, the whole group moves with it and the channel is
    drawn again."""
    pitches = pitches or {}
    offsets = offsets or ({}, {})
    offsets = ({**offsets[0]}, {**offsets[1]})
    for _ in range(200):
        targets = [lefts(slots, devices, gap, pitches, off)
                   for slots, gap, off in zip((top, bottom), gaps, offsets)]
        trial = gdstk.Cell("trial")
        routed = channel(trial, as_row(top, devices, targets[0]), as_row(bottom, devices, targets[1]),
                         order=order)
        placed = [p for p, _ in routed["placed"]]
        moved = None
        for row, (slots, wanted) in enumerate(zip((top, bottom), targets)):
            items = placed[:len(top)] if row == 0 else placed[len(top):]
            for i, (item, left) in enumerate(zip(items, wanted)):
                shift = round(item.x + item.device.x0 - left, 3)
                if abs(shift) > 1e-3:
                    moved = (row, i, shift)
                    break
            if moved:
                break
        if not moved:
            cell = gdstk.Cell(name)
            routed = channel(cell, as_row(top, devices, targets[0]), as_row(bottom, devices, targets[1]),
                             order=order)
            routed["cell"] = cell
            return routed
        row, i, shift = moved
        slots = (top, bottom)[row]
        first = i
        while first and slots[first].group and slots[first - 1].group == slots[first].group:
            first -= 1
        offsets[row][first] = offsets[row].get(first, 0.0) + shift
    raise LayoutError(f"{name}: no placement keeps the matched groups on their pitch")


def unit(nets):
    """A pfet unit on PCTL: two tail fingers side by side."""
    return [Slot("cmp_p_tail", nets), Slot("cmp_p_tail", nets)]


def group(pattern, members, key, name, rail):
    """Slots of a matched group from a pattern such as 'xABBAx' (x: a dummy on rail)."""
    return [Slot(key, dummy(rail) if c == "x" else members[c], name) for c in pattern]


# RESISTOR ARRAY

def leg_pattern(legs):
    """Leg roles across the array: a dummy at each end and the two resistors' legs ABBA between."""
    inner = "".join("ABBA"[i % 4] for i in range(2 * legs))
    return "x" + inner + "x"


def chains(pattern):
    """{resistor: [leg index, ...]} in series order; the first leg's bottom end is the resistor's
    start, and the legs are joined at the top, bottom, top ... in turn."""
    return {r: [i for i, c in enumerate(pattern) if c == r] for r in "AB"}


def ring_strips(device):
    """The guard ring's li1 strips: left, right, bottom, top."""
    boxes = []
    for polygon in device.cell.polygons:
        if (polygon.layer, polygon.datatype) == LI:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    upright = [b for b in boxes if b[3] - b[1] > b[2] - b[0]]
    flat = [b for b in boxes if b[2] - b[0] > b[3] - b[1]]
    return (min(upright, key=lambda b: b[0]), max(upright, key=lambda b: b[2]),
            min(flat, key=lambda b: b[1]), max(flat, key=lambda b: b[3]))


def resistor_block(device, nets):
    """The array's legs joined in series by met1 (neighbouring legs) and met2 (a leg jumped over),
    the dummy legs shorted to the ring, each resistor's two ends run out past the bottom of the ring
    to via stacks up to met4, and the ring brought up to met4 at its top. nets: {'A': (start, end),
    'B': (start, end)}. Returns a Device whose terminals are those met4 pads."""
    cell = gdstk.Cell("comparator_rd")
    cell.add(gdstk.Reference(device.cell))
    pattern = leg_pattern(LEGS)
    if len(pattern) != device.params["nx"]:
        raise LayoutError(f"cmp_rd has {device.params['nx']} legs, the pattern {len(pattern)}")
    ends = device.terminals

    def pad(leg, end):
        return ends[f"leg{leg}_{end}"][1]

    def centre_x(leg):
        box = pad(leg, "top")
        return round((box[0] + box[2]) / 2, 3)

    top_pad, bottom_pad = pad(0, "top"), pad(0, "bottom")
    # on each end: met1 links nearer the legs, met2 jumps nearer the outline
    link_y = {"top": round(top_pad[1] + 0.4, 2), "bottom": round(bottom_pad[3] - 0.4, 2)}
    jump_y = {"top": round(top_pad[3] - 0.3, 2), "bottom": round(bottom_pad[1] + 0.3, 2)}
    for legs in chains(pattern).values():
        for k, (a, b) in enumerate(zip(legs, legs[1:])):
            end = "top" if k % 2 == 0 else "bottom"
            xa, xb = centre_x(a), centre_x(b)
            if b - a == 1:
                rect(cell, M1, pad(a, end)[0], link_y[end] - 0.115, pad(b, end)[2], link_y[end] + 0.115)
            else:
                via(cell, M1, M2, xa, jump_y[end])
                via(cell, M1, M2, xb, jump_y[end])
                wire(cell, M2, [(xa, jump_y[end]), (xb, jump_y[end])], 0.2)

    left, right, bottom, top = ring_strips(device)
    for leg, strip in ((0, left), (len(pattern) - 1, right)):
        ring_x = round((strip[0] + strip[2]) / 2, 3)
        for end in ("top", "bottom"):
            y = link_y[end]
            via(cell, LI, M1, ring_x, y, exact=True)
            rect(cell, M1, ring_x, y - 0.115, centre_x(leg), y + 0.115)

    # ends: run out below the ring, one depth each, so that the met4 lines leave side by side
    terminals = {}
    starts = []
    for resistor, legs in chains(pattern).items():
        starts.append((legs[0], nets[resistor][0]))
        starts.append((legs[-1], nets[resistor][1]))
    starts.sort()
    for depth, (leg, net) in enumerate(starts):
        x = centre_x(leg)
        y = round(device.y0 - 0.6 - depth * LINE_PITCH, 2)
        box = pad(leg, "bottom")
        rect(cell, M1, box[0], y, box[2], box[1] + 0.1)
        via(cell, M1, M4, x, y)
        terminals[net] = (M4, (x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    ring_x = round((top[0] + top[2]) / 2, 2)
    ring_y = round((top[1] + top[3]) / 2, 3)
    via(cell, LI, M4, ring_x, ring_y, exact=True)
    terminals["VSS"] = (M4, (ring_x - 0.2, ring_y - 0.2, ring_x + 0.2, ring_y + 0.2))
    return Device("comparator_rd", "res", device.params, cell, terminals)


# DRAWING

def draw(devices):
    d = dict(devices)
    d["cmp_p4"] = brought_out(devices["cmp_p4"])
    d["cmp_n4"] = brought_out(devices["cmp_n4"])

    # STAGE 1: inputs at the right, where TP and TN leave; tails at the left
    p_in = d["cmp_p_in"]
    n_in = d["cmp_n_in"]
    p_tail = d["cmp_p_tail"]
    n_tail = d["cmp_n_tail"]
    in_pitch = round(max(p_in.width + 1.4, n_in.width + 0.6), 2)
    tail_pitch = round(max(p_tail.width + 1.4, n_tail.width + 0.6), 2)
    tails_p = group("xABBAx", {"A": mos("VDD", "PCTL", "SPA", "VDD"), "B": mos("VDD", "PCTL", "SPB", "VDD")},
                    "cmp_p_tail", "p_tail", "VDD")
    inputs_p = group("xABBAx", {"A": mos("SPA", "INP", "TN", "SPA"), "B": mos("SPB", "INN", "TP", "SPB")},
                     "cmp_p_in", "p_in", "VDD")
    tails_n = group("xABBAx", {"A": mos("VSS", "NCTL", "SNA", "VSS"), "B": mos("VSS", "NCTL", "SNB", "VSS")},
                    "cmp_n_tail", "n_tail", "VSS")
    inputs_n = group("xABBAx", {"A": mos("SNA", "INP", "TN", "VSS"), "B": mos("SNB", "INN", "TP", "VSS")},
                     "cmp_n_in", "n_in", "VSS")
    # the two rows' groups on common columns: tails over tails, inputs over inputs
    pitches = {"p_tail": tail_pitch, "n_tail": tail_pitch, "p_in": in_pitch, "n_in": in_pitch}
    offsets = []
    for tail, inp in ((p_tail, p_in), (n_tail, n_in)):
        first = (tail_pitch - tail.width) / 2
        offsets.append({0: first, 6: first + (in_pitch - inp.width) / 2})
    stage1 = block("comparator_stage1", d, tails_p + inputs_p, tails_n + inputs_n,
                   order=["VSS", "NCTL", "SNA", "SNB", "INP", "INN", "TN", "PCTL", "TP", "SPA", "SPB", "VDD"],
                   gaps=(0.0, 0.0), pitches=pitches, offsets=tuple(offsets))

    # STAGE 2: the pfet mirror over the loads at the left, beside the Schmitt's inputs above; the
    # pair at the right, over stage 1's inputs. The pair is ABBA with dummies; the loads and their
    # copies are interdigitated (D A M B), so that the two mirrors see the same gradient.
    pair = group("xABBAx", {"A": mos("SP2", "TP", "DA", "SP2"), "B": mos("SP2", "TN", "DB", "SP2")},
                 "cmp_p2_in", "pair", "VDD")
    loads = group("xDAMBx", {"D": mos("VSS", "DA", "S2", "VSS"), "A": mos("VSS", "DA", "DA", "VSS"),
                             "M": mos("VSS", "DB", "DM", "VSS"), "B": mos("VSS", "DB", "DB", "VSS")},
                  "cmp_n_mirror", "loads", "VSS")
    top = [Slot("cmp_p_tail", mos("VDD", "DM", "S2", "VDD")), Slot("cmp_p_tail", mos("VDD", "DM", "DM", "VDD"))] + \
        unit(mos("VDD", "PCTL", "SP2M", "VDD")) + unit(mos("SP2M", "PCTL", "SP2", "VDD")) + pair
    stage2 = block("comparator_stage2", d, top, loads,
                   order=["VSS", "DA", "DB", "DM", "SP2M", "SP2", "TN", "PCTL", "TP", "VDD", "S2"],
                   pitches={"pair": d["cmp_p2_in"].width + 1.4, "loads": d["cmp_n_mirror"].width + 0.6})

    # CM LOOP: sense pair inside its reference pair, dummies at both ends
    sense = group("xRABRx", {"R": mos("CMT", "VREF", "DCM", "CMT"), "A": mos("CMT", "CMSP", "VSS", "CMT"),
                             "B": mos("CMT", "CMSN", "VSS", "CMT")}, "cmp_p_in", "sense", "VDD")
    top = unit(mos("VDD", "PCTL", "CMT", "VDD")) + sense
    bottom = [Slot("cmp_n_mirror", mos("VSS", "DCM", "SNA", "VSS")),
              Slot("cmp_n_mirror", mos("VSS", "DCM", "DCM", "VSS")),
              Slot("cmp_n_mirror", mos("VSS", "DCM", "SNB", "VSS"))]
    cm_loop = block("comparator_cm", d, top, bottom,
                    order=["SNA", "SNB", "VSS", "DCM", "CMT", "VREF", "CMSP", "CMSN", "PCTL", "VDD"],
                    pitches={"sense": d["cmp_p_in"].width + 1.4}, offsets=({}, {0: 5.0}))

    # STAGE 3 AND OUTPUT: the Schmitt's S2 inputs at the left, over stage 2's mirror output
    top = [Slot("cmp_p3", mos("SHT", "S2", "PM1", "VDD")),
           Slot("cmp_p3", mos("PM1", "S2", "SCH", "VDD")),
           Slot("cmp_p3", mos("SHB", "SCH", "PM1", "VDD")),
           Slot("cmp_p4", mos("VDD", "SCH", "OUT", "VDD"))] + \
        unit(mos("SH1", "PCTL", "SHT", "VDD")) + unit(mos("VDD", "PCTL", "SH1", "VDD"))
    bottom = [Slot("cmp_n3", mos("SHB", "S2", "NM1", "VSS")),
              Slot("cmp_n3", mos("NM1", "S2", "SCH", "VSS")),
              Slot("cmp_n3", mos("SHT", "SCH", "NM1", "VSS")),
              Slot("cmp_n4", mos("VSS", "SCH", "OUT", "VSS")),
              Slot("cmp_n_unit", mos("SF1", "NCTL", "SHB", "VSS")),
              Slot("cmp_n_unit", mos("VSS", "NCTL", "SF1", "VSS"))]
    stage3 = block("comparator_stage3", d, top, bottom,
                   order=["S2", "VSS", "NCTL", "SF1", "NM1", "SHB", "SCH", "OUT", "SHT", "PM1", "SH1", "PCTL",
                          "VDD"], gaps=(1.4, 1.0))

    rd = resistor_block(d["cmp_rd"], {"A": ("SNA", "SNB"), "B": ("SPA", "SPB")})
    return assemble(d, rd, stage1, stage2, cm_loop, stage3)


def assemble(d, rd, stage1, stage2, cm_loop, stage3):
    cell = gdstk.Cell("comparator")

    # FLOORPLAN
    # blocks bottom to top: resistors (legs along x), stage 1, stage 2, stage 3 | CM loop
    width = max(stage1["x1"], stage2["x1"], stage3["x1"] + BLOCK_GAP + cm_loop["x1"])
    rd_placed = Placed(cell, rd, 0.0, 0.0, rotation=1)
    rx0, ry0, rx1, ry1 = rd_placed.outline()
    rd_x = round((width - (rx1 - rx0)) / 2 - rx0, 2)
    cell.remove(rd_placed.reference)
    rd_placed = Placed(cell, rd, rd_x, -ry0, rotation=1)
    rx0, ry0, rx1, ry1 = rd_placed.outline()

    origins = {}
    y = round(ry1 + BLOCK_GAP, 2)
    for routed, x in ((stage1, 0.0), (stage2, 0.0)):
        origins[id(routed)] = (x, y)
        y = round(y + routed["y1"] - routed["y0"] + BLOCK_GAP, 2)
    origins[id(stage3)] = (0.0, y)
    origins[id(cm_loop)] = (round(width - cm_loop["x1"], 2), y)
    y_top = round(y + max(stage3["y1"], cm_loop["y1"]) + BLOCK_GAP, 2)
    for routed in (stage1, stage2, stage3, cm_loop):
        cell.add(gdstk.Reference(routed["cell"], origins[id(routed)]))

    def track(routed, net):
        return round(origins[id(routed)][1] + routed["tracks"][net], 3)

    def span(routed, net):
        xs = [s[0] for s in routed["stubs"] if s[3] == net]
        ox = origins[id(routed)][0]
        return ox + min(xs), ox + max(xs)

    def extend(routed, net, x):
        """The net's track in routed run on to x (met3 in the top cell)."""
        x0, x1 = span(routed, net)
        y = track(routed, net)
        if x < x0:
            wire(cell, M3, [(x, y), (x0, y)], kit.TRACK)
        elif x > x1:
            wire(cell, M3, [(x1, y), (x, y)], kit.TRACK)
        return y

    # MET4 LINES
    # A line is a net's vertical from its lowest block to its highest (or to the top edge); it
    # takes each of those blocks' tracks by a via, the tracks run on to the line where needed.
    taken = []

    def free_x(prefer, lo, hi):
        """The free place for a line nearest prefer, between lo and hi."""
        for k in range(int((hi - lo) / 0.05) + 1):
            for x in (prefer + k * 0.05, prefer - k * 0.05):
                x = round(x, 2)
                if lo <= x <= hi and all(abs(x - t) >= LINE_PITCH - 1e-6 for t in taken):
                    return x
        raise LayoutError(f"no room for a met4 line between x = {lo} and {hi}")

    def overlap(net, *blocks):
        lo = max(span(b, net)[0] for b in blocks)
        hi = min(span(b, net)[1] for b in blocks)
        return (lo + hi) / 2

    def line(net, x, blocks, y_from=None, to_top=False):
        taken.append(x)
        ys = [] if y_from is None else [y_from]
        for routed in blocks:
            y = extend(routed, net, x)
            via(cell, M3, M4, x, y)
            ys.append(y)
        if to_top:
            ys.append(y_top)
        wire(cell, M4, [(x, min(ys)), (x, max(ys))], LINE)
        return x

    # resistor ends: SPA and SPB into stage 1, SNA and SNB on to the CM loop's correction sinks
    for net in ("SNA", "SPA", "SPB", "SNB"):
        _, box = rd_placed.terminal(net)
        x, y0 = round((box[0] + box[2]) / 2, 2), round((box[1] + box[3]) / 2, 2)
        blocks = [stage1, cm_loop] if net in ("SNA", "SNB") else [stage1]
        line(net, x, blocks, y_from=y0)
    _, box = rd_placed.terminal("VSS")
    vss_x = round((box[0] + box[2]) / 2, 2)
    line("VSS", vss_x, [stage1, stage2, stage3], y_from=round((box[1] + box[3]) / 2, 2), to_top=True)

    left_hi = stage3["x1"]
    right_lo = origins[id(cm_loop)][0] + 0.5
    line("S2", free_x(overlap("S2", stage2, stage3), 0.0, left_hi), [stage2, stage3])
    for net in ("TP", "TN"):
        line(net, free_x(overlap(net, stage1, stage2), 0.0, width), [stage1, stage2])
    pctl_x = line("PCTL", free_x(overlap("PCTL", stage3), 0.0, left_hi), [stage1, stage2, stage3], to_top=True)
    nctl_x = line("NCTL", free_x(overlap("NCTL", stage3), 0.0, left_hi), [stage1, stage3], to_top=True)
    vdd_x = line("VDD", free_x(overlap("VDD", stage3), 0.0, left_hi), [stage1, stage2, stage3], to_top=True)
    for net in ("PCTL", "VDD", "VSS"):
        line(net, free_x(overlap(net, cm_loop), right_lo, width), [stage1, stage2, cm_loop])

    # PORTS
    x_left = min(0.0, rx0) - EDGE
    x_right = max(width, rx1) + EDGE
    for net in ("INP", "INN"):
        y = extend(stage1, net, x_left)
        label(cell, M3, net, x_left + 0.2, y)
    for net in ("TP", "TN"):
        y = extend(stage1, net, x_right)
        label(cell, M3, net, x_right - 0.2, y)
    for net in ("CMSP", "CMSN"):
        y = extend(cm_loop, net, x_right)
        label(cell, M3, net, x_right - 0.2, y)
    y = extend(stage3, "OUT", x_left)
    label(cell, M3, "OUT", x_left + 0.2, y)

    # VREF: along the top edge on met3, then down a met4 line to the CM loop's track
    vref_x = free_x(overlap("VREF", cm_loop), right_lo, width)
    y_vref = round(y_top - 0.5, 2)
    wire(cell, M3, [(x_left, y_vref), (vref_x, y_vref)], kit.TRACK)
    via(cell, M3, M4, vref_x, y_vref)
    line("VREF", vref_x, [cm_loop], y_from=y_vref)
    label(cell, M3, "VREF", x_left + 0.2, y_vref)

    for net, x in (("PCTL", pctl_x), ("NCTL", nctl_x), ("VDD", vdd_x), ("VSS", vss_x)):
        label(cell, M4, net, x, y_top - 0.2)

    # probes: a met3 piece in the top cell over each net's track
    for net in PROBES:
        x0, _ = span(stage3, net)
        y = track(stage3, net)
        wire(cell, M3, [(x0, y), (x0 + 0.6, y)], kit.TRACK)
        label(cell, M3, net, x0 + 0.3, y)

    missing = set(PORTS + PROBES) - {text.text for text in cell.labels}
    if missing:
        raise LayoutError(f"no label for {sorted(missing)}")

    # lower left corner at the origin
    (x0, y0), _ = cell.bounding_box()
    dx, dy = kit.snap(-x0), kit.snap(-y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for text in cell.labels:
        text.origin = (text.origin[0] + dx, text.origin[1] + dy)
    for reference in cell.references:
        reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)
    return cell
