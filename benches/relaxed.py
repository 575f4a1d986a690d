"""The calibrated state against the state that RUN relaxes to (the OTA's common-mode range).

Command bench. The first deck (relaxed_cal.cir) calibrates from a supply ramp with the logic in the
loop, reads the OTA's output common mode at the end of START and the residual just after DONE. The
second (relaxed_run.cir) holds that code on the trim pins with the controls at RUN, takes the
operating point, which is the state that the stored charge on Cin and Cf relaxes to, reads the
output common mode there and measures the residual from it on the same ramps. Both decks hold the
same devices in the same order and share the sample's header, so they draw the same mismatch. An
operating point with XP/XN away from their outputs is not settled and gives no figure.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cal_shift  # noqa: E402
import trim  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
VVP = os.path.join(trim.ROOT, "build", "cal_fsm_cosim.vvp")


class RelaxedError(RuntimeError):
    """The bench could not measure: never a figure."""


def figures(cal, run):
    """The figures from the two decks' outputs (dicts of their printed figures)."""
    try:
        code = cal["code"]
        residual, relaxed = cal["residual_mv"], run["residual_mv"]
        cm_start, cm_done, cm_run = cal["cm_start_mv"], cal["cm_done_mv"], run["cm_run_mv"]
    except KeyError as missing:
        raise RelaxedError(f"figure {missing.args[0]} missing from a deck's output") from None
    if code != int(code) or not 0 <= code <= 63:
        raise RelaxedError(f"code {code!r} is not a trim code")
    return {
        "code": int(code),
        "residual_mv": residual,
        "residual_relaxed_mv": relaxed,
        "relax_shift_mv": relaxed - residual,
        "cm_start_mv": cm_start,
        "cm_done_mv": cm_done,
        "cm_run_mv": cm_run,
        "cm_gap_mv": cm_start - cm_run,
    }


SETTLED_MV = 2.0  # XP/XN from their outputs at a settled RUN operating point: rshunt's fA alone


def settled(run):
    """The RUN operating point must be settled: XP and XN at their outputs within SETTLED_MV."""
    try:
        distance = run["op_dx_mv"]
    except KeyError:
        raise RelaxedError("figure op_dx_mv missing from the RUN deck's output") from None
    if not distance <= SETTLED_MV:
        raise RelaxedError(f"the RUN operating point is not settled: XP/XN {distance:.3g} mV from their outputs")


def run_text(code):
    """The second deck's template with the held code."""
    settings = " ".join(f"{name}={value}" for name, value in cal_shift.bits(code).items())
    return open(os.path.join(HERE, "relaxed_run.cir")).read().replace("@SET@", f".param {settings}")


def main():
    env = trim.command_env("relaxed.py")
    if env is None:
        return 2
    folder, header, netlist = env
    try:
        if not os.path.isfile(VVP):
            raise RelaxedError(f"{VVP} does not exist (make builds it)")
        link = os.path.join(folder, "cal_fsm_cosim.vvp")
        if not os.path.exists(link):
            os.symlink(VVP, link)
        text = open(os.path.join(HERE, "relaxed_cal.cir")).read()
        cal = trim.finished(folder, "relaxed_cal", cal_shift.run(folder, "relaxed_cal", text, header, netlist))
        if "code" not in cal:
            raise RelaxedError("the calibration printed no code")
        run = trim.finished(folder, "relaxed_run",
                            cal_shift.run(folder, "relaxed_run", run_text(cal["code"]), header, netlist))
        settled(run)
        result = figures(cal, run)
    except (RelaxedError, cal_shift.ShiftError, trim.TrimError, OSError) as error:
        print(f"relaxed.py: error: {error}", file=sys.stderr)
        return 1
    return trim.print_figures(result)


if __name__ == "__main__":
    sys.exit(main())
