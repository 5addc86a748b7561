"""Waveform files and edge times."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or log that cannot give a figure."""


def read_columns(path, columns=2, min_rows=2):
    """Read an ngspice wrdata file as an array of shape (rows, columns)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    if text and not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last line is cut off")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: the first column does not increase")
    return data


def read_trace(path, until=None):
    """Read a time and a value column, which must reach the time until where given."""
    data = read_columns(path, columns=2)
    if until is not None and data[-1, 0] < until:
        raise MeasurementError(f"{path}: ends at {data[-1, 0]:.6g} s, before {until:.6g} s")
    return data[:, 0], data[:, 1]


def rising_edges(time, value, threshold=None):
    """Interpolated times where value rises through threshold (default: mid swing)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if threshold is None:
        threshold = 0.5 * (value.min() + value.max())
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, threshold=None):
    """Interpolated times where value falls through threshold."""
    return rising_edges(time, -np.asarray(value, dtype=float),
                        None if threshold is None else -threshold)
