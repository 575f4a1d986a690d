#!/usr/bin/env python3
"""gm/ID tables of the kit's core MOSFETs, from ngspice dc sweeps.

For each corner (tt 27 C, ss 0 C, ff 70 C) one deck holds every device and length at W = 2 um,
nf = 1, |VDS| = 0.9 V, source and body at 0 V, and sweeps |VGS| from 0 to 1.8 V in 5 mV steps.
The kit subcircuit's internal BSIM4 device is probed directly
(@m.<inst>.msky130_fd_pr__<device>[gm|gds|id|cgg]).  Columns written per row:

    l_um     drawn channel length (um)
    vgs_v    |VGS| (V)
    gm_id    gm / |ID| (1/V)
    id_w     |ID| / W (A/um), W drawn
    gm_gds   intrinsic gain gm / gds
    ft_hz    gm / (2 pi Cgg) (Hz)

The kit's model files set `.option scale=1.0u`, so instance sizes are written in plain um numbers
(W=2 L=0.15 ad=0.58 ...); a `u` suffix would be scaled twice and finds no model bin.

Usage:  python3 sizing/gmid.py [--out sizing/tables] [--jobs 2]
"""
import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 70.0}
W_UM = 2.0
VDS = 0.9
VGS_STEP = 0.005
VGS_MAX = 1.8
# Lengths; pfet_01v8_lvt has no model bin below 0.35 um; pfet_01v8 at 0.15 um is leaky in weak
# inversion (gm/gds about 8), so 0.35 um is tabulated beside it.
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0]),
}
COLUMNS = ["l_um", "vgs_v", "gm_id", "id_w", "gm_gds", "ft_hz"]
QUANTITIES = ["gm", "gds", "id", "cgg"]
NGSPICE_TIMEOUT_S = 170


def instances():
    """(instance name, device, polarity, L) for every device and length, in a fixed order."""
    out = []
    for dev, (pol, lengths) in DEVICES.items():
        for k, length in enumerate(lengths):
            out.append((f"x{dev}_{k}", dev, pol, length))
    return out


def probe(inst, dev, qty):
    return f"@m.{inst}.msky130_fd_pr__{dev}[{qty}]"


def deck(corner, temp, datafile):
    ad = W_UM * 0.29
    pd = 2 * (W_UM + 0.29)
    lines = [
        f"* gm/ID sweep, corner {corner}, {temp:g} C (written by sizing/gmid.py)",
        f".lib {LIB} {corner}",
        f".temp {temp:g}",
        "vg g 0 0",
        "egp gp 0 g 0 -1",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
    ]
    for inst, dev, pol, length in instances():
        d, g = ("dn", "g") if pol == "n" else ("dp", "gp")
        lines.append(f"{inst} {d} {g} 0 0 sky130_fd_pr__{dev} W={W_UM:g} L={length:g} nf=1 "
                     f"ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}")
    vecs = [probe(i, d, q) for i, d, _, _ in instances() for q in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vecs),
        f"dc vg 0 {VGS_MAX} {VGS_STEP}",
        f"wrdata {datafile} " + " ".join(vecs),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner, workdir):
    temp = CORNERS[corner]
    work = pathlib.Path(workdir)
    datafile = work / f"gmid_{corner}.dat"
    deckfile = work / f"gmid_{corner}.sp"
    deckfile.write_text(deck(corner, temp, datafile))
    res = subprocess.run(["ngspice", "-b", str(deckfile)], capture_output=True, text=True,
                         timeout=NGSPICE_TIMEOUT_S, cwd=work)
    if res.returncode != 0 or not datafile.exists():
        raise RuntimeError(f"ngspice failed on corner {corner} (rc {res.returncode}):\n"
                           + res.stdout[-2000:] + res.stderr[-2000:])
    return corner, temp, datafile.read_text()


def parse_wrdata(text):
    """wrdata with wr_singlescale and wr_vecnames: a header of names, then rows of numbers."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    names = lines[0].split()
    data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError("wrdata output has an unexpected shape")
    return {n: data[:, k] for k, n in enumerate(names)}


def table_rows(cols, dev, length, inst):
    scale = [n for n in cols if n.startswith("v-sweep")]
    if len(scale) != 1:
        raise ValueError(f"wrdata output has no single v-sweep scale: {list(cols)[:3]}")
    vgs = cols[scale[0]]
    gm = np.abs(cols[probe(inst, dev, "gm")])
    gds = np.abs(cols[probe(inst, dev, "gds")])
    idd = np.abs(cols[probe(inst, dev, "id")])
    cgg = np.abs(cols[probe(inst, dev, "cgg")])
    rows = []
    for k in range(len(vgs)):
        id_w = idd[k] / W_UM
        # below 1 pA/um the drain current is junction leakage, not channel: not tabulated
        if id_w < 1e-12 or gds[k] <= 0 or cgg[k] <= 0:
            continue
        rows.append((length, vgs[k], gm[k] / idd[k], id_w, gm[k] / gds[k],
                     gm[k] / (2 * math.pi * cgg[k])))
    return rows


def write_tables(results, outdir):
    outdir = pathlib.Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, temp, text in results:
        cols = parse_wrdata(text)
        for dev, (pol, lengths) in DEVICES.items():
            path = outdir / f"{dev}_{corner}.csv"
            with path.open("w") as f:
                f.write("# generated by sizing/gmid.py from ngspice dc sweeps; do not edit\n")
                f.write(f"# device=sky130_fd_pr__{dev} corner={corner} temp_c={temp:g} "
                        f"w_um={W_UM:g} nf=1 vds_v={VDS:g} vsb_v=0 polarity={pol} "
                        "(magnitudes for pfet)\n")
                f.write(",".join(COLUMNS) + "\n")
                for inst, d, _, length in instances():
                    if d != dev:
                        continue
                    for r in table_rows(cols, dev, length, inst):
                        f.write(f"{r[0]:g},{r[1]:.4f},{r[2]:.7g},{r[3]:.7g},{r[4]:.6g},{r[5]:.6g}\n")
            written.append(path)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(pathlib.Path(__file__).parent / "tables"))
    ap.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = ap.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as ex:
            results = list(ex.map(lambda c: run_corner(c, work), CORNERS))
        for p in write_tables(results, args.out):
            print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
