#!/usr/bin/env python3
"""Waveform measurements of the boundswing benches."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# Read waveforms

def read_waveforms(path, needed):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header")

    # Keep the last of two rows at one time
    # ngspice can write a breakpoint twice, at the same time to every printed digit.
    data = data[np.append(np.diff(data[:, 0]) != 0, True)]
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    time = waves[names[0].lower()]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    waves["time"] = time
    return waves


# Find edges and values

def crossings(time, signal, level, rising):
    """Times where the signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"no sample at {instant * 1e9:.1f} ns")
    return float(np.interp(instant, time, signal))


def holds(time, clock, level):
    """Pairs (falling edge, next rising edge) of every complete hold phase."""
    falls = crossings(time, clock, level, rising=False)
    rises = crossings(time, clock, level, rising=True)
    pairs = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            pairs.append((float(fall), float(later[0])))
    return pairs


def settle_time(time, signal, start, end, tolerance):
    """Time from start after which the signal stays within tolerance of its value at end."""
    if not start < end:
        raise MeasureError("settling window is empty")
    final = value_at(time, signal, end)
    band = abs(tolerance * final)
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    error = np.abs(np.interp(window_time, time, signal) - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(window_time) - 1:
        raise MeasureError("signal leaves the band at the end of the window")
    # Interpolate the last exit from the band
    e0, e1 = error[last], error[last + 1]
    t0, t1 = window_time[last], window_time[last + 1]
    exit_time = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)
    return float(exit_time - start)


def mean_between(time, signal, start, end):
    if not start < end or start < time[0] or end > time[-1]:
        raise MeasureError("averaging window is outside the run")
    grid = np.linspace(start, end, 2001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (end - start))


# Bench figures

def holds_after_ready(waves, vdd, least):
    """Every complete hold that starts after READY rises, at least `least` of them."""
    time = waves["time"]
    ready = crossings(time, waves["v(ready)"], vdd / 2, rising=True)
    if len(ready) == 0:
        raise MeasureError("READY never rises")
    phases = [pair for pair in holds(time, waves["v(clk)"], vdd / 2) if pair[0] > ready[0]]
    if len(phases) < least:
        raise MeasureError(f"fewer than {least} holds after READY")
    return phases


def settle_figures(waves, vdd, vcm=0.9, step=0.2, gain=4.0, window_end=12e-9,
                   window_start=20e-9):
    """Figures of the settle bench from its waveforms after READY."""
    time = waves["time"]
    phases = holds_after_ready(waves, vdd, 2)
    vdiff = waves["v(outp)"] - waves["v(outn)"]
    vcm_out = (waves["v(outp)"] + waves["v(outn)"]) / 2
    vin = waves["v(inp)"] - waves["v(inn)"]
    dac = waves["v(dacp)"] - waves["v(dacn)"]

    # Classify each hold by the input it sampled
    samples = []
    for fall, rise in phases:
        sampled = value_at(time, vin, fall)
        if abs(abs(sampled) - step) > 0.01 * step:
            raise MeasureError(f"hold at {fall * 1e6:.2f} us sampled {sampled:.4f} V")
        end = rise - window_end
        samples.append({"fall": fall, "end": end, "sign": math.copysign(1, sampled),
                        "held": value_at(time, vdiff, end),
                        "cm": value_at(time, vcm_out, end)})

    # Take the last positive hold that follows a negative one
    steps = [index for index in range(1, len(samples))
             if samples[index]["sign"] > 0 and samples[index - 1]["sign"] < 0]
    if not steps:
        raise MeasureError("no +step hold after a -step hold")
    last = steps[-1]
    up, down = samples[last], samples[last - 1]
    swing = (up["held"] - down["held"]) / 2
    settle = settle_time(time, vdiff, up["fall"], up["end"], 1e-3)
    dac_previous = value_at(time, dac, up["fall"] + window_start - 1e-9)
    period = up["fall"] - down["fall"]
    supply = -mean_between(time, waves["i(vdd)"], up["fall"] - period, up["fall"])
    return {
        "settle_ns": settle * 1e9,
        "swing_mv": swing * 1e3,
        "gain_error_pct": abs(swing / (gain * step) - 1) * 100,
        "vocm_error_mv": max(abs(sample["cm"] - vcm) for sample in samples) * 1e3,
        "idd_ua": supply * 1e6,
        "dac_previous_mv": dac_previous * 1e3,
    }


def offset_figures(waves, vdd, vcm=0.9, step=0.2, gain=4.0, window_end=12e-9):
    """Offset, gain error and output common mode from holds of -step, +step and zero."""
    time = waves["time"]
    phases = holds_after_ready(waves, vdd, 3)
    vdiff = waves["v(outp)"] - waves["v(outn)"]
    vcm_out = (waves["v(outp)"] + waves["v(outn)"]) / 2
    vin = waves["v(inp)"] - waves["v(inn)"]

    # Sort the holds by the input they sampled
    held = {}
    common = []
    for fall, rise in phases:
        sampled = value_at(time, vin, fall)
        level = min((-step, 0.0, step), key=lambda candidate: abs(candidate - sampled))
        if abs(sampled - level) > 0.01 * step:
            raise MeasureError(f"hold at {fall * 1e6:.2f} us sampled {sampled:.4f} V")
        held[level] = value_at(time, vdiff, rise - window_end)
        common.append(value_at(time, vcm_out, rise - window_end))
    missing = [level for level in (-step, 0.0, step) if level not in held]
    if missing:
        raise MeasureError(f"no hold sampled {missing[0]:+.2f} V")
    measured_gain = (held[step] - held[-step]) / (2 * step)
    return {
        "offset_mv": held[0.0] / measured_gain * 1e3,
        "gain_error_pct": abs(measured_gain / gain - 1) * 100,
        "vocm_error_mv": max(abs(value - vcm) for value in common) * 1e3,
    }


def read_loop_gains(path, loops):
    """Read complex loop gains written by wrdata with one frequency column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no loop-gain file")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if names[1::2] != loops or names[2::2] != loops:
        raise MeasureError(f"{path}: expected the columns of {', '.join(loops)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != 1 + 2 * len(loops):
        raise MeasureError(f"{path}: rows do not match the header")
    gains = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
             for index, name in enumerate(loops)}
    return data[:, 0], gains


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first fall of the loop gain through unity."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through unity")
    index = falls[0]
    # Interpolate the crossing in log frequency and log magnitude
    m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = m0 / (m0 - m1)
    phase = np.unwrap(np.angle(gain[: index + 2]))
    crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    # Take the phase at the crossing in (-360, 0] degrees
    degrees = np.degrees(crossing)
    degrees = (degrees + 360) % 360 - 360 if degrees % 360 else 0.0
    return float(180 + degrees)


def step_phase_margin(time, response, start):
    """Phase margin of a two-pole loop whose step response after start has this overshoot."""
    after = time >= start
    if after.sum() < 10:
        raise MeasureError("no step response after the step")
    step = response[after] - response[after][0]
    final = step[-1]
    if abs(final) < 1e-9:
        raise MeasureError("the step response has no final value")
    overshoot = max(float(np.max(step / final)) - 1, 0.0)
    if overshoot < 1e-4:
        damping = 1.0
    else:
        logarithm = math.log(overshoot)
        damping = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    # Phase margin of the open loop whose closed loop has this damping
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4)
                                                         - 2 * damping ** 2)))


def stability_figures(path, step_path=None):
    """Phase margins of the differential and both common-mode loops."""
    frequency, gains = read_loop_gains(path, ["t_dm", "t_cm1", "t_cm2"])
    figures = {"pm_dm_deg": phase_margin(frequency, gains["t_dm"]),
               "pm_cm1_deg": phase_margin(frequency, gains["t_cm1"]),
               "pm_cm2_deg": phase_margin(frequency, gains["t_cm2"])}
    if step_path is not None:
        waves = read_waveforms(step_path, ["v(outp)", "v(outn)"])
        figures["pm_dm_step_deg"] = step_phase_margin(
            waves["time"], waves["v(outp)"] - waves["v(outn)"], 100e-9)
    return figures


def gain_code(waves, vdd, index):
    """Gain that the GAIN pins select at one sample: 00 four, 01 two, 10 and 11 one."""
    high = waves["v(gain1)"][index] > vdd / 2
    low = waves["v(gain0)"][index] > vdd / 2
    return 1.0 if high else (2.0 if low else 4.0)


def gain_change_figures(waves, vdd, window_end=12e-9):
    """Gain error of the last hold at the old gain and the first at the new one."""
    time = waves["time"]
    phases = holds_after_ready(waves, vdd, 3)
    vdiff = waves["v(outp)"] - waves["v(outn)"]
    vin = waves["v(inp)"] - waves["v(inn)"]
    codes = np.array([gain_code(waves, vdd, index) for index in range(len(time))])
    changed = np.nonzero(codes != codes[0])[0]
    if len(changed) == 0:
        raise MeasureError("GAIN never changes")
    change = time[changed[0]]
    old, new = codes[0], codes[changed[0]]

    # Apply the new gain from the first rising edge after the change
    edges = crossings(time, waves["v(clk)"], vdd / 2, rising=True)
    later = edges[edges > change]
    if len(later) == 0:
        raise MeasureError("no rising CLK edge after the GAIN change")
    applied = later[0]
    before = [pair for pair in phases if pair[0] < applied]
    after = [pair for pair in phases if pair[0] > applied]
    if not before or not after:
        raise MeasureError("no hold on one side of the GAIN change")

    # Compare each held output with its gain times the sampled input
    errors = []
    for (fall, rise), gain in ((before[-1], old), (after[0], new)):
        sampled = value_at(time, vin, fall)
        if abs(sampled) < 0.05:
            raise MeasureError(f"hold at {fall * 1e6:.2f} us sampled only {sampled:.4f} V")
        held = value_at(time, vdiff, rise - window_end)
        errors.append(abs(held / (gain * sampled) - 1) * 100)
    return {
        "old_gain_error_pct": errors[0],
        "new_gain_error_pct": errors[1],
        "gain_change_error_pct": max(errors),
    }


def sleep_figures(waves, vdd, settle_after=20e-6):
    """Mean supply current over the last part of the power-down interval."""
    time = waves["time"]
    asserted = crossings(time, waves["v(pd)"], vdd / 2, rising=True)
    if len(asserted) == 0:
        raise MeasureError("PD is never asserted")
    start = asserted[0] + settle_after
    if start >= time[-1]:
        raise MeasureError("the run ends before the power-down current settles")
    return {"ipd_ua": -mean_between(time, waves["i(vdd)"], start, time[-1]) * 1e6}


def wake_figures(waves, vdd, vcm=0.9, window_end=12e-9, tolerance=1e-3):
    """Time from PD release to the first hold settled to the steady-state output."""
    time = waves["time"]
    released = crossings(time, waves["v(pd)"], vdd / 2, rising=False)
    if len(released) == 0:
        raise MeasureError("PD is never released")
    phases = holds_after_ready(waves, vdd, 3)
    vdiff = waves["v(outp)"] - waves["v(outn)"]
    vcm_out = (waves["v(outp)"] + waves["v(outn)"]) / 2
    steady = value_at(time, vdiff, phases[-1][1] - window_end)

    # Find the first hold whose end value matches the steady state
    for fall, rise in phases:
        end = rise - window_end
        if abs(value_at(time, vdiff, end) - steady) <= tolerance * abs(steady):
            error = np.abs(vdiff - steady)
            inside = (time > fall) & (time <= end) & (error > tolerance * abs(steady))
            last = time[inside][-1] if inside.any() else fall
            return {
                "wake_us": (last - released[0]) * 1e6,
                "first_vocm_error_mv": abs(value_at(time, vcm_out, phases[0][1] - window_end)
                                           - vcm) * 1e3,
            }
    raise MeasureError("no hold reaches the steady-state output")


def full_scale(text):
    """Gain and full-scale differential input of the settle and offset benches at a selected gain."""
    try:
        gain = float(text)
    except ValueError:
        raise MeasureError(f"gain {text!r} is not a number") from None
    if gain not in (1.0, 2.0, 4.0):
        raise MeasureError(f"gain {text!r} is not 1, 2 or 4")
    return {"gain": gain, "step": 0.8 / gain}


def worst_of(results):
    """Largest value of each figure over several runs, where larger is always worse."""
    return {key: max(figures[key] for figures in results) for key in results[0]}


BENCHES = {"settle": settle_figures, "offset": offset_figures, "sleep": sleep_figures, "wake": wake_figures,
           "gain_change": gain_change_figures}

NEEDED = {
    "settle": ["v(clk)", "v(ready)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(dacp)",
               "v(dacn)", "i(vdd)"],
    "offset": ["v(clk)", "v(ready)", "v(outp)", "v(outn)", "v(inp)", "v(inn)"],
    "sleep": ["v(pd)", "i(vdd)"],
    "wake": ["v(clk)", "v(pd)", "v(ready)", "v(outp)", "v(outn)"],
    "gain_change": ["v(clk)", "v(ready)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(gain1)",
                    "v(gain0)"],
}


def main(argv):
    if len(argv) < 2 or argv[1] not in list(BENCHES) + ["stability"]:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}|stability}} [FILE ...]", file=sys.stderr)
        return 2
    bench = argv[1]
    if bench == "stability":
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        try:
            figures = stability_figures(folder / "stability.dat", folder / "step.dat")
        except MeasureError as error:
            print(f"measure: stability: {error}", file=sys.stderr)
            return 1
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = argv[2:] or [f"{bench}.dat"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    results = []
    try:
        options = {}
        if bench in ("settle", "offset"):
            options = full_scale(os.environ.get("SIGNOFF_GAIN", "4"))
        for name in files:
            waves = read_waveforms(folder / name, NEEDED[bench])
            print(f"measure: {bench} from {name}", file=sys.stderr)
            results.append(BENCHES[bench](waves, vdd, **options))
    except MeasureError as error:
        print(f"measure: {bench}: {error}", file=sys.stderr)
        return 1
    for key, value in worst_of(results).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
