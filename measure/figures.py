"""Frequency, settling and shift figures of the locked loop."""

import numpy as np
from scipy.interpolate import interp1d
from scipy.optimize import brentq

from .waveform import MeasurementError

DRIVE_DIVISION = 4


def mean_frequency(edges, start, stop, multiple=DRIVE_DIVISION):
    """Mean frequency over whole drive periods of the edges inside [start, stop]."""
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    periods = (len(inside) - 1) // multiple * multiple
    if periods < multiple:
        raise MeasurementError(
            f"{len(inside)} edges between {start:.4g} s and {stop:.4g} s, too few for a frequency")
    return periods / (inside[periods] - inside[0])


def period_average(edges, multiple=DRIVE_DIVISION):
    """Start times and mean frequencies of consecutive blocks of whole drive periods."""
    edges = np.asarray(edges)
    blocks = (len(edges) - 1) // multiple
    if blocks < 2:
        raise MeasurementError(f"{len(edges)} edges, too few for a period average")
    starts = edges[0:blocks * multiple:multiple]
    stops = edges[multiple:blocks * multiple + 1:multiple]
    return starts, multiple / (stops - starts)


def settle_time(edges, final, tolerance=1e-3, origin=0.0):
    """Time from origin until the period average stays within tolerance of final.

    Returns the time and whether it settled. When the last period average is still
    outside the tolerance, the time is the end of the record, a lower bound, and the
    flag is False, so that the caller can say so."""
    starts, frequency = period_average(edges)
    stop = starts[-1] + DRIVE_DIVISION / frequency[-1]
    outside = np.nonzero(np.abs(frequency / final - 1.0) > tolerance)[0]
    if len(outside) == 0:
        return starts[0] - origin, True
    last = outside[-1]
    if last + 1 >= len(starts):
        return stop - origin, False
    return starts[last + 1] - origin, True


def window_statistics(edges, start, stop):
    """Mean frequency over whole drive periods inside [start, stop], the sigma of their
    drive-period frequencies relative to that mean, and the number of drive periods."""
    edges = np.asarray(edges, dtype=float)
    _, frequency = period_average(edges[(edges >= start) & (edges <= stop)])
    mean = mean_frequency(edges, start, stop)
    return mean, float(np.std(frequency) / mean), len(frequency)


def settled_window(edges, tolerance=1e-3, min_periods=24, origin=0.0):
    """Settling time, and the window statistics of the drive periods once settled.

    The final value is the mean over the last min_periods drive periods. The window runs
    from the settling time to the end of the record and must hold min_periods whole drive
    periods. Returns the settling time from origin, the window's mean frequency, its
    relative sigma and its number of drive periods."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < min_periods * DRIVE_DIVISION + 1:
        raise MeasurementError(
            f"{len(edges)} edges, too few for a final value over {min_periods} drive periods")
    final = mean_frequency(edges, edges[-1 - min_periods * DRIVE_DIVISION], edges[-1])
    settle, settled = settle_time(edges, final, tolerance, origin)
    if not settled:
        raise MeasurementError("not settled by the end of the record, which leaves no drive periods")
    mean, spread, periods = window_statistics(edges, settle + origin, edges[-1])
    if periods < min_periods:
        raise MeasurementError(
            f"settled at {settle * 1e6:.3f} us, which leaves {periods} drive periods,"
            f" fewer than {min_periods}")
    return settle, mean, spread, periods


def shift_pct(frequency, reference):
    """Relative shift of frequency against reference, in percent."""
    if reference <= 0:
        raise MeasurementError(f"reference frequency {reference} is not positive")
    return 100.0 * (frequency / reference - 1.0)


def worst_shift_pct(frequencies, reference):
    """Largest magnitude of shift among frequencies against reference, in percent."""
    if len(frequencies) == 0:
        raise MeasurementError("no frequencies to compare")
    return max(abs(shift_pct(frequency, reference)) for frequency in frequencies)


def zero_phase_frequency(frequency, phase_deg):
    """Frequency where the phase crosses zero once, found on a log-frequency interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)))
    phase = np.degrees(phase)
    sign = np.sign(phase)
    crossings = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(crossings) != 1:
        raise MeasurementError(f"the phase crosses zero {len(crossings)} times, expected once")
    index = crossings[0]
    curve = interp1d(np.log(frequency), phase, kind="cubic" if len(frequency) > 3 else "linear")
    root = brentq(curve, np.log(frequency[index]), np.log(frequency[index + 1]))
    return float(np.exp(root))


def count_error(count, edges, gate_open, gate_close):
    """Counter value against the number of edges after gate_open up to gate_close."""
    inside = np.count_nonzero((np.asarray(edges) > gate_open) & (np.asarray(edges) <= gate_close))
    return count - inside
