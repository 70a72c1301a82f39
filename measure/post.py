"""Figures of the benches, from the files that their decks write in the run folder.

Run after a deck as `python3 -m measure.post BENCH`; prints `name = value` lines. Any file that is
missing or garbled, or a figure that cannot be taken, ends the run with a non-zero exit.
"""
import math
import os
import pathlib
import re
import sys

import numpy as np

from . import response, spectrum, timing
from .wrdata import MeasureError, read, vector

TONE_HZ = 1e6
GAIN_AT_HZ = 1e5
# input tone of the system bench: 300 uA at the output at n = 15
SYSTEM_TONE_A = 18.75e-6
# output peak of the THD runs, and how far the fundamental may be from it
THD_PEAK_A = 300e-6
THD_PEAK_TOLERANCE = 0.02
# a quasi-floating gate further than this from its bias level voids an operating point
QFG_OP_LIMIT_V = 5e-3
# CCII2 follows Z1 with a few mV of offset; a larger gap means the outer loop has railed
FOLLOWER_LIMIT_V = 50e-3
# the output at the end of the settling window against the active point taken later
ACTIVE_AGREEMENT_A = 1e-6
SETTLE_BAND_A = 3e-6
# the settling window ends 5.5 us after PD falls; the active point is the mean over the last
# microsecond before the tone (system) or the record's end (startup), the decks' own times
SYSTEM_SETTLE_END = 6e-6
SYSTEM_ACTIVE = (11.5e-6, 12.5e-6)
STARTUP_SETTLE_END = 8.5e-6
STARTUP_ACTIVE = (11e-6, 12e-6)
# the one list of quasi-floating gates and their bias levels, which the decks include
QFG_LIST = pathlib.Path(__file__).resolve().parent.parent / "benches" / "qfg_nodes.inc"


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


def qfg_pairs(path=QFG_LIST):
    """(gate, bias) names below the macro's analog part, in the order of the benches' list."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    lines = [line for line in text.splitlines() if line.strip().startswith("set qfg_nodes")]
    if len(lines) != 1:
        raise MeasureError(f"{path}: no single qfg_nodes list")
    names = re.findall(r"v\(\{\$top\}\.([\w.]+)\)", lines[0])
    if not names or len(names) % 2:
        raise MeasureError(f"{path}: the list does not hold gate and bias pairs")
    # each gate and each bias level once: a name twice is a pair copied instead of written
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MeasureError(f"{path}: {', '.join(twice)} named twice in the list")
    return list(zip(names[0::2], names[1::2]))


def read_printed(path):
    """{name: value} from ngspice's print of scalar vectors, one `name = value` a line."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path}: empty")
    values = {}
    for number, line in enumerate(lines, start=1):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a printed value")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value not finite")
        name = match.group(1).lower()
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        values[name] = value
    return values


def node(values, suffix, path):
    """The one vector whose name is suffix or whose hierarchical name ends in it."""
    names = [name for name in values if name.endswith(f".{suffix})") or name == f"v({suffix})"]
    if len(names) != 1:
        raise MeasureError(f"{path}: node {suffix} found {len(names)} times")
    return values[names[0]]


def operating_point(path):
    """Worst distance of a quasi-floating gate from its bias at an operating point, in V.

    Fails where a gate is off by more than QFG_OP_LIMIT_V or where CCII2 does not follow Z1,
    since every small-signal figure taken there would be wrong.
    """
    values = read_printed(path)
    errors = [(abs(node(values, gate, path) - node(values, bias, path)), gate)
              for gate, bias in qfg_pairs()]
    worst, gate = max(errors)
    if worst > QFG_OP_LIMIT_V:
        raise MeasureError(f"{path}: {gate} is {worst * 1e3:.3g} mV from its bias level")
    gap = node(values, "z1", path) - node(values, "x2", path)
    if abs(gap) > FOLLOWER_LIMIT_V:
        raise MeasureError(f"{path}: Z1 is {gap * 1e3:.3g} mV from X2; CCII2 does not follow")
    return worst


def ac(folder):
    emit("qfg_op_error_mv", operating_point(folder / "ac_op.txt") * 1e3)
    path = folder / "ac.txt"
    data = read(path)
    frequency = data["frequency"]
    gain = output_current(data, path)
    emit("gain_db", response.gain_db_at(frequency, gain, GAIN_AT_HZ))
    emit("bw_mhz", response.bandwidth(frequency, gain, GAIN_AT_HZ) / 1e6)


def gain(folder):
    errors = []
    bandwidths = []
    qfg_worst = 0.0
    for end in ("top", "low"):
        for code in range(16):
            qfg_worst = max(qfg_worst, operating_point(
                folder / f"gain_op_{1 if end == 'top' else 0}_{code}.txt"))
            path = folder / f"gain_{1 if end == 'top' else 0}_{code}.txt"
            data = read(path)
            frequency = data["frequency"]
            current = output_current(data, path)
            error = response.gain_db_at(frequency, current, GAIN_AT_HZ) - 20 * math.log10(1 + code)
            errors.append(error)
            if end == "top":
                bandwidths.append(response.bandwidth(frequency, current, GAIN_AT_HZ))
            elif code == 15:
                bandwidth_low = response.bandwidth(frequency, current, GAIN_AT_HZ)
    worst_error, index = response.worst(errors)
    emit("gain_error_db", abs(worst_error))
    print(f"# worst gain error {worst_error:+.4f} dB at n = {index % 16}, "
          f"VR {'top' if index < 16 else 'low'}")
    emit("bw_ratio", max(bandwidths) / min(bandwidths))
    emit("bw_min_mhz", min(bandwidths) / 1e6)
    emit("bw_max_mhz", max(bandwidths) / 1e6)
    # the tuning range: the n = 15 bandwidth at the low end of VR over that at the top
    emit("bw_tuning", bandwidth_low / bandwidths[15])
    print(f"# worst quasi-floating gate at the 32 operating points {qfg_worst * 1e3:.3g} mV")


def thd(folder):
    for name, label in (("thd.txt", "thd_db"), ("thd_dc.txt", "thd_dc_db")):
        path = folder / name
        data = read(path)
        current = output_current(data, path)
        result = spectrum.distortion(data["time"], current, TONE_HZ, periods=4)
        peak = result["fundamental"]
        emit(label.replace("thd_", "peak_").replace("_db", "_ua"), peak * 1e6)
        # THD is only the specification's at the specification's output peak
        if abs(peak / THD_PEAK_A - 1) > THD_PEAK_TOLERANCE:
            raise MeasureError(f"{path}: the fundamental is {peak * 1e6:.4g} uA, not within "
                               f"{THD_PEAK_TOLERANCE:.0%} of {THD_PEAK_A * 1e6:.0f} uA")
        emit(label, result["thd_db"])
        emit(label.replace("thd", "hd2"), result["hd2_db"])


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


def qfg_columns(vectors, path):
    return [(gate, node(vectors, gate, path), node(vectors, bias, path))
            for gate, bias in qfg_pairs()]


def falling_edge(time, signal, threshold):
    edge = timing.first_rise(time, -signal, -threshold, time[0])
    if edge is None:
        raise MeasureError("PD never falls")
    return time[0] + edge


def wake(folder, name, settle_end, active, tone_start=None):
    """Wake-up figures: settling against the active point, READY, and the gates at READY.

    The settling window ends at settle_end, and the active point is the mean over the later
    window active, which the settling window's own end cannot drag along.
    """
    path = folder / name
    data = read(path)
    time = data["time"]
    current = output_current(data, path)
    supply = vector(data, "v(vdd)", path)[-1]
    pd_fall = falling_edge(time, vector(data, "v(pd)", path), supply / 2)
    ready = timing.first_rise(time, vector(data, "v(ready)", path), supply / 2, pd_fall)

    # a drift over the record shows as the end of the settling window away from the later
    # active point
    if settle_end + 0.5e-6 > active[0]:
        raise MeasureError("the active point must be taken after the settling window")
    reference = timing.mean_over(time, current, *active)
    emit("active_ua", reference * 1e6)
    last = timing.mean_over(time, current, settle_end - 0.5e-6, settle_end)
    emit("settle_end_ua", last * 1e6)
    window = time <= settle_end

    failed = []
    if abs(last - reference) > ACTIVE_AGREEMENT_A:
        failed.append(f"the output at {settle_end * 1e6:.3g} us is {(last - reference) * 1e6:+.3g} "
                      f"uA from the active point at {active[0] * 1e6:.3g} to {active[1] * 1e6:.3g} us")
    # an output outside the band at the window's end has not settled; any other error of the
    # settling routine is a fault of the record and fails the run
    settle = None
    if abs(current[window][-1] - reference) > SETTLE_BAND_A:
        failed.append(f"the output does not settle by {settle_end * 1e6:.3g} us")
    else:
        settle = timing.settle_time(time[window], current[window], reference, SETTLE_BAND_A,
                                    pd_fall)
    if ready is None:
        failed.append("READY never rises")
    else:
        emit("ready_us", ready * 1e6)
        late = (time >= pd_fall + ready) & (time <= active[1])
        worst = max(float(np.max(np.abs(gate_v[late] - bias_v[late])))
                    for _, gate_v, bias_v in qfg_columns(data, path))
        emit("qfg_ready_error_mv", worst * 1e3)
        if settle is not None and ready < settle:
            failed.append(f"READY rises at {ready * 1e6:.3f} us, before the output settles "
                          f"at {settle * 1e6:.3f} us")
    # an unsettled output leaves settle_us out, so its row has no value and fails; the other
    # figures of the run stand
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


def system(folder):
    wake(folder, "system.txt", SYSTEM_SETTLE_END, SYSTEM_ACTIVE, tone_start=SYSTEM_ACTIVE[1])


def startup(folder):
    wake(folder, "startup.txt", STARTUP_SETTLE_END, STARTUP_ACTIVE)


def noise(folder):
    operating_point(folder / "noise_op.txt")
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
    return run(benches[argv[0]])


def run(measure):
    """Measure the run folder; a figure that cannot be taken ends with exit status 1."""
    try:
        measure(run_folder())
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
