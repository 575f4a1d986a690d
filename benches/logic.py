import argparse
import ast
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tests", "logic", "cal_fsm_cocotb.py")
DEFAULT_PARAMS = os.path.join(ROOT, "model", "params", "tt.json")
ICARUS_SUMMARY = re.compile(r"^tb_cal_fsm: (\d+) searches, (\d+) checks, (\d+) failures$", re.M)
ICARUS_FAILURE = re.compile(r"^FAIL ", re.M)


class BenchError(RuntimeError):
    pass


def results(path):
    """Cases of a cocotb results file: (name, failed, message) in file order. A failure, an error
    or a skip fails the case."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: not XML ({error})") from None
    if root.tag != "testsuites" or root.find("testsuite") is None:
        raise BenchError(f"{path}: no testsuite")
    cases = []
    for suite in root.iter("testsuite"):
        for case in suite.iter("testcase"):
            name = case.get("name")
            if not name:
                raise BenchError(f"{path}: a testcase without a name")
            bad = [child for child in case if child.tag in ("failure", "error", "skipped")]
            message = "; ".join(f"{child.tag}: {child.get('message') or child.text or ''}".strip()
                                for child in bad)
            cases.append((name, bool(bad), message))
    if not cases:
        raise BenchError(f"{path}: no testcase")
    return cases


def bench_cases(path=BENCH):
    """Names of the cocotb tests in the bench module, in order."""
    with open(path) as handle:
        tree = ast.parse(handle.read(), path)
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def run_cocotb(folder, params_path):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    log = os.path.join(folder, "cocotb.log")
    # The runner passes its own environment over extra_env, and its sys.path as PYTHONPATH.
    os.environ["MODEL_PARAMS"] = params_path
    for path in (ROOT, os.path.dirname(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.build(sources=[os.path.join(ROOT, "rtl", "cal_fsm.sv")], hdl_toplevel="cal_fsm",
                     build_dir=os.path.join(folder, "cocotb"), always=True,
                     log_file=os.path.join(folder, "cocotb_build.log"))
        xml = runner.test(test_module=os.path.splitext(os.path.basename(BENCH))[0],
                          hdl_toplevel="cal_fsm", build_dir=os.path.join(folder, "cocotb"),
                          results_xml=os.path.join(folder, "results.xml"), seed=1,
                          log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"cocotb run failed ({error}); see {log}") from None
    return str(xml)


def cocotb_failures(xml):
    cases = results(xml)
    names = [name for name, _, _ in cases]
    expected = bench_cases()
    if sorted(names) != sorted(expected):
        raise BenchError(f"{xml}: cases {names}, the bench has {expected}")
    for name, failed, message in cases:
        print(f"cocotb {name}: {'MISS ' + message if failed else 'pass'}")
    return sum(failed for _, failed, _ in cases)


def run_icarus(folder):
    vvp = os.path.join(folder, "tb_cal_fsm.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "rtl", "tb_cal_fsm.sv"),
                            os.path.join(ROOT, "rtl", "cal_fsm.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=300)
    with open(os.path.join(folder, "tb_cal_fsm.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    return icarus_failures(run.stdout, run.returncode)


def icarus_failures(log, returncode):
    """Failures of the plain Icarus test from its log: its summary line, or an error."""
    summary = ICARUS_SUMMARY.findall(log)
    if len(summary) != 1:
        raise BenchError(f"tb_cal_fsm: no summary line (exit {returncode})")
    failures = int(summary[0][2])
    if failures != len(ICARUS_FAILURE.findall(log)):
        raise BenchError(f"tb_cal_fsm: {failures} failures counted, "
                         f"{len(ICARUS_FAILURE.findall(log))} FAIL lines")
    if (failures == 0) != (returncode == 0) or (failures == 0 and "tb_cal_fsm: PASS" not in log):
        raise BenchError(f"tb_cal_fsm: {failures} failures, exit {returncode}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cocotb-only", action="store_true")
    args = parser.parse_args(argv)
    if not args.dir:
        print("logic: no run folder (SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    folder = os.path.abspath(args.dir)
    os.makedirs(folder, exist_ok=True)
    params_path = os.path.abspath(os.environ.get("MODEL_PARAMS", DEFAULT_PARAMS))

    sys.path.insert(0, ROOT)
    from model.params import ParamError, load

    try:
        params = load(params_path)
        print(f"logic: model parameters {params_path} (corner {params.corner}, run {params.run})")
        failures = cocotb_failures(run_cocotb(folder, params_path))
        if not args.cocotb_only:
            icarus = run_icarus(folder)
            print(f"tb_cal_fsm: {icarus} failed checks")
            failures += icarus
    except (BenchError, ParamError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
