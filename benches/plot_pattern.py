"""Plot of one pattern run: the differential envelope at the input and OUT, with each chip's verdict in
the specification's pattern and in the OOK packet after it.

    python3 benches/plot_pattern.py RUN_FOLDER OUT.png [VDD]

reads RUN_FOLDER/pattern_out.txt (ngspice wrdata: time, V(OUT)) and RUN_FOLDER/pattern_in.txt
(time, V(VPAT)), both written by the pattern bench, and draws the envelope (mV) over OUT (V) against
time (us). Each chip's middle half, the window that benches/chips.py judges, is shaded green when OUT
holds the right level there and red when not; the title gives chips right of 16 in each part. VDD (V) is the third
argument, else $SIGNOFF_VDD, else 1.8. A missing or garbled file, or a record that does not cover
every chip window, is an error (non-zero exit, no plot).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chips  # noqa: E402

DEFAULT_VDD = 1.8


def plot(folder, png, vdd):
    out_rows = chips.read_wrdata(os.path.join(folder, "pattern_out.txt"))
    in_rows = chips.read_wrdata(os.path.join(folder, "pattern_in.txt"))
    verdicts = chips.judge(out_rows, vdd)
    ook = chips.judge(out_rows, vdd, start_us=chips.manchester.OOK_START_US)
    windows = chips.chip_windows(count=len(verdicts))
    windows += chips.chip_windows(start_us=chips.manchester.OOK_START_US, count=len(ook))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax_in, ax_out) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), dpi=100)
    ax_in.plot([t * 1e6 for t, _ in in_rows], [v * 1e3 for _, v in in_rows], color="tab:blue", lw=1)
    ax_in.set_ylabel("envelope (mV)")
    ax_out.plot([t * 1e6 for t, _ in out_rows], [v for _, v in out_rows], color="black", lw=1)
    for level in (0.3, 0.7):
        ax_out.axhline(level * vdd, color="grey", lw=0.6, ls="--")
    ax_out.set_ylabel("OUT (V)")
    ax_out.set_xlabel("time (us)")
    for ok, (lo, hi) in zip(verdicts + ook, windows):
        for ax in (ax_in, ax_out):
            ax.axvspan(lo * 1e6, hi * 1e6, color="tab:green" if ok else "tab:red", alpha=0.25, lw=0)
    fig.suptitle(f"pattern: chips right {sum(verdicts)} of {len(verdicts)}, then THR "
                 f"{chips.manchester.THR_OOK} and OOK: {sum(ook)} of {len(ook)} (VDD {vdd:g} V)")
    fig.tight_layout()
    parent = os.path.dirname(os.path.abspath(png))
    os.makedirs(parent, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)
    return verdicts, ook


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 benches/plot_pattern.py RUN_FOLDER OUT.png [VDD]", file=sys.stderr)
        return 2
    try:
        vdd = float(argv[3]) if len(argv) > 3 else float(os.environ.get("SIGNOFF_VDD", DEFAULT_VDD))
        verdicts, ook = plot(argv[1], argv[2], vdd)
    except (OSError, ValueError) as exc:
        print(f"plot_pattern.py: error: {exc}", file=sys.stderr)
        return 1
    print(f"{argv[2]}: chips right {sum(verdicts)} of {len(verdicts)}, OOK {sum(ook)} of {len(ook)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
