"""Short tests of the gm/ID and delay table reader (sizing/tables.py) against the committed tables."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import tables  # noqa: E402

TABLES = ROOT / "sizing" / "tables"


# The bias block's unit (bias, its comments): W=2 L=2 at 200 nA = 0.1 uA/um.
@pytest.mark.parametrize("device, corner, gm_id, vgs", [
    ("nfet_01v8", "tt", 21.7, 0.556), ("nfet_01v8", "ss", 23.3, 0.596), ("nfet_01v8", "ff", 19.5, 0.504),
    ("pfet_01v8", "tt", 15.7, 1.029), ("pfet_01v8", "ss", 16.9, 1.087), ("pfet_01v8", "ff", 14.2, 0.944),
])
def test_bias_unit_known_answers(device, corner, gm_id, vgs):
    r = tables.lookup(device, corner, 2, gm_id)
    assert r["l_um"] == 2.0 and r["gm_id"] == gm_id
    assert abs(r["vgs_v"] - vgs) < 0.005
    # gm/ID is stated to 3 digits: 21.7 against 21.73 moves ID/W by about 2 %
    assert abs(r["id_w"] / 0.1e-6 - 1) < 0.03
    back = tables.lookup_id_w(device, corner, 2, 0.1e-6)
    assert abs(back["gm_id"] / gm_id - 1) < 0.01
    assert abs(back["vgs_v"] - vgs) < 0.005


def test_lengths_of_the_nfet_table():
    assert tables.lengths("nfet_01v8", "tt") == [0.15, 0.5, 1.0, 2.0, 4.0]


def test_delay_known_value_and_interpolation():
    r = tables.delay("tt", "x1", 10)
    assert r == {"tplh_ns": 0.083671, "tphl_ns": 0.07432, "tr_ns": 0.15598, "tf_ns": 0.10778}
    mid = tables.delay("tt", "x2", 25)   # halfway between the 20 and 30 fF rows
    assert abs(mid["tplh_ns"] - (0.087655 + 0.12022) / 2) < 1e-9
    assert abs(mid["tphl_ns"] - (0.07606 + 0.10045) / 2) < 1e-9


def test_delay_bad_requests_fail():
    with pytest.raises(tables.TableError):
        tables.delay("nokit", "x1", 10)
    with pytest.raises(tables.TableError):
        tables.delay("tt", "x3", 10)
    with pytest.raises(tables.TableError):
        tables.delay("tt", "x1", 100)


def copy_table(tmp_path, edit, device="nfet_01v8", corner="tt"):
    """The committed table with `edit(fields)` applied to every data row, in a folder of its own."""
    lines = (TABLES / f"{device}_{corner}.csv").read_text().splitlines()
    out = lines[:3] + [",".join(edit(ln.split(","))) for ln in lines[3:] if ln.strip()]
    folder = tmp_path / "t"
    folder.mkdir(exist_ok=True)
    (folder / f"{device}_{corner}.csv").write_text("\n".join(out) + "\n")
    return folder


def test_unchanged_copy_reads_the_same(tmp_path):
    folder = copy_table(tmp_path, lambda p: p)
    assert tables.lookup("nfet_01v8", "tt", 2, 21.7, table_dir=folder) == tables.lookup("nfet_01v8", "tt", 2, 21.7)


def test_swapped_gm_id_and_id_w_columns_fail(tmp_path):
    folder = copy_table(tmp_path, lambda p: [p[0], p[1], p[3], p[2], p[4], p[5]])
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_01v8", "tt", 2, 21.7, table_dir=folder)


def test_gm_id_scaled_by_two_fails(tmp_path):
    # halved, every gm/ID stays below q/kT: only the d ln(ID)/dVGS check can catch it
    folder = copy_table(tmp_path, lambda p: [p[0], p[1], f"{float(p[2]) / 2:.6g}"] + p[3:])
    with pytest.raises(tables.TableError, match="d ln"):
        tables.load("nfet_01v8", "tt", table_dir=folder)


def test_garbled_line_fails(tmp_path):
    state = {"n": 0}

    def edit(p):
        state["n"] += 1
        return p[:3] + ["1.0e-7x"] + p[4:] if state["n"] == 40 else p

    with pytest.raises(tables.TableError, match="garbled"):
        tables.load("nfet_01v8", "tt", table_dir=copy_table(tmp_path, edit))


def test_short_line_fails(tmp_path):
    state = {"n": 0}

    def edit(p):
        state["n"] += 1
        return p[:5] if state["n"] == 7 else p

    with pytest.raises(tables.TableError):
        tables.load("nfet_01v8", "tt", table_dir=copy_table(tmp_path, edit))


def test_missing_file_and_unknown_names_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_01v8", "tt", 2, 21.7, table_dir=tmp_path)      # an empty folder
    with pytest.raises(tables.TableError):
        tables.lookup("nokit", "tt", 2, 21.7)
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_01v8", "nokit", 2, 21.7)


def test_length_not_tabulated_fails():
    with pytest.raises(tables.TableError, match="not tabulated"):
        tables.lookup("nfet_01v8", "tt", 3, 21.7)
    with pytest.raises(tables.TableError):
        tables.lookup_id_w("nfet_01v8", "tt", 0.3, 1e-7)


def test_gm_id_out_of_range_fails():
    with pytest.raises(tables.TableError, match="out of range"):
        tables.lookup("nfet_01v8", "tt", 2, 40.0)     # above q/kT
    with pytest.raises(tables.TableError, match="out of range"):
        tables.lookup("nfet_01v8", "tt", 2, 0.5)      # beyond the strongest inversion tabulated
    with pytest.raises(tables.TableError, match="out of range"):
        tables.lookup_id_w("nfet_01v8", "tt", 2, 1.0)


def test_missing_header_fails(tmp_path):
    folder = tmp_path / "h"
    folder.mkdir()
    body = (TABLES / "nfet_01v8_tt.csv").read_text().splitlines()
    (folder / "nfet_01v8_tt.csv").write_text("\n".join(body[:2] + body[3:]) + "\n")
    with pytest.raises(tables.TableError):
        tables.load("nfet_01v8", "tt", table_dir=folder)
