"""Tests of the stage model, its fits and the model bench's measurements."""

import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, decks, figures, fit, spice  # noqa: E402
from model import stage as model  # noqa: E402

IDEAL = model.Stage(cs=1e-12, cf=0.25e-12, cin=0.15e-12)


# Static transfer

def test_ideal_ota_gives_exactly_four():
    inputs = np.array([0.2, -0.1, 0.0, 0.0375])
    assert np.allclose(model.settled_output(IDEAL, inputs), 4 * inputs, rtol=0, atol=1e-15)


def test_finite_gain_lowers_the_output_by_the_loop_gain():
    gain = 1000.0
    stage = dataclasses.replace(IDEAL, transfer=(0.0, -1 / gain))
    expected = 4 * 0.2 / (1 + (1.4 / 0.25) / gain)
    assert model.settled_output(stage, 0.2) == pytest.approx(expected, rel=1e-12)
    assert model.open_loop_gain(stage, 0.3) == pytest.approx(gain)


def test_gain_compression_bends_the_transfer_toward_zero():
    stage = dataclasses.replace(IDEAL, transfer=(0.0, -1e-3, 0.0, -1e-3))
    small, large = model.settled_output(stage, [0.01, 0.2]) / np.array([0.01, 0.2])
    assert large < small < 4


def test_noninverting_ota_is_refused():
    stage = dataclasses.replace(IDEAL, transfer=(0.0, 1.0))
    with pytest.raises(ValueError):
        model.settled_output(stage, 0.1)


GROUPS = {"a": 0.25e-12, "b": 0.25e-12, "c": 0.5e-12}


@pytest.mark.parametrize("gain", [1, 2, 4])
def test_selected_groups_set_the_gain(gain):
    cs, idle = bench.split(GROUPS, gain)
    stage = dataclasses.replace(IDEAL, cs=cs, cs_idle=idle)
    inputs = np.array([0.8, -0.3, 0.05]) / gain
    assert cs + idle == pytest.approx(1e-12)
    assert np.allclose(model.settled_output(stage, inputs), gain * inputs, rtol=0, atol=1e-15)


@pytest.mark.parametrize("gain", [1, 2])
def test_idle_groups_keep_the_loop_gain_error(gain):
    # Every group stays on the summing node, so the output falls short by the same 5.6/1000 at every gain
    transfer = (0.0, -1e-3)
    stage = dataclasses.replace(IDEAL, cs=1e-12 * gain / 4, cs_idle=1e-12 * (1 - gain / 4), transfer=transfer)
    full = dataclasses.replace(IDEAL, transfer=transfer)
    expected = 0.8 / (1 + (1.4 / 0.25) * 1e-3)
    assert model.settled_output(stage, 0.8 / gain) == pytest.approx(expected, rel=1e-12)
    assert model.settled_output(full, 0.2) == pytest.approx(expected, rel=1e-12)


def test_gains_select_nested_groups():
    assert bench.split(GROUPS, 4) == pytest.approx((1e-12, 0.0))
    assert bench.split(GROUPS, 2) == pytest.approx((0.5e-12, 0.5e-12))
    assert bench.split(GROUPS, 1) == pytest.approx((0.25e-12, 0.75e-12))


@pytest.mark.parametrize("text, gain", [(None, 4), ("", 4), ("4", 4), ("2", 2), ("1.0", 1)])
def test_gain_is_read_from_signoff(text, gain):
    assert bench.selected_gain(text) == gain


@pytest.mark.parametrize("text", ["3", "8", "0", "-4", "four", "2x", "nan"])
def test_garbled_gain_fails(text):
    with pytest.raises(spice.SimulationError):
        bench.selected_gain(text)


def test_reset_memory_carries_the_previous_sample():
    stage = dataclasses.replace(IDEAL, memory=-5e-3, omega=2 * math.pi * 100e6, slew=1e12)
    held = model.end_of_hold(stage, [0.2, -0.1, 0.0])
    first = 0.8
    second = -0.4 - 5e-3 * first
    third = -5e-3 * second
    assert held == pytest.approx([first, second, third], abs=1e-9)


# Settling

def test_hold_without_dynamics_limits_reaches_the_target():
    stage = dataclasses.replace(IDEAL, transfer=(0.0, -1e-4), omega=2 * math.pi * 100e6, zeta=0.9, slew=1e12)
    inputs = np.array([0.2, -0.15, 0.05])
    assert np.allclose(model.end_of_hold(stage, inputs), model.settled_output(stage, inputs), atol=1e-9)


def test_critically_damped_hold_leaves_its_known_residue():
    omega, end = 2 * math.pi * 1e6, 800e-9
    stage = dataclasses.replace(IDEAL, start=0.0, omega=omega, zeta=1.0, slew=1e12, hold_end=end, step=0.01e-9)
    residue = (1 + omega * end) * math.exp(-omega * end)
    held = model.hold_waveform(stage, [0.8], [0.8])[0]
    assert 0.8 - held == pytest.approx(0.8 * residue, rel=0.01)


def test_slew_limit_sets_a_ramp():
    stage = dataclasses.replace(IDEAL, start=10e-9, omega=2 * math.pi * 1e9, zeta=1.0, slew=10e6, dac_share=0.0)
    trace = model.hold_waveform(stage, [0.8], [0.8], np.array([10e-9, 30e-9, 50e-9]))[:, 0]
    assert trace == pytest.approx([0.0, 0.2, 0.4], abs=2e-3)


def test_dac_pulls_the_output_toward_the_previous_sample():
    stage = dataclasses.replace(IDEAL, start=0.0, omega=1.0, zeta=1.0, slew=1e12, dac_share=0.25, dac_close=20e-9)
    trace = model.hold_waveform(stage, [0.0], [-0.8], np.array([10e-9, 30e-9]))[:, 0]
    assert trace == pytest.approx([0.0, -0.2], abs=1e-6)


# SAR DAC behind its switch

def flat_switch(conductance):
    return model.Switch(np.linspace(0.0, 1.8, 10), np.linspace(0.0, 1.8, 10), np.full((10, 10), math.log(conductance)))


def slow_dac_stage(conductance, resistance=10.0, inductance=1e-4, shunt=4e3):
    # The output has settled long before the switch closes, so the DAC charges on a fixed output
    return dataclasses.replace(IDEAL, start=0.0, omega=2 * math.pi * 100e6, zeta=1.0, slew=1e12, dac_share=0.0,
                               dac_close=200e-9, hold_end=990e-9, dac=1e-12, switch=flat_switch(conductance),
                               output_resistance=resistance, output_inductance=inductance, output_shunt=shunt)


def test_output_impedance_is_the_loop_in_parallel_with_its_shunt():
    stage = slow_dac_stage(1e-6)
    assert model.output_impedance(stage, 0.0) == pytest.approx(10.0 * 4e3 / 4.01e3)
    assert abs(model.output_impedance(stage, 2j * math.pi * 1e9)) == pytest.approx(4e3, rel=1e-3)
    assert model.output_impedance(stage, 2j * math.pi * 1e3).imag == pytest.approx(2 * math.pi * 1e3 * 1e-4, rel=1e-2)


def test_dac_behind_a_weak_switch_leaves_its_known_error():
    # Each side's DAC charges as v0 + (vo - v0)(1 - exp(-t/tau)) with tau = C/G, and the differential
    # current j = 2 G 0.8 exp(-t/tau) meets Z(s), so once the lag has settled the held output is off
    # by -Z(-1/tau) j.
    conductance = 1 / 500e3
    stage = slow_dac_stage(conductance)
    tau, elapsed = 1e-12 / conductance, 990e-9 - 200e-9
    current = 2 * conductance * 0.8 * math.exp(-elapsed / tau)
    held, ends = model.dac_hold(stage, [0.8], [[-0.4], [0.4]])
    assert held[0] - 0.8 == pytest.approx(-model.output_impedance(stage, -1 / tau) * current, rel=2e-3)
    assert held[0] - 0.8 == pytest.approx(1.3148e-4, rel=2e-3)
    assert ends[:, 0] == pytest.approx([0.4 - 0.8 * math.exp(-elapsed / tau), -0.4 + 0.8 * math.exp(-elapsed / tau)],
                                       rel=1e-3)


def test_dac_behind_a_strong_switch_leaves_no_error():
    stage = slow_dac_stage(1 / 5e3)
    held, ends = model.dac_hold(stage, [0.8, -0.3], [[-0.4, 0.2], [0.4, -0.2]])
    assert held == pytest.approx([0.8, -0.3], abs=1e-12)
    assert np.allclose(ends, [[0.4, -0.15], [-0.4, 0.15]], rtol=0, atol=1e-9)


def test_dac_error_carries_into_a_sequence():
    stage = slow_dac_stage(1 / 500e3)
    held = model.end_of_hold(stage, [0.2, 0.0, -0.2])
    alone = model.end_of_hold(dataclasses.replace(stage, dac=0.0), [0.2, 0.0, -0.2])
    assert alone == pytest.approx([0.8, 0.0, -0.8], abs=1e-12)
    assert abs(held[1]) > 1e-5


def test_stage_with_a_dac_needs_its_switch():
    with pytest.raises(ValueError):
        model.end_of_hold(dataclasses.replace(slow_dac_stage(1e-5), switch=None), [0.1, 0.2])


def test_switch_is_interpolated_in_its_logarithm_and_symmetric():
    mean, difference = np.linspace(0.4, 1.4, 101), np.linspace(0.0, 1.0, 51)
    law = lambda m, d: 1e-6 * np.exp(((m - 0.9) / 0.1) ** 2 / 4 + 3 * d)
    switch = model.Switch(mean, difference, np.log(law(mean[:, None], difference[None, :])))
    first, second = np.array([0.903, 1.217]), np.array([0.871, 0.6])
    expected = law((first + second) / 2, np.abs(first - second))
    assert switch.conductance(first, second) == pytest.approx(expected, rel=2e-3)
    assert switch.conductance(second, first) == pytest.approx(expected, rel=2e-3)


def test_periodic_record_is_its_own_steady_state():
    stage = dataclasses.replace(slow_dac_stage(1 / 400e3), memory=-2e-3)
    sine = figures.coherent_sine(32, 5, 0.15)
    periodic = model.end_of_hold(stage, sine, periodic=True)
    repeated = model.end_of_hold(stage, np.tile(sine, 4))[-32:]
    assert periodic == pytest.approx(repeated, abs=1e-9)


# Noise

def test_sampling_noise_has_its_known_value():
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 * 1.4e-12) / 1e-12
    assert model.sampling_noise(IDEAL) == pytest.approx(expected, rel=1e-9)
    assert 100e-6 < expected < 115e-6


def test_sampling_noise_doubles_per_halving_of_the_gain():
    # 2kT(1 pF + 0.25 pF + 0.17 pF)/Cs^2 at 27 C, with Cs of 1, 0.5 and 0.25 pF
    stage = dataclasses.replace(IDEAL, cin=0.17e-12, ota_noise=30e-6)
    found = bench.noise_by_gain(stage, GROUPS)
    kelvin = 300.15
    for gain, cs in ((4, 1e-12), (2, 0.5e-12), (1, 0.25e-12)):
        ktc = math.sqrt(2 * 1.380649e-23 * kelvin * 1.42e-12) / cs
        assert found[gain] == pytest.approx(math.hypot(ktc, 30e-6 * 4 / gain), rel=1e-9)
    assert found[4] == pytest.approx(math.hypot(108.4e-6, 30e-6), rel=2e-3)
    assert math.sqrt(found[1] ** 2 - 120e-6 ** 2) == pytest.approx(433.6e-6, rel=2e-3)


def test_regrouping_must_keep_the_summing_node():
    with pytest.raises(ValueError):
        model.regrouped(IDEAL, 0.5e-12, 0.25e-12)


def test_noise_adds_in_power():
    stage = dataclasses.replace(IDEAL, ota_noise=3 * model.sampling_noise(IDEAL) / 4)
    assert model.input_noise(stage) == pytest.approx(1.25 * model.sampling_noise(IDEAL))


# Spectrum

def test_pure_sine_has_no_spur():
    assert figures.sfdr_db(figures.coherent_sine(4096, 383, 0.6), 383) > 250


def test_cubic_distortion_gives_its_known_sfdr():
    amplitude, cubic = 0.6, 0.01
    sine = figures.coherent_sine(4096, 383, amplitude)
    fundamental = amplitude - 3 * cubic * amplitude ** 3 / 4
    third = cubic * amplitude ** 3 / 4
    expected = 20 * math.log10(fundamental / third)
    assert figures.sfdr_db(sine - cubic * sine ** 3, 383) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("second, third", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_sfdr_takes_the_larger_harmonic(second, third):
    amplitude = 0.5
    phase = 2 * np.pi * 127 * np.arange(4096) / 4096
    record = amplitude * (np.sin(phase) + second * np.cos(2 * phase) + third * np.sin(3 * phase))
    expected = 20 * math.log10(1 / max(second, third))
    assert figures.sfdr_db(record, 127) == pytest.approx(expected, abs=0.05)


def test_model_sfdr_follows_a_known_compression():
    # vout = 4 vin (1 - k vin^2) to first order, so HD3 is k A^2 / 4 of the fundamental
    gain, bend = 2000.0, 0.5
    stage = dataclasses.replace(IDEAL, transfer=(0.0, -1 / gain, 0.0, -bend / gain), omega=2 * math.pi * 100e6,
                                slew=1e12)
    record = model.end_of_hold(stage, figures.coherent_sine(1024, 31, 0.15))
    beta = 0.25 / 1.4
    third = bend * 0.6 ** 2 / (beta * gain) / 4
    assert figures.sfdr_db(record, 31) == pytest.approx(-20 * math.log10(third), abs=0.3)


def test_harmonics_of_a_short_record_fold_to_their_bins():
    assert [figures.harmonic_bin(64, 7, order) for order in (1, 2, 3, 4, 5)] == [7, 14, 21, 28, 29]
    phase = 2 * np.pi * 7 * np.arange(64) / 64
    record = 0.6 * np.sin(phase) + 6e-6 * np.sin(3 * phase) + 60e-6 * np.sin(5 * phase) + 0.6e-6 * np.sin(9 * phase)
    assert figures.harmonic_db(record, 7, 3) == pytest.approx(-100.0, abs=0.01)
    assert figures.harmonic_db(record, 7, 5) == pytest.approx(-80.0, abs=0.01)
    assert figures.floor_db(record, 7) == pytest.approx(-120.0, abs=0.01)


def test_harmonic_on_the_fundamental_or_a_broken_record_fails():
    record = figures.coherent_sine(64, 7, 0.15)
    with pytest.raises(figures.MeasureError):
        figures.harmonic_db(record, 7, 63)
    with pytest.raises(figures.MeasureError):
        figures.harmonic_db(record, 7, 64)
    record[3] = np.inf
    with pytest.raises(figures.MeasureError):
        figures.harmonic_db(record, 7, 3)
    with pytest.raises(figures.MeasureError):
        figures.floor_db(record, 7)


def test_incoherent_or_broken_records_fail():
    with pytest.raises(figures.MeasureError):
        figures.coherent_sine(4096, 384, 0.6)
    record = figures.coherent_sine(4096, 383, 0.6)
    record[7] = np.nan
    with pytest.raises(figures.MeasureError):
        figures.sfdr_db(record, 383)
    with pytest.raises(figures.MeasureError):
        figures.sfdr_db(record[:4000], 383)


# Agreement

@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_largest_difference_in_either_order(order):
    model_values = np.array([0.8, -0.6, 0.3])[::order]
    transistors = np.array([0.8005, -0.601, 0.3])[::order]
    assert figures.largest_difference(model_values, transistors) == pytest.approx(1e-3)
    assert figures.largest_difference(transistors, model_values) == pytest.approx(1e-3)


def test_agreement_needs_matching_holds():
    with pytest.raises(figures.MeasureError):
        figures.largest_difference([0.8, 0.4], [0.8])
    with pytest.raises(figures.MeasureError):
        figures.largest_difference([0.8, np.nan], [0.8, 0.4])


# Fits

def sweep(gain=3e5, bend=0.05, count=19):
    output = np.linspace(-0.9, 0.9, count)
    return output, output, -(output / gain) * (1 + bend * output ** 2) + 2e-9


def test_transfer_fit_recovers_the_gain():
    target, output, ota_in = sweep()
    stage = dataclasses.replace(IDEAL, transfer=fit.fit_transfer(target, output, ota_in))
    assert model.open_loop_gain(stage, 0.0) == pytest.approx(3e5, rel=1e-6)
    assert model.open_loop_gain(stage, 0.6) == pytest.approx(3e5 / (1 + 3 * 0.05 * 0.36), rel=1e-6)


def test_transfer_fit_refuses_a_bad_sweep():
    target, output, ota_in = sweep()
    with pytest.raises(fit.FitError):
        fit.fit_transfer(target, output, -ota_in)
    missed = output.copy()
    missed[-1] -= 0.01
    with pytest.raises(fit.FitError):
        fit.fit_transfer(target, missed, ota_in)
    with pytest.raises(fit.FitError):
        fit.fit_transfer(target / 2, output / 2, ota_in / 2)


def test_memory_fit_recovers_the_previous_sample():
    previous = np.array([0.0, 0.02, 0.8, -0.8, 0.4, -0.4])
    memory, residual = fit.fit_memory(previous, -4e-3 * previous)
    assert memory == pytest.approx(-4e-3)
    assert residual < 1e-12
    with pytest.raises(fit.FitError):
        fit.fit_memory(np.zeros(6), np.zeros(6))


def test_memory_fit_leaves_a_gain_error_in_the_residual():
    # A held error that follows the input is a gain error and must not be absorbed
    inputs = np.array([0.005, 0.2, -0.2, 0.1, -0.1, 0.0])
    previous = np.array([0.0, 0.02, 0.8, -0.8, 0.4, -0.4])
    memory, residual = fit.fit_memory(previous, 4.0 * inputs)
    assert residual > 0.5


def test_divider_and_common_mode_fits():
    assert fit.divider([6.9e-3, -6.9e-3], [10e-3, -10e-3]) == pytest.approx(0.69)
    with pytest.raises(fit.FitError):
        fit.divider([2e-3], [1e-3])
    output = np.array([-0.8, 0.0, 0.02, 0.8])
    coefficients = fit.fit_common_mode(output, 0.9 - 4e-3 + 2e-3 * output ** 2)
    assert coefficients == pytest.approx((-4e-3, 0.0, 2e-3), abs=1e-12)


def test_settling_fit_recovers_known_parameters():
    known = dataclasses.replace(IDEAL, start=10e-9, omega=2 * math.pi * 20e6, zeta=0.8, slew=40e6, dac_share=0.2,
                                dac_close=22e-9, hold_end=990e-9, step=0.5e-9)
    targets, previous = [0.02, 0.8, -0.8, 0.0], [0.0, 0.02, 0.8, -0.8]
    time = np.arange(0, 990e-9, 0.5e-9)
    trace = model.hold_waveform(known, targets, previous, time)
    records = [{"time": time, "output": trace[:, index], "target": targets[index], "previous": previous[index]}
               for index in range(4)]
    found, rms = fit.fit_settling(dataclasses.replace(IDEAL, dac_close=22e-9, hold_end=990e-9), records)
    assert rms < 1e-3
    assert found["omega"] == pytest.approx(known.omega, rel=0.02)
    assert found["zeta"] == pytest.approx(known.zeta, rel=0.02)
    assert found["slew"] == pytest.approx(known.slew, rel=0.02)
    assert found["dac_share"] == pytest.approx(known.dac_share, abs=0.01)


def switch_sweep(law, means=np.linspace(0.4, 1.4, 21), halves=np.linspace(0.001, 0.501, 11)):
    mean, half = (grid.ravel() for grid in np.meshgrid(means, halves, indexing="ij"))
    return mean, half, law(mean, 2 * half) * 2 * half


def test_switch_table_recovers_its_conductance():
    law = lambda m, d: 2e-6 * np.exp(8 * (m - 0.9) ** 2 + d)
    mean, half, current = switch_sweep(law)
    order = np.random.default_rng(1).permutation(mean.size)
    switch = fit.switch_conductance(mean[order], half[order], current[order])
    assert switch.conductance(mean - half, mean + half) == pytest.approx(law(mean, 2 * half), rel=1e-9)


def test_switch_table_refuses_a_bad_sweep():
    law = lambda m, d: 2e-6 * np.exp(d)
    mean, half, current = switch_sweep(law)
    reversed_current = current.copy()
    reversed_current[17] *= -1
    garbled = current.copy()
    garbled[3] = np.nan
    for arguments in ((mean, half, reversed_current), (mean, half, garbled), (mean[:-1], half[:-1], current[:-1]),
                      (mean, half, current[:-1])):
        with pytest.raises(fit.FitError):
            fit.switch_conductance(*arguments)


def impedance(frequency, resistance=4.0, inductance=114e-6, shunt=3.7e3):
    stage = dataclasses.replace(IDEAL, output_resistance=resistance, output_inductance=inductance, output_shunt=shunt)
    return model.output_impedance(stage, 2j * np.pi * frequency)


def test_output_impedance_fit_recovers_r_l_and_the_shunt():
    frequency = np.logspace(4, 6.5, 26)
    found = fit.fit_output_impedance(frequency, impedance(frequency).real, impedance(frequency).imag)
    assert found == pytest.approx((4.0, 114e-6, 3.7e3), rel=1e-4)


def test_output_impedance_fit_refuses_a_capacitive_or_garbled_run():
    frequency = np.logspace(4, 6.5, 26)
    with pytest.raises(fit.FitError):
        fit.fit_output_impedance(frequency, np.full(26, 4.0), -1 / (2 * np.pi * frequency * 1e-9))
    with pytest.raises(fit.FitError):
        fit.fit_output_impedance(frequency, np.full(26, 4.0), 2 * np.pi * frequency ** 2 * 1e-9)
    reactance = impedance(frequency).imag
    reactance[4] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_output_impedance(frequency, impedance(frequency).real, reactance)
    with pytest.raises(fit.FitError):
        fit.fit_output_impedance(frequency[:3], impedance(frequency[:3]).real, impedance(frequency[:3]).imag)


# Simulator output

def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "hold.dat", ["time"])


@pytest.mark.parametrize("text", [
    "time v(outp)\n0 0.9\n1e-9 0.91\n",
    "time v(outp)\n0 0.9\n1e-9 garbled\n2e-9 0.9\n",
    "time v(outp)\n0 0.9\n1e-9 0.91 0.3\n2e-9 0.9\n",
    "time v(outp)\n0 0.9\n1e-9 nan\n2e-9 0.9\n",
    "time v(outn)\n0 0.9\n1e-9 0.9\n2e-9 0.9\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "hold.dat"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["time", "v(outp)"])


def test_table_keeps_the_last_row_of_a_repeated_time(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text("time v(outp)\n0 0.9\n1e-9 0.91\n1e-9 0.915\n2e-9 0.92\n3e-9 0.93\n")
    columns = spice.read_table(path, ["time", "v(outp)"])
    assert columns["v(outp)"] == pytest.approx([0.9, 0.915, 0.92, 0.93])
    path.write_text("time v(outp)\n0 0.9\n2e-9 0.91\n1e-9 0.915\n3e-9 0.93\n")
    with pytest.raises(spice.SimulationError, match="does not increase"):
        spice.read_table(path, ["time", "v(outp)"])


def test_table_is_read_by_name(tmp_path):
    path = tmp_path / "hold.dat"
    path.write_text(" time v(OUTP)\n 0.0 0.9\n 1e-9 0.91\n 2e-9 0.92\n")
    assert spice.read_table(path, ["time", "v(outp)"])["v(outp)"] == pytest.approx([0.9, 0.91, 0.92])


@pytest.mark.parametrize("line", ["Error: no such vector v(outp)", "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: singular matrix:  check node xota.vctl1", "noise simulation(s) aborted"])
def test_log_with_an_error_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(f"Doing analysis at TEMP = 27.0\n{line}\n", "hold")


def test_log_without_analysis_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("Circuit: boundswing model\n", "hold")


def test_values_are_read_and_a_missing_one_fails():
    found = spice.read_values("cin = 1.4e-13\nunit0 = 2.5e-13\ni(v) = 1,2\nop_outp = nan\n")
    assert spice.need(found, ["cin", "unit0"], "sweep") == [1.4e-13, 2.5e-13]
    for name in ("onoise_total", "op_outp"):
        with pytest.raises(spice.SimulationError):
            spice.need(found, [name], "sweep")


def fake_ngspice(folder, monkeypatch, script):
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")


@pytest.mark.parametrize("gain", [1, 2, 4])
def test_holds_aim_at_the_same_outputs_at_every_gain(gain):
    inputs = bench.inputs_for(bench.WHOLE_OUTPUTS, gain)
    assert np.array(inputs) * gain == pytest.approx(bench.WHOLE_OUTPUTS)
    assert max(abs(level) for level in inputs) == pytest.approx(0.8 / gain)


def test_a_failing_simulator_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Doing analysis at TEMP = 27'\necho 'Error: singular matrix'\n")
    with pytest.raises(spice.SimulationError):
        spice.run("title\n.end\n", "hold", tmp_path)


def test_a_simulator_exit_code_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Doing analysis at TEMP = 27'\nexit 3\n")
    with pytest.raises(spice.SimulationError):
        spice.run("title\n.end\n", "hold", tmp_path)


def test_bench_prints_no_figure_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_prints_no_figure_when_a_simulation_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt'\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(Path(bench.ROOT / "ip" / "ota.spice").read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    if not (bench.ROOT / "build" / "sequencer" / "sequencer.spice").is_file():
        pytest.skip("the sequencer netlist is not built (make netlists)")
    try:
        assert bench.main() == 1
    finally:
        decks.use_network(flat=False)
    assert capsys.readouterr().out == ""


def test_summary_keeps_figures_parameters_and_the_sine():
    stage = slow_dac_stage(1e-6)
    record = figures.coherent_sine(bench.SINE_COUNT, bench.SINE_CYCLES, 0.6)
    found = {"agreement_mv": 0.07, "sfdr_db": 99.3, "noise_uv": 96.3}
    summary = json.loads(json.dumps(bench.summary("ss_cold", 4, stage, GROUPS, found, record)))
    assert summary["corner"] == "ss_cold" and summary["gain"] == 4
    assert summary["figures"] == pytest.approx(found)
    assert summary["parameters"]["group_c"] == {"value": 0.5e-12, "unit": "F"}
    assert summary["parameters"]["output_inductance"] == {"value": 1e-4, "unit": "H"}
    assert summary["parameters"]["switch_resistance_at_vcm"]["value"] == pytest.approx(1e6)
    assert summary["noise_uv"]["sampled_ktc"] == pytest.approx(model.sampling_noise(stage) * 1e6)
    assert len(summary["sine"]["held_output"]["value"]) == bench.SINE_COUNT
    assert all("unit" in entry for entry in summary["parameters"].values())


# Netlist

def test_fixture_switch_and_dac_are_found():
    cards, size = decks.sar_switch(spice.inline(bench.ROOT / "benches" / "fixture.spice"))
    assert size == (22.3, 22.3)
    assert sorted(card.split()[0] for card in cards) == ["rdac_off", "rdac_on", "xsw_pn", "xsw_pp"]


def test_fixture_without_a_switch_fails():
    fixture = spice.inline(bench.ROOT / "benches" / "fixture.spice")
    for cut in ("xsw_p", "xdac_p", "rdac_on"):
        broken = "\n".join(line for line in fixture.splitlines() if not line.startswith(cut))
        with pytest.raises(spice.SimulationError):
            decks.sar_switch(broken)

NETWORK = """* network
.subckt sc_network VDD VSS INP INN VCM vgp vgn OUTP OUTN q1 q1_b p1e p1e_b p2 p2_b
xcsa_p1 vgp bap sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsb_p1 bbp vgp sky130_fd_pr__cap_mim_m3_1
+ w=5.44 l=5.44
xcsb_p2 vgp bbp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcsc_p1 vgp bcp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=3
xcf vgp OUTP sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ one unit
xcn vgn ban sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcb bap VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends sc_network
.subckt boundswing VDD VSS vgp vgn
.ends
.subckt half a g b
xm1 a g b b sky130_fd_pr__nfet_01v8 w=15 l=1
xm2 a b g b sky130_fd_pr__nfet_01v8 w=15 l=1
.ends
.subckt ota VDD VSS vgp vgn OUTP OUTN
xstage VDD vgp VSS half
.ends ota
"""


def test_capacitors_and_input_devices_are_found():
    sampling, feedback = spice.capacitor_units(NETWORK)
    assert sampling == {"bap": [(5.44, 5.44)], "bbp": [(5.44, 5.44)] * 2, "bcp": [(5.44, 5.44)] * 3}
    assert feedback == [(5.44, 5.44)]
    assert spice.gate_devices(NETWORK) == ["xota.xstage.xm1.msky130_fd_pr__nfet_01v8"]


def test_sampling_units_are_grouped_by_bottom_plate():
    sampling, _ = spice.capacitor_units(NETWORK)
    assert {group: len(units) for group, units in bench.sampling_groups(sampling).items()} == {"a": 1, "b": 2, "c": 3}
    swapped = NETWORK.replace("vgp bap", "vgp bcx").replace("vgp bcp", "vgp bap").replace("vgp bcx", "vgp bcp")
    sampling, _ = spice.capacitor_units(swapped)
    assert {group: len(units) for group, units in bench.sampling_groups(sampling).items()} == {"a": 3, "b": 2, "c": 1}
    assert list(bench.sampling_groups({"ban": [1], "bbn": [2], "bcn": [3]}, side="n")) == ["a", "b", "c"]


@pytest.mark.parametrize("cut, stray", [("xcsc_p1", None), ("xcsa_p1", None), (None, "bxp")])
def test_missing_or_stray_group_fails(cut, stray):
    netlist = "\n".join(line for line in NETWORK.splitlines() if cut is None or not line.startswith(cut))
    if stray:
        netlist = netlist.replace("vgp bbp sky130", f"vgp {stray} sky130")
    sampling, _ = spice.capacitor_units(netlist)
    with pytest.raises(spice.SimulationError):
        bench.sampling_groups(sampling)


def test_project_network_has_its_groups_and_tied_nets():
    top = bench.ROOT / "ip" / "boundswing.spice"
    if not (bench.ROOT / "build" / "sequencer" / "sequencer.spice").is_file():
        pytest.skip("the sequencer netlist is not built (make netlists)")
    cells = spice.inline(top)
    sampling, feedback = spice.capacitor_units(cells)
    grouped = bench.sampling_groups(sampling)
    assert {group: len(units) for group, units in grouped.items()} == {"a": 4, "b": 4, "c": 8}
    assert len(feedback) == 4
    decks.use_network(flat=False)
    assert decks.missing_nets(cells, spice.top_level(top), decks.WATCHED + decks.ENABLES) == []
    assert len(decks.BOOSTED) == 6


def test_boosted_gates_of_a_flat_network_are_found_by_their_net_names():
    flat = (".subckt sc_network VDD VSS vgp\n"
            + "".join(f"X{index} VDD xhd{group}_{side}_g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                      for index, (group, side) in enumerate((g, s) for s in "pn" for g in "abc"))
            + ".ends sc_network\n")
    top = ".subckt boundswing VDD VSS\nxnetwork VDD VSS vgp sc_network\n.ends boundswing\n"
    decks.use_network(flat=True)
    try:
        assert decks.missing_nets(flat, top, decks.BOOSTED) == []
        assert decks.BOOSTED[0] == "xnetwork.xhda_p_g"
    finally:
        decks.use_network(flat=False)
    assert decks.missing_nets(flat, top, decks.BOOSTED) == decks.BOOSTED


def test_given_cells_are_not_defined_twice(tmp_path):
    (tmp_path / "child.spice").write_text(".subckt ota a\nr1 a 0 1\n.ends ota\n.subckt sc_network a\nr1 a 0 1\n.ends\n")
    (tmp_path / "top.spice").write_text(".include child.spice\n.subckt boundswing a\nxota a ota\n.ends boundswing\n")
    rest = spice.other_cells(tmp_path / "top.spice", ".subckt OTA a\nr2 a 0 2\n.ends\n")
    assert set(spice.subcircuits(rest)) == {"sc_network", "boundswing"}


PLAIN = """
.subckt sc_network vgp vgn
.ends
.subckt boundswing vgp vgn
.ends
"""

EXTRACTED = PLAIN + """
.subckt ota VDD VSS vgp vgn OUTP OUTN
C0 vgp OUTP 0.06f
C1 OUTN vgp 0.02f
C2 vgp VSS 4.1f
C3 vgp VSS 1.9f
C4 vgn OUTN 0.05f
C5 OUTP OUTN 12f
xm1 a vgp VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1
.ends
"""


def test_wire_capacitors_are_summed_by_net():
    found = spice.node_capacitors(EXTRACTED, "vgp")
    assert found == pytest.approx({"outp": 0.06e-15, "outn": 0.02e-15, "vss": 6.0e-15})
    assert spice.node_capacitors(EXTRACTED, "VGN") == pytest.approx({"outn": 0.05e-15})


def test_schematic_has_no_wire_capacitors():
    assert spice.node_capacitors(NETWORK, "vgp") == {}


@pytest.mark.parametrize("card", ["C0 vgp OUTP", "C0 vgp OUTP fifty"])
def test_garbled_capacitor_fails(card):
    with pytest.raises(spice.SimulationError):
        spice.node_capacitors(f".subckt ota vgp OUTP\n{card}\n.ends\n", "vgp")


def test_missing_cell_has_no_capacitors():
    with pytest.raises(spice.SimulationError):
        spice.node_capacitors(".subckt half a\n.ends\n", "vgp")


def test_wires_move_cf_by_the_net_coupling_and_add_to_cin():
    netlist = EXTRACTED.replace("C4 vgn OUTN 0.05f", "C4 vgn OUTN 0.06f\nC6 vgn OUTP 0.02f\nC7 vgn VSS 6f")
    cf, cin, groups = bench.with_wires(netlist, 250e-15, 140e-15, GROUPS)
    assert cf == pytest.approx(250.04e-15)
    assert cin == pytest.approx(146.04e-15)
    assert groups == GROUPS


def test_swapped_coupling_lowers_cf():
    netlist = PLAIN + ".subckt ota vgp vgn OUTP OUTN\nC0 vgp OUTN 1f\nC1 vgn OUTP 1f\n.ends\n"
    cf, cin, _ = bench.with_wires(netlist, 250e-15, 140e-15, GROUPS)
    assert cf == pytest.approx(249e-15)
    assert cin == pytest.approx(142e-15)


def test_extracted_network_moves_its_groups():
    # Each side couples 0.3 fF to its own group b plate and 0.1 fF to the other side's group c plate
    network = """
.subckt ota vgp vgn OUTP OUTN
.ends
.subckt boundswing vgp vgn
cw_vgp vgp VSS 5f
.ends
.subckt sc_network vgp vgn OUTP OUTN bap bbp bcp ban bbn bcn
C0 vgp bbp 0.3f
C1 bbn vgn 0.3f
C2 vgp bcn 0.1f
C3 vgn bcp 0.1f
C4 vgp OUTP 0.05f
C5 vgn OUTN 0.05f
C6 bbp VSS 8f
.ends
"""
    cf, cin, groups = bench.with_wires(network, 250e-15, 140e-15, GROUPS)
    assert cf == pytest.approx(250.05e-15)
    assert groups["a"] == pytest.approx(250e-15)
    assert groups["b"] == pytest.approx(250.3e-15)
    assert groups["c"] == pytest.approx(499.9e-15)
    assert cin == pytest.approx(145.2e-15)


def test_schematic_wire_estimates_add_to_cin():
    netlist = NETWORK.replace(".ends sc_network", "cw_vgp vgp VSS 10f\ncw_vgn vgn VSS 10f\n.ends sc_network")
    cf, cin, groups = bench.with_wires(netlist, 250e-15, 140e-15, GROUPS)
    assert (cf, cin) == pytest.approx((250e-15, 150e-15))
    assert groups == GROUPS


def test_missing_cell_fails_the_wires():
    with pytest.raises(spice.SimulationError):
        bench.with_wires(EXTRACTED.replace("boundswing", "other"), 250e-15, 140e-15, GROUPS)


def test_whole_deck_tightens_its_tolerance_only_when_asked():
    holds = decks.hold_schedule((0.0, 0.2), bench.FIRST_HOLD)
    plain = decks.whole_deck("header.spice", ["cells.spice"], "xdut boundswing\n", holds, 9e-6)
    tight = decks.whole_deck("header.spice", ["cells.spice"], "xdut boundswing\n", holds, 9e-6, reltol=1e-4)
    assert ".option reltol" not in plain
    assert ".option reltol=0.0001\n" in tight
    assert tight.index('"cells.spice"') < tight.index(".option reltol") < tight.index("xdut boundswing")


FIXTURE_GAIN = "vdd VDD 0 {vdd}\n.param gain=4 gain_next=0 gain_at=1\nvgain1 g1 0 {gain_msb(gain)}\n"


@pytest.mark.parametrize("gain", [1, 2, 4])
def test_fixture_gain_is_set(gain):
    text = decks.set_gain(FIXTURE_GAIN, gain)
    assert f".param gain={gain} gain_next=0 gain_at=1\n" in text
    assert "{gain_msb(gain)}" in text


@pytest.mark.parametrize("fixture", ["vdd VDD 0 {vdd}\n", ".param gain_next=0\n",
                                     FIXTURE_GAIN + ".param gain=2\n"])
def test_fixture_without_one_gain_fails(fixture):
    with pytest.raises(spice.SimulationError):
        decks.set_gain(fixture, 2)


def test_project_fixture_drives_its_gain_pins():
    fixture = decks.set_gain(spice.inline(bench.ROOT / "benches" / "fixture.spice"), 1)
    assert ".param gain=1 " in fixture
    circuit = decks.block_circuit(".subckt boundswing VDD VSS\n.ends\n", fixture, static=True)
    assert "venable_b enable_b_src 0 {gain > 1.5 ? vdd : 0}" in circuit
    assert "venable_c enable_c_src 0 {gain > 3 ? vdd : 0}" in circuit
    assert circuit.index(".param gain=1") > 0


def test_drawn_cells_come_from_fresh_extractions(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "ip").mkdir()
    config = tmp_path / "signoff" / "boundswing.toml"
    config.write_text('[[cell]]\nname = "ota"\nlayout = "x.gds"\n[[cell]]\nname = "sc_network"\n'
                      'layout = "y.gds"\n[[cell]]\nname = "sequencer"\nschematic = "z.spice"\n')
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "CONFIG", config)
    given = ".subckt ota a\n.ends ota\n"

    # Refuse a missing extraction
    with pytest.raises(spice.SimulationError, match="make pex"):
        bench.drawn_extractions(given)

    # Take one newer than its layout and schematic
    layout = tmp_path / "build" / "layout" / "sc_network.gds"
    layout.write_text("gds")
    extracted = tmp_path / "build" / "extracted" / "sc_network.spice"
    extracted.write_text(".subckt sc_network a\n.ends\n")
    os.utime(layout, (1000, 1000))
    os.utime(extracted, (2000, 2000))
    assert bench.drawn_extractions(given) == [extracted]

    # Refuse one older than its schematic
    schematic = tmp_path / "ip" / "sc_network.spice"
    schematic.write_text("* schematic\n")
    os.utime(schematic, (3000, 3000))
    with pytest.raises(spice.SimulationError, match="older"):
        bench.drawn_extractions(given)
