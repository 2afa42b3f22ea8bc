# Parameter fits of the stage model

import dataclasses

import numpy as np
from numpy.polynomial import polynomial
from scipy import optimize

from model import stage as model


class FitError(Exception):
    pass


# Static transfer of the OTA

def fit_transfer(target, output, ota_in, degree=5, tolerance=1e-3, reach=0.8):
    """Coefficients of the OTA input as a polynomial of its settled output, from a servo DC sweep.

    Every point must have reached its target output, the outputs must cover +-reach, and the
    OTA must invert (its input falls as its output rises) across the sweep.
    """
    target, output, ota_in = (np.asarray(values, dtype=float) for values in (target, output, ota_in))
    if not (target.shape == output.shape == ota_in.shape) or target.size < degree + 3:
        raise FitError("the sweep has too few points")
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(ota_in)):
        raise FitError("the sweep has a value that is not finite")
    missed = np.abs(output - target) > tolerance
    if np.any(missed):
        raise FitError(f"the OTA missed its target output by {np.max(np.abs(output - target)) * 1e3:.1f} mV")
    if output.min() > -reach or output.max() < reach:
        raise FitError(f"the sweep covers {output.min():.2f} to {output.max():.2f} V, not +-{reach} V")
    order = np.argsort(output)
    if np.any(np.diff(ota_in[order]) >= 0):
        raise FitError("the OTA does not invert across the sweep")

    # Fit on a scaled output so that the powers stay comparable
    span = np.max(np.abs(output))
    scaled = polynomial.polyfit(output / span, ota_in, degree)
    residual = ota_in - polynomial.polyval(output / span, scaled)
    if np.max(np.abs(residual)) > 0.01 * np.ptp(ota_in):
        raise FitError("a polynomial of degree {degree} does not follow the OTA transfer")
    return tuple(coefficient / span ** power for power, coefficient in enumerate(scaled))


def divider(gates, drains):
    """Mean ratio of a level-shifted gate's differential swing to its drive's, over a few holds."""
    gates, drains = np.asarray(gates, dtype=float), np.asarray(drains, dtype=float)
    usable = np.abs(drains) > 1e-4
    if not np.any(usable):
        raise FitError("no hold moved vo1 enough to measure the level-shift divider")
    ratio = float(np.mean(gates[usable] / drains[usable]))
    if not 0.05 < ratio < 1.0:
        raise FitError(f"level-shift divider of {ratio:.3f} is outside 0.05 to 1")
    return ratio


# Memory of the previous sample

def fit_memory(previous, errors):
    """Held error per volt of the previous held output, by least squares over the holds.

    Only the previous sample is fitted. A held error that follows the present input is a
    gain error, which the capacitor ratio and the open-loop gain must explain, so it is
    left in the residual and shows in the agreement with the transistors.
    """
    previous, errors = (np.asarray(values, dtype=float) for values in (previous, errors))
    if previous.size < 3 or np.max(np.abs(previous)) < 1e-3:
        raise FitError("the holds have no previous output to fit the memory on")
    slope = float(previous @ errors / (previous @ previous))
    residual = float(np.max(np.abs(slope * previous - errors)))
    return slope, residual


# SAR switch and the output it loads

def switch_conductance(mean, half, current):
    """The SAR switch's conductance table from a DC sweep of its current over mean and half difference.

    Each point has its output side at mean - half and its DAC side at mean + half, and the current
    flows from the DAC side into the output. The sweep must be a full grid with a conductance that
    is positive and finite everywhere.
    """
    mean, half, current = (np.asarray(values, dtype=float) for values in (mean, half, current))
    if not (mean.shape == half.shape == current.shape) or mean.size < 16:
        raise FitError("the switch sweep has too few points")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(mean)) or not np.all(np.isfinite(half)):
        raise FitError("the switch sweep has a value that is not finite")
    means, halves = np.unique(np.round(mean, 9)), np.unique(np.round(half, 9))
    if means.size < 4 or halves.size < 4 or means.size * halves.size != mean.size:
        raise FitError("the switch sweep is not a full grid of mean and difference")
    if np.any(halves <= 0) or np.ptp(np.diff(means)) > 1e-6 or np.ptp(np.diff(halves)) > 1e-6:
        raise FitError("the switch sweep must step its mean and its positive half difference evenly")
    order = np.lexsort((half, mean))
    conductance = (current[order] / (2 * half[order])).reshape(means.size, halves.size)
    if np.any(conductance <= 0):
        raise FitError("the switch conducts against its voltage somewhere in the sweep")
    return model.Switch(means, 2 * halves, np.log(conductance))


def fit_output_impedance(frequency, resistance, reactance, tolerance=0.05):
    """R, L and the shunt Rs of the closed-loop output in hold, Z = (R + sL) || Rs, from an AC run.

    At low frequency the loop makes the output inductive. Where the loop gain has gone, the output
    stage's own resistance takes over, which the shunt stands for. Every point must be inductive
    and within TOLERANCE of the fitted Z.
    """
    frequency, resistance, reactance = (np.asarray(values, dtype=float) for values in (frequency, resistance, reactance))
    if not (frequency.shape == resistance.shape == reactance.shape) or frequency.size < 4:
        raise FitError("the impedance run has too few points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(resistance)) and np.all(np.isfinite(reactance))):
        raise FitError("the impedance run has a value that is not finite")
    if np.any(frequency <= 0) or np.any(reactance <= 0):
        raise FitError("the output in hold is not inductive over the band")
    measured = resistance + 1j * reactance
    low, high = np.argmin(frequency), np.argmax(frequency)
    guess = np.array([max(resistance[low], 1e-3), reactance[low] / (2 * np.pi * frequency[low]),
                      2 * abs(measured[high])])

    def error(scales):
        trial = model.Stage(output_resistance=scales[0] * guess[0], output_inductance=scales[1] * guess[1],
                            output_shunt=scales[2] * guess[2])
        relative = (model.output_impedance(trial, 2j * np.pi * frequency) - measured) / np.abs(measured)
        return np.concatenate((relative.real, relative.imag))

    found = optimize.least_squares(error, np.ones(3), bounds=(0, np.inf))
    worst = float(np.max(np.hypot(*np.split(found.fun, 2))))
    if not found.success or worst > tolerance:
        raise FitError(f"(R + sL) || Rs follows the output impedance only within {worst * 100:.1f}%")
    return tuple(float(value) for value in found.x * guess)


# Output common mode

def fit_common_mode(output, common, vcm=0.9, degree=2):
    """Coefficients of the output common mode minus VCM as a polynomial of the differential output."""
    output, common = np.asarray(output, dtype=float), np.asarray(common, dtype=float)
    if output.size <= degree or len(np.unique(np.round(output, 6))) <= degree:
        raise FitError("too few distinct holds for the common-mode fit")
    return tuple(polynomial.polyfit(output, common - vcm, degree))


# Settling in hold

SETTLING = ("start", "omega", "zeta", "slew", "dac_share")
LOWER = (0.0, 2 * np.pi * 0.2e6, 0.2, 1e6, 0.0)
UPPER = (100e-9, 2 * np.pi * 500e6, 5.0, 1e10, 1.0)

# Relative steps of the finite differences; the start moves the waveform on the model's time
# grid, so it takes a step of a good part of that grid.
STEPS = (0.03, 1e-3, 1e-3, 1e-3, 1e-3)


def first_guess(records):
    """Start, natural frequency and slope limit read off the waveforms themselves."""
    steps = [record for record in records if abs(record["target"]) > 1e-3]
    if not steps:
        raise FitError("no hold moved the output by more than 1 mV")
    small = min(steps, key=lambda record: abs(record["target"]))
    large = max(steps, key=lambda record: abs(record["target"]))
    time, output = small["time"], small["output"] * np.sign(small["target"])
    moved = np.nonzero(output > 0.1 * abs(small["target"]))[0]
    start = time[moved[0]] if len(moved) else 10e-9
    risen = np.nonzero(output > 0.9 * abs(small["target"]))[0]
    rise = max((time[risen[0]] if len(risen) else 100e-9) - start, 2e-9)
    # Take the mean slope from a fifth to three fifths of the large step, a little under its slew rate
    level = large["output"] * np.sign(large["target"]) / abs(large["target"])
    lower = np.nonzero(level > 0.2)[0]
    upper = np.nonzero(level > 0.6)[0]
    if len(lower) and len(upper) and upper[0] > lower[0]:
        slope = 0.4 * abs(large["target"]) / (large["time"][upper[0]] - large["time"][lower[0]])
    else:
        slope = abs(large["target"]) / 50e-9
    guess = [max(start - 1e-9, 0.0), 2.5 / rise, 0.8, slope, 0.3]
    return [float(np.clip(value, low * 1.001 + 1e-30, high * 0.999)) for value, low, high in zip(guess, LOWER, UPPER)]


def fit_settling(base, records, window=300e-9, step=0.5e-9, tolerance=0.05):
    """Settling parameters that best follow the transistors' holds over their first WINDOW.

    Each record holds time (from the CLK fall), output, target (its settled value) and previous
    (the DAC's value before its switch closes). The residual of each hold is scaled by the
    largest move in it, and its rms must stay within TOLERANCE.
    """
    if not records:
        raise FitError("no hold to fit the settling to")
    grid = np.arange(0.0, window, step)
    measured = np.column_stack([np.interp(grid, record["time"], record["output"]) for record in records])
    targets = np.array([record["target"] for record in records])
    previous = np.array([record["previous"] for record in records])
    scale = np.maximum(np.maximum(np.abs(targets), np.abs(previous - targets)), 1e-3)

    def residual(values):
        trial = dataclasses.replace(base, **dict(zip(SETTLING, values)), hold_end=window, step=step)
        return ((model.hold_waveform(trial, targets, previous, grid) - measured) / scale).ravel()

    # Start from an underdamped, a critical and an overdamped guess and keep the best
    best = None
    for zeta in (0.5, 1.0, 2.0):
        guess = first_guess(records)
        guess[SETTLING.index("zeta")] = zeta
        try:
            found = optimize.least_squares(residual, guess, bounds=(LOWER, UPPER), x_scale=np.abs(guess),
                                           diff_step=STEPS, max_nfev=300)
        except ValueError as error:
            raise FitError(f"settling fit failed: {error}") from None
        if found.success and (best is None or found.cost < best.cost):
            best = found
    if best is None:
        raise FitError("the settling fit did not converge")
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if rms > tolerance:
        raise FitError(f"settling fit left an rms error of {rms * 100:.1f}% of the step")
    return dict(zip(SETTLING, map(float, best.x))), rms
