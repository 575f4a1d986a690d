"""Reader of ngspice `wrdata` files, shared by the project's measurements (chips.py, margin.py,
trim.py): every non-blank line must hold the given number of finite numbers, or the read fails
with the caller's error class (a check that cannot read its input fails, never passes)."""

import math
import os

import numpy as np


def read_columns(path, columns, error=ValueError, layout=None):
    """The rows of `path` as tuples of `columns` floats; `layout` names the columns in messages."""
    layout = layout or f"{columns} columns"
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise error(f"{path}:{number}: expected {layout}, got {line.strip()!r}")
            try:
                values = tuple(float(w) for w in words)
            except ValueError:
                raise error(f"{path}:{number}: not numbers: {line.strip()!r}") from None
            if not all(math.isfinite(v) for v in values):
                raise error(f"{path}:{number}: NaN or infinite value: {line.strip()!r}")
            rows.append(values)
    if not rows:
        raise error(f"{path}: empty")
    return rows


def ac_response(path, error=ValueError):
    """(frequency, complex H) from an .ac wrdata file: freq re freq im."""
    data = np.array(read_columns(path, 4, error, "freq re freq im"))
    if not np.allclose(data[:, 0], data[:, 2]):
        raise error(f"{path}: the frequency columns disagree")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def noise_density(path, error=ValueError):
    """(frequency, input-referred density in V/rtHz) from a .noise wrdata file."""
    data = np.array(read_columns(path, 2, error, "freq density"))
    if np.any(data[:, 1] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: a density is not positive or the frequencies do not rise")
    return data[:, 0], data[:, 1]
