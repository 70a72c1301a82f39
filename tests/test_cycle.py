import numpy as np
import pytest

from measure import cycle
from measure.wrdata import MeasureError, read

TAU = 0.2e-6
GATES = ("xdut.xanalog.xbias.gp", "xdut.xanalog.xbias.vbpq", "xdut.xanalog.xccii1.qfg",
         "xdut.xanalog.ib1", "xdut.xanalog.xcore.xccii2_qfg", "xdut.xanalog.ib2",
         "xdut.xanalog.xcore.xnet_cg", "xdut.xanalog.xcore.xnet_vg")


def record(taus=(TAU, TAU, TAU, TAU), ready_delay=2.5e-6, levels=(-160e-6, -10e-6),
           rewake_level=None, gate_error=2e-3):
    """A synthetic cycle record: the output moves exponentially to each period's level.

    levels: the output at n = 15 and at n = 0; rewake_level: at n = 0 after the sleep."""
    time = np.linspace(0, cycle.END, 32001)
    high, low = levels
    second_low = low if rewake_level is None else rewake_level
    # (start, level before, level after, time constant) of each event
    events = ((cycle.WAKE, 0.0, high, taus[0]), (cycle.STEP_DOWN, high, low, taus[1]),
              (cycle.REWAKE, 0.0, second_low, taus[2]), (cycle.STEP_UP, second_low, high, taus[3]))
    current = np.zeros_like(time)
    ready = np.zeros_like(time)
    for (start, before, after, tau), stop in zip(events, (cycle.STEP_DOWN, cycle.SLEEP, cycle.STEP_UP,
                                                          2 * cycle.END)):
        window = (time >= start) & (time < stop)
        current[window] = after + (before - after) * np.exp(-(time[window] - start) / tau)
        ready[window & (time >= start + ready_delay)] = 1.2
    data = {"time": time, "i(vload)": current, "v(pd)": np.zeros_like(time),
            "v(ready)": ready, "v(vdd)": np.full_like(time, 1.2), "v(g3)": np.zeros_like(time)}
    for index, name in enumerate(GATES):
        bias = np.full_like(time, 0.4)
        data[f"v({name})"] = bias + (gate_error if index == 4 else 0.0)
    return data


def test_settling_times_of_known_steps():
    result, failures = cycle.figures(record(taus=(0.1e-6, 0.2e-6, 0.3e-6, 0.15e-6)))
    assert failures == []
    assert result["wake_settle_us"] == pytest.approx(0.1 * np.log(160 / 3), rel=0.02)
    assert result["step_settle_us"] == pytest.approx(0.2 * np.log(150 / 3), rel=0.02)
    assert result["rewake_settle_us"] == pytest.approx(0.3 * np.log(10 / 3), rel=0.02)


def test_worst_step_in_both_orders():
    down = cycle.figures(record(taus=(TAU, 0.3e-6, TAU, 0.1e-6)))[0]["step_settle_us"]
    up = cycle.figures(record(taus=(TAU, 0.1e-6, TAU, 0.3e-6)))[0]["step_settle_us"]
    assert down == pytest.approx(0.3 * np.log(150 / 3), rel=0.02)
    assert up == pytest.approx(0.3 * np.log(150 / 3), rel=0.02)


def test_rewake_level_against_the_first_period():
    result, _ = cycle.figures(record(rewake_level=-11.5e-6))
    assert result["rewake_shift_ua"] == pytest.approx(1.5, rel=1e-3)
    assert result["gain_15_shift_ua"] == pytest.approx(0.0, abs=1e-3)


def test_rewake_off_its_level_does_not_settle():
    # 5 uA away from the first period's level: never within 3 uA of it, and the step down is
    # taken against that level too; the wake-up's figure stands
    result, failures = cycle.figures(record(rewake_level=-15e-6))
    assert "rewake_settle_us" not in result and "step_settle_us" not in result
    assert result["rewake_shift_ua"] == pytest.approx(5.0, rel=1e-3)
    assert "wake_settle_us" in result
    assert len(failures) == 2 and "after rewake" in " ".join(failures)


def test_gate_error_after_ready():
    assert cycle.figures(record(gate_error=-7e-3))[0]["qfg_ready_error_mv"] == pytest.approx(7.0)


def test_ready_before_settling_fails():
    result, failures = cycle.figures(record(taus=(TAU, 0.6e-6, TAU, TAU), ready_delay=1.0e-6))
    assert "step_settle_us" not in result
    assert any("before the output settles" in reason for reason in failures)


def test_ready_missing_fails():
    result, failures = cycle.figures(record(ready_delay=5e-6))
    for name in ("step_settle_us", "rewake_settle_us", "wake_settle_us", "qfg_ready_error_mv"):
        assert name not in result
    assert len(failures) == 4 and all("READY does not rise" in reason for reason in failures)


def test_no_gain_step_fails():
    with pytest.raises(MeasureError, match="not the gain step"):
        cycle.figures(record(levels=(-12e-6, -10e-6)))


def test_missing_vector_fails():
    data = record()
    del data["v(ready)"]
    with pytest.raises(MeasureError):
        cycle.figures(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cycle.txt"
    path.write_text("time i(vload)\n0 1e-6\n1e-9 x\n2e-9 1e-6\n")
    with pytest.raises(MeasureError):
        read(path)


@pytest.mark.parametrize("name", ["v(vdd)", "i(vload)", "v(xdut.xanalog.xbias.gp)"])
def test_each_missing_vector_fails(name):
    # the supply sets READY's threshold; a default level in its place would hide a lost vector
    data = record()
    del data[name]
    with pytest.raises(MeasureError):
        cycle.figures(data)


def test_steps_settle_against_the_other_period_at_the_same_gain():
    # n = 0 sits 2 uA lower after the sleep: the step down is taken against that later level
    # and the rewake against the earlier one, never against a period's own end
    tau_down, tau_rewake = 0.3e-6, 0.3e-6
    result, failures = cycle.figures(record(taus=(TAU, tau_down, tau_rewake, 0.1e-6),
                                            rewake_level=-12e-6))
    assert failures == []
    # from -160 to -10 uA, within 3 uA of -12 uA from -15 uA on
    assert result["step_settle_us"] == pytest.approx(0.3 * np.log(150 / 5), rel=0.02)
    # from 0 to -12 uA, within 3 uA of -10 uA from -7 uA on
    assert result["rewake_settle_us"] == pytest.approx(0.3 * np.log(12 / 5), rel=0.02)
    assert result["rewake_shift_ua"] == pytest.approx(2.0, abs=0.01)
