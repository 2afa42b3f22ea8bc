# Datasheet table tests

import json
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import datasheet_table  # noqa: E402

LIMITS = {
    "settle_time": {"name": "settle_time", "max": 400, "unit": "ns"},
    "sfdr": {"name": "sfdr", "min": 66, "unit": "dB"},
    "function": {"name": "function", "min": 784, "max": 816, "unit": "mV"},
    "output_cm_mismatch": {"name": "output_cm_mismatch", "max": 25, "unit": "mV", "samples": 3},
    "input_offset": {"name": "input_offset", "max": 5, "unit": "mV", "samples": 3, "statistic": "3sigma"},
}


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


# Check the cells of one row
def test_corner_figures_land_in_their_columns():
    found = [("ss_cold", 229.3, "ns"), ("tt", 124.8, "ns"), ("ff_hot", 114.2, "ns")]
    corners, mismatch = datasheet_table.cells(LIMITS["settle_time"], found)
    assert corners == ["124.8", "229.3", "114.2"]
    assert mismatch == ""


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_follows_the_limit_side(order):
    samples = [("tt sample 1", 3.0, "mV"), ("tt sample 2", 17.0, "mV"), ("tt sample 3", 9.5, "mV")][::order]
    _, mismatch = datasheet_table.cells(LIMITS["output_cm_mismatch"], [("tt", 8.1, "mV"), *samples])
    assert mismatch == "17.00, worst of 3"
    low_side = {"name": "gain", "min": 74, "unit": "dB"}
    _, mismatch = datasheet_table.cells(low_side, [("tt", 100.0, "dB"), *samples])
    assert mismatch == "3.000, worst of 3"


def test_three_sigma_row_shows_both_bounds():
    found = [("tt, 3sigma of 30 samples", -3.2, "mV"), ("tt, 3sigma of 30 samples", 3.1, "mV")]
    _, mismatch = datasheet_table.cells(LIMITS["input_offset"], found)
    assert mismatch == "−3.200 to 3.100 (3σ)"


def test_limits_read_as_bounds():
    assert datasheet_table.limit_text(LIMITS["settle_time"]) == "≤ 400 ns"
    assert datasheet_table.limit_text(LIMITS["sfdr"]) == "≥ 66 dB"
    assert datasheet_table.limit_text(LIMITS["function"]) == "784 to 816 mV"


# Check that a missing or garbled input fails
def test_row_without_figures_fails():
    with pytest.raises(SystemExit):
        datasheet_table.cells(LIMITS["settle_time"], [("ss_hot", 200.0, "ns")])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.read_values([tmp_path / "values.csv"])


def test_garbled_value_fails(tmp_path):
    path = values_file(tmp_path, ["settle_time,tt,fast,ns,layout"])
    with pytest.raises(SystemExit):
        datasheet_table.read_values([path])


def test_row_missing_from_the_run_fails(tmp_path):
    path = values_file(tmp_path, ["settle_time,tt,124.8,ns,layout"])
    with pytest.raises(SystemExit):
        datasheet_table.table(LIMITS, datasheet_table.read_values([path]), "a test run")


def test_unplaced_row_fails():
    values = {"settle_time": [("tt", 124.8, "ns")], "new_row": [("tt", 1.0, "ns")]}
    with pytest.raises(SystemExit):
        datasheet_table.table(LIMITS, values, "a test run")


# Check the phase edges read from a bench log
def phase_logs(tmp_path, text):
    for corner in datasheet_table.CORNERS:
        folder = tmp_path / "spec" / "phases" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_phase_edges_come_from_the_log(tmp_path):
    names = [name for name, _ in datasheet_table.PHASE_FIGURES]
    text = "Doing analysis\nt_p1_f = 1.2e-05 at= 3\n" + "".join(
        f"{name} = {index + 1.5}\n" for index, name in enumerate(names))
    table = datasheet_table.phase_table(phase_logs(tmp_path, text))
    assert "     - 1.500" in table and "     - 5.500" in table
    assert "t_p1_f" not in table


def test_phase_edge_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.phase_table(phase_logs(tmp_path, "clk_fall_to_p2_ns = 7.1\n"))


def test_phase_edge_garbled_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.printed_figures(phase_logs(tmp_path, "p1e_lead_ns = fast\n") / "spec/phases/tt/run.log")


# Check the model's table
def model_records(tmp_path, record):
    for corner in datasheet_table.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.json").write_text(json.dumps(record))
    return tmp_path


def test_model_table_scales_its_units(tmp_path):
    record = {"reset_memory": {"value": 1.334e-4}, "noise_uv": {"sampled_ktc": 88.7, "ota_in_hold": 37.4, "total": 96.3},
              "parameters": {"switch_resistance_at_vcm": {"value": 791300.0}}}
    table = datasheet_table.model_table(model_records(tmp_path, record))
    assert "     - 133.4" in table and "     - 791.3" in table and "     - 96.30" in table


def test_model_table_without_a_part_fails(tmp_path):
    record = {"reset_memory": {"value": 1e-5}, "noise_uv": {"sampled_ktc": 88.7},
              "parameters": {"switch_resistance_at_vcm": {"value": 1e4}}}
    with pytest.raises(SystemExit):
        datasheet_table.model_table(model_records(tmp_path, record))
