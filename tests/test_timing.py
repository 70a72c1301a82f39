import numpy as np
import pytest

from cases import post_runs
from measure import post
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


# the wake-up figures that measure.post takes from the records of the whole-circuit benches

def wake_record(folder, bench, supply=1.2):
    """A system or startup record from the known-answer writer, at the given supply."""
    if bench == "system":
        known = post_runs.wake(folder, "system.txt", pd_fall=0.5e-6, settle_end=post.SYSTEM_SETTLE_END,
                               active=post.SYSTEM_ACTIVE, settle_after=1.2e-6, ready_after=2.5e-6,
                               tone_start=post.SYSTEM_ACTIVE[1])
    else:
        known = post_runs.wake(folder, "startup.txt", pd_fall=3e-6, settle_end=post.STARTUP_SETTLE_END,
                               active=post.STARTUP_ACTIVE, settle_after=0.9e-6, ready_after=2.5e-6)
    record = folder / f"{bench}.txt"
    if supply != 1.2:
        # PD, READY and the supply itself at the other level
        lines = record.read_text().splitlines()
        names = lines[0].split()
        scaled = [names.index(name) for name in ("v(pd)", "v(ready)", "v(vdd)")]
        rows = []
        for line in lines[1:]:
            fields = line.split()
            for index in scaled:
                fields[index] = f"{float(fields[index]) * supply / 1.2:.7e}"
            rows.append(" ".join(fields))
        record.write_text("\n".join([lines[0]] + rows) + "\n")
    return known


def drop_column(path, name):
    lines = path.read_text().splitlines()
    index = lines[0].split().index(name)
    path.write_text("\n".join(" ".join(field for column, field in enumerate(line.split())
                                       if column != index) for line in lines) + "\n")


def wake_run(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if not line.startswith("#"))
    return code, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("bench", ["system", "startup"])
def test_wake_without_the_supply_vector_fails(bench, tmp_path, monkeypatch, capsys):
    # READY's threshold is half the supply read from the record, never a default level
    wake_record(tmp_path, bench)
    drop_column(tmp_path / f"{bench}.txt", "v(vdd)")
    code, figures = wake_run(bench, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "settle_us" not in figures and "ready_us" not in figures


@pytest.mark.parametrize("bench", ["system", "startup"])
def test_wake_at_the_slow_corner_supply(bench, tmp_path, monkeypatch, capsys):
    known = wake_record(tmp_path, bench, supply=1.14)
    code, figures = wake_run(bench, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["ready_us"] == pytest.approx(known["ready_us"], abs=0.01)
    assert figures["settle_us"] == pytest.approx(known["settle_us"], abs=0.01)
