"""Frequency responses: gain, -3 dB bandwidth and phase margin."""
import numpy as np

from .wrdata import MeasureError


def _check(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 3:
        raise MeasureError("frequency and response differ in length or are too short")
    if not np.all(np.isfinite(frequency)):
        raise MeasureError("frequency has values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency does not rise from above zero")
    if not np.all(np.isfinite(response)):
        raise MeasureError("response has values that are not finite")
    return frequency, response


def gain_db_at(frequency, response, at):
    """Gain in dB at one frequency, interpolated on a log axis."""
    frequency, response = _check(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz is outside the sweep")
    magnitude = 20 * np.log10(np.maximum(np.abs(response), 1e-30))
    return float(np.interp(np.log10(at), np.log10(frequency), magnitude))


def bandwidth(frequency, response, reference_at):
    """First frequency above reference_at where the gain falls 3 dB below its value there."""
    frequency, response = _check(frequency, response)
    reference = gain_db_at(frequency, response, reference_at)
    magnitude = 20 * np.log10(np.maximum(np.abs(response), 1e-30))
    above = np.nonzero(frequency > reference_at)[0]
    for index in above:
        if magnitude[index] <= reference - 3:
            lower = index - 1
            x0, x1 = np.log10(frequency[lower]), np.log10(frequency[index])
            y0, y1 = magnitude[lower], magnitude[index]
            target = reference - 3
            return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))
    raise MeasureError("the gain never falls 3 dB within the sweep")


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a loop gain T (negative feedback taken out, so T is positive
    at low frequency): the worst over every crossing of |T| down through one, each folded into
    -180 to 180 degrees."""
    frequency, loop_gain = _check(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at low frequency: sign of the probe")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    margins = []
    for index in range(1, frequency.size):
        if magnitude[index - 1] > 1 >= magnitude[index]:
            x0, x1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
            share = x0 / (x0 - x1)
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margins.append((180 + crossing_phase + 180) % 360 - 180)
    if not margins:
        raise MeasureError("loop gain never crosses one within the sweep")
    if magnitude[-1] > 1:
        raise MeasureError("loop gain is above one at the top of the sweep")
    return float(min(margins))


def return_ratio(driver_v, sense_v, through_i, injected_i=1.0):
    """Loop gain T from a double injection at one break (Middlebrook, with Tian's probe).

    driver_v, sense_v: the voltages on the driving and on the sensing side of the break in the
    run with a unit voltage injected between them; through_i: the current from the driving to
    the sensing side in the run with injected_i pushed into the sensing side. T is positive at
    low frequency for negative feedback.
    """
    driver_v, sense_v, through_i = (np.asarray(x, dtype=complex) for x in
                                    (driver_v, sense_v, through_i))
    if not (driver_v.shape == sense_v.shape == through_i.shape):
        raise MeasureError("probe vectors differ in length")
    if np.any(sense_v == 0) or np.any(through_i + injected_i == 0):
        raise MeasureError("probe vectors give a division by zero")
    voltage_ratio = -driver_v / sense_v
    current_ratio = -through_i / (through_i + injected_i)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def worst(values, key=abs):
    """The value whose key is largest, and its index; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    if not all(np.isfinite(v) for v in values):
        raise MeasureError("a value is not finite")
    index = max(range(len(values)), key=lambda i: key(values[i]))
    return values[index], index
