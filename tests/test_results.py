import importlib.util
import shutil

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

ROWS = [
    {"name": "bandwidth", "figure": "ac.bw_mhz", "min": 10, "unit": "MHz",
     "about": "Closed-loop -3 dB bandwidth at n = 15, VR at the top of its range, core extracted"},
    {"name": "gain_error_mismatch", "figure": "gain.gain_error_db", "max": 0.4, "unit": "dB",
     "about": "The same gain error under mismatch, every sample at every corner"},
    {"name": "sleep_current", "figure": "supply.sleep_ua", "max": 2, "unit": "uA",
     "corners": ["ff_hot"],
     "about": "Power-down current from VDD and VDDO, reference excluded, clock running"},
]


def lines_of(folder, pending=None):
    return {line.split(" | ")[0].strip("| "): line
            for line in results.table("a test run", folder, ROWS, pending=pending).splitlines()[4:]}


def test_status_and_figures_are_signoffs():
    lines = lines_of(CASES / "results")
    # a miss at one corner is shown as signoff showed it, with that corner's figure
    assert lines["bandwidth"].endswith("| 13 | 9.5 | 15.9 | schematic | missed on the schematic |")
    # the worst sample at each corner; corners without a value say so
    assert "| 0.52 | no value | no value |" in lines["gain_error_mismatch"]
    assert lines["gain_error_mismatch"].endswith("| not measured |")
    # a row that holds at one corner leaves the others empty
    assert "|  |  | 1.2 |" in lines["sleep_current"]


@pytest.mark.parametrize("damage", ["no_table", "no_values", "short_row", "unknown_corner",
                                    "missing_row"])
def test_missing_or_garbled_records_fail(damage, tmp_path):
    shutil.copytree(CASES / "results", tmp_path, dirs_exist_ok=True)
    table, values = tmp_path / "table.md", tmp_path / "values.csv"
    if damage == "no_table":
        table.unlink()
    elif damage == "no_values":
        values.unlink()
    elif damage == "short_row":
        table.write_text(table.read_text() + "| only | two |\n")
    elif damage == "unknown_corner":
        values.write_text(values.read_text() + "bandwidth,nocorner,1.0,MHz,schematic\n")
    else:
        table.write_text("".join(table.read_text().splitlines(keepends=True)[:3]))
    with pytest.raises(results.RecordError):
        results.table("a test run", tmp_path, ROWS)


def test_temperature_ends_show_the_worst_with_its_temperature(tmp_path):
    shutil.copytree(CASES / "results", tmp_path, dirs_exist_ok=True)
    values = tmp_path / "values.csv"
    lines = values.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("bandwidth,")]
    values.write_text("".join(kept) + "bandwidth,tt temp=-40,15.2,MHz,schematic\n"
                      "bandwidth,tt temp=85,11.4,MHz,schematic\n"
                      "bandwidth,ss_cold temp=-40,11.5,MHz,schematic\n"
                      "bandwidth,ss_cold temp=85,8.86,MHz,schematic\n"
                      "bandwidth,ff_hot temp=-40,17.0,MHz,schematic\n"
                      "bandwidth,ff_hot temp=85,13.5,MHz,schematic\n")
    line = {line.split(" | ")[0].strip("| "): line for line in
            results.table("a test run", tmp_path, ROWS, ["volant_core"], {"ac"}).splitlines()[4:]}
    assert "| 11.4 (85 C) | 8.86 (85 C) | 13.5 (85 C) |" in line["bandwidth"]
    # a deck bench's schematic netlist carries the extracted cell
    assert "| extraction of volant_core, other blocks schematic |" in line["bandwidth"]
    # a bench that is not a deck keeps signoff's name
    assert "| schematic |" in line["sleep_current"]


@pytest.mark.parametrize("where", ["tt temp=hot", "tt temp=85 extra", "tt sample x",
                                   "nocorner temp=85"])
def test_garbled_temperature_or_sample_fails(where, tmp_path):
    shutil.copytree(CASES / "results", tmp_path, dirs_exist_ok=True)
    values = tmp_path / "values.csv"
    values.write_text(values.read_text() + f"bandwidth,{where},1.0,MHz,schematic\n")
    with pytest.raises(results.RecordError):
        results.table("a test run", tmp_path, ROWS)


def test_open_list_shows_a_miss_that_signoff_did_not_measure():
    pending = results.read_pending(CASES / "results" / "pending")
    assert set(pending) == {"gain_error_mismatch", "bandwidth", "sleep_current"}
    line = lines_of(CASES / "results", pending)
    assert line["gain_error_mismatch"].endswith(
        "| missed (signoff/pending); signoff: not measured |")
    # a status that signoff judged stays signoff's own
    assert line["bandwidth"].endswith("| missed on the schematic |")
    assert line["sleep_current"].endswith("| met on the schematic |")


def test_open_list_row_that_is_not_a_miss_keeps_not_measured():
    line = lines_of(CASES / "results", {"gain_error_mismatch": "the bench is not built yet"})
    assert line["gain_error_mismatch"].endswith("| not measured |")


@pytest.mark.parametrize("damage", ["missing", "key_alone"])
def test_missing_or_garbled_open_list_fails(damage, tmp_path):
    pending = tmp_path / "pending"
    if damage == "key_alone":
        pending.write_text((CASES / "results" / "pending").read_text()
                           + "volant:spec:thd\n")
    with pytest.raises(results.RecordError):
        results.read_pending(pending)
