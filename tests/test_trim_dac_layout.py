"""Short tests of the trim DAC's array assignment, reference rows, cascode block and netlist reading
(layout/trim_dac.py), and of the kit's finger strapping that XKS uses (layout/kit.py)."""

import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import kit  # noqa: E402
import trim_dac  # noqa: E402

ROWS, COLUMNS = trim_dac.ACTIVE_ROWS, trim_dac.ACTIVE_COLUMNS
PITCH = (13.43, 5.57)     # the W=4 L=12 unit's ring pitch


def centroid(roles, role):
    cells = [p for p, r in roles.items() if r == role]
    return (sum(p[0] for p in cells) / len(cells) - ROWS // 2,
            sum(p[1] for p in cells) / len(cells) - COLUMNS // 2), len(cells)


def test_counts_and_bit_zero_at_the_centre():
    roles = trim_dac.assignment(ROWS, COLUMNS, PITCH)
    assert roles[(ROWS // 2, COLUMNS // 2)] == "B0"
    for k in range(6):
        assert centroid(roles, f"B{k}")[1] == 2 ** k
    assert centroid(roles, "D")[1] == 63
    assert list(roles.values()).count(".") == ROWS * COLUMNS - 126


def test_every_bit_mirrored_through_the_centre():
    roles = trim_dac.assignment(ROWS, COLUMNS, PITCH)
    for (r, c), role in roles.items():
        if role.startswith("B"):
            assert roles[(ROWS - 1 - r, COLUMNS - 1 - c)] == role
    for k in range(6):
        assert centroid(roles, f"B{k}")[0] == (0.0, 0.0)
    (dr, dc), _ = centroid(roles, "D")
    assert abs(dr) <= 1 / 63 + 1e-9 and abs(dc) <= 1 / 63 + 1e-9


def test_checkerboard_of_sinks_and_diode():
    roles = trim_dac.assignment(ROWS, COLUMNS, PITCH)
    colour = (ROWS // 2 + COLUMNS // 2) % 2
    for (r, c), role in roles.items():
        if role.startswith("B"):
            assert (r + c) % 2 == colour
        if role == "D":
            assert (r + c) % 2 != colour


def test_pairs_taken_by_distance_in_um():
    # the unit is 2.4 times wider than tall: the nearest sink pair is two rows up and down, not
    # the diagonal that is nearest in grid steps
    middle = (ROWS // 2, COLUMNS // 2)
    wide = trim_dac.assignment(ROWS, COLUMNS, PITCH)
    assert wide[(middle[0] + 2, middle[1])] == "B5"
    assert wide[(middle[0] + 1, middle[1] + 1)] == "B4"
    square = trim_dac.assignment(ROWS, COLUMNS)
    assert square[(middle[0] + 1, middle[1] + 1)] == "B5"
    assert square[(middle[0] + 2, middle[1])] != "B5"


def test_too_small_or_even_array_fails():
    with pytest.raises(kit.LayoutError):
        trim_dac.assignment(11, 9)
    with pytest.raises(kit.LayoutError):
        trim_dac.assignment(13, 10)


def test_reference_rows_mirrored_with_the_returns_in_the_middle():
    groups = {"PDG": 25, "DREF": 16, "TP": 8, "TN": 8}
    first, second = trim_dac.reference_rows(groups, ["TP", "TN"])
    assert (len(first), len(second)) == (29, 28)
    for row in (first, second):
        assert row == row[::-1]
        assert row.count("DREF") == 8 and row.count("TP") == 4 and row.count("TN") == 4
    assert first.count("PDG") == 13 and second.count("PDG") == 12
    assert first[14] == "PDG"
    assert sorted(first[10:14]) == ["TN", "TN", "TP", "TP"]
    assert sorted(second[10:14]) == ["TN", "TN", "TP", "TP"]


def test_reference_rows_with_the_cascode_bias_unit_in_the_middle():
    groups = {"VCAS": 1, "PDG": 25, "DREF": 16, "TN": 8, "TP": 8}
    first, second = trim_dac.reference_rows(groups, ["TP", "TN"])
    assert (len(first), len(second)) == (29, 29)
    assert first[14] == "VCAS" and second[14] == "PDG"
    for row in (first, second):
        assert row == row[::-1]
        assert sorted(row[10:14]) == ["TN", "TN", "TP", "TP"]
    assert first.count("PDG") + second.count("PDG") == 25


def test_the_netlists_cascode_bias_unit_is_the_top_rows_middle_unit():
    groups = {}
    for name in trim_dac.members("punit"):
        groups[trim_dac.NETLIST[name]["drain"]] = groups.get(trim_dac.NETLIST[name]["drain"], 0) + 1
    assert groups == {"VCAS": 1, "PDG": 25, "DREF": 16, "TN": 8, "TP": 8}
    assert trim_dac.CELL_OF["XPCS"] == trim_dac.CELL_OF["XPD0"] == "td_punit"
    first, _ = trim_dac.reference_rows(groups, ["TP", "TN"])
    assert first[len(first) // 2] == "VCAS"


def test_reference_rows_that_cannot_be_mirrored_fail():
    with pytest.raises(kit.LayoutError):
        trim_dac.reference_rows({"PDG": 25, "DREF": 15}, [])
    with pytest.raises(kit.LayoutError):
        trim_dac.reference_rows({"PDG": 24, "TP": 6}, ["TP"])


def test_an_element_with_no_drawing_fails(monkeypatch):
    def extra():
        print(".subckt trim_dac VDD VSS")
        print("Cw_tp TP VSS 10f")
        print(".ends trim_dac")

    monkeypatch.setattr(trim_dac.gen_trim_dac, "main", extra)
    with pytest.raises(kit.LayoutError, match="Cw_tp"):
        trim_dac.read_netlist()


def test_sizes_come_from_the_generator():
    kind, params = trim_dac.DEVICES["td_unit"]
    unit = trim_dac.NETLIST["XU5_0"]
    assert kind == unit["model"].replace("sky130_fd_pr__", "")
    assert (params["w"], params["l"]) == (unit["w"], unit["l"])
    for k in range(6):
        for side in "PN":
            name = f"XS{side}{k}"
            _, params = trim_dac.DEVICES[trim_dac.CELL_OF[name]]
            assert params["w"] == trim_dac.NETLIST[name]["w"]
    assert trim_dac.NETLIST["XSP5"]["w"] == 8 * trim_dac.NETLIST["XSP0"]["w"]
    assert trim_dac.CELL_OF["XCP"] == trim_dac.CELL_OF["XCN"] == "td_cascode"
    _, params = trim_dac.DEVICES["td_cascode"]
    assert (params["w"], params["l"]) == (trim_dac.NETLIST["XCP"]["w"], trim_dac.NETLIST["XCP"]["l"]) == (4, 1)
    fingers = trim_dac.members("kick_sense")
    _, params = trim_dac.DEVICES[trim_dac.CELL_OF[fingers[0]]]
    assert params["nf"] == len(fingers) == 4
    assert params["w"] * params["nf"] == sum(trim_dac.NETLIST[n]["w"] for n in fingers)
    assert params["l"] == trim_dac.NETLIST[fingers[0]]["l"]


def fingered(fingers, width):
    """A cell with met1 shapes where the generator draws them for a MOSFET of several fingers:
    the body strip, fingers + 1 source/drain strips, and gate strips above and below."""
    cell = gdstk.Cell(f"fake_{fingers}_{width}")
    half = width / 2
    pitch = 3.29
    x0 = -fingers * pitch / 2
    cell.add(gdstk.rectangle((x0 - 0.8, -half - 0.7), (x0 - 0.57, half + 0.7), layer=68, datatype=20))
    for k in range(fingers + 1):
        x = x0 + k * pitch
        cell.add(gdstk.rectangle((x - 0.115, -half), (x + 0.115, half), layer=68, datatype=20))
    for k in range(fingers):
        xa, xb = x0 + k * pitch + 0.165, x0 + (k + 1) * pitch - 0.165
        cell.add(gdstk.rectangle((xa, half + 0.16), (xb, half + 0.39), layer=68, datatype=20))
        cell.add(gdstk.rectangle((xa, -half - 0.39), (xb, -half - 0.16), layer=68, datatype=20))
    return cell


def test_finger_terminals_and_straps():
    cell = fingered(4, 3.0)
    device = kit.Device("fake", "nfet_01v8", {"w": 3.0, "l": 3.0, "nf": 4}, cell)
    assert sorted(k for k in device.terminals if k.startswith("sd")) == ["sd0", "sd1", "sd2", "sd3", "sd4"]
    assert device.terminals["sd0"][1][0] < device.terminals["sd4"][1][0]
    strapped = kit.strapped(device, toward=-1)
    assert set(strapped.terminals) == {"body", "left", "right", "gate_bottom"}
    assert strapped.terminals["left"] == device.terminals["sd0"]
    assert strapped.terminals["right"] == device.terminals["sd1"]
    # the gate's via sits on a finger's strip, between two source/drain strips
    gx0, _, gx1, _ = strapped.terminals["gate_bottom"][1]
    for k in range(5):
        sx0, _, sx1, _ = device.terminals[f"sd{k}"][1]
        assert sx1 < gx0 or sx0 > gx1
    # both bars above the strips' middles when the channel lies below
    bars = [p for p in strapped.cell.polygons if (p.layer, p.datatype) == kit.M2]
    assert bars and all(p.bounding_box()[0][1] > 0 for p in bars)


def test_finger_strapping_refuses_what_it_cannot_join():
    with pytest.raises(kit.LayoutError):
        kit.Device("fake", "nfet_01v8", {"w": 3.0, "l": 3.0, "nf": 3}, fingered(4, 3.0))
    narrow = kit.Device("fake", "nfet_01v8", {"w": 2.0, "l": 3.0, "nf": 4}, fingered(4, 2.0))
    with pytest.raises(kit.LayoutError):
        kit.strapped(narrow)


def single(width):
    """A cell with the shapes of a one-finger MOSFET that the drawing reads: a tap ring (65/44), the
    body strip on its left side, the source and drain strips and the gate strips above and below."""
    cell = gdstk.Cell(f"fake_single_{width}")
    half = width / 2
    outer = (2.0, half + 1.2)
    for box in (((-outer[0], -outer[1]), (-outer[0] + 0.3, outer[1])), ((outer[0] - 0.3, -outer[1]), outer),
                ((-outer[0], -outer[1]), (outer[0], -outer[1] + 0.3)), ((-outer[0], outer[1] - 0.3), outer)):
        cell.add(gdstk.rectangle(*box, layer=65, datatype=44))
    cell.add(gdstk.rectangle((-1.9, -half - 0.9), (-1.67, half + 0.9), layer=68, datatype=20))
    for x in (-0.7, 0.7):
        cell.add(gdstk.rectangle((x - 0.115, -half), (x + 0.115, half), layer=68, datatype=20))
    cell.add(gdstk.rectangle((-0.5, half + 0.16), (0.5, half + 0.39), layer=68, datatype=20))
    cell.add(gdstk.rectangle((-0.5, -half - 0.39), (0.5, -half - 0.16), layer=68, datatype=20))
    return cell


def test_cascode_block_side_by_side_between_dummies():
    device = kit.Device("fake", "nfet_01v8", {"w": 4.0, "l": 1.0}, single(4.0))
    pitch, _, _ = trim_dac.ring_pitch(device)
    assert pitch == 3.7
    block = trim_dac.cascode_block(device)
    assert len(block.cell.references) == 4
    assert sorted(r.origin[0] for r in block.cell.references) == [0.0, 3.7, 7.4, 11.1]
    # same orientation: XCN is XCP moved one pitch to the right, terminal for terminal
    for terminal in ("left", "right", "gate_top", "gate_bottom"):
        p, n = block.terminals[f"XCP_{terminal}"][1], block.terminals[f"XCN_{terminal}"][1]
        assert n == pytest.approx((p[0] + pitch, p[1], p[2] + pitch, p[3]))
    # the body strip between the two cascodes, the block's middle between them
    body = block.terminals["body"][1]
    assert block.terminals["XCP_right"][1][2] < body[0] < body[2] < block.terminals["XCN_left"][1][0]
    assert (block.x0 + block.x1) / 2 == pytest.approx(1.5 * pitch)


def test_cascode_nets_from_the_netlist():
    nets = trim_dac.cascode_nets()
    assert nets == {"body": "VSS", "XCP_left": "TPS", "XCP_gate_top": "VCAS", "XCP_right": "TP",
                    "XCN_left": "TNS", "XCN_gate_top": "VCAS", "XCN_right": "TN"}
