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


def write_run(folder, levels=None, step_us=0.5, delay_us=2.0):
    """A synthetic run folder: the envelope at the input, OUT following its chips with a delay."""
    levels = manchester.chips() if levels is None else levels
    end = manchester.START_US + len(levels) * manchester.CHIP_US + 5
    out, inp, t = [], [], 0.0
    while t <= end:
        k = int((t - delay_us - manchester.START_US) // manchester.CHIP_US)
        out.append(f" {t * 1e-6:.8e}  {VDD * (levels[k] if 0 <= k < len(levels) else 0):.8e} \n")
        j = int((t - manchester.START_US) // manchester.CHIP_US)
        env = (1e-3 if levels[j] else -1e-3) if 0 <= j < len(levels) else 0.0
        inp.append(f" {t * 1e-6:.8e}  {env:.8e} \n")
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
    folder = write_run(tmp_path / "run", levels=levels)
    png = tmp_path / "sub" / "pattern.png"
    done = run(folder, png, VDD)
    assert done.returncode == 0, done.stderr
    assert "chips right 15 of 16" in done.stdout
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


def test_garbled_file_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    with open(folder / "pattern_in.txt", "a") as handle:
        handle.write(" 5.0e-04  oops \n")
    png = tmp_path / "p.png"
    assert run(folder, png).returncode != 0
    assert not png.exists()
