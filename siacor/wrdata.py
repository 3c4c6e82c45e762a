"""Reading ngspice wrdata files for the benches' post scripts."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A run's data is missing, garbled or cannot give its figure."""


def read_wrdata(path, columns):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path} holds no data")

    names = [name.lower() for name in lines[0]]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    if names[0] != "time":
        raise DataError(f"{path} does not start with a time column")
    absent = [name for name in columns if name not in names]
    if absent:
        raise DataError(f"{path} lacks {', '.join(absent)}")

    if any(len(row) != len(names) for row in lines[1:]):
        raise DataError(f"{path} has a row of the wrong length (truncated or garbled)")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path} holds a value that is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise DataError(f"{path}: time does not increase")

    data = {"time": rows[:, 0]}
    for name in columns:
        data[name] = rows[:, names.index(name)]
    return data


def crossings(time, wave, level, rising):
    """Interpolated times where wave crosses level upwards (or downwards)."""
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    w0, w1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - w0) / (w1 - w0) * (t1 - t0)
