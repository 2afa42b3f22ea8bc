# Measurements of the model bench

import math

import numpy as np


class MeasureError(Exception):
    pass


# Read waveforms

def value_at(time, signal, instant):
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or not time[0] <= instant <= time[-1]:
        raise MeasureError(f"no sample at {instant * 1e9:.1f} ns")
    return float(np.interp(instant, time, signal))


def differential_at(columns, instants, positive="v(outp)", negative="v(outn)"):
    """The difference of two node voltages at each instant."""
    for name in (positive, negative, "time"):
        if name not in columns:
            raise MeasureError(f"no waveform {name}")
    difference = columns[positive] - columns[negative]
    return np.array([value_at(columns["time"], difference, instant) for instant in instants])


def hold_window(columns, fall, end, step=0.5e-9, positive="v(outp)", negative="v(outn)"):
    """The differential output on a uniform grid from a CLK fall to the end of its hold."""
    grid = np.arange(0.0, end - fall + step / 2, step)
    if fall < columns["time"][0] or end > columns["time"][-1]:
        raise MeasureError(f"the hold at {fall * 1e6:.2f} us is outside the run")
    difference = columns[positive] - columns[negative]
    return grid, np.interp(fall + grid, columns["time"], difference)


# Compare with the transistors

def largest_difference(model, transistors):
    """Largest magnitude of model minus transistors over matching holds, in the unit given."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise MeasureError("the model and the transistors have different holds")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("a held output is not finite")
    return float(np.max(np.abs(model - transistors)))


# Spectrum

def coherent_sine(count, cycles, amplitude):
    """COUNT samples of a sine with exactly CYCLES periods in the record."""
    if math.gcd(count, cycles) != 1 or not 0 < cycles < count // 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a coherent record")
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def sfdr_db(samples, cycles):
    """Fundamental over the largest other bin of an unwindowed coherent record, in dB."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("the record is empty or not finite")
    if math.gcd(samples.size, cycles) != 1 or not 0 < cycles < samples.size // 2:
        raise MeasureError(f"{cycles} cycles in {samples.size} samples is not a coherent record")
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[cycles]
    spurs = np.delete(spectrum, [0, cycles])
    largest = np.max(spurs)
    if fundamental <= 0:
        raise MeasureError("the record has no fundamental")
    # A spur below double precision reads as the floor of the FFT itself
    floor = fundamental * 1e-15
    return float(20 * np.log10(fundamental / max(largest, floor)))
