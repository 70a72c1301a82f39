"""Figures of the thd bench: THD of its two records, and over its long tone the quasi-floating
gates' held levels and the output quiescent before and after the tone.

Run after benches/thd.sp as `python3 -m measure.hold`; prints `name = value` lines and ends
with a non-zero exit on a missing or garbled file or a figure that cannot be taken.
"""
import sys

import numpy as np

from . import spectrum
from .post import emit, node, qfg_pairs, run, thd
from .wrdata import MeasureError, read, vector

TONE_HZ = 1e6
# the long record: the tone starts at TONE_ON and stops after 110 whole periods
TONE_ON = 30e-6
TONE_OFF = 140e-6
# the record with the mixer DC ends after 30 whole periods of tone from 2 us
MIXER_END = 32e-6
PEAK_A = 300e-6
PEAK_TOLERANCE = 0.02
# windows: before the tone, the last 20 periods of the tone, and 90 to 100 us after the tone,
# once each gate has recovered the step of its driven plate's mean (time constants of 10 to 40 us)
BEFORE = (25e-6, 30e-6)
HELD = (120e-6, 140e-6)
AFTER = (230e-6, 240e-6)
# a THD record has settled when the THD of its last periods and of as many periods just before
# agree within SETTLED_DB: a gate still recovering its step with a time constant of 30 us moves
# THD by about an eighth of its remaining error from one window to the next
SETTLE_PERIODS = 4
SETTLED_DB = 0.03
# short names of the gates of the benches' one list, for the printed figures
QFG_LABELS = {"xbias.gp": "reference", "xccii1.qfg": "ccii1", "xcore.xccii2_qfg": "ccii2",
              "xcore.xnet_cg": "network"}


def window_mean(time, signal, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"record {time[0]:.3g} to {time[-1]:.3g} s misses {start:.3g} to {stop:.3g} s")
    grid = np.linspace(start, stop, 1001)
    return float(np.mean(np.interp(grid, time, signal)))


def tone_peak(time, current):
    """The fundamental over the tone's last 20 periods; fails off the specification's peak."""
    keep = time < TONE_OFF
    end = np.interp(TONE_OFF, time, current)
    time = np.append(time[keep], TONE_OFF)
    current = np.append(current[keep], end)
    amplitudes, _ = spectrum.harmonics(time, current, TONE_HZ, int(round(
        (HELD[1] - HELD[0]) * TONE_HZ)))
    fundamental = float(amplitudes[0])
    if abs(fundamental - PEAK_A) > PEAK_TOLERANCE * PEAK_A:
        raise MeasureError(f"fundamental {fundamental * 1e6:.1f} uA, not within "
                           f"{PEAK_TOLERANCE:.0%} of {PEAK_A * 1e6:.0f} uA")
    return fundamental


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
    """Every figure of the long record at `path`, in uA and mV."""
    data = read(path)
    time = data["time"]
    if time[0] > BEFORE[0] or time[-1] < AFTER[1]:
        raise MeasureError(f"{path}: record does not span {BEFORE[0]:.3g} to {AFTER[1]:.3g} s")
    # the VDDO source's current flows into its positive pin, so the branch current is minus it
    branch = -vector(data, "i(vddo)", path)
    before = window_mean(time, branch, *BEFORE)
    after = window_mean(time, branch, *AFTER)
    # the quiescent before the tone is the specification's output-branch quiescent
    result = {"iq_out_ua": before * 1e6, "iq_after_ua": after * 1e6,
              "iq_change_ua": (after - before) * 1e6}
    result["tone_peak_ua"] = tone_peak(time, vector(data, "i(vload)", path)) * 1e6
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


def settling(path, stop):
    """THD of a record's last SETTLE_PERIODS periods less THD of as many periods before, in dB.

    The record must end at `stop`, on the tone's last whole period, where the THD routine reads
    it; a change over SETTLED_DB means that the gates have not settled under the tone."""
    data = read(path)
    time = data["time"]
    if abs(time[-1] - stop) > 1e-12:
        raise MeasureError(f"{path}: record ends at {time[-1]:.6g} s, not on the tone's last "
                           f"period at {stop:.6g} s")
    current = vector(data, "i(vload)", path)
    last = spectrum.distortion(time, current, TONE_HZ, SETTLE_PERIODS)["thd_db"]
    end = time[-1] - SETTLE_PERIODS / TONE_HZ
    keep = time < end
    earlier = spectrum.distortion(np.append(time[keep], end),
                                  np.append(current[keep], np.interp(end, time, current)),
                                  TONE_HZ, SETTLE_PERIODS)["thd_db"]
    change = float(last - earlier)
    if abs(change) > SETTLED_DB:
        raise MeasureError(f"{path}: THD moves by {change:+.3f} dB from one "
                           f"{SETTLE_PERIODS}-period window to the next; the gates have not "
                           "settled under the tone")
    return change


def bench(folder):
    # THD of the long tone and of the tone with the mixer DC, each over its record's last periods
    thd(folder)
    emit("thd_settle_db", settling(folder / "thd.txt", TONE_OFF))
    emit("thd_dc_settle_db", settling(folder / "thd_dc.txt", MIXER_END))
    for name, value in figures(folder / "hold.txt").items():
        emit(name, value)


def main():
    return run(bench)


if __name__ == "__main__":
    sys.exit(main())
