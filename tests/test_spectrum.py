import numpy as np
import pytest

from measure.spectrum import distortion
from measure.wrdata import MeasureError

F0 = 1e6


def tone(hd2_db, hd3_db=-80.0, amplitude=300e-6, offset=20e-6, periods=6, seed=1, points=4000,
         more=None):
    # uneven steps, as ngspice writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.cumsum(steps)
    time = (time - time[0]) / (time[-1] - time[0]) * periods / F0
    w = 2 * np.pi * F0
    levels = {2: hd2_db, 3: hd3_db} | (more or {})
    signal = offset + amplitude * np.sin(w * time)
    for order, level in levels.items():
        signal = signal + amplitude * 10 ** (level / 20) * np.sin(order * w * time + 0.3 * order)
    return time, signal


def test_known_hd2_returned():
    result = distortion(*tone(-45.0), F0, periods=4)
    assert result["hd2_db"] == pytest.approx(-45.0, abs=0.1)
    assert result["fundamental"] == pytest.approx(300e-6, rel=2e-3)
    assert result["thd_db"] == pytest.approx(-45.0, abs=0.1)


def test_factor_of_two_is_seen():
    # HD2 twice as large reads 6 dB higher, not the same
    small = distortion(*tone(-50.0), F0, periods=4)["hd2_db"]
    large = distortion(*tone(-50.0 + 20 * np.log10(2)), F0, periods=4)["hd2_db"]
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_hd3_and_thd_combine():
    result = distortion(*tone(-50.0, -46.0), F0, periods=4)
    assert result["hd3_db"] == pytest.approx(-46.0, abs=0.1)
    expected = 20 * np.log10(np.hypot(10 ** (-50 / 20), 10 ** (-46 / 20)))
    assert result["thd_db"] == pytest.approx(expected, abs=0.1)


def test_dc_does_not_enter_thd():
    result = distortion(*tone(-60.0, offset=160e-6), F0, periods=4)
    assert result["thd_db"] == pytest.approx(-60.0, abs=0.2)
    assert result["mean"] == pytest.approx(160e-6, rel=1e-2)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short"])
def test_garbled_waveform_fails(damage):
    time, signal = tone(-45.0)
    if damage == "nan":
        signal[100] = np.nan
    elif damage == "backwards":
        time[200], time[201] = time[201], time[200]
    else:
        time, signal = time[:500], signal[:500]
    with pytest.raises(MeasureError):
        distortion(time, signal, F0, periods=4)


def test_seventh_harmonic_counts():
    # a routine that stops at the fifth harmonic reads about -80 dB here
    result = distortion(*tone(-90.0, -90.0, more={7: -42.0}), F0, periods=4)
    assert result["thd_db"] == pytest.approx(-42.0, abs=0.1)


def test_fifteenth_harmonic_counts_and_sixteenth_does_not():
    result = distortion(*tone(-90.0, -90.0, more={15: -45.0}), F0, periods=4)
    assert result["thd_db"] == pytest.approx(-45.0, abs=0.2)
    result = distortion(*tone(-90.0, -90.0, more={16: -45.0}), F0, periods=4)
    assert result["thd_db"] < -80.0


def test_coarse_steps_fail():
    # 600 points over six periods: 10 ns steps cannot resolve 15 MHz
    with pytest.raises(MeasureError):
        distortion(*tone(-45.0, points=600), F0, periods=4)


def test_drifting_record_fails():
    time, signal = tone(-45.0)
    # the quiescent level creeps by 3 uA over the record, 1% of the fundamental
    signal = signal + 3e-6 * time / time[-1]
    with pytest.raises(MeasureError):
        distortion(time, signal, F0, periods=4)


def creep(share):
    """A tone whose level creeps so that the window's last period stands `share` of the
    fundamental from its first, three periods earlier."""
    time, signal = tone(-45.0)
    return time, signal + share * 300e-6 * time / 3e-6


def test_drift_over_the_tolerance_fails():
    # 0.3% is over the 0.2% tolerance and under twice that tolerance
    with pytest.raises(MeasureError):
        distortion(*creep(3e-3), F0, periods=4)


def test_drift_under_the_tolerance_passes():
    assert distortion(*creep(1e-3), F0, periods=4)["hd2_db"] == pytest.approx(-45.0, abs=0.2)


@pytest.mark.parametrize("periods", [3.5, 1])
def test_window_of_whole_periods_only(periods):
    with pytest.raises(MeasureError):
        distortion(*tone(-45.0), F0, periods=periods)
