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


def harmonic_bin(count, cycles, order):
    """FFT bin of a harmonic of a coherent record, folded into the first Nyquist zone."""
    place = (order * cycles) % count
    return min(place, count - place)


def harmonic_db(samples, cycles, order):
    """A harmonic of an unwindowed coherent record relative to its fundamental, in dB."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("the record is empty or not finite")
    place = harmonic_bin(samples.size, cycles, order)
    if place in (0, harmonic_bin(samples.size, cycles, 1)):
        raise MeasureError(f"harmonic {order} of {cycles} cycles in {samples.size} samples folds onto "
                           "DC or the fundamental")
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("the record has no fundamental")
    return float(20 * np.log10(max(spectrum[place], fundamental * 1e-15) / fundamental))


def floor_db(samples, cycles, orders=(2, 3, 4, 5)):
    """Largest bin that is neither DC, the fundamental nor one of the given harmonics, in dB of the fundamental.

    In a record of a simulated circuit, which has no noise, this is the numerical floor that the
    harmonics must stand above.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("the record is empty or not finite")
    spectrum = np.abs(np.fft.rfft(samples))
    taken = {0, cycles, *(harmonic_bin(samples.size, cycles, order) for order in orders)}
    rest = np.delete(spectrum, sorted(taken))
    if rest.size == 0 or spectrum[cycles] <= 0:
        raise MeasureError("the record has no bin left for its floor")
    return float(20 * np.log10(max(np.max(rest), spectrum[cycles] * 1e-15) / spectrum[cycles]))
