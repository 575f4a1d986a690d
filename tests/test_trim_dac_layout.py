"""Short tests of the trim DAC's array assignment and netlist reading (layout/trim_dac.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import kit  # noqa: E402
import trim_dac  # noqa: E402

ROWS, COLUMNS = trim_dac.ACTIVE_ROWS, trim_dac.ACTIVE_COLUMNS


def centroid(roles, role):
    cells = [p for p, r in roles.items() if r == role]
    return (sum(p[0] for p in cells) / len(cells) - ROWS // 2,
            sum(p[1] for p in cells) / len(cells) - COLUMNS // 2), len(cells)


def test_counts_and_bit_zero_at_the_centre():
    roles = trim_dac.assignment(ROWS, COLUMNS)
    assert roles[(ROWS // 2, COLUMNS // 2)] == "B0"
    for k in range(6):
        assert centroid(roles, f"B{k}")[1] == 2 ** k
    assert centroid(roles, "D")[1] == 63
    assert list(roles.values()).count(".") == ROWS * COLUMNS - 126


def test_every_bit_mirrored_through_the_centre():
    roles = trim_dac.assignment(ROWS, COLUMNS)
    for (r, c), role in roles.items():
        if role.startswith("B"):
            assert roles[(ROWS - 1 - r, COLUMNS - 1 - c)] == role
    for k in range(6):
        assert centroid(roles, f"B{k}")[0] == (0.0, 0.0)
    (dr, dc), _ = centroid(roles, "D")
    assert abs(dr) <= 1 / 63 + 1e-9 and abs(dc) <= 1 / 63 + 1e-9


def test_checkerboard_of_sinks_and_diode():
    roles = trim_dac.assignment(ROWS, COLUMNS)
    colour = (ROWS // 2 + COLUMNS // 2) % 2
    for (r, c), role in roles.items():
        if role.startswith("B"):
            assert (r + c) % 2 == colour
        if role == "D":
            assert (r + c) % 2 != colour


def test_too_small_or_even_array_fails():
    with pytest.raises(kit.LayoutError):
        trim_dac.assignment(7, 15)
    with pytest.raises(kit.LayoutError):
        trim_dac.assignment(9, 14)


def test_reference_rows_mirrored_with_the_returns_in_the_middle():
    row = trim_dac.interleave({"PDG": 12, "DREF": 8, "TP": 4, "TN": 4}, ["TP", "TN"])
    assert row == row[::-1] and len(row) == 14
    assert row[5:9] == ["TP", "TN", "TN", "TP"]
    assert row.count("PDG") == 6 and row.count("DREF") == 4
    with pytest.raises(kit.LayoutError):
        trim_dac.interleave({"PDG": 12, "DREF": 6}, [])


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
