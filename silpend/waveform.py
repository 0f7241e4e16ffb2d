"""Reading ngspice wrdata tables and finding edges in them."""
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform that cannot give the figure asked of it."""


def load(path, columns, scale="time"):
    """The columns of a wrdata table written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    with path.open() as handle:
        names = handle.readline().split()
    if not names or names[0].lower() != scale:
        raise MeasurementError(f"{path}: the first line must name the columns, starting with {scale}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: a line is not numeric ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path}: expected {len(names)} columns in at least two rows")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: {scale} does not rise monotonically")
    return time, {name: table[:, names.index(name)] for name in columns}


def crossings(time, value, level, rising):
    """Times at which value crosses level in the one direction, by linear interpolation."""
    above = value >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])
