"""Reading of ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class DataError(RuntimeError):
    """A simulation table is missing, empty or garbled."""


def read_table(path, required=()):
    """Return {name: array} from a wrdata file; complex vectors come back complex.

    A vector written as complex has its name twice in the header, real part first.
    Every name in `required` must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such simulation table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: header and at least one data row expected")

    header = lines[0]
    try:
        rows = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        widths = sorted({len(row) for row in lines[1:]})
        raise DataError(f"{path}: {len(header)} header names but rows of {widths} columns")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: non-finite value in the data")

    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1

    missing = [name for name in required if name not in table]
    if missing:
        raise DataError(f"{path}: missing vectors {missing}")
    return table


def db20(value):
    return 20.0 * math.log10(abs(value))


def print_figure(name, value, digits=4):
    """Print one figure the way signoff reads it, refusing NaN and infinity."""
    if not math.isfinite(value):
        raise DataError(f"figure {name} is not finite ({value})")
    print(f"{name} = {value:.{digits}g}")


def uniform_window(time, frequencies):
    """Return the sample step after checking the window holds whole periods of each tone.

    The table includes both ends of the window, so the last sample is left out of every sum.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 3:
        raise DataError("fewer than three samples in the window")
    steps = np.diff(time)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise DataError("samples are not evenly spaced (linearize missing?)")
    duration = step * (time.size - 1)
    for frequency in frequencies:
        periods = duration * frequency
        if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
            raise DataError(f"window of {duration:.4g} s holds {periods:.4f} periods of {frequency:.4g} Hz")
    return step
