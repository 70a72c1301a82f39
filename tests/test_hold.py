import numpy as np
import pytest

from conftest import CASES
from measure import hold
from measure.wrdata import MeasureError

F0 = 1e6
NODES = {"reference": ("xbias.gp", "xbias.vbpq", 0.70), "ccii1": ("xccii1.qfg", "ib1", 0.40),
         "ccii2": ("xcore.xccii2_qfg", "ib2", 0.23),
         "network": ("xcore.xnet_cg", "xcore.xnet_vg", 0.15)}
# a gate returns from its held level with this time constant once the tone stops
RECOVERY = 20e-6


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def uneven_time(stop, points, seed):
    """Uneven steps from 0 to stop, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.5, 1.5, points))
    return (time - time[0]) / (time[-1] - time[0]) * stop


def record(path, shifts=None, peak=300e-6, iq=(20e-6, 18e-6), kicks=None, drop=(), seed=1):
    """A long record: tone, VDDO current and gates. Each gate ramps to its own shift by the
    last periods of the tone, holds it to the tone's end and returns from it afterwards; a kick
    steps it at the start of the tone and decays in 10 us. Columns in `drop` are left out."""
    shifts = shifts or {}
    kicks = kicks or {}
    time = uneven_time(hold.AFTER[1], 70000, seed)
    on = (time >= hold.TONE_ON) & (time < hold.TONE_OFF)
    phase = 2 * np.pi * F0 * (time - hold.TONE_ON)
    load = np.where(on, peak * np.sin(phase), 0.0) + 5e-6
    branch = np.where(time < 0.5 * (hold.TONE_OFF + hold.AFTER[0]), iq[0], iq[1])
    columns = {"time": time, "i(vload)": load, "i(vddo)": -branch}
    ramp = np.clip((time - hold.TONE_ON) / (hold.HELD[0] - hold.TONE_ON), 0, 1)
    ramp = np.where(time < hold.TONE_OFF, ramp,
                    np.exp(-np.maximum(time - hold.TONE_OFF, 0) / RECOVERY))
    decay = np.where(time >= hold.TONE_ON, np.exp(-(time - hold.TONE_ON) / 10e-6), 0.0)
    for name, (gate, bias, level) in NODES.items():
        swing = np.where(on, 0.15 * np.sin(phase), 0.0)
        columns[f"v(xdut.{gate})"] = (level + swing + shifts.get(name, 0.0) * ramp
                                      + kicks.get(name, 0.0) * decay)
        columns[f"v(xdut.{bias})"] = np.full_like(time, level)
    for name in drop:
        del columns[name]
    return write(path, columns)


def tone(path, periods=12, peak=300e-6, harmonics=None, change_db=0.0, offset=0.0, seed=2,
         stop=hold.TONE_OFF):
    """A THD record of the tone's last periods, ending on its last whole period at stop. Every
    harmonic's level moves by change_db each SETTLE_PERIODS periods, as it does while the gates
    recover."""
    harmonics = {3: -45.0, 9: -50.0} if harmonics is None else harmonics
    time = stop - periods / F0 + uneven_time(periods / F0, periods * 300, seed)
    phase = 2 * np.pi * F0 * time
    # the level at the middle of the last window is the nominal one
    middle = stop - 0.5 * hold.SETTLE_PERIODS / F0
    scale = 10 ** (change_db / 20 * (time - middle) / (hold.SETTLE_PERIODS / F0))
    current = offset + peak * np.sin(phase)
    for order, level in harmonics.items():
        current = current + scale * peak * 10 ** (level / 20) * np.sin(order * phase + 0.3)
    return write(path, {"time": time, "i(vload)": current})


def bench_folder(folder, **hold_case):
    tone(folder / "thd.txt", harmonics={3: -45.0, 9: -48.0})
    tone(folder / "thd_dc.txt", harmonics={2: -47.0, 5: -52.0}, offset=160e-6,
         stop=hold.MIXER_END)
    record(folder / "hold.txt", **hold_case)
    return folder


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_known_record(tmp_path):
    path = record(tmp_path / "hold.txt", shifts={"ccii2": -2e-3, "reference": 0.5e-3})
    result = hold.figures(path)
    assert result["iq_out_ua"] == pytest.approx(20.0, abs=0.01)
    assert result["iq_after_ua"] == pytest.approx(18.0, abs=0.01)
    # a fall reads negative
    assert result["iq_change_ua"] == pytest.approx(-2.0, abs=0.01)
    assert result["tone_peak_ua"] == pytest.approx(300.0, rel=2e-3)
    assert result["shift_ccii2_mv"] == pytest.approx(-2.0, abs=0.02)
    assert result["shift_reference_mv"] == pytest.approx(0.5, abs=0.02)
    assert result["shift_ccii1_mv"] == pytest.approx(0.0, abs=0.02)
    assert result["qfg_shift_mv"] == pytest.approx(2.0, abs=0.02)
    assert result["held_ccii2_mv"] == pytest.approx(-2.0, abs=0.02)
    assert result["qfg_held_mv"] == pytest.approx(2.0, abs=0.02)


def test_held_level_is_taken_during_the_tone(tmp_path):
    # the gate returns from its held level once the tone stops, so a window after the tone
    # reads less than the shift
    result = hold.figures(record(tmp_path / "hold.txt", shifts={"ccii1": 2.5e-3}))
    assert result["held_ccii1_mv"] == pytest.approx(2.5, abs=0.02)
    assert result["qfg_held_mv"] == pytest.approx(2.5, abs=0.02)


def test_kick_counts_in_the_worst_shift_but_not_in_the_held_level(tmp_path):
    result = hold.figures(record(tmp_path / "hold.txt", shifts={"ccii2": 1e-3},
                                 kicks={"ccii2": -12e-3}))
    # the first period's mean holds most of the kick
    assert result["shift_ccii2_mv"] < -9.0
    assert result["held_ccii2_mv"] == pytest.approx(1.0, abs=0.02)
    assert result["qfg_held_mv"] == pytest.approx(1.0, abs=0.02)


def test_factor_of_two_in_a_shift_is_seen(tmp_path):
    small = hold.figures(record(tmp_path / "a.txt", shifts={"ccii1": 1e-3}))
    large = hold.figures(record(tmp_path / "b.txt", shifts={"ccii1": 2e-3}))
    assert large["shift_ccii1_mv"] / small["shift_ccii1_mv"] == pytest.approx(2.0, rel=0.02)
    assert large["held_ccii1_mv"] / small["held_ccii1_mv"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("first, second", [("ccii2", "reference"), ("reference", "ccii2")])
def test_worst_gate_in_either_order(tmp_path, first, second):
    result = hold.figures(record(tmp_path / "hold.txt", shifts={first: -3e-3, second: 1e-3}))
    assert result["qfg_shift_mv"] == pytest.approx(3.0, abs=0.02)
    assert result[f"shift_{first}_mv"] == pytest.approx(-3.0, abs=0.02)
    assert result[f"shift_{second}_mv"] == pytest.approx(1.0, abs=0.02)
    assert result["qfg_held_mv"] == pytest.approx(3.0, abs=0.02)


def test_rising_quiescent_reads_positive(tmp_path):
    result = hold.figures(record(tmp_path / "hold.txt", iq=(20e-6, 23e-6)))
    assert result["iq_change_ua"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("peak", [280e-6, 290.5e-6, 309.5e-6])
def test_wrong_tone_gives_no_figure(tmp_path, peak):
    # 3.2% off is out of the 2% tolerance, and out of twice that tolerance less a margin
    with pytest.raises(MeasureError):
        hold.figures(record(tmp_path / "hold.txt", peak=peak))


@pytest.mark.parametrize("peak", [295e-6, 305e-6])
def test_tone_within_its_tolerance_gives_figures(tmp_path, peak):
    result = hold.figures(record(tmp_path / "hold.txt", peak=peak))
    assert result["tone_peak_ua"] == pytest.approx(peak * 1e6, rel=2e-3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        hold.figures(tmp_path / "hold.txt")


@pytest.mark.parametrize("column", ["v(xdut.xcore.xccii2_qfg)", "i(vddo)", "i(vload)"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(MeasureError):
        hold.figures(record(tmp_path / "hold.txt", drop=[column]))


@pytest.mark.parametrize("name", ["hold_garbled.txt", "hold_short.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(MeasureError):
        hold.figures(CASES / name)


def test_settled_record_gives_its_change(tmp_path):
    for change in (0.02, -0.02):
        path = tone(tmp_path / "thd.txt", change_db=change)
        assert hold.settling(path, hold.TONE_OFF) == pytest.approx(change, abs=0.004)


@pytest.mark.parametrize("change", [0.045, -0.045, 0.5])
def test_unsettled_record_fails(tmp_path, change):
    # 0.045 dB is over the 0.03 dB tolerance, and under twice that tolerance
    with pytest.raises(MeasureError):
        hold.settling(tone(tmp_path / "thd.txt", change_db=change), hold.TONE_OFF)


def test_record_shorter_than_two_windows_fails(tmp_path):
    with pytest.raises(MeasureError):
        hold.settling(tone(tmp_path / "thd.txt", periods=7), hold.TONE_OFF)


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path, shifts={"ccii2": -2e-3})))
    assert hold.main() == 0
    figures = printed(capsys)
    expected = 10 * np.log10(10 ** -4.5 + 10 ** -4.8)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.1)
    assert figures["hd2_dc_db"] == pytest.approx(-47.0, abs=0.1)
    assert figures["thd_dc_db"] == pytest.approx(10 * np.log10(10 ** -4.7 + 10 ** -5.2), abs=0.1)
    assert figures["peak_ua"] == pytest.approx(300.0, rel=2e-3)
    assert figures["qfg_held_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["iq_out_ua"] == pytest.approx(20.0, abs=0.01)
    assert figures["thd_settle_db"] == pytest.approx(0.0, abs=0.003)


@pytest.mark.parametrize("name", ["thd.txt", "thd_dc.txt", "hold.txt"])
def test_bench_with_a_missing_record_fails(tmp_path, monkeypatch, capsys, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path)))
    (tmp_path / name).unlink()
    assert hold.main() != 0


def test_bench_with_unsettled_mixer_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path)))
    tone(tmp_path / "thd_dc.txt", harmonics={2: -47.0}, offset=160e-6, change_db=0.2,
         stop=hold.MIXER_END)
    assert hold.main() != 0


@pytest.mark.parametrize("stop", [hold.TONE_OFF - 0.5e-6, hold.TONE_OFF + 1e-6])
def test_record_that_does_not_end_with_the_tone_fails(tmp_path, stop):
    with pytest.raises(MeasureError):
        hold.settling(tone(tmp_path / "thd.txt", stop=stop), hold.TONE_OFF)
