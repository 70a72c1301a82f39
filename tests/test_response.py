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


# a response that is not whole, or a loop that is still closed at the top of its sweep

def with_value(values, index, value):
    values = np.array(values, dtype=complex)
    values[index] = value
    return values


@pytest.mark.parametrize("index", [0, 100, 250, 400, -1])
@pytest.mark.parametrize("value", [np.nan, complex(np.nan, 0.0), complex(1.0, np.nan), np.inf])
def test_a_response_that_is_not_finite_fails(index, value):
    # anywhere in the sweep, far from the reference and the -3 dB point as well as near them
    response = with_value(single_pole(16.0, 12e6), index, value)
    with pytest.raises(MeasureError):
        gain_db_at(FREQUENCY, response, 1e5)
    with pytest.raises(MeasureError):
        bandwidth(FREQUENCY, response, 1e5)
    loop = with_value(1000.0 / ((1 + 1j * FREQUENCY / 1e5) * (1 + 1j * FREQUENCY / 50e6)),
                      index, value)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, loop)


@pytest.mark.parametrize("index", [1, 250, -1])
def test_a_frequency_that_is_not_finite_fails(index):
    frequency = FREQUENCY.copy()
    frequency[index] = np.nan
    with pytest.raises(MeasureError):
        gain_db_at(frequency, single_pole(16.0, 12e6), 1e5)
    with pytest.raises(MeasureError):
        bandwidth(frequency, single_pole(16.0, 12e6), 1e5)


def test_worst_of_a_nan_fails():
    with pytest.raises(MeasureError):
        worst([0.1, float("nan"), 0.2])


@pytest.mark.parametrize("top", [1.5, 1.01])
def test_loop_gain_above_one_at_the_top_of_the_sweep_fails(top):
    # |T| crosses one once with a fair margin and then rises above one again by the sweep's end:
    # a crossing beyond the sweep is not seen, so no margin can be given
    frequency = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    magnitude = np.array([100.0, 10.0, 0.5, 0.6, 0.9, top])
    phase = np.radians([-10.0, -90.0, -100.0, -120.0, -150.0, -170.0])
    with pytest.raises(MeasureError):
        phase_margin(frequency, magnitude * np.exp(1j * phase))


def test_loop_gain_below_one_at_the_bottom_of_the_sweep_fails():
    loop = 0.9 / (1 + 1j * FREQUENCY / 1e5)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, loop)


def test_gain_that_falls_3_db_only_beyond_the_sweep_fails():
    # the response is still above its reference less 3 dB at the top of the sweep
    response = single_pole(16.0, 2e9)
    with pytest.raises(MeasureError):
        bandwidth(FREQUENCY, response, 1e5)
