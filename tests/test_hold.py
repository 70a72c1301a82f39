import numpy as np
import pytest

from conftest import CASES
from measure import hold
from measure.wrdata import MeasureError

F0 = 1e6
NODES = {"reference": ("xbias.gp", "xbias.vbpq", 0.70), "ccii1": ("xccii1.qfg", "ib1", 0.40),
         "ccii2": ("xcore.xccii2_qfg", "ib2", 0.23),
         "network": ("xcore.xnet_cg", "xcore.xnet_vg", 0.15)}


def record(path, shifts=None, peak=300e-6, harmonics=None, iq=(20e-6, 18e-6), kicks=None,
           seed=1):
    """A hold record: tone, VDDO current and gates, each gate ramping to its own shift."""
    shifts = shifts or {}
    kicks = kicks or {}
    harmonics = harmonics or {}
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, 70000)
    time = np.cumsum(steps)
    time = (time - time[0]) / (time[-1] - time[0]) * hold.AFTER[1]
    on = (time >= hold.TONE_ON) & (time < hold.TONE_OFF)
    phase = 2 * np.pi * F0 * (time - hold.TONE_ON)
    tone = peak * np.sin(phase)
    for order, level_db in harmonics.items():
        tone = tone + peak * 10 ** (level_db / 20) * np.sin(order * phase + 0.4)
    load = np.where(on, tone, 0.0) + 5e-6
    branch = np.where(time < 0.5 * (hold.TONE_OFF + hold.AFTER[0]), iq[0], iq[1])
    columns = {"time": time, "i(vload)": load, "i(vddo)": -branch}
    # each gate drifts linearly until the last periods of the tone and stays there; a kick
    # steps it at the start of the tone and decays in 10 us
    ramp = np.clip((time - hold.TONE_ON) / (hold.HELD[0] - hold.TONE_ON), 0, 1)
    decay = np.where(time >= hold.TONE_ON, np.exp(-(time - hold.TONE_ON) / 10e-6), 0.0)
    for name, (gate, bias, level) in NODES.items():
        swing = np.where(on, 0.15 * np.sin(phase), 0.0)
        columns[f"v(xdut.{gate})"] = (level + swing + shifts.get(name, 0.0) * ramp
                                      + kicks.get(name, 0.0) * decay)
        columns[f"v(xdut.{bias})"] = np.full_like(time, level)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def test_known_record(tmp_path):
    path = record(tmp_path / "hold.txt", shifts={"ccii2": -2e-3, "reference": 0.5e-3},
                  harmonics={3: -46.0, 9: -46.0})
    result = hold.figures(path)
    assert result["iq_before_ua"] == pytest.approx(20.0, abs=0.01)
    assert result["iq_after_ua"] == pytest.approx(18.0, abs=0.01)
    # a fall reads negative
    assert result["iq_change_ua"] == pytest.approx(-2.0, abs=0.01)
    assert result["peak_ua"] == pytest.approx(300.0, rel=2e-3)
    # the ninth harmonic counts as much as the third: 3 dB above either alone
    assert result["thd_db"] == pytest.approx(-46.0 + 10 * np.log10(2), abs=0.1)
    assert result["shift_ccii2_mv"] == pytest.approx(-2.0, abs=0.02)
    assert result["shift_reference_mv"] == pytest.approx(0.5, abs=0.02)
    assert result["shift_ccii1_mv"] == pytest.approx(0.0, abs=0.02)
    assert result["qfg_shift_mv"] == pytest.approx(2.0, abs=0.02)
    assert result["held_ccii2_mv"] == pytest.approx(-2.0, abs=0.02)
    assert result["qfg_held_mv"] == pytest.approx(2.0, abs=0.02)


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


def test_wrong_tone_gives_no_figure(tmp_path):
    with pytest.raises(MeasureError):
        hold.figures(record(tmp_path / "hold.txt", peak=280e-6))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        hold.figures(tmp_path / "hold.txt")


def test_missing_gate_fails(tmp_path):
    path = record(tmp_path / "hold.txt")
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(xdut.xcore.xccii2_qfg)")
    trimmed = [" ".join(field for index, field in enumerate(line.split()) if index != column)
               for line in lines]
    path.write_text("\n".join(trimmed) + "\n")
    with pytest.raises(MeasureError):
        hold.figures(path)


@pytest.mark.parametrize("name", ["hold_garbled.txt", "hold_short.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(MeasureError):
        hold.figures(CASES / name)
