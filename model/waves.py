"""Readers for ngspice's wrdata tables and the fits' settings, and threshold crossings of sampled waveforms."""

from pathlib import Path

import numpy as np


class FitError(ValueError):
    """A block run that is missing, garbled, or did not do what its fit measures."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no such file: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path} is empty")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise FitError(f"{path} has numbers in its header, so it was written without wr_vecnames")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FitError(f"{path} line {number} has {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path} line {number} holds a field that is not a number") from None
    if not rows:
        raise FitError(f"{path} has a header but no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_settings(path):
    """name = value lines; values are kept as text."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no such file: {path}")
    settings = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip():
            raise FitError(f"{path} line {number} is not a name = value line")
        settings[name.strip()] = value.strip()
    return settings


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(x, y, level, direction):
    """Values of x at which y crosses level, rising or falling, by linear interpolation.

    A sample exactly on the level takes neither side, so y touching the level and turning back
    gives no crossing. x may run in either direction (a DC sweep down, for example).
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise FitError("crossings need two samples or more, with a value each")
    wanted = 1 if direction == "rise" else -1
    found = []
    side = 0
    last = 0
    for index in range(x.size):
        now = np.sign(y[index] - level)
        if now != 0:
            if now == wanted and side == -wanted:
                x0, x1, y0, y1 = x[last], x[index], y[last], y[index]
                found.append(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
            side = now
            last = index
    return np.array(found)
