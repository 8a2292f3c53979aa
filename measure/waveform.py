"""Reading ngspice output, and integrals of its piecewise-linear waveforms."""

import math

import numpy as np


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the scale name and by each of names.
    Vector names are matched without regard to case, because ngspice lowers them. A row that repeats the
    previous row's scale value replaces it.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error

    lines = [words for words in lines if words]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0]
    columns = {name.lower(): index for index, name in enumerate(header)}
    if len(columns) != len(header):
        raise ValueError(f"{path}: repeated vector names in {header}")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)} among {' '.join(header)}")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} values, {len(header)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)

    # ngspice repeats a time point where it restarts at a breakpoint; keep the last value written there
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: {header[0]} goes backwards")
    repeated = np.append(scale[1:] == scale[:-1], False)
    data = data[~repeated]

    result = {header[0]: data[:, 0]}
    for name in names:
        result[name] = data[:, columns[name.lower()]]
    return result


def integral(time, value, start, stop):
    """Integral of a piecewise-linear waveform from start to stop, both inside the record."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the span {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points))
