import numpy as np
import pytest

from measure.response import bandwidth, gain_db_at, phase_margin, return_ratio, worst
from measure.wrdata import MeasureError

FREQUENCY = np.logspace(4, 9, 501)


def single_pole(gain, corner):
    return gain / (1 + 1j * FREQUENCY / corner)


def test_bandwidth_of_a_single_pole():
    response = single_pole(16.0, 12e6)
    assert bandwidth(FREQUENCY, response, 1e5) == pytest.approx(12e6, rel=0.01)
    assert gain_db_at(FREQUENCY, response, 1e5) == pytest.approx(24.08, abs=0.01)


def test_bandwidth_ignores_gain_and_sees_a_halved_corner():
    assert bandwidth(FREQUENCY, single_pole(1.0, 6e6), 1e5) == pytest.approx(6e6, rel=0.01)


def test_no_fall_within_sweep_fails():
    with pytest.raises(MeasureError):
        bandwidth(FREQUENCY, single_pole(16.0, 5e9), 1e5)


def test_phase_margin_of_two_poles():
    # T = A / ((1 + s/p1)(1 + s/p2)); analytic crossing and phase
    a, p1, p2 = 1000.0, 1e5, 50e6
    loop = a / ((1 + 1j * FREQUENCY / p1) * (1 + 1j * FREQUENCY / p2))
    crossing = FREQUENCY[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2))
    assert phase_margin(FREQUENCY, loop) == pytest.approx(expected, abs=1.0)


def test_inverted_probe_fails():
    loop = -1000.0 / (1 + 1j * FREQUENCY / 1e5)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, loop)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], -0.3), ([0.2, -0.3, 0.1], -0.3),
                                              ([0.35, 0.05], 0.35), ([0.05, 0.35], 0.35)])
def test_worst_in_both_orders(values, expected):
    assert worst(values)[0] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


def test_return_ratio_of_a_loaded_loop():
    # a driver of gain -a behind r_out into a load r_in: T = a r_in / (r_in + r_out)
    a = 500.0 / (1 + 1j * FREQUENCY / 1e6)
    r_out, r_in = 2e3, 5e3
    # unit voltage between the sides: v_sense = v_driver + 1, v_driver = -(a + r_out/r_in) v_sense
    sense_v = 1 / (1 + a + r_out / r_in)
    driver_v = sense_v - 1
    # unit current into the sensing side with no voltage between the sides
    node = 1 / (1 / r_in + (a + 1) / r_out)
    through_i = -node * (a + 1) / r_out
    loop = return_ratio(driver_v, sense_v, through_i)
    assert np.allclose(loop, a * r_in / (r_in + r_out), rtol=1e-9)


def test_return_ratio_changes_with_the_load():
    a = 500.0
    sense_v = np.array([1 / (1 + a + 2e3 / 5e3)])
    node = 1 / (1 / 5e3 + (a + 1) / 2e3)
    through_i = np.array([-node * (a + 1) / 2e3])
    loop = return_ratio(sense_v - 1, sense_v, through_i)
    # a factor of two in the load is seen
    assert abs(loop[0] - a * 5 / 7) < 1e-6
    assert abs(loop[0] - a * 2.5 / 4.5) > 10


def test_phase_margin_folds_a_wrapped_phase():
    # the same loop with a full turn added to its phase has the same margin
    a, p1, p2 = 1000.0, 1e5, 50e6
    loop = a / ((1 + 1j * FREQUENCY / p1) * (1 + 1j * FREQUENCY / p2))
    turned = np.abs(loop) * np.exp(1j * (np.unwrap(np.angle(loop)) + 2 * np.pi))
    assert phase_margin(FREQUENCY, turned) == pytest.approx(phase_margin(FREQUENCY, loop), abs=1e-6)


def test_phase_margin_takes_the_worst_crossing():
    # |T| falls through one at -90 deg, rises, and falls again at -150 deg: the margin is 30
    frequency = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    magnitude = np.array([100.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    phase = np.radians([-10.0, -90.0, -90.0, -150.0, -150.0, -170.0])
    loop = magnitude * np.exp(1j * phase)
    assert phase_margin(frequency, loop) == pytest.approx(30.0, abs=0.5)
    # in the other order the smaller margin is still the one returned
    phase = np.radians([-10.0, -150.0, -150.0, -90.0, -90.0, -170.0])
    assert phase_margin(frequency, magnitude * np.exp(1j * phase)) == pytest.approx(30.0, abs=0.5)
