"""Figures of the benches, from the files that their decks write in the run folder.

Run after a deck as `python3 -m measure.post BENCH`; prints `name = value` lines. Any file that is
missing or garbled, or a figure that cannot be taken, ends the run with a non-zero exit.
"""
import math
import os
import pathlib
import sys

import numpy as np

from . import response, spectrum, timing
from .wrdata import MeasureError, read, vector

TONE_HZ = 1e6
GAIN_AT_HZ = 1e5
# input tone of the system bench: 300 uA at the output at n = 15
SYSTEM_TONE_A = 18.75e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def output_current(vectors, path):
    # Vload reads the current into IOUT
    return vector(vectors, "i(vload)", path)


def ac(folder):
    path = folder / "ac.txt"
    data = read(path)
    frequency = data["frequency"]
    gain = output_current(data, path)
    emit("gain_db", response.gain_db_at(frequency, gain, GAIN_AT_HZ))
    emit("bw_mhz", response.bandwidth(frequency, gain, GAIN_AT_HZ) / 1e6)


def gain(folder):
    errors = []
    bandwidths = []
    for end in ("top", "low"):
        for code in range(16):
            path = folder / f"gain_{1 if end == 'top' else 0}_{code}.txt"
            data = read(path)
            frequency = data["frequency"]
            current = output_current(data, path)
            error = response.gain_db_at(frequency, current, GAIN_AT_HZ) - 20 * math.log10(1 + code)
            errors.append(error)
            if end == "top":
                bandwidths.append(response.bandwidth(frequency, current, GAIN_AT_HZ))
    worst_error, index = response.worst(errors)
    emit("gain_error_db", abs(worst_error))
    print(f"# worst gain error {worst_error:+.4f} dB at n = {index % 16}, "
          f"VR {'top' if index < 16 else 'low'}")
    emit("bw_ratio", max(bandwidths) / min(bandwidths))
    emit("bw_min_mhz", min(bandwidths) / 1e6)
    emit("bw_max_mhz", max(bandwidths) / 1e6)


def thd(folder):
    for name, label in (("thd.txt", "thd_db"), ("thd_dc.txt", "thd_dc_db")):
        path = folder / name
        data = read(path)
        current = output_current(data, path)
        result = spectrum.distortion(data["time"], current, TONE_HZ, periods=4)
        emit(label, result["thd_db"])
        emit(label.replace("thd", "hd2"), result["hd2_db"])
        emit(label.replace("thd_", "peak_").replace("_db", "_ua"), result["fundamental"] * 1e6)


LOOPS = {1: "pm_outer_deg", 2: "pm_ccii1_deg", 3: "pm_ccii2_deg", 4: "pm_reference_deg"}


def loop_margin(folder, probe, code, case=""):
    runs = []
    for mode in (0, 1):
        path = folder / f"loop_{probe}_{code}{case}_{mode}.txt"
        data = read(path)
        columns = list(data.values())
        if len(columns) != 4:
            raise MeasureError(f"{path}: expected frequency, two voltages and a current")
        runs.append(columns)
    frequency = runs[0][0]
    if not np.array_equal(frequency, runs[1][0]):
        raise MeasureError(f"{folder}: loop {probe}, n = {code}{case}: the two runs differ in frequency")
    # the probe source's current flows from the sensing to the driving side
    loop_gain = response.return_ratio(runs[0][1], runs[0][2], -runs[1][3])
    margin = response.phase_margin(frequency, loop_gain)
    print(f"# loop {probe} ({LOOPS[probe]}), n = {code}{case}: {margin:.2f}")
    return margin


def loop(folder):
    # the rows of the specification: VR at the top
    for probe, name in LOOPS.items():
        emit(name, min(loop_margin(folder, probe, code) for code in (0, 15)))
    # every loop with VR at the low end, and CCII2's follower with CLAMP high (wake-up interval)
    emit("pm_vr_low_deg", min(loop_margin(folder, probe, code, "_low")
                              for probe in LOOPS for code in (0, 15)))
    emit("pm_ccii2_clamp_deg", min(loop_margin(folder, 3, code, "_clamp") for code in (0, 15)))


# quasi-floating gates and their bias levels, by the ends of their hierarchical names
QFG_PAIRS = (("xbias.gp", "xbias.vbpq"), ("xccii1.qfg", "ib1"), ("xccii2.qfg", "ib2"),
             ("xnet.cg", "xnet.vg"))


def qfg_columns(vectors, path):
    pairs = []
    for gate, bias in QFG_PAIRS:
        found = []
        for suffix in (gate, bias):
            names = [name for name in vectors if name.endswith(f".{suffix})")]
            if len(names) != 1:
                raise MeasureError(f"{path}: quasi-floating gate node {suffix} found {len(names)} times")
            found.append(vectors[names[0]])
        pairs.append((gate, found[0], found[1]))
    return pairs


def falling_edge(time, signal, threshold):
    edge = timing.first_rise(time, -signal, -threshold, time[0])
    if edge is None:
        raise MeasureError("PD never falls")
    return time[0] + edge


def wake(folder, name, active_end, tone_start=None):
    """Wake-up figures: settling against the active point, READY, and the gates at READY."""
    path = folder / name
    data = read(path)
    time = data["time"]
    current = output_current(data, path)
    supply = vector(data, "v(vdd)", path)[-1]
    pd_fall = falling_edge(time, vector(data, "v(pd)", path), supply / 2)
    ready = timing.first_rise(time, vector(data, "v(ready)", path), supply / 2, pd_fall)

    # the active operating point: the last microsecond of the active run
    reference = timing.mean_over(time, current, active_end - 1e-6, active_end)
    emit("active_ua", reference * 1e6)
    window = time <= active_end
    settle = timing.settle_time(time[window], current[window], reference, 3e-6, pd_fall)

    failed = []
    if ready is None:
        failed.append("READY never rises")
    else:
        emit("ready_us", ready * 1e6)
        late = (time >= pd_fall + ready) & window
        worst = max(float(np.max(np.abs(gate_v[late] - bias_v[late])))
                    for _, gate_v, bias_v in qfg_columns(data, path))
        emit("qfg_ready_error_mv", worst * 1e3)
        if ready < settle:
            failed.append(f"READY rises at {ready * 1e6:.3f} us, before the output settles "
                          f"at {settle * 1e6:.3f} us")
    if failed:
        for reason in failed:
            print(f"measure: {reason}; no settle_us", file=sys.stderr)
    else:
        emit("settle_us", settle * 1e6)

    if tone_start is not None:
        # the last four periods; the first of the tone is left to settle
        if time[-1] < tone_start + 5 / TONE_HZ - 1e-9:
            raise MeasureError(f"{path}: the tone runs for less than five periods")
        result = spectrum.distortion(time, current, TONE_HZ, periods=4)
        gain_db = 20 * math.log10(result["fundamental"] / SYSTEM_TONE_A)
        emit("tone_gain_db", gain_db)
        emit("tone_error_db", abs(gain_db - 20 * math.log10(16)))
        emit("tone_thd_db", result["thd_db"])
    if failed:
        raise MeasureError("; ".join(failed))


def system(folder):
    wake(folder, "system.txt", active_end=12.5e-6, tone_start=12.5e-6)


def startup(folder):
    wake(folder, "startup.txt", active_end=12e-6)


def noise(folder):
    path = folder / "noise.txt"
    data = read(path)
    frequency = data["frequency"]
    density = vector(data, "onoise_spectrum", path)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasureError(f"{path}: noise density is not a real, positive spectrum")
    # the output noise voltage across the load, over the load's impedance, is the current
    at = np.interp(np.log10(TONE_HZ), np.log10(frequency), density)
    load = abs(1 / (1 / 500 + 2j * np.pi * TONE_HZ * 0.3e-12))
    emit("noise_pa", at / load * 1e12)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"ac": ac, "gain": gain, "thd": thd, "noise": noise, "system": system,
               "startup": startup, "loop": loop}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m measure.post {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]](run_folder())
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
