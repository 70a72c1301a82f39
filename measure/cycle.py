"""Figures of the cycle bench: gain steps and a sleep while awake, n = 15 and 0, 10 uA drawn.

Run after the deck as `python3 -m measure.cycle`. Every settling time is taken against the level
of another period at the same gain, so no record is its own reference.
"""
import sys

import numpy as np

from . import timing
from .post import emit, output_current, qfg_columns, run
from .wrdata import MeasureError, read, vector

# event times of benches/cycle.sp
WAKE = 0.5e-6
STEP_DOWN = 4.0e-6
SLEEP = 7.5e-6
REWAKE = 9.0e-6
STEP_UP = 12.5e-6
END = 16.0e-6

# the output's level over the last half microsecond before the next event
LEVEL_WINDOW = 0.5e-6
BAND = 3e-6


def level(time, current, stop):
    return timing.mean_over(time, current, stop - LEVEL_WINDOW, stop)


def settle(time, current, start, stop, reference):
    # the period ends 10 ns before the next event, ahead of any response to it
    window = (time >= start) & (time <= stop - 10e-9)
    return timing.settle_time(time[window], current[window], reference, BAND, start)


def figures(data, path="cycle.txt"):
    """({name: value}, [failures]) of the record; a missing vector or gain step raises MeasureError."""
    time = data["time"]
    current = output_current(data, path)
    supply = float(np.max(vector(data, "v(vdd)", path)))
    ready = vector(data, "v(ready)", path)

    gain_15_first = level(time, current, STEP_DOWN)
    gain_0_first = level(time, current, SLEEP)
    gain_0_second = level(time, current, STEP_UP)
    gain_15_second = level(time, current, END)
    if abs(gain_15_first) < 5 * abs(gain_0_first):
        raise MeasureError(f"{path}: the output at n = 15 ({gain_15_first * 1e6:.1f} uA) is not "
                           f"the gain step above n = 0 ({gain_0_first * 1e6:.1f} uA)")

    # (event, end of its period, reference from another period at the same gain)
    periods = {
        "wake": (WAKE, STEP_DOWN, gain_15_second),
        "step_down": (STEP_DOWN, SLEEP, gain_0_second),
        "rewake": (REWAKE, STEP_UP, gain_0_first),
        "step_up": (STEP_UP, END, gain_15_first),
    }
    settled = {}
    failures = []
    worst_gate = 0.0
    gates = qfg_columns(data, path)
    for name, (start, stop, reference) in periods.items():
        rise = timing.first_rise(time, ready, supply / 2, start)
        if rise is None or start + rise > stop:
            failures.append(f"READY does not rise after {name}")
            continue
        late = (time >= start + rise) & (time <= stop)
        for _, gate, bias in gates:
            worst_gate = max(worst_gate, float(np.max(np.abs(gate[late] - bias[late]))))
        # outside the band at the period's end: not settled; other errors fail the run
        end = current[(time >= start) & (time <= stop - 10e-9)][-1]
        if abs(end - reference) > BAND:
            failures.append(f"the output does not settle after {name}")
            continue
        settle_s = settle(time, current, start, stop, reference)
        if rise < settle_s:
            failures.append(f"READY rises {rise * 1e6:.3f} us after {name}, before the output "
                            f"settles at {settle_s * 1e6:.3f} us")
            continue
        settled[name] = settle_s * 1e6

    # a figure whose period failed is left out, so its row has no value; the others stand
    result = {
        "rewake_shift_ua": abs(gain_0_second - gain_0_first) * 1e6,
        "gain_15_shift_ua": abs(gain_15_second - gain_15_first) * 1e6,
    }
    if "step_up" in settled and "step_down" in settled:
        result["step_settle_us"] = max(settled["step_up"], settled["step_down"])
    for name in ("rewake", "wake"):
        if name in settled:
            result[f"{name}_settle_us"] = settled[name]
    if not any(reason.startswith("READY does not rise") for reason in failures):
        result["qfg_ready_error_mv"] = worst_gate * 1e3
    return result, failures


def cycle(folder):
    path = folder / "cycle.txt"
    result, failures = figures(read(path), path)
    for name, value in result.items():
        emit(name, value)
    for reason in failures:
        print(f"measure: {path}: {reason}", file=sys.stderr)


def main():
    return run(cycle)


if __name__ == "__main__":
    sys.exit(main())
