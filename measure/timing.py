"""Settling of transient waveforms."""
import numpy as np

from .wrdata import MeasureError


def mean_over(time, signal, start, stop):
    """Time average of a waveform between start and stop (trapezoidal)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("averaging window outside the waveform")
    grid = np.linspace(start, stop, 2001)
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def settle_time(time, signal, target, tolerance, start):
    """Time from start after which the signal stays within tolerance of target.

    Fails when the signal is outside the band at the end of the record, since then it has not
    settled at all.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    window = time >= start
    if not np.any(window):
        raise MeasureError("the record ends before the start")
    outside = np.abs(signal - target) > tolerance
    if outside[-1]:
        raise MeasureError("the signal is outside the band at the end of the record")
    late = np.nonzero(outside & window)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    # interpolate the last crossing into the band
    t0, t1 = time[last], time[last + 1]
    e0 = abs(signal[last] - target) - tolerance
    e1 = abs(signal[last + 1] - target) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def first_rise(time, signal, threshold, start):
    """First time from start at which the signal rises through threshold; None if it never does."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    for index in range(1, time.size):
        if time[index] < start:
            continue
        if signal[index - 1] < threshold <= signal[index]:
            t0, t1 = time[index - 1], time[index]
            y0, y1 = signal[index - 1], signal[index]
            return float(t0 + (threshold - y0) * (t1 - t0) / (y1 - y0) - start)
    return None
