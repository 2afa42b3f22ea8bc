"""Tests of the bench measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VDD = 1.8
PERIOD = 2e-6


def square(time, first_rise, period=PERIOD):
    """Clock high for the first half of each period from first_rise."""
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < period / 2), VDD, 0.0)


def write(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
    path.write_text(text + "\n")


def settle_waves(held_up=0.8, held_down=-0.8, tau=20e-9, cm=0.905, supply=100e-6):
    """A stage whose outputs settle exponentially in each hold after READY."""
    time = np.arange(0, 11e-6, 0.5e-9)
    clock = square(time, 1e-6)
    ready = np.where(time > 5e-6, VDD, 0.0)
    sampled = np.where(np.mod(np.floor((time - 6e-6 + 1.5e-6) / PERIOD), 2) == 0, -0.2, 0.2)
    vin = np.where(time < 6.5e-6, -0.2, sampled)
    vdiff = np.zeros_like(time)
    dac = np.zeros_like(time)
    previous = held_down
    for start in np.arange(2e-6, 11e-6, PERIOD):
        sign = np.interp(start, time, vin)
        final = held_up if sign > 0 else held_down
        inside = (time >= start) & (time < start + PERIOD / 2)
        vdiff[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
        window = (time >= start) & (time < start + 20e-9)
        dac[window] = previous
        later = (time >= start + 20e-9) & (time < start + PERIOD)
        dac[later] = final
        previous = final
    return {
        "time": time, "v(clk)": clock, "v(ready)": ready,
        "v(outp)": cm + vdiff / 2, "v(outn)": cm - vdiff / 2,
        "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
        "v(dacp)": 0.9 + dac / 2, "v(dacn)": 0.9 - dac / 2,
        "i(vdd)": np.full_like(time, -supply),
    }


def test_crossings_find_each_edge_in_its_direction():
    time = np.linspace(0, 3.5, 3501)
    signal = np.where(np.mod(time, 2) < 1, 1.0, 0.0)
    rises = measure.crossings(time, signal, 0.5, rising=True)
    falls = measure.crossings(time, signal, 0.5, rising=False)
    assert np.allclose(rises, [2.0], atol=1e-3)
    assert np.allclose(falls, [1.0, 3.0], atol=1e-3)


def test_settle_time_of_an_exponential():
    tau = 10e-9
    time = np.linspace(0, 400e-9, 40001)
    signal = 1 - np.exp(-time / tau)
    result = measure.settle_time(time, signal, 0.0, 390e-9, 1e-3)
    assert result == pytest.approx(tau * math.log(1000), rel=0.01)
    # Twice the time constant must read twice as long
    slow = measure.settle_time(time, 1 - np.exp(-time / (2 * tau)), 0.0, 390e-9, 1e-3)
    assert slow == pytest.approx(2 * result, rel=0.02)


def test_settle_figures_known_answer():
    figures = measure.settle_figures(settle_waves(held_up=0.8, held_down=-0.79), VDD)
    assert figures["swing_mv"] == pytest.approx(795, abs=0.5)
    assert figures["gain_error_pct"] == pytest.approx(0.625, abs=0.01)
    assert figures["vocm_error_mv"] == pytest.approx(5, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["dac_previous_mv"] == pytest.approx(-790, abs=1)
    assert figures["settle_ns"] == pytest.approx(20 * math.log(1000), rel=0.02)


def test_settle_figures_catch_a_swapped_sign():
    figures = measure.settle_figures(settle_waves(held_up=-0.8, held_down=0.8), VDD)
    assert figures["swing_mv"] == pytest.approx(-800, abs=0.5)
    assert figures["gain_error_pct"] == pytest.approx(200, abs=0.1)


def test_settle_figures_catch_half_the_gain():
    figures = measure.settle_figures(settle_waves(held_up=0.4, held_down=-0.4), VDD)
    assert figures["gain_error_pct"] == pytest.approx(50, abs=0.1)


def test_sleep_figures_average_after_assertion():
    time = np.linspace(0, 40e-6, 4001)
    pd = np.where(time > 9e-6, VDD, 0.0)
    supply = np.where(time > 12e-6, 1.5e-6, 100e-6)
    figures = measure.sleep_figures({"time": time, "v(pd)": pd, "i(vdd)": -supply}, VDD)
    assert figures["ipd_ua"] == pytest.approx(1.5, rel=1e-3)


def wake_waves(first_good_hold, cm_first=0.93):
    time = np.arange(0, 11e-6, 1e-9)
    pd = np.where(time < 0.5e-6, VDD, 0.0)
    clock = square(time, 0.55e-6)
    ready = np.where(time > 4.6e-6, VDD, 0.0)
    vdiff = np.zeros_like(time)
    cm = np.full_like(time, 0.9)
    for count, start in enumerate(np.arange(1.55e-6, 11e-6, PERIOD)):
        inside = (time >= start) & (time < start + PERIOD / 2)
        final = 0.8 if start > 4.6e-6 + (first_good_hold - 1) * PERIOD else 0.7
        vdiff[inside] = final * (1 - np.exp(-(time[inside] - start) / 20e-9))
        if start > 4.6e-6 and start < 4.6e-6 + PERIOD:
            cm[inside] = cm_first
    return {"time": time, "v(clk)": clock, "v(pd)": pd, "v(ready)": ready,
            "v(outp)": cm + vdiff / 2, "v(outn)": cm - vdiff / 2}


def test_wake_figures_first_hold():
    figures = measure.wake_figures(wake_waves(1), VDD)
    assert figures["wake_us"] == pytest.approx(5.55 - 0.5 + 0.138, abs=0.01)
    assert figures["first_vocm_error_mv"] == pytest.approx(30, abs=0.1)


def test_wake_figures_late_hold():
    figures = measure.wake_figures(wake_waves(2), VDD)
    assert figures["wake_us"] == pytest.approx(7.55 - 0.5 + 0.138, abs=0.01)


def test_worst_of_takes_the_larger_value_in_both_orders():
    low, high = {"wake_us": 6.1, "first_vocm_error_mv": 30.0}, {"wake_us": 7.4,
                                                                "first_vocm_error_mv": 2.0}
    for runs in ([low, high], [high, low]):
        assert measure.worst_of(runs) == {"wake_us": 7.4, "first_vocm_error_mv": 30.0}


def test_read_waveforms_round_trip(tmp_path):
    waves = settle_waves()
    write(tmp_path / "settle.dat", {key: waves[key] for key in ["time"] + measure.NEEDED["settle"]})
    read = measure.read_waveforms(tmp_path / "settle.dat", measure.NEEDED["settle"])
    assert np.allclose(read["v(outp)"], waves["v(outp)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(tmp_path / "absent.dat", ["v(pd)"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "sleep.dat"
    path.write_text("time v(pd) i(vdd)\n0 0 0\n1e-9 0.1 x\n2e-9 0.2 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path, ["v(pd)", "i(vdd)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "sleep.dat"
    path.write_text("time v(pd)\n0 0\n1e-9 0.1\n2e-9 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path, ["v(pd)", "i(vdd)"])


def test_command_fails_without_waveforms(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "settle"]) == 1
    assert "=" not in capsys.readouterr().out


def test_run_without_ready_fails():
    waves = settle_waves()
    waves["v(ready)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        measure.settle_figures(waves, VDD)


def offset_waves(levels, held, cm=0.9):
    """Holds after READY that sample each level in turn and end at the given outputs."""
    time = np.arange(0, 7e-6, 1e-9)
    clock = square(time, 0.7e-6)
    ready = np.where(time > 0.75e-6, VDD, 0.0)
    vin = np.zeros_like(time)
    vdiff = np.zeros_like(time)
    for index, (level, final) in enumerate(zip(levels, held)):
        fall = 1.7e-6 + index * PERIOD
        vin[(time > fall - 1.5e-6) & (time <= fall + 0.5e-6)] = level
        inside = (time >= fall) & (time < fall + PERIOD / 2)
        vdiff[inside] = final
    return {"time": time, "v(clk)": clock, "v(ready)": ready,
            "v(outp)": cm + vdiff / 2, "v(outn)": cm - vdiff / 2,
            "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2}


def test_offset_figures_known_answer():
    waves = offset_waves([-0.2, 0.2, 0.0], [-0.792, 0.808, 0.012], cm=0.91)
    figures = measure.offset_figures(waves, VDD)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["vocm_error_mv"] == pytest.approx(10, abs=0.01)


def test_offset_figures_keep_the_sign_of_the_offset():
    waves = offset_waves([0.0, 0.2, -0.2], [-0.02, 0.78, -0.82])
    figures = measure.offset_figures(waves, VDD)
    assert figures["offset_mv"] == pytest.approx(-5.0, abs=0.01)


def test_offset_figures_need_every_level():
    waves = offset_waves([0.2, 0.2, 0.0], [0.8, 0.8, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.offset_figures(waves, VDD)


def two_pole(frequency, dc_gain, pole, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 9, 241)
    gain = two_pole(frequency, 1000, 10e3, 20e6)
    # Unity crossing near 9 MHz, second pole at 20 MHz leaves about 66 degrees
    margin = measure.phase_margin(frequency, gain)
    exact = 180 - 90 - np.degrees(np.arctan(9.0e6 / 20e6))
    assert margin == pytest.approx(exact, abs=2.0)
    # A second pole twice as close must read a clearly smaller margin
    assert measure.phase_margin(frequency, two_pole(frequency, 1000, 10e3, 10e6)) < margin - 8


def test_phase_margin_of_a_loop_that_starts_near_minus_180():
    frequency = np.logspace(3, 9, 241)
    s = 2j * np.pi * frequency
    # Right-half-plane open-loop pole, integrating crossover near 1 MHz
    gain = -20 * (1 + s / (2 * np.pi * 50e3)) / ((1 - s / (2 * np.pi * 50e3)) * (1 + s / (2 * np.pi * 1e6)))
    margin = measure.phase_margin(frequency, gain)
    assert 30 < margin < 120


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(len(frequency), 0.5 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(len(frequency), 5.0 + 0j))


def test_loop_gain_file_needs_its_columns(tmp_path):
    path = tmp_path / "stability.dat"
    path.write_text("frequency t_dm t_dm\n1e3 1 0\n2e3 0.5 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_loop_gains(path, ["t_dm", "t_cm1", "t_cm2"])


def second_order_step(damping, time):
    natural = 2 * np.pi * 10e6
    damped = natural * np.sqrt(1 - damping ** 2)
    phase = np.arccos(damping)
    return 1 - np.exp(-damping * natural * time) * np.sin(damped * time + phase) / np.sqrt(1 - damping ** 2)


def test_step_phase_margin_follows_the_overshoot():
    time = np.linspace(0, 2e-6, 20001)
    start = 100e-9
    shifted = np.clip(time - start, 0, None)
    # Damping 0.6 belongs to about 59 degrees, 0.3 to about 33 degrees
    moderate = measure.step_phase_margin(time, 1e-3 * second_order_step(0.6, shifted), start)
    light = measure.step_phase_margin(time, 1e-3 * second_order_step(0.3, shifted), start)
    assert moderate == pytest.approx(59.2, abs=1.0)
    assert light == pytest.approx(33.3, abs=1.0)
    # A falling step reads the same margin
    assert measure.step_phase_margin(time, -1e-3 * second_order_step(0.6, shifted), start) \
        == pytest.approx(moderate, abs=0.01)


def test_step_phase_margin_needs_a_response():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.step_phase_margin(time, np.zeros_like(time), 100e-9)


def gain_change_waves(old=4.0, new=1.0, change=9.9e-6, held_old=0.8, held_new=0.8):
    """Holds of +0.2 V at the old gain, then +0.8 V at the new gain from the next rising edge."""
    time = np.arange(0, 13.1e-6, 0.5e-9)
    clock = square(time, 1e-6)
    ready = np.where(time > 5e-6, VDD, 0.0)
    vin = np.where(time < 10.5e-6, 0.2, 0.8)
    code = {4.0: (0.0, 0.0), 2.0: (0.0, VDD), 1.0: (VDD, 0.0)}
    gain1 = np.where(time < change, code[old][0], code[new][0])
    gain0 = np.where(time < change, code[old][1], code[new][1])
    applied = 11e-6
    vdiff = np.zeros_like(time)
    for start in np.arange(2e-6, 13e-6, PERIOD):
        inside = (time >= start) & (time < start + PERIOD / 2)
        vdiff[inside] = held_new if start > applied else held_old
    return {
        "time": time, "v(clk)": clock, "v(ready)": ready,
        "v(outp)": 0.9 + vdiff / 2, "v(outn)": 0.9 - vdiff / 2,
        "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
        "v(gain1)": gain1, "v(gain0)": gain0,
    }


def test_gain_change_known_answer():
    figures = measure.gain_change_figures(gain_change_waves(held_old=0.804, held_new=0.798), VDD)
    assert figures["old_gain_error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["new_gain_error_pct"] == pytest.approx(0.25, abs=1e-6)
    assert figures["gain_change_error_pct"] == pytest.approx(0.5, abs=1e-6)


def test_gain_change_takes_the_worse_hold_in_both_orders():
    first = measure.gain_change_figures(gain_change_waves(held_old=0.808, held_new=0.802), VDD)
    second = measure.gain_change_figures(gain_change_waves(held_old=0.802, held_new=0.808), VDD)
    assert first["gain_change_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert second["gain_change_error_pct"] == pytest.approx(1.0, abs=1e-6)


def test_gain_change_catches_a_gain_applied_at_the_falling_edge():
    # The hold that starts at 10 us already amplifies +0.2 V by one
    waves = gain_change_waves()
    late = (waves["time"] >= 10e-6) & (waves["time"] < 11e-6)
    waves["v(outp)"][late] = 0.9 + 0.1
    waves["v(outn)"][late] = 0.9 - 0.1
    figures = measure.gain_change_figures(waves, VDD)
    assert figures["old_gain_error_pct"] == pytest.approx(75.0, abs=1e-6)


def test_gain_change_needs_a_change():
    waves = gain_change_waves(new=4.0)
    with pytest.raises(measure.MeasureError, match="never changes"):
        measure.gain_change_figures(waves, VDD)


def test_gain_code_of_each_pin_state():
    waves = {"v(gain1)": np.array([0.0, 0.0, VDD, VDD]), "v(gain0)": np.array([0.0, VDD, 0.0, VDD])}
    assert [measure.gain_code(waves, VDD, index) for index in range(4)] == [4.0, 2.0, 1.0, 1.0]


def test_full_scale_of_each_gain():
    assert measure.full_scale("4") == {"gain": 4.0, "step": 0.2}
    assert measure.full_scale("2.0") == {"gain": 2.0, "step": 0.4}
    assert measure.full_scale("1") == {"gain": 1.0, "step": 0.8}
    for garbled in ("3", "four", ""):
        with pytest.raises(measure.MeasureError):
            measure.full_scale(garbled)


def test_settle_figures_at_gain_one():
    # The same held outputs read as gain 1 when the input was four times larger
    waves = settle_waves(held_up=0.8, held_down=-0.8)
    waves["v(inp)"] = 0.9 + 4 * (waves["v(inp)"] - 0.9)
    waves["v(inn)"] = 0.9 + 4 * (waves["v(inn)"] - 0.9)
    figures = measure.settle_figures(waves, VDD, **measure.full_scale("1"))
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(measure.MeasureError, match="sampled"):
        measure.settle_figures(waves, VDD, **measure.full_scale("2"))


def test_repeated_time_keeps_the_last_row(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(a)\n0 0.0\n1e-9 0.5\n1e-9 0.6\n2e-9 1.0\n")
    waves = measure.read_waveforms(path, ["v(a)"])
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert list(waves["v(a)"]) == [0.0, 0.6, 1.0]


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(a)\n0 0.0\n2e-9 0.5\n1e-9 0.6\n3e-9 1.0\n")
    with pytest.raises(measure.MeasureError, match="not increasing"):
        measure.read_waveforms(path, ["v(a)"])
