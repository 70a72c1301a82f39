"""Harmonic distortion of a periodic transient waveform."""
import numpy as np

from .wrdata import MeasureError

# every harmonic to the fifteenth, since crossover distortion spreads beyond the fifth
HARMONICS = 15
# points of the record per period of the highest harmonic, at the least
POINTS_PER_HARMONIC = 8
# the last period may differ from the first of the window by this share of the fundamental
PERIODIC_TOLERANCE = 2e-3


def harmonics(time, signal, frequency, periods, count=HARMONICS, points_per_period=256):
    """Amplitudes of harmonics 1..count over the last `periods` whole periods, and the mean.

    The waveform is resampled on a uniform grid, so ngspice's uneven time steps do no harm as
    long as every step resolves the highest harmonic. The window is rectangular over a whole
    number of periods, so it needs a record that repeats itself: a waveform still drifting
    over the window fails.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 4:
        raise MeasureError("time and signal differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform has values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if frequency <= 0 or count < 2:
        raise MeasureError("frequency must be positive and at least two harmonics counted")
    if periods != int(periods) or periods < 2:
        raise MeasureError("the window must hold a whole number of periods, two at least")
    periods = int(periods)
    if points_per_period < 2 * count + 2:
        raise MeasureError("too few points per period for the harmonics asked for")
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-15 * span:
        raise MeasureError("waveform is shorter than the periods asked for")

    # the record's own steps must resolve the highest harmonic
    inside = np.nonzero(time >= start)[0]
    first = max(inside[0] - 1, 0)
    step = float(np.max(np.diff(time[first:])))
    if step > 1 / (POINTS_PER_HARMONIC * count * frequency):
        raise MeasureError(f"a step of {step * 1e9:.3g} ns does not resolve harmonic {count}")

    samples = periods * points_per_period
    grid = start + np.arange(samples) * (span / samples)
    uniform = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(uniform) / samples
    amplitudes = np.array([2 * abs(spectrum[periods * k]) for k in range(1, count + 1)])

    drift = np.max(np.abs(uniform[-points_per_period:] - uniform[:points_per_period]))
    if amplitudes[0] > 0 and drift > PERIODIC_TOLERANCE * amplitudes[0]:
        raise MeasureError(f"the waveform drifts by {drift / amplitudes[0]:.2%} of the "
                           "fundamental over the window")
    return amplitudes, abs(spectrum[0])


def distortion(time, signal, frequency, periods, count=HARMONICS):
    """THD over harmonics 2..count, HD2 and HD3 in dB below the fundamental, and the
    fundamental's amplitude."""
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
