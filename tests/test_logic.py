import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "logic")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


# COCOTB RESULTS

def test_two_failures_of_five():
    cases = logic.results(case("two_of_five.xml"))
    assert [name for name, _, _ in cases] == ["reset_known", "settle_window", "done_edge",
                                              "en_after_done", "quiet_after_done"]
    assert [failed for _, failed, _ in cases] == [False, True, False, True, False]
    assert "code 45, want 31" in cases[1][2]
    assert cases[3][2].startswith("error: AttributeError")


def test_all_pass():
    cases = logic.results(case("all_pass.xml"))
    assert len(cases) == 3
    assert not any(failed for _, failed, _ in cases)


def test_skipped_case_fails():
    cases = logic.results(case("skipped.xml"))
    assert [failed for _, failed, _ in cases] == [False, True]


def test_missing_results():
    with pytest.raises(logic.BenchError, match="No such file"):
        logic.results(case("absent.xml"))


def test_garbled_results():
    with pytest.raises(logic.BenchError, match="not XML"):
        logic.results(case("garbled.xml"))


def test_results_without_cases():
    with pytest.raises(logic.BenchError, match="no testcase"):
        logic.results(case("no_cases.xml"))


def test_bench_cases_named_in_order():
    names = logic.bench_cases()
    assert names[0] == "reset_known"
    assert {"random_calibrations", "en_after_done", "en_pulse_in_search", "release_near_edge",
            "settle_window", "done_edge", "quiet_after_done"} <= set(names)
    assert len(names) == len(set(names))


def test_cases_against_the_bench(monkeypatch):
    monkeypatch.setattr(logic, "bench_cases", lambda: ["reset_known", "random_calibrations",
                                                       "settle_window"])
    assert logic.cocotb_failures(case("all_pass.xml")) == 0
    monkeypatch.setattr(logic, "bench_cases", lambda: ["reset_known", "settle_window"])
    with pytest.raises(logic.BenchError, match="the bench has"):
        logic.cocotb_failures(case("all_pass.xml"))


# ICARUS TEST LOG

def test_icarus_pass():
    assert logic.icarus_failures(read("tb_pass.log"), 0) == 0


def test_icarus_failure_counted():
    assert logic.icarus_failures(read("tb_fail.log"), 1) == 1


def test_icarus_timeout_fails():
    with pytest.raises(logic.BenchError, match="no summary"):
        logic.icarus_failures(read("tb_timeout.log"), 1)


def test_icarus_exit_disagrees():
    with pytest.raises(logic.BenchError, match="exit"):
        logic.icarus_failures(read("tb_pass.log"), 1)
    with pytest.raises(logic.BenchError, match="exit"):
        logic.icarus_failures(read("tb_fail.log"), 0)


def test_icarus_empty_log_fails():
    with pytest.raises(logic.BenchError, match="no summary"):
        logic.icarus_failures("", 0)


# PARAMETER FILE

def test_missing_parameter_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("MODEL_PARAMS", str(tmp_path / "absent.json"))
    assert logic.main(["--dir", str(tmp_path / "run")]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_garbled_parameter_file(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(read(os.path.join(ROOT, "tests", "cases", "model", "known.json"))[:300])
    monkeypatch.setenv("MODEL_PARAMS", str(garbled))
    assert logic.main(["--dir", str(tmp_path / "run")]) != 0
    assert "failures =" not in capsys.readouterr().out
