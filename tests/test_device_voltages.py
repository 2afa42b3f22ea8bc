"""Tests of the device-voltage measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import device_voltages  # noqa: E402
from measure import MeasureError  # noqa: E402

PARENT = """* parent
.subckt top VDD VSS A Y
xinner VDD VSS A mid inner
xother VDD VSS mid Y buffer
.ends top
"""

CELL = """* cell
.subckt leaf p n c
xcap p c sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
.subckt inner vdd vss a b
xn b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xp b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xl a b hidden leaf
.ends inner
"""

FIXTURE = """bench
vdd VDD 0 1.8
xdut VDD 0 IN OUT top
"""


def write(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def waves(gate_peak=1.0, drain_peak=0.5):
    """Gate ramps to gate_peak and drain to drain_peak; the hidden net sits 0.3 V under the gate."""
    time = np.linspace(0, 1e-6, 101)
    ramp = time / time[-1]
    return {
        "time": time, "vdd": np.full_like(time, 1.8), "in": gate_peak * ramp,
        "xdut.mid": drain_peak * ramp, "xdut.xinner.hidden": gate_peak * ramp - 0.3,
    }


def devices():
    subcircuits = device_voltages.read_subcircuits([PARENT, CELL])
    nets, name = device_voltages.find_instance(subcircuits, "top", "inner")
    top = dict(zip(subcircuits["top"]["ports"], ["vdd", "0", "in", "out"]))
    outer = [top.get(net, f"xdut.{net}") for net in nets]
    return device_voltages.flatten(subcircuits, "inner", outer, f"xdut.{name}")


def test_flatten_names_nets_as_ngspice_saves_them():
    found = {path: nets for path, _, nets in devices()}
    assert found["xdut.xinner.xn"] == {"d": "xdut.mid", "g": "in", "s": "0", "b": "0"}
    assert found["xdut.xinner.xp"]["b"] == "vdd"
    assert found["xdut.xinner.xl.xcap"] == {"c0": "in", "c1": "xdut.xinner.hidden"}


def test_maxima_have_known_values_and_times(tmp_path):
    write(tmp_path / "d.dat", waves())
    data = device_voltages.read_waveforms(tmp_path / "d.dat", [])
    rows = {(path, pair): (value, instant) for path, _, pair, value, instant in device_voltages.device_maxima(devices(), data)}
    assert rows[("xdut.xinner.xn", "gs")][0] == pytest.approx(1.0)
    assert rows[("xdut.xinner.xn", "gd")][0] == pytest.approx(0.5)
    assert rows[("xdut.xinner.xn", "ds")][0] == pytest.approx(0.5)
    assert rows[("xdut.xinner.xp", "gs")] == (pytest.approx(1.8), pytest.approx(0.0))
    assert rows[("xdut.xinner.xp", "ds")][0] == pytest.approx(1.8)
    assert rows[("xdut.xinner.xl.xcap", "c0c1")][0] == pytest.approx(0.3)


def test_worst_picks_the_larger_in_either_order(tmp_path):
    for gate, drain, pair, value in ((0.4, 1.6, "gd", 1.2), (1.6, 0.4, "gs", 1.6)):
        write(tmp_path / "d.dat", waves(gate, drain))
        data = device_voltages.read_waveforms(tmp_path / "d.dat", [])
        rows = device_voltages.device_maxima(devices(), data)
        channel = device_voltages.worst([row for row in rows if row[0] == "xdut.xinner.xn"], ("gs", "gd"))
        assert (channel[2], channel[3]) == (pair, pytest.approx(value))


def test_unsaved_net_fails(tmp_path):
    data = waves()
    del data["xdut.mid"]
    write(tmp_path / "d.dat", data)
    loaded = device_voltages.read_waveforms(tmp_path / "d.dat", [])
    with pytest.raises(MeasureError, match="xdut.mid"):
        device_voltages.device_maxima(devices(), loaded)


def test_main_prints_figures_and_fails_on_garbled_data(tmp_path, monkeypatch, capsys):
    for name, text in (("fixture.sp", FIXTURE), ("top.spice", PARENT), ("cells.spice", CELL)):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["device_voltages.py", str(tmp_path / "fixture.sp"), f"{tmp_path / 'top.spice'}:top", "inner", "d.dat"]
    write(tmp_path / "d.dat", waves())
    assert device_voltages.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "drain_source_max_v = 1.8000" in printed
    assert "mim_max_v = 0.3000" in printed
    (tmp_path / "d.dat").write_text("time vdd\n0 1.8\n1e-9 x\n")
    assert device_voltages.main(arguments) == 1
    (tmp_path / "d.dat").unlink()
    assert device_voltages.main(arguments) == 1


def test_wrong_port_count_fails():
    subcircuits = device_voltages.read_subcircuits([CELL])
    with pytest.raises(MeasureError, match="ports"):
        device_voltages.flatten(subcircuits, "inner", ["vdd", "0"], "x")
