import numpy as np
import pytest

from measure.timing import first_rise, mean_over, settle_time
from measure.wrdata import MeasureError


def exponential(start=0.5e-6, tau=0.2e-6, step=50e-6, stop=12e-6):
    time = np.linspace(0, stop, 24001)
    signal = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_settle_time_of_an_exponential():
    time, signal = exponential()
    expected = 0.2e-6 * np.log(50 / 3)
    assert settle_time(time, signal, 50e-6, 3e-6, 0.5e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_counts_from_the_start_given():
    time, signal = exponential(start=1.5e-6)
    expected = 0.2e-6 * np.log(50 / 3)
    assert settle_time(time, signal, 50e-6, 3e-6, 1.5e-6) == pytest.approx(expected, rel=0.01)


def test_falling_step_settles_alike():
    time, signal = exponential(step=-50e-6)
    expected = 0.2e-6 * np.log(50 / 3)
    assert settle_time(time, signal, -50e-6, 3e-6, 0.5e-6) == pytest.approx(expected, rel=0.01)


def test_unsettled_record_fails():
    time, signal = exponential(tau=20e-6)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 50e-6, 3e-6, 0.5e-6)


def test_mean_over_window():
    time = np.linspace(0, 1, 101)
    assert mean_over(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5, rel=1e-6)
    with pytest.raises(MeasureError):
        mean_over(time, time, 0.5, 1.5)


def test_first_rise_and_its_absence():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.where(time > 0.4e-6, 1.2, 0.0)
    assert first_rise(time, signal, 0.6, 0.1e-6) == pytest.approx(0.3e-6, abs=2e-9)
    assert first_rise(time, np.zeros_like(time), 0.6, 0.0) is None
