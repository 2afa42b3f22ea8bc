#!/usr/bin/env python3
# Model bench of the boundswing stage

import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import decks, figures, fit, spice  # noqa: E402
from model import stage as model  # noqa: E402

TOP = ROOT / "ip" / "boundswing.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"

# Holds of the block run: a small step, full-scale steps both ways, half-scale steps that part the
# input from the previous output, then the DAC's kick alone, whose end gives the ties
BLOCK_LEVELS = (0.005, 0.2, -0.2, 0.1, -0.1, 0.0)

# Holds of the whole circuit; the first one only loads the DAC and is not compared
WHOLE_LEVELS = (0.0, 0.2, -0.15, 0.075, -0.2)

# First hold after the forced reset of a wake, which ends at the third rising CLK edge
FIRST_HOLD = decks.FIRST_RISE + 2.5 * decks.PERIOD

# 1.2 Vpp differential output
SINE_COUNT = 4096
SINE_CYCLES = 383
SINE_AMPLITUDE = 0.15

STARTED = time.monotonic()


def report(text):
    print(f"model: [{time.monotonic() - STARTED:5.0f} s] {text}", file=sys.stderr, flush=True)


def environment():
    """The corner that signoff gives, and the files that it writes for this run."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"{missing[0]} is not set; run the bench through signoff")
    corner = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(corner[name]).is_file():
            raise spice.SimulationError(f"{name} names no file: {corner[name]}")
    return corner


# Block run in hold

def block_run(corner, folder, top_text, fixture_text):
    holds = decks.hold_schedule(BLOCK_LEVELS, FIRST_HOLD)
    stop = holds.falls[-1] + decks.PERIOD / 2
    report(f"block run: {len(holds.falls)} holds to {stop * 1e6:g} us")
    spice.run(decks.hold_deck(corner["SIGNOFF_HEADER"], corner["netlists"], top_text, fixture_text, holds, stop), "hold", folder)
    columns = spice.read_table(folder / "hold.dat", ["time", "v(dacp)", "v(dacn)", "v(inp)", "v(inn)"]
                               + [f"v({node})" for node in decks.WATCHED])
    check_inputs(columns, holds, "block run")
    return holds, columns


def check_inputs(columns, holds, name):
    """Fail when a hold's input is not the level it was given."""
    held = figures.differential_at(columns, holds.falls, "v(inp)", "v(inn)")
    for fall, level, value in zip(holds.falls, holds.levels, held):
        if abs(value - level) > 1e-3:
            raise figures.MeasureError(f"{name}: the hold at {fall * 1e6:.1f} us sampled {value:.4f} V, not {level} V")


def hold_records(columns, holds):
    """Waveform, settled value and previous DAC value of each hold, in the form the settling fit takes."""
    records = []
    dac = columns["v(dacp)"] - columns["v(dacn)"]
    for fall, end in zip(holds.falls, holds.ends()):
        grid, output = figures.hold_window(columns, fall, end)
        previous = figures.value_at(columns["time"], dac, fall + decks.DAC_CLOSE / 2)
        records.append({"time": grid, "output": output, "target": output[-1], "previous": previous})
    return records


def tie_values(columns, holds):
    """Capacitor-held nodes at the end of the last hold, which holds zero, and the level-shift dividers."""
    time_axis = columns["time"]
    last = holds.ends()[-1] - 10e-9
    values = {node: figures.value_at(time_axis, columns[f"v({node})"], last) for node in decks.WATCHED}
    moved = [end - 10e-9 for level, end in zip(holds.levels, holds.ends()) if abs(level) >= 0.1]

    def swing(positive, negative):
        return figures.differential_at(columns, moved, f"v(xota.{positive})", f"v(xota.{negative})")

    drive = swing("vo1p", "vo1n")
    following = {"p": fit.divider(swing("gpp", "gpn"), drive), "n": fit.divider(swing("gnp", "gnn"), drive)}
    return values, following


# Static transfer, capacitors and noise

def transfer_run(corner, folder, top_text, values, following, devices, units):
    report("OTA transfer: servo sweep of the differential output in the hold state")
    text = spice.run(decks.sweep_deck(corner["SIGNOFF_HEADER"], corner["netlists"], top_text, values, following,
                                      devices, units), "sweep", folder, minutes=2)
    found = spice.read_values(text)
    cin, *unit_values = spice.need(found, ["cin", *[f"unit{index}" for index in range(len(units))]], "sweep")
    operating = spice.need(found, ["op_outp", "op_outn"], "sweep")
    check_operating_point(operating, values, "sweep")
    names = ["v(target)", "v(outp)", "v(outn)", "v(vgp)", "v(vgn)"]
    up, down = (spice.read_table(folder / f"sweep_{side}.dat", names) for side in ("up", "down"))
    columns = {name: np.concatenate((down[name][::-1], up[name][1:])) for name in names}
    output = columns["v(outp)"] - columns["v(outn)"]
    transfer = fit.fit_transfer(columns["v(target)"], output, columns["v(vgp)"] - columns["v(vgn)"])
    return transfer, cin, dict(zip(units, unit_values))


def check_operating_point(operating, values, name, limit=5e-3):
    """The tied operating point must keep the transient's output common mode."""
    held = (values["outp"] + values["outn"]) / 2
    found = sum(operating) / 2
    if abs(found - held) > limit:
        raise figures.MeasureError(f"{name}: operating point has output common mode {found:.4f} V, "
                                   f"the transient {held:.4f} V")


def switch_run(corner, folder, fixture_text):
    report("SAR switch: DC sweep of its current over the mean and difference of its terminals")
    spice.run(decks.switch_deck(corner["SIGNOFF_HEADER"], fixture_text), "switch", folder)
    columns = spice.read_table(folder / "switch.dat", ["v(mean)", "v(half)", "i(vprobe)"])
    return fit.switch_conductance(columns["v(mean)"], columns["v(half)"], columns["i(vprobe)"])


def tied_run(deck, name, folder, values):
    """Run a deck of the tied hold state and check that its operating point keeps the transient's."""
    found = spice.read_values(spice.run(deck, name, folder, minutes=2))
    check_operating_point(spice.need(found, ["op_outp", "op_outn"], name), values, name)
    return found


def impedance_run(corner, folder, top_text, fixture_text, values, following):
    report("output impedance: AC run of the hold state, SAR switch open")
    tied_run(decks.impedance_deck(corner["SIGNOFF_HEADER"], corner["netlists"], top_text, fixture_text, values,
                                  following), "impedance", folder, values)
    columns = spice.read_table(folder / "impedance.dat", ["frequency", "resistance", "reactance"])
    return fit.fit_output_impedance(columns["frequency"], columns["resistance"], columns["reactance"])


def noise_run(corner, folder, top_text, fixture_text, values, following):
    report("noise: .noise of the hold state, an estimate")
    found = tied_run(decks.noise_deck(corner["SIGNOFF_HEADER"], corner["netlists"], top_text, fixture_text, values,
                                      following), "noise", folder, values)
    (total,) = spice.need(found, ["onoise_total"], "noise")
    return total


# Whole circuit

def whole_run(corner, folder, levels=WHOLE_LEVELS, name="whole", minutes=5, reltol=None):
    holds = decks.hold_schedule(levels, FIRST_HOLD)
    stop = holds.falls[-1] + decks.PERIOD / 2
    report(f"whole circuit: {len(holds.falls)} holds to {stop * 1e6:g} us")
    deck = decks.whole_deck(corner["SIGNOFF_HEADER"], corner["netlists"], FIXTURE, holds, stop, name, reltol)
    spice.run(deck, name, folder, minutes=minutes)
    columns = spice.read_table(folder / f"{name}.dat", ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(ready)"])
    if columns["v(ready)"][-1] < float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2:
        raise figures.MeasureError("whole circuit: READY never rose")
    check_inputs(columns, holds, "whole circuit")
    return holds, figures.differential_at(columns, holds.ends())


# Main

def gather_cells(corner, folder):
    """The cells of the run: the bench's own from signoff, then the rest of the top level from the project."""
    given = Path(corner["SIGNOFF_NETLIST"]).read_text()
    rest = folder / "other_cells.spice"
    rest.write_text("* Cells around the bench's own, from the project's files\n" + spice.other_cells(TOP, given))
    corner["netlists"] = [corner["SIGNOFF_NETLIST"], rest.name]
    return given + rest.read_text()


def with_wires(netlist, cf, cin):
    """Feedback and input capacitance with the drawn OTA's wires on the summing nodes, both sides averaged.

    A coupling from the output on which a side's Cf closes adds to Cf, one from the other output
    takes away from it, and every wire capacitor adds to the summing node's total. The schematic
    has none, so both values come back unchanged.
    """
    shifts, extras = [], []
    for summing, same, other in (("vgp", "outp", "outn"), ("vgn", "outn", "outp")):
        wires = spice.node_capacitors(netlist, summing)
        own, opposite = wires.pop(same, 0.0), wires.pop(other, 0.0)
        shifts.append(own - opposite)
        extras.append(sum(wires.values()) + 2 * opposite)
    report(f"summing-node wires: Cf {np.mean(shifts) * 1e15:+.3f} fF, Cin {np.mean(extras) * 1e15:+.2f} fF")
    return cf + float(np.mean(shifts)), cin + float(np.mean(extras))


def build_stage(corner, folder):
    # Find the tied nets, the capacitors and the OTA's input devices
    netlist = gather_cells(corner, folder)
    top_text = spice.top_level(TOP)
    fixture_text = spice.inline(FIXTURE)
    missing = decks.missing_nets(netlist, top_text)
    if missing:
        raise spice.SimulationError(f"no net {missing[0]} for its tie; inside ota it must be a labelled net")
    sampling, feedback = spice.capacitor_units(netlist)
    _, dac_size = decks.sar_switch(fixture_text)
    units = sorted(set(sampling + feedback + [dac_size]))
    devices = spice.gate_devices(netlist)

    # Simulate the blocks at this corner
    holds, columns = block_run(corner, folder, top_text, fixture_text)
    values, following = tie_values(columns, holds)
    report(f"level-shift dividers {following['p']:.3f} (PMOS) and {following['n']:.3f} (NMOS)")
    transfer, cin, unit = transfer_run(corner, folder, top_text, values, following, devices, units)
    cs = sum(unit[size] for size in sampling)
    cf, cin = with_wires(netlist, sum(unit[size] for size in feedback), cin)
    output_noise = noise_run(corner, folder, top_text, fixture_text, values, following)
    resistance, inductance, shunt = impedance_run(corner, folder, top_text, fixture_text, values, following)
    switch = switch_run(corner, folder, fixture_text)

    # Fit the settling and the output common mode
    base = model.Stage(cs=cs, cf=cf, cin=cin, transfer=transfer, temperature=float(corner["SIGNOFF_TEMP"]),
                       dac_close=decks.DAC_CLOSE + decks.EDGE, hold_end=decks.PERIOD / 2 - decks.DAC_OPEN)
    records = hold_records(columns, holds)
    report("settling: fitting two poles with slew limiting to the block run's holds")
    settling, rms = fit.fit_settling(base, records)
    ends = np.array([record["target"] for record in records])
    cm = np.array([figures.value_at(columns["time"], (columns["v(outp)"] + columns["v(outn)"]) / 2, end)
                   for end in holds.ends()])

    loaded = dataclasses.replace(base, **settling, common_mode=fit.fit_common_mode(ends, cm, decks.VCM),
                                 dac=unit[dac_size], switch=switch, output_resistance=resistance,
                                 output_inductance=inductance, output_shunt=shunt, vcm=decks.VCM)

    # Fit what the reset leaves of the previous sample, once the DAC's own pull is taken out
    previous = np.array([record["previous"] for record in records])
    errors = ends - model.end_of_hold(loaded, holds.levels, previous=previous[0])
    memory, memory_residual = fit.fit_memory(previous, errors)
    stage = dataclasses.replace(loaded, memory=memory, ota_noise=output_noise / base.ideal_gain)

    report(f"Cs {cs * 1e12:.4f} pF, Cf {cf * 1e12:.4f} pF, Cin {cin * 1e15:.1f} fF")
    report("output common mode {:+.2f}, {:+.2f} and {:+.2f} mV from VCM at 0, +0.8 and -0.8 V".format(
        *(1e3 * model.common_mode_error(stage, [0.0, 0.8, -0.8]))))
    report(f"reset memory {memory * 1e3:+.3f} mV/V of the previous output, "
           f"fitted within {memory_residual * 1e3:.3f} mV")
    gains = model.open_loop_gain(stage, [0.0, 0.6, -0.6])
    report("OTA gain {:.1f} dB at 0 V, {:.1f} and {:.1f} dB at +0.6 and -0.6 V".format(*(20 * np.log10(gains))))
    report("SAR switch {:.2f} kohm at VCM, {:.2f} kohm at VCM +-0.3 V, DAC {:.3f} pF".format(
        1e-3 / float(switch.conductance(decks.VCM, decks.VCM)),
        1e-3 / float(np.mean(switch.conductance([decks.VCM + 0.3, decks.VCM - 0.3], [decks.VCM + 0.3, decks.VCM - 0.3]))),
        stage.dac * 1e12))
    report(f"output impedance in hold {resistance:.1f} ohm and {inductance * 1e6:.1f} uH, "
           f"shunt {shunt * 1e-3:.2f} kohm")
    report(f"settling from {stage.start * 1e9:.1f} ns, {stage.omega / 2 / np.pi / 1e6:.1f} MHz, zeta {stage.zeta:.2f}, "
           f"slew {stage.slew / 1e6:.0f} V/us, DAC share {stage.dac_share:.3f}, "
           f"rms error {rms * 100:.1f}% of the step")

    # Check the model against the block run that it was fitted to
    predicted = model.end_of_hold(stage, holds.levels, previous=records[0]["previous"])
    report(f"block run against the model: largest difference {figures.largest_difference(predicted, ends) * 1e3:.3f} mV")
    return stage


def summary(corner, stage, agreement, sfdr, noise, record):
    """Figures, parameters with their units, noise parts and the sine's held outputs, for model.json."""

    def entry(value, unit):
        return {"value": value, "unit": unit}

    def polynomial(coefficients, unit):
        return {"value": [float(value) for value in coefficients], "unit": unit}

    return {
        "corner": corner,
        "figures": {"agreement_mv": agreement * 1e3, "sfdr_db": sfdr, "noise_uv": noise * 1e6},
        "parameters": {
            "cs": entry(stage.cs, "F"),
            "cf": entry(stage.cf, "F"),
            "cin": entry(stage.cin, "F"),
            "transfer": polynomial(stage.transfer, "V/V^k, OTA input against the settled output"),
            "start": entry(stage.start, "s"),
            "natural_frequency": entry(stage.omega / (2 * np.pi), "Hz"),
            "zeta": entry(stage.zeta, "1"),
            "slew": entry(stage.slew, "V/s"),
            "dac_share": entry(stage.dac_share, "1"),
            "memory": entry(stage.memory, "V/V"),
            "common_mode": polynomial(stage.common_mode, "V/V^k, output common mode minus VCM"),
            "dac": entry(stage.dac, "F"),
            "switch_resistance_at_vcm": entry(float(1 / stage.switch.conductance(stage.vcm, stage.vcm)), "ohm"),
            "output_resistance": entry(stage.output_resistance, "ohm"),
            "output_inductance": entry(stage.output_inductance, "H"),
            "output_shunt": entry(stage.output_shunt, "ohm"),
            "ota_noise": entry(stage.ota_noise, "V rms, input-referred"),
        },
        "noise_uv": {"sampled_ktc": model.sampling_noise(stage) * 1e6, "ota_in_hold": stage.ota_noise * 1e6,
                     "total": noise * 1e6, "estimate": True},
        "reset_memory": entry(stage.memory, "V/V of the previous held output"),
        "sine": {"count": SINE_COUNT, "cycles": SINE_CYCLES, "input_amplitude": entry(SINE_AMPLITUDE, "V"),
                 "held_output": entry([float(value) for value in record], "V")},
    }


def main():
    try:
        corner = environment()
        folder = Path(corner["SIGNOFF_DIR"]).resolve()
        report(f"corner {corner['SIGNOFF_CORNER']}, {os.environ.get('SIGNOFF_VDD', '?')} V, {corner['SIGNOFF_TEMP']} C, "
               f"working in {folder}")
        stage = build_stage(corner, folder)

        # Compare the held outputs with the whole circuit
        holds, measured = whole_run(corner, folder)
        predicted = model.end_of_hold(stage, holds.levels)
        for level, transistor, behaviour in list(zip(holds.levels, measured, predicted))[1:]:
            report(f"input {level:+.3f} V: transistors {transistor:+.6f} V, model {behaviour:+.6f} V, "
                   f"difference {(behaviour - transistor) * 1e3:+.3f} mV")
        agreement = figures.largest_difference(predicted[1:], measured[1:])

        # Run a coherent sine through the model
        report(f"spectrum: {SINE_COUNT} coherent samples, {SINE_CYCLES} cycles, {2 * SINE_AMPLITUDE * 4:.1f} Vpp out")
        sine = figures.coherent_sine(SINE_COUNT, SINE_CYCLES, SINE_AMPLITUDE)
        record = model.end_of_hold(stage, sine, periodic=True)
        sfdr = figures.sfdr_db(record, SINE_CYCLES)
        report("spectrum: HD2 {:.1f}, HD3 {:.1f}, HD5 {:.1f} dB".format(
            *(figures.harmonic_db(record, SINE_CYCLES, order) for order in (2, 3, 5))))

        # Add the noise in power
        report(f"noise estimate: kT/C {model.sampling_noise(stage) * 1e6:.1f} uV, OTA in hold {stage.ota_noise * 1e6:.1f} uV")
        noise = model.input_noise(stage)

        # Keep the parameters and the sine for plots
        path = folder / "model.json"
        path.write_text(json.dumps(summary(corner["SIGNOFF_CORNER"], stage, agreement, sfdr, noise, record), indent=1))
        report(f"parameters and the {SINE_COUNT} held outputs written to {path.name}")
    except (spice.SimulationError, fit.FitError, figures.MeasureError, ValueError, OSError) as error:
        report(f"failed: {error}")
        return 1

    print(f"agreement_mv = {agreement * 1e3:.4f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"noise_uv = {noise * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
