"""Run folders with known answers for the post script, written as the benches write them.

The tests call these writers into a temporary folder, so the cases are made afresh each time
and need no committed copies. Each writer returns the answers that the post script must print.
"""
import math

import numpy as np

from measure import post

TONE_HZ = 1e6
# the benches' hierarchy: the gates below the analog part, as the decks print them
TOP = "xdut"


def write_columns(path, columns):
    """A wrdata file: (name, vector) pairs, complex vectors as two columns of one name."""
    names, table = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    rows = np.column_stack(table)
    lines = [" ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_printed(path, values):
    """ngspice's print of scalars: one `name = value` a line."""
    path.write_text("".join(f"{name} = {value:.7e}\n" for name, value in values.items()))


def op_values(errors_mv=(1.0, 2.0, 3.0, 0.5), follower_mv=-4.0):
    """The gates of the one list, each off its bias by the given mV, and the follower's gap."""
    values = {}
    for (gate, bias), error in zip(post.qfg_pairs(), errors_mv):
        values[f"v({TOP}.{gate})"] = 0.4 + error * 1e-3
        values[f"v({TOP}.{bias})"] = 0.4
    values["v(z1)"] = 0.62 + follower_mv * 1e-3
    values["v(x2)"] = 0.62
    return values


def single_pole(frequency, gain, corner):
    return -gain / (1 + 1j * frequency / corner)


def ac(folder, bandwidth=12e6, gain=16.0, errors_mv=(1.0, 2.0, 3.0, 0.5), follower_mv=-4.0):
    frequency = np.logspace(4, 9, 201)
    write_columns(folder / "ac.txt", [("frequency", frequency),
                                      ("i(vload)", single_pole(frequency, gain, bandwidth))])
    write_printed(folder / "ac_op.txt", op_values(errors_mv, follower_mv))
    return {"bw_mhz": bandwidth / 1e6, "gain_db": 20 * math.log10(gain),
            "qfg_op_error_mv": max(errors_mv)}


def gain(folder, errors_db=None, bandwidths=None, op_errors_mv=None):
    """32 runs: VR at the top (file gain_1_N) and at the low end (gain_0_N)."""
    errors_db = np.zeros(32) if errors_db is None else np.asarray(errors_db, dtype=float)
    bandwidths = np.full(16, 12e6) if bandwidths is None else np.asarray(bandwidths)
    frequency = np.logspace(4, np.log10(5e8), 95)
    for index in range(32):
        top, code = (1, index) if index < 16 else (0, index - 16)
        corner = bandwidths[code] if top else 3e6
        # exact at 100 kHz, where the gain is taken
        magnitude = (1 + code) * 10 ** (errors_db[index] / 20) * abs(1 + 1j * 1e5 / corner)
        write_columns(folder / f"gain_{top}_{code}.txt",
                      [("frequency", frequency),
                       ("i(vload)", single_pole(frequency, magnitude, corner))])
        errors = (1.0, 1.0, 1.0, 1.0) if op_errors_mv is None else op_errors_mv[index]
        write_printed(folder / f"gain_op_{top}_{code}.txt", op_values(errors))
    return {"gain_error_db": float(np.max(np.abs(errors_db))),
            "bw_ratio": float(np.max(bandwidths) / np.min(bandwidths)),
            "bw_min_mhz": float(np.min(bandwidths)) / 1e6,
            "bw_max_mhz": float(np.max(bandwidths)) / 1e6,
            "bw_tuning": 3e6 / float(bandwidths[15])}


def tone_record(peak, hd_db, offset=0.0, periods=7, step=2e-9, seed=3):
    """An output current with a tone of the given peak and harmonics {order: dB}."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, step, int(periods / TONE_HZ / (0.75 * step)) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= periods / TONE_HZ]
    time[-1] = periods / TONE_HZ
    phase = 2 * np.pi * TONE_HZ * time
    current = offset + peak * np.sin(phase)
    for order, level in hd_db.items():
        current += peak * 10 ** (level / 20) * np.sin(order * phase + 0.2 * order)
    return time, current


def thd(folder, peak=300e-6, peak_dc=300e-6, hd=None, hd_dc=None):
    hd = {2: -50.0, 7: -45.0} if hd is None else hd
    hd_dc = {2: -46.0, 3: -52.0} if hd_dc is None else hd_dc
    for name, level, harmonics, offset in (("thd.txt", peak, hd, 0.0),
                                           ("thd_dc.txt", peak_dc, hd_dc, 160e-6)):
        time, current = tone_record(level, harmonics, offset)
        write_columns(folder / name, [("time", time), ("i(vload)", current)])

    def total(levels):
        return 10 * math.log10(sum(10 ** (level / 10) for level in levels.values()))
    return {"thd_db": total(hd), "thd_dc_db": total(hd_dc), "hd2_db": hd.get(2),
            "hd2_dc_db": hd_dc.get(2), "peak_ua": peak * 1e6, "peak_dc_ua": peak_dc * 1e6}


def wake(folder, name, pd_fall, settle_end, active, settle_after, ready_after,
         reference=160e-6, drift=0.0, late_offset=0.0, tone_start=None, tone_peak=300e-6,
         qfg_mv=(2.0, 4.0, 1.0, 3.0)):
    """A wake-up record: the output rises exponentially from PD falling, so that it enters the
    3 uA band about `reference` settle_after seconds later; READY rises ready_after seconds
    after PD falls.

    drift adds a ramp of that many amperes from PD falling to the end of the active window;
    late_offset steps the output by that much between the settling and the active windows.
    """
    stop = active[1] + (5e-6 if tone_start is not None else 0.0)
    time = np.linspace(0.0, stop, int(stop / 5e-9) + 1)
    tau = settle_after / math.log(reference / 3e-6)
    awake = time >= pd_fall
    current = np.where(awake, reference * (1 - np.exp(-(time - pd_fall) / tau)), 0.0)
    current = current + drift * np.clip((time - pd_fall) / (active[1] - pd_fall), 0, 1)
    current = current + np.where(time > (settle_end + active[0]) / 2, late_offset, 0.0)
    if tone_start is not None:
        after = time >= tone_start
        current = current + np.where(after, tone_peak * np.sin(2 * np.pi * TONE_HZ *
                                                               (time - tone_start)), 0.0)
    supply = np.full_like(time, 1.2)
    pd = np.where(time < pd_fall, 1.2, 0.0)
    ready = np.where(time >= pd_fall + ready_after, 1.2, 0.0)
    columns = [("time", time), ("i(vload)", current), ("v(pd)", pd), ("v(ready)", ready),
               ("v(vdd)", supply)]
    for (gate, bias), error in zip(post.qfg_pairs(), qfg_mv):
        # the gate is off its bias by the error after READY, and further before it
        offset = np.where(time >= pd_fall + ready_after, error, 5 * error) * 1e-3
        columns += [(f"v({TOP}.xanalog.{gate})", 0.4 + offset),
                    (f"v({TOP}.xanalog.{bias})", np.full_like(time, 0.4))]
    write_columns(folder / name, columns)
    return {"settle_us": settle_after * 1e6, "ready_us": ready_after * 1e6,
            "qfg_ready_error_mv": max(qfg_mv), "active_ua": (reference + late_offset) * 1e6}


def noise(folder, density_a=120e-12):
    """Output noise voltage across the load for a flat current density."""
    frequency = np.logspace(4, 8, 21)
    load = np.abs(1 / (1 / 500 + 2j * np.pi * frequency * 0.3e-12))
    write_columns(folder / "noise.txt", [("frequency", frequency),
                                         ("onoise_spectrum", density_a * load)])
    write_printed(folder / "noise_op.txt", op_values())
    return {"noise_pa": density_a * 1e12}


def probe_runs(loop_gain, r_out=2e3, r_in=5e3):
    """Tian's two runs at one break for a driver of gain -a behind r_out into r_in, with a
    chosen so that the loop gain is loop_gain."""
    a = loop_gain * (r_in + r_out) / r_in
    sense_v = 1 / (1 + a + r_out / r_in)
    driver_v = sense_v - 1
    node_v = 1 / (1 / r_in + (a + 1) / r_out)
    through_i = -node_v * (a + 1) / r_out
    # the probe source's own current runs the other way round
    return (driver_v, sense_v, np.zeros_like(sense_v)), (np.zeros_like(sense_v),
                                                         np.zeros_like(sense_v), -through_i)


def two_pole(frequency, crossing, margin_deg, low_pole=1e5):
    """A loop gain of two poles that crosses one at `crossing` with the given phase margin."""
    rest = 180 - margin_deg - math.degrees(math.atan(crossing / low_pole))
    second = crossing / math.tan(math.radians(rest))
    shape = 1 / ((1 + 1j * frequency / low_pole) * (1 + 1j * frequency / second))
    return shape * abs((1 + 1j * crossing / low_pole) * (1 + 1j * crossing / second))


def loop(folder, margins):
    """margins: {(probe, code, case): degrees}, case "" (VR top), "_low" or "_clamp" (probe 3)."""
    frequency = np.logspace(4, np.log10(2e9), 140)
    names = {1: ("v(x2_d)", "v(x2)", "i(vp1)"), 2: ("v(iin)", "v(x1_s)", "i(vp2)"),
             3: ("v(x2_d)", "v(x2_s)", "i(vp3)"), 4: ("v(ref)", "v(ref_s)", "i(vp4)")}
    for (probe, code, case), margin in margins.items():
        runs = probe_runs(two_pole(frequency, 20e6, margin))
        for mode, vectors in enumerate(runs):
            write_columns(folder / f"loop_{probe}_{code}{case}_{mode}.txt",
                          [("frequency", frequency)] +
                          [(name, vector.astype(complex)) for name, vector in
                           zip(names[probe], vectors)])
    known = {post.LOOPS[probe]: min(margin for (p, _, case), margin in margins.items()
                                    if p == probe and case == "")
             for probe in names}
    known["pm_vr_low_deg"] = min(margin for (_, _, case), margin in margins.items()
                                 if case == "_low")
    known["pm_ccii2_clamp_deg"] = min(margin for (_, _, case), margin in margins.items()
                                      if case == "_clamp")
    return known
