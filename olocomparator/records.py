"""Reader for ngspice wrdata records, and the crossings and windows of their waveforms."""

import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class RecordError(ValueError):
    """A record that cannot be read or measured."""


def read(path, columns):
    """Named columns of a record written with wr_singlescale and wr_vecnames."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read: {error}") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise RecordError(f"{path}: empty record")
    names = lines[0][1]
    if names[0] != "time":
        raise RecordError(f"{path}: header starts with {names[0]!r}, not 'time'")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated names in the header")
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: missing columns {', '.join(missing)}")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        row = []
        for field in fields:
            if not NUMBER.fullmatch(field):
                kind = "non-finite value" if _non_finite(field) else "not a number"
                raise RecordError(f"{path}:{number}: {kind} {field!r}")
            row.append(float(field))
        if not all(np.isfinite(row)):
            raise RecordError(f"{path}:{number}: non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = lines[1 + int(np.argmax(steps <= 0)) + 1][0]
        raise RecordError(f"{path}:{number}: time does not increase")
    return {name: data[:, names.index(name)] for name in columns}


def write(path, columns):
    """Write columns, time first, as ngspice wrdata does."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value:.8e}  " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def _non_finite(field):
    try:
        return not np.isfinite(float(field))
    except ValueError:
        return False


def crossings(time, values, level, direction=0):
    """Interpolated times where values pass level: rising (+1), falling (-1) or both (0)."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[~above[index]]
    elif direction < 0:
        index = index[above[index]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, values, start, stop):
    """Times and values over [start, stop], ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def mean(time, values, start, stop):
    """Time average over [start, stop] of the piecewise-linear waveform."""
    if not stop > start:
        raise RecordError(f"empty window at {start * 1e9:.3f} ns")
    t, v = window(time, values, start, stop)
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))


def peak(time, values, start, stop):
    """Largest value over [start, stop]."""
    if not stop >= start:
        raise RecordError(f"empty window at {start * 1e9:.3f} ns")
    return float(window(time, values, start, stop)[1].max())
