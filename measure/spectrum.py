"""Harmonic distortion of a periodic transient waveform."""
import numpy as np

from .wrdata import MeasureError


def harmonics(time, signal, frequency, periods, count=5, points_per_period=256):
    """Amplitudes of harmonics 1..count over the last `periods` whole periods.

    The waveform is resampled on a uniform grid, so ngspice's uneven time steps do no harm.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 4:
        raise MeasureError("time and signal differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform has values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and periods must be positive")
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-15 * span:
        raise MeasureError("waveform is shorter than the periods asked for")
    samples = int(periods * points_per_period)
    grid = start + np.arange(samples) * (span / samples)
    uniform = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(uniform) / samples
    bins = [periods * k for k in range(1, count + 1)]
    if bins[-1] >= spectrum.size:
        raise MeasureError("too few points per period for the harmonics asked for")
    return np.array([2 * abs(spectrum[b]) for b in bins]), abs(spectrum[0])


def distortion(time, signal, frequency, periods, count=5):
    """THD, HD2 and HD3 in dB below the fundamental, and the fundamental's amplitude."""
    amplitudes, mean = harmonics(time, signal, frequency, periods, count)
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    floor = 1e-12 * fundamental
    ratio = np.maximum(amplitudes[1:], floor) / fundamental
    thd = np.sqrt(np.sum(ratio**2))
    return {
        "fundamental": fundamental,
        "mean": mean,
        "hd2_db": 20 * np.log10(ratio[0]),
        "hd3_db": 20 * np.log10(ratio[1]),
        "thd_db": 20 * np.log10(thd),
    }
