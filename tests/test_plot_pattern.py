"""Short tests of the pattern plot (benches/plot_pattern.py): it draws a PNG, and fails without its inputs."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "plot_pattern.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import manchester  # noqa: E402

VDD = 1.8


def level_at(t, levels, ook_levels, delay_us=0.0):
    """(OUT level, envelope in V) at t us: the pattern's chips, then the OOK packet's."""
    k = int((t - delay_us - manchester.START_US) // manchester.CHIP_US)
    j = int((t - delay_us - manchester.OOK_START_US) // manchester.CHIP_US)
    if 0 <= k < len(levels):
        return levels[k], 1e-3 if levels[k] else -1e-3
    if 0 <= j < len(ook_levels):
        return ook_levels[j], manchester.OOK_ON_MV * 1e-3 * ook_levels[j]
    return 0, 0.0


def write_run(folder, levels=None, step_us=0.5, delay_us=2.0, ook_levels=None, end_us=None):
    """A synthetic run folder: the envelope at the input, OUT following its chips with a delay."""
    levels = manchester.chips() if levels is None else levels
    ook_levels = manchester.chips() if ook_levels is None else ook_levels
    end = manchester.ook_end_us() + 5 if end_us is None else end_us
    out, inp, t = [], [], 0.0
    while t <= end:
        out.append(f" {t * 1e-6:.8e}  {VDD * level_at(t, levels, ook_levels, delay_us)[0]:.8e} \n")
        inp.append(f" {t * 1e-6:.8e}  {level_at(t, levels, ook_levels)[1]:.8e} \n")
        t += step_us
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "pattern_out.txt"), "w") as handle:
        handle.writelines(out)
    with open(os.path.join(folder, "pattern_in.txt"), "w") as handle:
        handle.writelines(inp)
    return folder


def run(*args):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"}
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_writes_a_png_with_the_chip_count(tmp_path):
    levels = manchester.chips()
    levels[3] ^= 1
    folder = write_run(tmp_path / "run", levels=levels, ook_levels=[1] * 16)
    png = tmp_path / "sub" / "pattern.png"
    done = run(folder, png, VDD)
    assert done.returncode == 0, done.stderr
    assert "chips right 15 of 16, OOK 8 of 16" in done.stdout
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(data) < 500_000


@pytest.mark.parametrize("absent", ["pattern_out.txt", "pattern_in.txt"])
def test_missing_file_fails(tmp_path, absent):
    folder = write_run(tmp_path / "run")
    os.remove(folder / absent)
    png = tmp_path / "p.png"
    done = run(folder, png)
    assert done.returncode != 0 and absent in done.stderr
    assert not png.exists()


def test_record_without_the_ook_packet_fails(tmp_path):
    folder = write_run(tmp_path / "run", end_us=manchester.OOK_START_US - 10)
    png = tmp_path / "p.png"
    done = run(folder, png)
    assert done.returncode != 0 and "do not cover" in done.stderr
    assert not png.exists()


def test_garbled_file_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    with open(folder / "pattern_in.txt", "a") as handle:
        handle.write(" 5.0e-04  oops \n")
    png = tmp_path / "p.png"
    assert run(folder, png).returncode != 0
    assert not png.exists()
