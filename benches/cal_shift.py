"""The residual offset after calibration when the supply or the temperature moves (design review R17).

Command bench: at the corner's supply and temperature the chain calibrates, then the residual is
measured on slow ramps, after VDD has moved to 1.62 V and after it has moved to 1.98 V. Two more runs
at 0 and 70 C hold that run's code through TRIM_OVR and measure the residual the same way. The same
header keeps the sample's mismatch; only the temperature line after it differs.
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
TEMPLATE = os.path.join(HERE, "cal_shift.cir")
V_LO, V_HI = 1.62, 1.98
T_LO, T_HI = 0.0, 70.0


class ShiftError(RuntimeError):
    """The bench could not measure: never a figure."""


def bits(code):
    if not 0 <= code <= 63 or code != int(code):
        raise ShiftError(f"code {code!r} is not a trim code")
    return {f"k{b}": (int(code) >> b) & 1 for b in range(6)}


def deck_text(temp=None, hold=None):
    """The template with this run's placeholders: the supply moves in the run without temp."""
    settings = {"v_lo": V_LO, "v_hi": V_HI, "moving": 0 if hold is not None else 1, "hold": 0}
    settings.update({f"k{b}": 0 for b in range(6)})
    if hold is not None:
        settings.update(hold=1, **bits(hold))
    text = open(TEMPLATE).read()
    for key, value in (("@TEMP@", f".temp {temp:g}" if temp is not None else ""),
                       ("@SET@", ".param " + " ".join(f"{k}={v:g}" for k, v in settings.items())),
                       ("@TSTOP@", "255u" if hold is not None else "575u"),
                       ("@SUPPLY@", "0" if hold is not None else "1")):
        text = text.replace(key, value)
    return text


def shifts(nominal, cold, hot):
    """Figures from the three runs' outputs (each a dict of the deck's figures)."""
    try:
        r0 = nominal["residual_mv"]
        r_lo, r_hi = nominal["residual_lo_mv"], nominal["residual_hi_mv"]
        v_lo, v_hi = nominal["vdd_lo"], nominal["vdd_hi"]
        r_cold, r_hot = cold["residual_mv"], hot["residual_mv"]
        code = nominal["code"]
    except KeyError as missing:
        raise ShiftError(f"figure {missing.args[0]} missing from a run's output") from None
    if not v_hi - v_lo > 0.1:
        raise ShiftError(f"the supply did not move: {v_lo:.3f} V to {v_hi:.3f} V")
    return {
        "residual_mv": r0,
        "code": code,
        "residual_1v62_mv": r_lo,
        "residual_1v98_mv": r_hi,
        "residual_0c_mv": r_cold,
        "residual_70c_mv": r_hot,
        "shift_mv_per_100mv": (r_hi - r_lo) / ((v_hi - v_lo) / 0.1),
        "shift_mv_per_10c": (r_hot - r_cold) / ((T_HI - T_LO) / 10),
        "worst_shift_mv": max((r - r0 for r in (r_lo, r_hi, r_cold, r_hot)), key=abs),
    }


def run(folder, name, text, header, netlist):
    template = os.path.join(folder, f"{name}.cir")
    with open(template, "w") as handle:
        handle.write(text)
    schematics = trim.undrawn_leaves(open(netlist).read())
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(trim.fill(template, header, netlist, schematics))
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def main():
    env = trim.command_env("cal_shift.py")
    if env is None:
        return 2
    folder, header, netlist = env
    try:
        nominal = trim.finished(folder, "supply", run(folder, "supply", deck_text(), header, netlist))
        code = nominal.get("code")
        if code is None:
            raise ShiftError("the calibration printed no code")
        procs = {name: run(folder, name, deck_text(temp, hold=int(code)), header, netlist)
                 for name, temp in (("cold", T_LO), ("hot", T_HI))}
        outputs = {name: trim.finished(folder, name, proc) for name, proc in procs.items()}
        figures = shifts(nominal, outputs["cold"], outputs["hot"])
    except (ShiftError, trim.TrimError, OSError) as error:
        print(f"cal_shift.py: error: {error}", file=sys.stderr)
        return 1
    return trim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
