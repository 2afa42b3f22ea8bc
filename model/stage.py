# Behavioural model of the boundswing stage

import math
from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class Switch:
    """Conductance of the SAR switch as measured, on a grid of the mean and the difference of its two terminals.

    The switch is symmetric, so only the magnitude of the difference is kept. Between grid points the
    conductance is interpolated in its logarithm, because near mid-rail at a slow corner both devices
    are in weak inversion and it varies by decades.
    """

    mean: np.ndarray
    difference: np.ndarray
    log_conductance: np.ndarray

    def conductance(self, first, second):
        mean = (np.asarray(first) + np.asarray(second)) / 2
        difference = np.abs(np.asarray(first) - np.asarray(second))
        row = _grid_position(self.mean, mean)
        column = _grid_position(self.difference, difference)
        low_row, low_column = row.astype(int), column.astype(int)
        row_part, column_part = row - low_row, column - low_column
        grid = self.log_conductance
        value = ((1 - row_part) * ((1 - column_part) * grid[low_row, low_column]
                                   + column_part * grid[low_row, low_column + 1])
                 + row_part * ((1 - column_part) * grid[low_row + 1, low_column]
                               + column_part * grid[low_row + 1, low_column + 1]))
        return np.exp(value)


def _grid_position(axis, value):
    """Fractional index of each value on a uniform axis, held inside its last cell."""
    position = (np.asarray(value, dtype=float) - axis[0]) / (axis[1] - axis[0])
    return np.clip(position, 0.0, len(axis) - 1 - 1e-9)


@dataclass
class Stage:
    """Parameters of one corner. Voltages are differential (OUTP - OUTN, INP - INN) unless named otherwise."""

    # capacitors of one side (F)
    # cs samples the input. The groups that the gain leaves out (cs_idle) keep their bottom plates
    # at VCM, so they carry no signal charge and only load the summing node.
    cs: float = 1e-12
    cf: float = 0.25e-12
    cin: float = 0.0
    cs_idle: float = 0.0

    # OTA input (vgp - vgn) that holds a settled output vout, as sum(c[k] * vout**k)
    transfer: tuple = (0.0,)

    # settling in hold, from the CLK falling edge
    start: float = 12e-9
    omega: float = 2 * math.pi * 10e6
    zeta: float = 0.8
    slew: float = 100e6
    dac_share: float = 0.0
    dac_close: float = 20e-9
    hold_end: float = 990e-9

    # held error from an incomplete reset, per volt of the previous held output
    memory: float = 0.0

    # SAR DAC of one side behind its switch, and the closed-loop output impedance in hold that its
    # current meets, R + sL in parallel with a shunt; with dac = 0 the DAC follows the output
    dac: float = 0.0
    switch: Switch = None
    output_resistance: float = 0.0
    output_inductance: float = 0.0
    output_shunt: float = 1e6
    vcm: float = 0.9

    # output common mode minus VCM, as sum(c[k] * vout**k)
    common_mode: tuple = (0.0,)

    # noise
    temperature: float = 27.0
    ota_noise: float = 0.0

    step: float = field(default=0.25e-9, repr=False)

    @property
    def ideal_gain(self):
        return self.cs / self.cf

    @property
    def total(self):
        """Capacitance on one summing node."""
        return self.cs + self.cs_idle + self.cf + self.cin


# Static transfer

def ota_input(stage, vout):
    return np.polynomial.polynomial.polyval(np.asarray(vout, dtype=float), stage.transfer)


def ota_input_slope(stage, vout):
    slope = np.polynomial.polynomial.polyder(stage.transfer) if len(stage.transfer) > 1 else [0.0]
    return np.polynomial.polynomial.polyval(np.asarray(vout, dtype=float), slope)


def open_loop_gain(stage, vout):
    """Incremental gain -d(vout)/d(vin) of the OTA at a settled output."""
    slope = ota_input_slope(stage, vout)
    with np.errstate(divide="ignore"):
        return np.where(slope == 0, np.inf, -1 / slope)


def settled_output(stage, vin, previous=0.0, iterations=30):
    """Output once the hold has settled, from the charge kept on each summing node.

    Cf*(vout - e) - Cs*vin = (Cs + Cidle + Cf + Cin)*vg, with vg the OTA input that holds vout. The
    reset leaves the summing nodes and outputs slightly off when the top plates open, which
    adds e = memory*previous to the held output.
    """
    vin = np.asarray(vin, dtype=float)
    error = stage.memory * np.asarray(previous, dtype=float)
    vout = stage.ideal_gain * vin + error
    for _ in range(iterations):
        residual = stage.cf * (vout - error) - stage.cs * vin - stage.total * ota_input(stage, vout)
        slope = stage.cf - stage.total * ota_input_slope(stage, vout)
        if np.any(slope <= 0):
            raise ValueError("the OTA transfer gives no stable settled output")
        update = residual / slope
        vout = vout - update
        if np.all(np.abs(update) < 1e-12):
            return vout
    raise ValueError("the settled output did not converge")


def common_mode_error(stage, vout):
    return np.polynomial.polynomial.polyval(np.asarray(vout, dtype=float), stage.common_mode)


# Settling in hold

def _hold_steps(stage, target, previous):
    """Time and differential output after each step of the hold, from the CLK fall to hold_end.

    The outputs leave their reset (zero) at stage.start and settle as two poles toward the target,
    with the slope limited to stage.slew. When the SAR switch closes, the DAC's charge moves the
    output a fraction dac_share of the way to the DAC's previous value.
    """
    target = np.atleast_1d(np.asarray(target, dtype=float))
    previous = np.broadcast_to(np.asarray(previous, dtype=float), target.shape)
    clock = np.append(np.arange(0.0, stage.hold_end - stage.step / 2, stage.step), stage.hold_end)
    position = np.zeros_like(target)
    speed = np.zeros_like(target)
    moving = stage.start <= 0
    shared = False

    def advance(position, speed, length):
        acceleration = stage.omega ** 2 * (target - position) - 2 * stage.zeta * stage.omega * speed
        speed = np.clip(speed + acceleration * length, -stage.slew, stage.slew)
        return position + speed * length, speed

    yield 0.0, position
    for begin, end in zip(clock[:-1], clock[1:]):
        # Cut the step at the start and at the switch closing, so that the waveform moves smoothly with both
        now = begin
        for instant, event in sorted((instant, event) for instant, event in ((stage.start, "start"),
                                                                             (stage.dac_close, "dac"))
                                     if begin < instant <= end):
            if moving:
                position, speed = advance(position, speed, instant - now)
            now = instant
            moving = moving or event == "start"
            if event == "dac" and not shared:
                position = position + stage.dac_share * (previous - position)
                shared = True
        if moving:
            position, speed = advance(position, speed, end - now)
        yield end, position


def hold_waveform(stage, target, previous, times=None):
    """Differential output during the hold for each target and previous DAC value.

    Returns the output at each of TIMES (shape times x targets), or at hold_end when TIMES is None.
    """
    clock, record = [], []
    for now, position in _hold_steps(stage, target, previous):
        clock.append(now)
        if times is not None:
            record.append(position.copy())
    if times is None:
        return position
    trace = np.array(record)
    times = np.asarray(times, dtype=float)
    result = np.empty((len(times), trace.shape[1]))
    for column in range(trace.shape[1]):
        result[:, column] = np.interp(times, clock, trace[:, column])
    return result


def output_sides(stage, differential):
    """OUTP and OUTN for a differential output, with the stage's output common mode."""
    common = stage.vcm + common_mode_error(stage, differential)
    return np.array([common + differential / 2, common - differential / 2])


def output_impedance(stage, s):
    """Closed-loop differential output impedance in hold, (R + sL) in parallel with the shunt."""
    series = stage.output_resistance + s * stage.output_inductance
    return series * stage.output_shunt / (series + stage.output_shunt)


def dac_hold(stage, target, dac_start):
    """Held output and the DAC's end voltages when the SAR switch charges the DAC through the hold.

    Each side's DAC follows C dv/dt = G(vout, vdac)(vout - vdac) from the switch closing, with G the
    switch's conductance and the output on its settling waveform. The DAC's differential current j
    is drawn from the closed-loop output, so the held output is off by -Z(s) j at the end of the
    hold. With Z = (R + sL) || Rs that error is -Rs j + w, where w lags j as L dw/dt + (R + Rs) w =
    Rs^2 j. DAC voltages (shape 2 x targets, OUTP side first) are taken from VCM.
    """
    if not (stage.dac > 0 and stage.output_shunt > 0 and stage.output_inductance >= 0):
        raise ValueError("the DAC needs a capacitance, a shunt and an inductance that are not negative")
    target = np.atleast_1d(np.asarray(target, dtype=float))
    dac = stage.vcm + np.asarray(dac_start, dtype=float).reshape(2, -1)
    shunt, loss = stage.output_shunt, stage.output_resistance + stage.output_shunt
    lag = np.zeros_like(target)
    current = np.zeros_like(target)
    last = 0.0
    for now, position in _hold_steps(stage, target, dac[0] - dac[1]):
        length = now - last
        last = now
        if now <= stage.dac_close or length <= 0:
            continue

        # Charge each DAC exactly for a conductance that holds over the step
        output = output_sides(stage, position)
        conductance = stage.switch.conductance(output, dac)
        dac = dac + (output - dac) * -np.expm1(-conductance * length / stage.dac)
        before, flowing = current, conductance * (output - dac)
        current = flowing[0] - flowing[1]

        # Let the lag follow the mean current of the step
        # The held error is the small difference of two terms near Rs j, so j and w must be taken
        # at the same instant, or a half step of lag shows as a percent of the error.
        if stage.output_inductance > 0:
            settled = -np.expm1(-loss * length / stage.output_inductance)
        else:
            settled = 1.0
        lag = lag + (shunt ** 2 * (before + current) / 2 / loss - lag) * settled

    held = position - shunt * current + lag
    return held, dac - stage.vcm


def end_of_hold(stage, inputs, previous=0.0, periodic=False, limit=60, tolerance=1e-10):
    """Output at the end of each hold for a sequence of inputs, as the SAR samples it.

    The incomplete reset and the DAC keep the previous sample, so each hold depends on the one
    before. The sequence is solved by repeated passes, each using the outputs and DAC voltages of
    the last one, until no output moves by more than TOLERANCE. A periodic sequence (a coherent
    record) follows its own last hold, and PREVIOUS is not used.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = settled_output(stage, inputs)
    charged = stage.dac > 0
    if charged and stage.switch is None:
        raise ValueError("the stage has a DAC but no switch conductance")
    first = output_sides(stage, np.asarray(previous, dtype=float)) - stage.vcm
    ends = output_sides(stage, outputs) - stage.vcm
    for _ in range(limit):
        if periodic:
            history, starts = np.roll(outputs, 1), np.roll(ends, 1, axis=1)
        else:
            history = np.concatenate(([previous], outputs[:-1]))
            starts = np.concatenate((first.reshape(2, 1), ends[:, :-1]), axis=1)
        targets = settled_output(stage, inputs, history)
        if charged:
            held, ends = dac_hold(stage, targets, starts)
        else:
            held = hold_waveform(stage, targets, history)
        change = np.max(np.abs(held - outputs))
        outputs = held
        if change < tolerance:
            return outputs
    raise ValueError("the held outputs did not converge over the sequence")


# Noise, an estimate

def sampling_noise(stage):
    """Input-referred rms of the charge sampled on both sides when the top plates open, 2kT(Ctotal)/Cs^2.

    Ctotal is every capacitor on the summing node, idle groups included.
    """
    kelvin = stage.temperature + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin * stage.total / stage.cs ** 2)


def input_noise(stage):
    """Input-referred rms noise: sampled kT/C and the OTA in hold, added in power.

    ngspice has no periodic noise analysis, so the OTA part is a .noise run at the hold's
    operating point and the sum is an estimate.
    """
    return math.hypot(sampling_noise(stage), stage.ota_noise)


def regrouped(stage, cs, cs_idle):
    """The stage with another split of its sampling capacitance, as at another gain.

    The summing node keeps its total, so the hold's output noise stays and its input-referred
    part scales with the new gain.
    """
    output_noise = stage.ota_noise * stage.ideal_gain
    changed = replace(stage, cs=cs, cs_idle=cs_idle)
    if not math.isclose(changed.total, stage.total, rel_tol=1e-9):
        raise ValueError("a new split of the sampling groups must keep the capacitance on the summing node")
    return replace(changed, ota_noise=output_noise / changed.ideal_gain)
