import math
import shutil

import numpy as np
import pytest

from conftest import CASES
from cases import post_runs
from measure import post


def run(bench, folder, monkeypatch, capsys):
    """The post script on a run folder: its exit code and {figure: value}."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


def passes(bench, folder, monkeypatch, capsys):
    code, figures = run(bench, folder, monkeypatch, capsys)
    assert code == 0
    return figures


def unsettled(folder, monkeypatch, capsys, reason):
    """The run stands, without settle_us, and says why on stderr."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(["system"])
    out, err = capsys.readouterr()
    assert code == 0
    names = [line.split(" = ")[0] for line in out.splitlines() if not line.startswith("#")]
    assert "settle_us" not in names
    assert "tone_error_db" in names
    assert reason in err and "no settle_us" in err


def fails(bench, folder, monkeypatch, capsys, absent=()):
    code, figures = run(bench, folder, monkeypatch, capsys)
    assert code != 0
    for name in absent:
        assert name not in figures
    return figures


# ac

def test_ac_figures(tmp_path, monkeypatch, capsys):
    known = post_runs.ac(tmp_path, bandwidth=12e6)
    figures = passes("ac", tmp_path, monkeypatch, capsys)
    assert figures["bw_mhz"] == pytest.approx(known["bw_mhz"], rel=0.01)
    assert figures["gain_db"] == pytest.approx(known["gain_db"], abs=0.01)
    assert figures["qfg_op_error_mv"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("errors", [(4.0, 1.0, 0.5, 0.2), (0.2, 0.5, 1.0, 4.0)])
def test_ac_worst_gate_in_both_orders(errors, tmp_path, monkeypatch, capsys):
    post_runs.ac(tmp_path, errors_mv=errors)
    assert passes("ac", tmp_path, monkeypatch, capsys)["qfg_op_error_mv"] == pytest.approx(4.0, abs=1e-3)


def test_ac_halved_bandwidth_is_seen(tmp_path, monkeypatch, capsys):
    post_runs.ac(tmp_path, bandwidth=6e6)
    assert passes("ac", tmp_path, monkeypatch, capsys)["bw_mhz"] == pytest.approx(6.0, rel=0.01)


@pytest.mark.parametrize("errors", [(6.0, 1.0, 1.0, 1.0), (1.0, 1.0, 1.0, -6.0)])
def test_gate_off_its_bias_voids_the_operating_point(errors, tmp_path, monkeypatch, capsys):
    post_runs.ac(tmp_path, errors_mv=errors)
    fails("ac", tmp_path, monkeypatch, capsys, absent=["bw_mhz", "qfg_op_error_mv"])


@pytest.mark.parametrize("gap", [-150.0, 80.0])
def test_railed_outer_loop_voids_the_operating_point(gap, tmp_path, monkeypatch, capsys):
    # the ss_cold mismatch sample that sat with Z1 150 mV below X2
    post_runs.ac(tmp_path, follower_mv=gap)
    fails("ac", tmp_path, monkeypatch, capsys, absent=["bw_mhz"])


@pytest.mark.parametrize("damage", ["missing_op", "missing_ac", "nan_op", "garbled_op",
                                    "missing_gate", "nan_ac"])
def test_ac_missing_or_garbled_fails(damage, tmp_path, monkeypatch, capsys):
    post_runs.ac(tmp_path)
    op = tmp_path / "ac_op.txt"
    if damage == "missing_op":
        op.unlink()
    elif damage == "missing_ac":
        (tmp_path / "ac.txt").unlink()
    elif damage == "nan_op":
        op.write_text(op.read_text().replace("4.0", "nan", 1))
    elif damage == "garbled_op":
        op.write_text(op.read_text() + "Error: vector not found\n")
    elif damage == "missing_gate":
        op.write_text("".join(op.read_text().splitlines(keepends=True)[1:]))
    else:
        shutil.copy(CASES / "ac_garbled_nan.txt", tmp_path / "ac.txt")
    fails("ac", tmp_path, monkeypatch, capsys, absent=["bw_mhz"])


# gain

def planted(index, value):
    errors = np.full(32, 0.05)
    errors[index] = value
    return errors


@pytest.mark.parametrize("index, value", [(0, 0.3), (31, 0.3), (15, -0.35), (16, -0.35),
                                          (7, 0.25)])
def test_worst_gain_error_of_all_32(index, value, tmp_path, monkeypatch, capsys):
    known = post_runs.gain(tmp_path, errors_db=planted(index, value))
    figures = passes("gain", tmp_path, monkeypatch, capsys)
    assert figures["gain_error_db"] == pytest.approx(known["gain_error_db"], abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(abs(value), abs=1e-3)


def test_gain_error_is_against_one_plus_n(tmp_path, monkeypatch, capsys):
    post_runs.gain(tmp_path)
    assert passes("gain", tmp_path, monkeypatch, capsys)["gain_error_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("top_15", [6e6, 24e6])
def test_tuning_range_is_the_n15_bandwidth_low_over_top(top_15, tmp_path, monkeypatch, capsys):
    bandwidths = np.full(16, 12e6)
    bandwidths[15] = top_15
    known = post_runs.gain(tmp_path, bandwidths=bandwidths)
    figures = passes("gain", tmp_path, monkeypatch, capsys)
    assert figures["bw_tuning"] == pytest.approx(known["bw_tuning"], rel=0.01)
    assert figures["bw_tuning"] == pytest.approx(3e6 / top_15, rel=0.01)


@pytest.mark.parametrize("highest", [0, 15])
def test_bandwidth_ratio_in_both_orders(highest, tmp_path, monkeypatch, capsys):
    bandwidths = np.full(16, 12e6)
    bandwidths[highest] = 30e6
    bandwidths[15 - highest] = 10e6
    post_runs.gain(tmp_path, bandwidths=bandwidths)
    figures = passes("gain", tmp_path, monkeypatch, capsys)
    assert figures["bw_ratio"] == pytest.approx(3.0, rel=0.02)
    assert figures["bw_min_mhz"] == pytest.approx(10.0, rel=0.02)
    assert figures["bw_max_mhz"] == pytest.approx(30.0, rel=0.02)


@pytest.mark.parametrize("index", [0, 14, 31])
def test_one_bad_operating_point_of_32_voids_the_run(index, tmp_path, monkeypatch, capsys):
    errors = [(1.0, 1.0, 1.0, 1.0)] * 32
    errors[index] = (1.0, 1.0, 7.0, 1.0)
    post_runs.gain(tmp_path, op_errors_mv=errors)
    fails("gain", tmp_path, monkeypatch, capsys, absent=["gain_error_db", "bw_ratio"])


@pytest.mark.parametrize("name", ["gain_1_14.txt", "gain_op_1_14.txt", "gain_0_0.txt",
                                  "gain_op_0_15.txt"])
def test_gain_with_a_missing_run_fails(name, tmp_path, monkeypatch, capsys):
    # an operating point that ngspice did not find leaves no file behind
    post_runs.gain(tmp_path)
    (tmp_path / name).unlink()
    fails("gain", tmp_path, monkeypatch, capsys, absent=["gain_error_db"])


# thd

def test_thd_counts_to_the_fifteenth(tmp_path, monkeypatch, capsys):
    known = post_runs.thd(tmp_path)
    figures = passes("thd", tmp_path, monkeypatch, capsys)
    for name in ("thd_db", "thd_dc_db", "hd2_db", "hd2_dc_db"):
        assert figures[name] == pytest.approx(known[name], abs=0.1)
    assert figures["peak_ua"] == pytest.approx(300.0, rel=1e-3)


def test_thd_and_thd_with_dc_are_not_swapped(tmp_path, monkeypatch, capsys):
    post_runs.thd(tmp_path, hd={3: -60.0}, hd_dc={2: -42.0})
    figures = passes("thd", tmp_path, monkeypatch, capsys)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["thd_dc_db"] == pytest.approx(-42.0, abs=0.1)


@pytest.mark.parametrize("peak, peak_dc", [(290e-6, 300e-6), (300e-6, 307e-6),
                                           (150e-6, 300e-6)])
def test_thd_off_its_output_peak_gives_no_figure(peak, peak_dc, tmp_path, monkeypatch, capsys):
    post_runs.thd(tmp_path, peak=peak, peak_dc=peak_dc)
    fails("thd", tmp_path, monkeypatch, capsys, absent=["thd_db" if peak != 300e-6 else "thd_dc_db"])


@pytest.mark.parametrize("peak", [294.5e-6, 305.5e-6])
def test_thd_within_two_percent_of_its_peak(peak, tmp_path, monkeypatch, capsys):
    post_runs.thd(tmp_path, peak=peak, peak_dc=peak)
    assert "thd_db" in passes("thd", tmp_path, monkeypatch, capsys)


def test_thd_with_a_missing_record_fails(tmp_path, monkeypatch, capsys):
    post_runs.thd(tmp_path)
    (tmp_path / "thd_dc.txt").unlink()
    fails("thd", tmp_path, monkeypatch, capsys, absent=["thd_dc_db"])


# system and startup

def system_case(folder, **changes):
    settings = dict(pd_fall=0.5e-6, settle_end=post.SYSTEM_SETTLE_END, active=post.SYSTEM_ACTIVE,
                    settle_after=1.2e-6, ready_after=2.5e-6, tone_start=post.SYSTEM_ACTIVE[1])
    settings.update(changes)
    return post_runs.wake(folder, "system.txt", **settings)


def test_system_figures(tmp_path, monkeypatch, capsys):
    known = system_case(tmp_path, tone_peak=300e-6 * 10 ** (0.1 / 20))
    figures = passes("system", tmp_path, monkeypatch, capsys)
    # timed from PD falling at 0.5 us, not from the start of the record
    assert figures["settle_us"] == pytest.approx(known["settle_us"], abs=0.01)
    assert figures["ready_us"] == pytest.approx(known["ready_us"], abs=0.01)
    assert figures["qfg_ready_error_mv"] == pytest.approx(known["qfg_ready_error_mv"], abs=1e-3)
    assert figures["active_ua"] == pytest.approx(160.0, abs=1e-3)
    assert figures["tone_error_db"] == pytest.approx(0.1, abs=0.01)


@pytest.mark.parametrize("qfg", [(9.0, 1.0, 1.0, 1.0), (1.0, 1.0, 1.0, 9.0)])
def test_worst_gate_at_ready_in_both_orders(qfg, tmp_path, monkeypatch, capsys):
    system_case(tmp_path, qfg_mv=qfg)
    assert passes("system", tmp_path, monkeypatch, capsys)["qfg_ready_error_mv"] == pytest.approx(9.0, abs=1e-3)


def test_ready_before_the_output_settles_fails(tmp_path, monkeypatch, capsys):
    system_case(tmp_path, settle_after=2.0e-6, ready_after=1.5e-6)
    unsettled(tmp_path, monkeypatch, capsys, "before the output settles")


def test_ready_after_the_output_settles_passes(tmp_path, monkeypatch, capsys):
    system_case(tmp_path, settle_after=1.5e-6, ready_after=2.0e-6)
    assert passes("system", tmp_path, monkeypatch, capsys)["settle_us"] == pytest.approx(1.5, abs=0.01)


def test_settling_is_against_the_later_active_point(tmp_path, monkeypatch, capsys):
    # the active point is 0.8 uA above the settling window's end: the band is about the active
    # point, so the rising output enters it later than it would enter a band about its own end
    system_case(tmp_path, late_offset=0.8e-6)
    figures = passes("system", tmp_path, monkeypatch, capsys)
    tau = 1.2e-6 / math.log(160 / 3)
    expected = tau * math.log(160 / 2.2)
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=0.01)


@pytest.mark.parametrize("changes", [dict(late_offset=1.5e-6), dict(late_offset=-1.5e-6),
                                     dict(drift=2.5e-6)])
def test_record_away_from_the_active_point_fails(changes, tmp_path, monkeypatch, capsys):
    # a slow drift over the record, or an output that moves on after the settling window
    system_case(tmp_path, **changes)
    unsettled(tmp_path, monkeypatch, capsys, "from the active point")


def test_unsettled_output_fails(tmp_path, monkeypatch, capsys):
    system_case(tmp_path, settle_after=post.SYSTEM_SETTLE_END)
    unsettled(tmp_path, monkeypatch, capsys, "does not settle")


@pytest.mark.parametrize("damage", ["short", "no_ready", "no_gate", "nan"])
def test_system_missing_or_garbled_fails(damage, tmp_path, monkeypatch, capsys):
    system_case(tmp_path)
    record = tmp_path / "system.txt"
    if damage == "short":
        lines = record.read_text().splitlines()
        record.write_text("\n".join(lines[:2000]) + "\n")
    elif damage == "no_ready":
        lines = record.read_text().splitlines()
        lines[0] = lines[0].replace("v(ready)", "v(other)")
        record.write_text("\n".join(lines) + "\n")
    elif damage == "no_gate":
        lines = record.read_text().splitlines()
        lines[0] = lines[0].replace("xccii1.qfg", "xccii1.other")
        record.write_text("\n".join(lines) + "\n")
    else:
        lines = record.read_text().splitlines()
        fields = lines[500].split()
        fields[1] = "nan"
        lines[500] = " ".join(fields)
        record.write_text("\n".join(lines) + "\n")
    fails("system", tmp_path, monkeypatch, capsys, absent=["settle_us"])


def test_startup_figures(tmp_path, monkeypatch, capsys):
    known = post_runs.wake(tmp_path, "startup.txt", pd_fall=3e-6,
                           settle_end=post.STARTUP_SETTLE_END, active=post.STARTUP_ACTIVE,
                           settle_after=0.9e-6, ready_after=2.5e-6)
    figures = passes("startup", tmp_path, monkeypatch, capsys)
    assert figures["settle_us"] == pytest.approx(known["settle_us"], abs=0.01)
    assert figures["ready_us"] == pytest.approx(known["ready_us"], abs=0.01)


# noise

def test_noise_is_the_voltage_over_the_load(tmp_path, monkeypatch, capsys):
    known = post_runs.noise(tmp_path, density_a=113e-12)
    assert passes("noise", tmp_path, monkeypatch, capsys)["noise_pa"] == pytest.approx(known["noise_pa"], rel=1e-3)


def test_noise_without_its_operating_point_fails(tmp_path, monkeypatch, capsys):
    post_runs.noise(tmp_path)
    (tmp_path / "noise_op.txt").unlink()
    fails("noise", tmp_path, monkeypatch, capsys, absent=["noise_pa"])


# loop

def margins(outer=(50.0, 60.0), others=(55.0, 70.0, 65.0), low=(75.0, 85.0), clamp=(90.0, 95.0)):
    table = {(1, 0, ""): outer[0], (1, 15, ""): outer[1]}
    for probe, margin in zip((2, 3, 4), others):
        table[(probe, 0, "")] = margin
        table[(probe, 15, "")] = margin + 5
    for probe in (1, 2, 3, 4):
        table[(probe, 0, "_low")] = low[0] + probe
        table[(probe, 15, "_low")] = low[1] + probe
    table[(3, 0, "_clamp")] = clamp[0]
    table[(3, 15, "_clamp")] = clamp[1]
    return table


@pytest.mark.parametrize("outer", [(50.0, 62.0), (62.0, 50.0)])
def test_worst_phase_margin_in_both_orders(outer, tmp_path, monkeypatch, capsys):
    known = post_runs.loop(tmp_path, margins(outer=outer))
    figures = passes("loop", tmp_path, monkeypatch, capsys)
    for name, value in known.items():
        assert figures[name] == pytest.approx(value, abs=0.5)
    assert figures["pm_outer_deg"] == pytest.approx(50.0, abs=0.5)


def test_each_loop_keeps_its_own_margin(tmp_path, monkeypatch, capsys):
    post_runs.loop(tmp_path, margins(others=(46.0, 80.0, 60.0)))
    figures = passes("loop", tmp_path, monkeypatch, capsys)
    assert figures["pm_ccii1_deg"] == pytest.approx(46.0, abs=0.5)
    assert figures["pm_ccii2_deg"] == pytest.approx(80.0, abs=0.5)
    assert figures["pm_reference_deg"] == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("low, clamp", [((48.0, 70.0), (52.0, 90.0)), ((70.0, 48.0), (90.0, 52.0))])
def test_vr_low_and_clamped_margins_in_both_orders(low, clamp, tmp_path, monkeypatch, capsys):
    post_runs.loop(tmp_path, margins(low=low, clamp=clamp))
    figures = passes("loop", tmp_path, monkeypatch, capsys)
    # the worst low-VR case is probe 1 at the lower of the two codes
    assert figures["pm_vr_low_deg"] == pytest.approx(min(low) + 1, abs=0.5)
    assert figures["pm_ccii2_clamp_deg"] == pytest.approx(52.0, abs=0.5)
    # the rows of the specification stay at VR top
    assert figures["pm_outer_deg"] == pytest.approx(50.0, abs=0.5)


def test_loop_with_a_missing_run_fails(tmp_path, monkeypatch, capsys):
    post_runs.loop(tmp_path, margins())
    (tmp_path / "loop_3_15_1.txt").unlink()
    fails("loop", tmp_path, monkeypatch, capsys, absent=["pm_ccii2_deg"])


def test_loop_with_a_missing_clamped_run_fails(tmp_path, monkeypatch, capsys):
    post_runs.loop(tmp_path, margins())
    (tmp_path / "loop_3_0_clamp_0.txt").unlink()
    fails("loop", tmp_path, monkeypatch, capsys, absent=["pm_ccii2_clamp_deg"])


# common

def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ac"]) != 0


def test_unknown_bench_fails():
    assert post.main(["nobench"]) != 0


def test_a_figure_that_is_not_finite_is_not_printed(capsys):
    with pytest.raises(post.MeasureError):
        post.emit("bw_mhz", float("nan"))
    assert capsys.readouterr().out == ""


def test_the_gate_list_holds_pairs():
    pairs = post.qfg_pairs()
    assert len(pairs) == 4
    assert ("xcore.xccii2_qfg", "ib2") in pairs


# operating points: every node, not only the first, and each name once

OP_NAMES = list(post_runs.op_values())


def rewrite_printed(path, name, value):
    """The print with one node's value replaced, as ngspice writes it (nan, -nan)."""
    lines = path.read_text().splitlines()
    index = [line.split(" = ")[0] for line in lines].index(name)
    lines[index] = f"{name} = {value}"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", OP_NAMES)
@pytest.mark.parametrize("value", ["nan", "-nan"])
def test_nan_on_any_node_of_the_operating_point_fails(name, value, tmp_path, monkeypatch, capsys):
    post_runs.ac(tmp_path)
    rewrite_printed(tmp_path / "ac_op.txt", name, value)
    fails("ac", tmp_path, monkeypatch, capsys, absent=["qfg_op_error_mv", "bw_mhz"])


@pytest.mark.parametrize("name", OP_NAMES)
def test_nan_at_one_of_the_32_operating_points_fails(name, tmp_path, monkeypatch, capsys):
    # the gain bench takes the worst of its operating points, which must not drop a NaN
    post_runs.gain(tmp_path)
    rewrite_printed(tmp_path / "gain_op_0_7.txt", name, "nan")
    fails("gain", tmp_path, monkeypatch, capsys, absent=["gain_error_db", "bw_ratio"])


@pytest.mark.parametrize("name", OP_NAMES)
def test_nan_at_the_noise_operating_point_fails(name, tmp_path, monkeypatch, capsys):
    # the noise bench prints no figure of its operating point, which must still be whole
    post_runs.noise(tmp_path)
    rewrite_printed(tmp_path / "noise_op.txt", name, "nan")
    fails("noise", tmp_path, monkeypatch, capsys, absent=["noise_pa"])


@pytest.mark.parametrize("name", OP_NAMES)
@pytest.mark.parametrize("where", ["before", "after"])
def test_a_node_printed_twice_fails(name, where, tmp_path, monkeypatch, capsys):
    # both values within every limit, so that no choice of one of them could fail the run
    post_runs.ac(tmp_path)
    op = tmp_path / "ac_op.txt"
    lines = op.read_text().splitlines()
    value = post_runs.op_values()[name] + 0.2e-3
    lines.insert(0 if where == "before" else len(lines), f"{name} = {value:.7e}")
    op.write_text("\n".join(lines) + "\n")
    fails("ac", tmp_path, monkeypatch, capsys, absent=["qfg_op_error_mv", "bw_mhz"])


@pytest.mark.parametrize("name", OP_NAMES)
def test_a_node_found_under_two_names_fails(name, tmp_path, monkeypatch, capsys):
    # a second instance whose name ends in the same node, e.g. v(xdut.xcopy.xcore.xnet_cg)
    post_runs.ac(tmp_path)
    op = tmp_path / "ac_op.txt"
    inner = name[2:-1]
    other = f"v({post_runs.TOP}.xcopy.{inner.split('.', 1)[1] if '.' in inner else inner})"
    value = post_runs.op_values()[name] + 0.2e-3
    op.write_text(op.read_text() + f"{other} = {value:.7e}\n")
    fails("ac", tmp_path, monkeypatch, capsys, absent=["qfg_op_error_mv", "bw_mhz"])


@pytest.mark.parametrize("names", [
    "v({$top}.a) v({$top}.b) v({$top}.a) v({$top}.c)",
    "v({$top}.a) v({$top}.b) v({$top}.c) v({$top}.b)",
    "v({$top}.a) v({$top}.b) v({$top}.a) v({$top}.b)",
])
def test_a_name_twice_in_the_gate_list_fails(names, tmp_path):
    listing = tmp_path / "qfg_nodes.inc"
    listing.write_text(f".control\nset qfg_nodes = ( {names} )\n.endc\n")
    with pytest.raises(post.MeasureError):
        post.qfg_pairs(listing)


def test_the_gate_list_names_each_node_once():
    names = [name for pair in post.qfg_pairs() for name in pair]
    assert len(set(names)) == len(names) == 8


# the tuning range at both ends of VR

@pytest.mark.parametrize("low_0, low_15, top_0, top_15", [(2e6, 4e6, 12e6, 16e6),
                                                          (4e6, 2e6, 16e6, 12e6)])
def test_tuning_range_takes_n15_at_both_ends_of_vr(low_0, low_15, top_0, top_15, tmp_path,
                                                   monkeypatch, capsys):
    # n = 0 and n = 15 differ at both ends, so the figure shows which code it was taken from
    bandwidths = np.full(16, 14e6)
    bandwidths[0], bandwidths[15] = top_0, top_15
    post_runs.gain(tmp_path, bandwidths=bandwidths)
    frequency = np.logspace(4, np.log10(5e8), 95)
    lows = np.linspace(low_0, low_15, 16)
    for code, corner in enumerate(lows):
        magnitude = (1 + code) * abs(1 + 1j * 1e5 / corner)
        post_runs.write_columns(tmp_path / f"gain_0_{code}.txt",
                                [("frequency", frequency),
                                 ("i(vload)", post_runs.single_pole(frequency, magnitude, corner))])
    figures = passes("gain", tmp_path, monkeypatch, capsys)
    assert figures["bw_tuning"] == pytest.approx(low_15 / top_15, rel=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.0, abs=1e-3)
