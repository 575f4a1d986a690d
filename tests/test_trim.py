"""Tests of benches/trim.py, the trim bench's figures (known answers, worst picks, bad input)."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402

LSB = 1.4e-3  # volts at the comparator input: 0.07 mV at the chain input after a gain of 20


def linear(lsb=LSB, offset=0.0):
    # the DAC's zero lies between codes 31 and 32
    return [offset + (k - 31.5) * lsb for k in range(64)]


def test_linear_known_answer():
    f = trim.compute(linear(), 20.0, 0.0)
    assert f["step_mv"] == pytest.approx(0.07, rel=1e-9)
    assert f["step_min_mv"] == pytest.approx(0.07, rel=1e-9)
    assert f["range_lo_mv"] == pytest.approx(-31.5 * 0.07, rel=1e-9)
    assert f["range_hi_mv"] == pytest.approx(31.5 * 0.07, rel=1e-9)
    assert f["untrimmed_mv"] == pytest.approx(0.0, abs=1e-12)
    assert f["cover_mv"] == pytest.approx(31.5 * 0.07, rel=1e-9)


def test_gain_divides_and_a_factor_of_two_shows():
    f = trim.compute(linear(), 10.0, 0.0)
    assert f["step_mv"] == pytest.approx(0.14, rel=1e-9)


def test_offset_sign_and_cover():
    # the stage's output sits 10 mV above the zero: 0.5 mV at the input, the high end nearer
    f = trim.compute(linear(), 20.0, 10e-3)
    assert f["untrimmed_mv"] == pytest.approx(0.5, rel=1e-9)
    assert f["cover_mv"] == pytest.approx(31.5 * 0.07 - 0.5, rel=1e-9)
    g = trim.compute(linear(), 20.0, -10e-3)
    assert g["untrimmed_mv"] == pytest.approx(-0.5, rel=1e-9)
    assert g["cover_mv"] == pytest.approx(31.5 * 0.07 - 0.5, rel=1e-9)


def test_offset_beyond_range_gives_negative_cover():
    f = trim.compute(linear(), 20.0, 50e-3)
    assert f["cover_mv"] < 0


@pytest.mark.parametrize("first,second", [(5, 40), (40, 5)])
def test_worst_step_in_both_orders(first, second):
    trips = linear()
    steps = [LSB] * 63
    steps[first] = 1.5 * LSB
    steps[second] = 1.2 * LSB
    trips = [trips[0]]
    for s in steps:
        trips.append(trips[-1] + s)
    f = trim.compute(trips, 20.0, 0.0)
    assert f["step_mv"] == pytest.approx(0.105, rel=1e-9)
    g = trim.compute(list(trips), 20.0, 0.0)
    assert g["step_mv"] == f["step_mv"]


def test_nonmonotonic_step_is_reported_not_hidden():
    trips = linear()
    trips[20], trips[21] = trips[21], trips[20]
    f = trim.compute(trips, 20.0, 0.0)
    assert f["step_min_mv"] < 0


@pytest.mark.parametrize("gain", [0.0, -19.7, float("nan")])
def test_gain_not_positive_fails(gain):
    with pytest.raises(trim.TrimError):
        trim.compute(linear(), gain, 0.0)


def test_wrong_count_fails():
    with pytest.raises(trim.TrimError):
        trim.compute(linear()[:63], 20.0, 0.0)


G = 3.5e-6  # A/V, the first stage's differential transconductance


def write_run(folder, skip_tail=False, columns=8, chain="fig vd0 = 0.002\nfig gain = 19.7\n"):
    """A synthetic trim_cmp.txt on the deck's timeline: a linear first stage (d1 = G vd, plus an
    output-conductance part of opposite sign in the two passes, which the mean must cancel) and a
    DAC whose differential current makes the trips of linear()."""
    trips = linear()
    rows = []
    t = 0.0
    (a0, a1), (b0, b1) = trim.PASS1, trim.PASS2
    while t <= b1 + 1e-12:
        if t < a0:
            vd, sign = -0.07, 1
        elif t <= a1:
            vd, sign = -0.07 + 0.14 * (t - a0) / (a1 - a0), 1
        elif t < b0:
            vd, sign = 0.07, -1
        else:
            vd, sign = 0.07 - 0.14 * (t - b0) / (b1 - b0), -1
        start = a0 if t < (a1 + b0) / 2 else b0
        code = min(63, int(max(t - start, 0) // trim.CODE_STEP))
        d1 = G * vd + sign * 1.4e-9
        d2 = -G * trips[code]
        rows.append((t, vd, d1, d2, 1e-12 * code))
        t += 0.05e-6
    if skip_tail:
        rows = rows[: len(rows) // 2]
    with open(folder / "trim_cmp.txt", "w") as handle:
        for t, vd, d1, d2, c2 in rows:
            words = [t, vd, t, d1, t, d2, t, c2][:columns]
            handle.write(" ".join(f"{w:.10e}" for w in words) + "\n")
    cmp = trim.parse_figures("fig dac_ua = 0.49\n")
    return cmp, trim.parse_figures(chain)


def test_trips_invert_d1_exactly(tmp_path):
    cmp, chain = write_run(tmp_path)
    f = trim.from_outputs(str(tmp_path), cmp, chain)
    assert f["step_mv"] == pytest.approx(LSB / 19.7 * 1e3, rel=1e-4)
    assert f["step_min_mv"] == pytest.approx(LSB / 19.7 * 1e3, rel=1e-4)
    assert f["untrimmed_mv"] == pytest.approx(2.0 / 19.7, rel=1e-4)
    assert f["dac_cm63_na"] == pytest.approx(0.063, rel=1e-3)
    assert f["dac_ua"] == pytest.approx(0.49)


def test_trips_from_a_curved_first_stage():
    # d1 = G vd (1 - (vd / 0.2)^2): the trip where d1 = 1e-7 A, from the exact root
    vd = [-0.08 + 0.0002 * i for i in range(801)]
    d1 = [G * v * (1 - (v / 0.2) ** 2) for v in vd]
    trip = trim.trips_from_currents(vd, d1, [-1e-7])[0]
    assert G * trip * (1 - (trip / 0.2) ** 2) == pytest.approx(1e-7, rel=1e-4)


def test_sign_of_d1_matters():
    vd = [-0.01, 0.0, 0.01]
    with pytest.raises(trim.TrimError, match="rise"):
        trim.trips_from_currents(vd, [1e-8, 0.0, -1e-8], [0.0])


def test_current_beyond_the_stage_fails():
    vd = [-0.01, 0.0, 0.01]
    with pytest.raises(trim.TrimError, match="outside"):
        trim.trips_from_currents(vd, [-1e-8, 0.0, 1e-8], [5e-8])


def test_cut_run_fails(tmp_path):
    cmp, chain = write_run(tmp_path, skip_tail=True)
    with pytest.raises(trim.TrimError):
        trim.from_outputs(str(tmp_path), cmp, chain)


def test_garbled_d1_fails(tmp_path):
    cmp, chain = write_run(tmp_path, columns=6)
    with pytest.raises(trim.TrimError, match="columns"):
        trim.from_outputs(str(tmp_path), cmp, chain)


def test_missing_file_fails(tmp_path):
    cmp, chain = write_run(tmp_path)
    os.remove(tmp_path / "trim_cmp.txt")
    with pytest.raises(trim.TrimError, match="missing"):
        trim.from_outputs(str(tmp_path), cmp, chain)


def test_missing_gain_fails(tmp_path):
    cmp, chain = write_run(tmp_path, chain="fig vd0 = 0\n")
    with pytest.raises(trim.TrimError, match="gain"):
        trim.from_outputs(str(tmp_path), cmp, chain)


@pytest.mark.parametrize("text", ["fig gain = abc", "fig gain = nan", "fig gain 19.7",
                                  "fig gain = 1\nfig gain = 2"])
def test_garbled_figures_fail(text):
    with pytest.raises(trim.TrimError):
        trim.parse_figures(text)


@pytest.mark.parametrize("line", ["Error: measure  trip  when(WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted"])
def test_ngspice_errors_fail(line):
    with pytest.raises(trim.TrimError):
        trim.check_log("ok\n" + line + "\n")


def test_warnings_pass():
    trim.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")


def test_command_without_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "trim.py")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_with_missing_header_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "trim.py")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_undrawn_leaves_are_the_ones_the_netlist_lacks():
    netlist = ".subckt comparator VDD VSS\n.ends\n.SUBCKT Trim_DAC VDD\n.ends\n  .subckt replica_bias A\n.ends\n"
    assert trim.undrawn_leaves(netlist) == ["bias", "ota", "cap_network"]
    assert trim.undrawn_leaves("".join(f".subckt {leaf} A\n.ends\n" for leaf in trim.LEAVES)) == []
    assert trim.undrawn_leaves("* nothing here\n") == list(trim.LEAVES)


def test_fill_puts_the_schematics_after_the_netlist(tmp_path):
    template = tmp_path / "deck.cir"
    template.write_text("title\n.include @HEADER@\n.include @NETLIST@\n.end\n")
    text = trim.fill(str(template), "/h.spice", "/n.spice", ["bias", "ota"])
    lines = text.splitlines()
    assert lines[1] == ".include /h.spice"
    assert lines[2] == ".include /n.spice"
    assert lines[3] == f".include {trim.ROOT}/analog/bias.sp"
    assert lines[4] == f".include {trim.ROOT}/analog/ota.sp"
    assert trim.fill(str(template), "/h.spice", "/n.spice").count(".include") == 2


def test_fill_leaves_comment_placeholders_alone(tmp_path):
    template = tmp_path / "deck.cir"
    template.write_text("title\n* fills @NETLIST@ here\n.include @NETLIST@\n")
    text = trim.fill(str(template), "/h.spice", "/n.spice", ["bias"])
    assert text.count(f".include {trim.ROOT}/analog/bias.sp") == 1
    assert "* fills /n.spice here" in text
