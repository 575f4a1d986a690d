import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def slacks(slow_setup, slow_hold, fast_setup, fast_hold):
    return {("slow", "setup"): slow_setup, ("slow", "hold"): slow_hold,
            ("fast", "setup"): fast_setup, ("fast", "hold"): fast_hold}


def metrics(setup, hold):
    return {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}


# CORNER REPORT

def test_corner_report_known_answer():
    assert flow.corner_slacks(case("corner_slack.rpt")) == slacks(99.3854, 0.6285, 99.8091, 0.1552)


@pytest.mark.parametrize("name", ["corner_slack_garbled.rpt", "corner_slack_unconstrained.rpt"])
def test_corner_report_bad_line_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case(name))


def test_corner_report_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(str(tmp_path / "6_corner_slack.rpt"))


def test_corner_report_twice_fails(tmp_path):
    path = tmp_path / "twice.rpt"
    path.write_text("slow setup 1.0\nslow setup 2.0\n")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(str(path))


# WORST SLACK

def test_worst_slack_known_answer():
    table = flow.corner_slacks(case("corner_slack.rpt"))
    final = flow.read_metrics(case("6_report.json"))
    assert flow.worst_slack(table, final) == pytest.approx(0.1552, abs=1e-6)


def test_worst_slack_hold_in_both_orders():
    assert flow.worst_slack(slacks(500.0, 0.30, 600.0, 0.20), metrics(500.0, 0.20)) == pytest.approx(0.20)
    assert flow.worst_slack(slacks(500.0, 0.20, 600.0, 0.30), metrics(500.0, 0.20)) == pytest.approx(0.20)


def test_worst_slack_setup_in_both_orders():
    assert flow.worst_slack(slacks(-0.40, 0.30, 2.0, 0.20), metrics(-0.40, 0.20)) == pytest.approx(-0.40)
    assert flow.worst_slack(slacks(2.0, 0.30, -0.40, 0.20), metrics(-0.40, 0.20)) == pytest.approx(-0.40)


def test_worst_slack_keeps_sign():
    assert flow.worst_slack(slacks(5.0, -0.05, 6.0, 0.10), metrics(5.0, -0.05)) == pytest.approx(-0.05)


def test_worst_slack_missing_corner_fails():
    table = flow.corner_slacks(case("corner_slack_no_fast.rpt"))
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack(table, metrics(99.3854, 0.6285))


def test_worst_slack_disagreeing_metrics_fail():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slacks(500.0, 0.30, 600.0, 0.20), metrics(500.0, 0.40))


def test_worst_slack_missing_metric_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slacks(500.0, 0.30, 600.0, 0.20), {"finish__timing__setup__ws": 500.0})


def test_worst_slack_garbled_metric_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slacks(500.0, 0.30, 600.0, 0.20), metrics(500.0, "0.20"))


# ROUTING AND DRC

def test_route_violations_known_answer():
    # drc_errors 3 plus the antenna check's last value 2 (the earlier 5 came before the repair)
    assert flow.route_violations(flow.read_metrics(case("5_2_route.json"))) == 5


def test_route_violations_missing_antenna_fails():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(flow.read_metrics(case("5_2_route_no_antenna.json")))


def test_route_violations_garbled_file_fails():
    with pytest.raises(flow.FlowError):
        flow.read_metrics(case("5_2_route_garbled.json"))


@pytest.mark.parametrize("value", ["0", -1, 1.5, float("nan"), True, None])
def test_route_violations_bad_count_fails(value):
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__route__drc_errors": value,
                               "detailedroute__antenna__violating__nets": 0})


def test_metrics_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(str(tmp_path / "5_2_route.json"))


def test_drc_items_known_answers():
    assert flow.drc_items(case("drc_two.lyrdb")) == 2
    assert flow.drc_items(case("drc_clean.lyrdb")) == 0


@pytest.mark.parametrize("name", ["drc_no_items.lyrdb", "drc_truncated.lyrdb", "6_report.json", "missing.lyrdb"])
def test_drc_items_bad_database_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_items(case(name))


# WHOLE BENCH ON A STAND-IN SCRIPT

def stand_in(tmp_path, body):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/bash\nset -e\n" + body)
    return str(script)


def lay_out(route="5_2_route.json", corners="corner_slack.rpt", drc="drc_two.lyrdb"):
    lines = ['logs="$1/logs/sky130hd/cal_fsm/base"', 'reports="$1/reports/sky130hd/cal_fsm/base"',
             'mkdir -p "$logs" "$reports"', f'cp "{case("6_report.json")}" "$logs/6_report.json"']
    if route:
        lines.append(f'cp "{case(route)}" "$logs/5_2_route.json"')
    if corners:
        lines.append(f'cp "{case(corners)}" "$reports/6_corner_slack.rpt"')
    if drc:
        lines.append(f'cp "{case(drc)}" "$reports/6_drc.lyrdb"')
    return "\n".join(lines) + "\n"


def bench(tmp_path, monkeypatch, capsys, script):
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    os.makedirs(tmp_path / "signoff", exist_ok=True)
    flow.main()
    return capsys.readouterr().out


def test_bench_prints_two_figures(tmp_path, monkeypatch, capsys):
    out = bench(tmp_path, monkeypatch, capsys, stand_in(tmp_path, lay_out()))
    assert out.splitlines() == ["worst_slack_ns = 0.1552", "violations = 7"]


def test_bench_flow_failure_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(flow.FlowError, match="exited with 2"):
        bench(tmp_path, monkeypatch, capsys, stand_in(tmp_path, lay_out() + "exit 2\n"))
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", ["route", "corners", "drc"])
def test_bench_missing_report_fails(tmp_path, monkeypatch, capsys, missing):
    with pytest.raises(flow.FlowError):
        bench(tmp_path, monkeypatch, capsys, stand_in(tmp_path, lay_out(**{missing: None})))
    assert capsys.readouterr().out == ""


def test_bench_missing_corner_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(flow.FlowError):
        bench(tmp_path, monkeypatch, capsys, stand_in(tmp_path, lay_out(corners="corner_slack_no_fast.rpt")))
    assert capsys.readouterr().out == ""


def test_bench_without_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.FlowError):
        flow.main()


def test_bench_exit_status(tmp_path):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "flow.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_run_script_is_present():
    assert os.access(flow.RUN_SCRIPT, os.X_OK)
