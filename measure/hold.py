"""Figures of the hold bench: quasi-floating gates and output quiescent over a long tone.

Run after benches/hold.sp as `python3 -m measure.hold`; prints `name = value` lines and ends
with a non-zero exit on a missing or garbled file or a figure that cannot be taken.
"""
import sys

import numpy as np

from . import spectrum
from .post import emit, node, qfg_pairs, run
from .wrdata import MeasureError, read, vector

TONE_HZ = 1e6
TONE_ON = 30e-6
TONE_OFF = 230e-6
PEAK_A = 300e-6
PEAK_TOLERANCE = 0.02
THD_PERIODS = 10
HARMONICS = 15
# windows: before the tone, the last periods of the tone, and after the tone once each gate
# has recovered the step of its driven plate's mean (time constants of 10 to 40 us)
BEFORE = (25e-6, 30e-6)
HELD = (210e-6, 230e-6)
AFTER = (320e-6, 330e-6)
# short names of the gates of the benches' one list, for the printed figures
QFG_LABELS = {"xbias.gp": "reference", "xccii1.qfg": "ccii1", "xcore.xccii2_qfg": "ccii2",
              "xcore.xnet_cg": "network"}


def window_mean(time, signal, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"record {time[0]:.3g} to {time[-1]:.3g} s misses {start:.3g} to {stop:.3g} s")
    grid = np.linspace(start, stop, 1001)
    return float(np.mean(np.interp(grid, time, signal)))


def thd(time, current):
    """THD over harmonics 2 to 15 of the last whole periods before the tone stops."""
    keep = time < TONE_OFF
    end = np.interp(TONE_OFF, time, current)
    time = np.append(time[keep], TONE_OFF)
    current = np.append(current[keep], end)
    result = spectrum.distortion(time, current, TONE_HZ, THD_PERIODS, count=HARMONICS)
    fundamental = result["fundamental"]
    if abs(fundamental - PEAK_A) > PEAK_TOLERANCE * PEAK_A:
        raise MeasureError(f"fundamental {fundamental * 1e6:.1f} uA, not within "
                           f"{PEAK_TOLERANCE:.0%} of {PEAK_A * 1e6:.0f} uA")
    return float(result["thd_db"]), fundamental


def gate_shift(time, difference):
    """Worst distance of the period means from the level before the tone, signed, in V.

    It includes the step that every quasi-floating gate takes through its battery when the
    mean of the driven plate moves at the start and the stop of the tone."""
    before = window_mean(time, difference, *BEFORE)
    periods = int(round((time[-1] - TONE_ON) * TONE_HZ))
    if periods < 1:
        raise MeasureError("record ends before the tone")
    means = np.array([window_mean(time, difference, TONE_ON + k / TONE_HZ,
                                  TONE_ON + (k + 1) / TONE_HZ)
                      for k in range(periods) if TONE_ON + (k + 1) / TONE_HZ <= time[-1]])
    shifts = means - before
    return float(shifts[np.argmax(np.abs(shifts))])


def figures(path):
    """Every figure of the record at `path`, in uA, dB and mV."""
    data = read(path)
    time = data["time"]
    if time[0] > BEFORE[0] or time[-1] < AFTER[1]:
        raise MeasureError(f"{path}: record does not span {BEFORE[0]:.3g} to {AFTER[1]:.3g} s")
    # the VDDO source's current flows into its positive pin, so the branch current is minus it
    branch = -vector(data, "i(vddo)", path)
    before = window_mean(time, branch, *BEFORE)
    after = window_mean(time, branch, *AFTER)
    result = {"iq_before_ua": before * 1e6, "iq_after_ua": after * 1e6,
              "iq_change_ua": (after - before) * 1e6}
    thd_db, fundamental = thd(time, vector(data, "i(vload)", path))
    result["thd_db"] = thd_db
    result["peak_ua"] = fundamental * 1e6
    worst = held_worst = 0.0
    for gate, bias in qfg_pairs():
        name = QFG_LABELS.get(gate, gate.replace(".", "_"))
        difference = node(data, gate, path) - node(data, bias, path)
        shift = gate_shift(time, difference)
        held = window_mean(time, difference, *HELD) - window_mean(time, difference, *BEFORE)
        result[f"shift_{name}_mv"] = shift * 1e3
        result[f"held_{name}_mv"] = held * 1e3
        worst = max(worst, abs(shift))
        held_worst = max(held_worst, abs(held))
    result["qfg_shift_mv"] = worst * 1e3
    result["qfg_held_mv"] = held_worst * 1e3
    return result


def hold(folder):
    for name, value in figures(folder / "hold.txt").items():
        emit(name, value)


def main():
    return run(hold)


if __name__ == "__main__":
    sys.exit(main())
