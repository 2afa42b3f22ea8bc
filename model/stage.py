# Behavioural model of the boundswing stage

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class Stage:
    """Parameters of one corner. Voltages are differential (OUTP - OUTN, INP - INN) unless named otherwise."""

    # capacitors of one side (F)
    cs: float = 1e-12
    cf: float = 0.25e-12
    cin: float = 0.0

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
        return self.cs + self.cf + self.cin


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

    Cf*(vout - e) - Cs*vin = (Cs + Cf + Cin)*vg, with vg the OTA input that holds vout. The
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

def hold_waveform(stage, target, previous, times=None):
    """Differential output during the hold for each target and previous DAC value.

    The outputs leave their reset (zero) at stage.start and settle as two poles toward the target,
    with the slope limited to stage.slew. When the SAR switch closes, the DAC's charge moves the
    output a fraction dac_share of the way to its previous sample. Returns the output at each of
    TIMES (shape times x targets), or at hold_end when TIMES is None.
    """
    target = np.atleast_1d(np.asarray(target, dtype=float))
    previous = np.broadcast_to(np.asarray(previous, dtype=float), target.shape)
    clock = np.append(np.arange(0.0, stage.hold_end, stage.step), stage.hold_end)
    position = np.zeros_like(target)
    speed = np.zeros_like(target)
    moving = stage.start <= 0
    shared = False

    def advance(position, speed, length):
        acceleration = stage.omega ** 2 * (target - position) - 2 * stage.zeta * stage.omega * speed
        speed = np.clip(speed + acceleration * length, -stage.slew, stage.slew)
        return position + speed * length, speed

    record = [position.copy()]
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
        record.append(position.copy())
    if times is None:
        return position
    trace = np.array(record)
    times = np.asarray(times, dtype=float)
    result = np.empty((len(times), len(target)))
    for column in range(len(target)):
        result[:, column] = np.interp(times, clock, trace[:, column])
    return result


def end_of_hold(stage, inputs, previous=0.0, passes=4):
    """Output at the end of each hold for a sequence of inputs, as the SAR samples it.

    The DAC and the incomplete reset keep the previous sample, so each hold depends on the one
    before. The sequence is solved by repeated passes, each using the outputs of the last one.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = settled_output(stage, inputs)
    for _ in range(passes):
        history = np.concatenate(([previous], outputs[:-1]))
        outputs = hold_waveform(stage, settled_output(stage, inputs, history), history)
    return outputs


# Noise, an estimate

def sampling_noise(stage):
    """Input-referred rms of the charge sampled on both sides when the top plates open, 2kT(Cs+Cf+Cin)/Cs^2."""
    kelvin = stage.temperature + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin * stage.total / stage.cs ** 2)


def input_noise(stage):
    """Input-referred rms noise: sampled kT/C and the OTA in hold, added in power.

    ngspice has no periodic noise analysis, so the OTA part is a .noise run at the hold's
    operating point and the sum is an estimate.
    """
    return math.hypot(sampling_noise(stage), stage.ota_noise)
