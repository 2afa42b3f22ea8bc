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
    "settle_time_gain": {"name": "settle_time_gain", "max": 400, "unit": "ns", "at": {"gain": [1, 2]}},
    "gain_error_mismatch_gain1": {"name": "gain_error_mismatch_gain1", "max": 0.5, "unit": "%",
                                  "at": {"gain": [1]}, "samples": 3},
}

# Settling at two gains and three corners
SETTLE_AT_GAINS = [
    ("tt gain=1.0", 180.5, "ns"), ("ss_cold gain=1.0", 300.7, "ns"), ("ff_hot gain=1.0", 140.3, "ns"),
    ("tt gain=2.0", 150.2, "ns"), ("ss_cold gain=2.0", 260.4, "ns"), ("ff_hot gain=2.0", 120.1, "ns"),
]
SETTLE_ROW = [("settle_time_gain", "Settling to 0.1% after a full-scale step", "extracted", None)]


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


# Check the place of a figure
@pytest.mark.parametrize("where, place", [
    ("tt", ("tt", 4.0, False)),
    ("tt sample 3", ("tt", 4.0, True)),
    ("ss_cold gain=4.0", ("ss_cold", 4.0, False)),
    ("tt gain=1.0 sample 1", ("tt", 1.0, True)),
    ("tt gain=1.0, 3sigma of 2 samples", ("tt", 1.0, True)),
    ("tt, 3sigma of 30 samples", ("tt", 4.0, True)),
    ("ff_hot gain=2", ("ff_hot", 2.0, False)),
])
def test_place_reads_corner_gain_and_sample(where, place):
    assert datasheet_table.split_where(where) == place


@pytest.mark.parametrize("where", ["tt gain=one", "tt gain=", "tt vdd=1.7", "tt sample", ""])
def test_garbled_place_fails(where):
    with pytest.raises(SystemExit):
        datasheet_table.split_where(where)


def test_plain_row_ignores_other_gains_in_its_cells():
    found = [("tt", 124.8, "ns"), ("ss_cold gain=4.0", 229.3, "ns"), ("ff_hot", 114.2, "ns"),
             ("tt gain=1.0", 999.0, "ns")]
    corners, _ = datasheet_table.cells(LIMITS["settle_time"], found)
    assert corners == ["124.8", "229.3", "114.2"]


def test_worst_of_repeated_figures_at_one_corner():
    found = [("tt", 3.0, "mV"), ("tt", 17.0, "mV"), ("ss_cold", 2.0, "mV"), ("ff_hot", 1.0, "mV")]
    corners, _ = datasheet_table.cells(LIMITS["output_cm_mismatch"], found)
    assert corners == ["17.00", "2.000", "1.000"]


# Check the gain select table
@pytest.mark.parametrize("order", [1, -1])
def test_gain_table_has_a_line_for_each_gain(order):
    values = {"settle_time_gain": SETTLE_AT_GAINS[::order]}
    lines = datasheet_table.gain_section("Gain select", SETTLE_ROW, LIMITS, values)
    body = lines[lines.index("     - Netlist") + 1:]
    label = "   * - Settling to 0.1% after a full-scale step (settle_time_gain)"
    limit, source = "     - ≤ 400 ns", "     - extracted"
    assert body == [
        label, limit, "     - 2", "     - 150.2", "     - 260.4", "     - 120.1", "     - ", source,
        label, limit, "     - 1", "     - 180.5", "     - 300.7", "     - 140.3", "     - ", source,
        "",
    ]


def test_gain_table_shows_mismatch_samples_at_their_gain():
    samples = [(f"tt gain=1.0 sample {index + 1}", value, "%") for index, value in enumerate([0.014, 0.052, 0.031])]
    rows = [("gain_error_mismatch_gain1", "Gain error, 3 mismatch samples", "extracted", None)]
    lines = datasheet_table.gain_section("Gain select", rows, LIMITS, {"gain_error_mismatch_gain1": samples})
    assert lines[-9:] == ["   * - Gain error, 3 mismatch samples (gain_error_mismatch_gain1)",
                          "     - ≤ 0.5 %", "     - 1", "     - ", "     - ", "     - ",
                          "     - 0.0520, worst of 3", "     - extracted", ""]


def test_gain_table_fixed_gain_text():
    limits = {"gain_change": {"name": "gain_change", "max": 0.5, "unit": "%"}}
    values = {"gain_change": [("tt", 0.02, "%"), ("ss_cold", 0.03, "%"), ("ff_hot", 0.04, "%")]}
    rows = [("gain_change", "Gain change", "extracted", "4 to 1")]
    lines = datasheet_table.gain_section("Gain select", rows, limits, values)
    assert "     - 4 to 1" in lines and "     - 0.0400" in lines


def test_gain_figure_missing_fails():
    values = {"settle_time_gain": [item for item in SETTLE_AT_GAINS if "gain=2.0" not in item[0]]}
    with pytest.raises(SystemExit):
        datasheet_table.gain_section("Gain select", SETTLE_ROW, LIMITS, values)


def test_gain_figure_missing_at_one_corner_fails():
    values = {"settle_time_gain": [item for item in SETTLE_AT_GAINS if item[0] != "ss_cold gain=1.0"]}
    with pytest.raises(SystemExit):
        datasheet_table.gain_section("Gain select", SETTLE_ROW, LIMITS, values)


def test_gain_figure_garbled_fails():
    values = {"settle_time_gain": [*SETTLE_AT_GAINS, ("tt gain=1,5", 170.0, "ns")]}
    with pytest.raises(SystemExit):
        datasheet_table.gain_section("Gain select", SETTLE_ROW, LIMITS, values)


def test_figure_at_an_unshown_gain_fails():
    values = {"settle_time_gain": [*SETTLE_AT_GAINS, ("tt gain=4.0", 124.8, "ns")]}
    with pytest.raises(SystemExit):
        datasheet_table.gain_section("Gain select", SETTLE_ROW, LIMITS, values)
    plain = [("tt", 124.8, "ns"), ("ss_cold", 229.3, "ns"), ("ff_hot", 114.2, "ns"), ("tt gain=1.0", 180.5, "ns")]
    rows = [("settle_time", "Settling", "extracted")]
    with pytest.raises(SystemExit):
        datasheet_table.section("Settling", rows, LIMITS, {"settle_time": plain})


# Check that a missing or garbled input fails
def test_row_without_figures_fails():
    with pytest.raises(SystemExit):
        datasheet_table.cells(LIMITS["settle_time"], [("ss_hot", 200.0, "ns")])


def test_row_missing_a_corner_fails():
    with pytest.raises(SystemExit):
        datasheet_table.cells(LIMITS["settle_time"], [("tt", 124.8, "ns"), ("ff_hot", 114.2, "ns")])
    typical = dict(LIMITS["settle_time"], corners=["tt"])
    assert datasheet_table.cells(typical, [("tt", 124.8, "ns")]) == (["124.8", "", ""], "")


def test_row_in_two_configurations_fails(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    first.write_text('[[spec]]\nname = "coupling"\nmax = 0.1\n')
    second.write_text('[[spec]]\nname = "coupling"\nmax = 0.2\n')
    with pytest.raises(SystemExit):
        datasheet_table.read_limits([first, second])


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


# Check the capacitors of the sampling network read from a bench log
def network_log(tmp_path, text):
    folder = tmp_path / "spec" / "capacitors" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path


def test_network_figures_come_from_the_log(tmp_path):
    text = ("capacitors: reading cells.spice\ncoupling_vgp_ff = 0.012\nload_vgp_ff = 10.4\ncoupling_vgn_ff = 0.011\n"
            "load_vgn_ff = 9.87\nratio_error_gain4_pct = 0.0213\nratio_error_gain2_pct = 0.035\n"
            "ratio_error_gain1_pct = 0.062\n")
    table = datasheet_table.network_table(network_log(tmp_path, text))
    lines = table.splitlines()
    assert lines[lines.index("   * - Load of vgp in the sampling network, outside its own units (fF)") + 1] == "     - 10.40"
    assert lines[lines.index("   * - Load of vgn in the sampling network, outside its own units (fF)") + 1] == "     - 9.870"
    assert "coupling" not in table and "ratio" not in table


def test_network_figure_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.network_table(network_log(tmp_path, "load_vgp_ff = 10.4\nratio_error_gain1_pct = 0.06\n"))


# Check the model's table
def model_records(tmp_path, record):
    for corner in datasheet_table.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.json").write_text(json.dumps(record))
    return tmp_path


def test_model_table_scales_its_units(tmp_path):
    record = {"reset_memory": {"value": 1.334e-4}, "noise_uv": {"sampled_ktc": 88.7, "ota_in_hold": 37.4, "total": 96.3},
              "figures": {"noise_gain4_uv": 96.31, "noise_gain2_uv": 121.4, "noise_gain1_uv": 178.9},
              "parameters": {"switch_resistance_at_vcm": {"value": 791300.0}}}
    table = datasheet_table.model_table(model_records(tmp_path, record))
    assert "     - 133.4" in table and "     - 791.3" in table and "     - 96.30" in table
    lines = table.splitlines()
    assert lines[lines.index("   * - Input-referred noise at gain 1 (µV rms, estimate)") + 1] == "     - 178.9"
    assert lines[lines.index("   * - Input-referred noise at gain 2 (µV rms, estimate)") + 1] == "     - 121.4"


def test_model_table_without_a_gain_fails(tmp_path):
    record = {"reset_memory": {"value": 1e-5}, "noise_uv": {"sampled_ktc": 88.7, "ota_in_hold": 37.4, "total": 96.3},
              "figures": {"noise_gain4_uv": 96.31, "noise_gain2_uv": 121.4},
              "parameters": {"switch_resistance_at_vcm": {"value": 1e4}}}
    with pytest.raises(SystemExit):
        datasheet_table.model_table(model_records(tmp_path, record))


def test_model_table_without_a_part_fails(tmp_path):
    record = {"reset_memory": {"value": 1e-5}, "noise_uv": {"sampled_ktc": 88.7},
              "parameters": {"switch_resistance_at_vcm": {"value": 1e4}}}
    with pytest.raises(SystemExit):
        datasheet_table.model_table(model_records(tmp_path, record))
