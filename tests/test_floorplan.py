"""Short tests of the core's floorplan and its wire estimates (layout/floorplan.py), and of the
estimates that the netlists carry against those of the drawn cells."""

import os
import re
import sys

import gdstk
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))
import floorplan  # noqa: E402


def boxes():
    return {"comparator": ((0.0, 0.0), (60.0, 80.0)), "trim_dac": ((-2.0, 0.0), (188.0, 140.0)),
            "replica_bias": ((0.0, 0.0), (55.0, 22.0))}


def labels():
    return {"comparator": {"NCTL": (10.0, 80.0), "PCTL": (20.0, 80.0), "TP": (60.0, 30.0),
                           "TN": (60.0, 28.0), "CMSP": (60.0, 70.0), "CMSN": (60.0, 68.0)},
            "replica_bias": {"NCTL": (7.0, 9.0), "PCTL": (2.0, 11.0)},
            "trim_dac": {"TP": (4.0, 25.0), "TN": (9.0, 27.0)}}


def test_placement_known_answer():
    origins = floorplan.placement(boxes())
    assert origins["comparator"] == (0.0, 0.0)
    assert origins["trim_dac"] == (60.0 + floorplan.GAP + 2.0, 0.0)
    assert origins["replica_bias"] == (0.0, 80.0 + floorplan.GAP)


def test_runs_and_estimates_known_answer():
    run_list = floorplan.runs(labels(), floorplan.placement(boxes()))
    lengths = {(net, round(start[0], 3)): length for net, length, start, _ in run_list}
    # replica NCTL at (7, 94) to comparator NCTL at (10, 80): 3 + 14
    assert lengths[("NCTL", 7.0)] == pytest.approx(17.0)
    # DAC TP at (4 + 67, 25) to comparator TP at (60, 30): 11 + 5; then TP to CMSP: 40
    assert lengths[("TP", 71.0)] == pytest.approx(16.0)
    assert lengths[("TP", 60.0)] == pytest.approx(40.0)
    value = floorplan.estimates(run_list)
    assert value["TP"] == 6          # 56 um at 0.1 fF/um, rounded up
    assert value["NCTL"] == 2        # 17 um -> 1.7 fF -> 2
    assert value["PCTL"] == 4        # 18 + 17 = 35 um -> 3.5 -> 4


def test_a_missing_label_fails():
    bad = labels()
    del bad["trim_dac"]["TN"]
    with pytest.raises(floorplan.FloorplanError, match="trim_dac: no label TN"):
        floorplan.runs(bad, floorplan.placement(boxes()))


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="no such file"):
        floorplan.read_cell("comparator", str(tmp_path))


def netlist_value(path, name):
    with open(os.path.join(ROOT, path)) as handle:
        found = re.findall(rf"(?mi)^{name}\s+\S+\s+\S+\s+(\d+)f\s*$", handle.read())
    assert len(found) == 1, f"{path}: {name} found {len(found)} times"
    return int(found[0])


def test_netlists_carry_the_drawn_floorplans_estimates():
    """The estimates of the nets between drawn cells in slicer_analog and in the core benches are the
    ones that the built layout's floorplan gives (make layout first: a missing GDS fails)."""
    value = floorplan.estimates(floorplan.load()[2])
    assert netlist_value("analog/slicer_analog.sp", "Cw_nctl") == value["NCTL"]
    assert netlist_value("analog/slicer_analog.sp", "Cw_pctl") == value["PCTL"]
    assert netlist_value("analog/slicer_analog.sp", "Cw_tp") == value["TP"]
    assert netlist_value("analog/slicer_analog.sp", "Cw_tn") == value["TN"]
    for deck in ("benches/cmp_switch.sp", "benches/cmp_cm_loop.sp"):
        assert netlist_value(deck, "cwtp") == value["TP"]
        assert netlist_value(deck, "cwtn") == value["TN"]
    for deck in ("benches/cmp_switch.sp", "benches/cmp_cm_loop.sp", "benches/replica_loop.sp"):
        assert netlist_value(deck, "cwn") == value["NCTL"]
        assert netlist_value(deck, "cwp") == value["PCTL"]
