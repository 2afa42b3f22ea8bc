#!/usr/bin/env python3
# Model bench of the boundswing stage

import dataclasses
import json
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import decks, figures, fit, spice  # noqa: E402
from model import stage as model  # noqa: E402

TOP = ROOT / "ip" / "boundswing.spice"
CONFIG = ROOT / "signoff" / "boundswing.toml"
FIXTURE = ROOT / "benches" / "fixture.spice"

# Holds of the block run as the differential outputs they aim for: a small step, full-scale steps
# both ways, half-scale steps that part the input from the previous output, then the DAC's kick
# alone, whose end gives the ties
BLOCK_OUTPUTS = (0.02, 0.8, -0.8, 0.4, -0.4, 0.0)

# Holds of the whole circuit; the first one only loads the DAC and is not compared
WHOLE_OUTPUTS = (0.0, 0.8, -0.6, 0.3, -0.8)

# First hold after the forced reset of a wake, which ends at the third rising CLK edge
FIRST_HOLD = decks.FIRST_RISE + 2.5 * decks.PERIOD

# 1.2 Vpp differential output at every gain
SINE_COUNT = 4096
SINE_CYCLES = 383
SINE_OUTPUT = 0.6

# Cells whose plain capacitors on the summing nodes the model adds
WIRED_CELLS = ("ota", "sc_network", "boundswing")

STARTED = time.monotonic()


def report(text):
    print(f"model: [{time.monotonic() - STARTED:5.0f} s] {text}", file=sys.stderr, flush=True)


def environment():
    """The corner and gain that signoff gives, and the files that it writes for this run."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"{missing[0]} is not set; run the bench through signoff")
    corner = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(corner[name]).is_file():
            raise spice.SimulationError(f"{name} names no file: {corner[name]}")
    corner["gain"] = selected_gain(os.environ.get("SIGNOFF_GAIN"))
    return corner


def selected_gain(text):
    """The gain that signoff passes in SIGNOFF_GAIN (1, 2 or 4), and 4 when it passes none."""
    if text is None or not text.strip():
        return 4
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError(f"SIGNOFF_GAIN {text!r} is not a number") from None
    if value not in decks.GAINS:
        raise spice.SimulationError(f"SIGNOFF_GAIN {text!r} is not 1, 2 or 4")
    return int(value)


def inputs_for(outputs, gain):
    """Differential inputs that aim at the given outputs at GAIN."""
    return tuple(output / gain for output in outputs)


# Block run in hold

def block_run(corner, folder, top_text, fixture_text):
    holds = decks.hold_schedule(inputs_for(BLOCK_OUTPUTS, corner["gain"]), FIRST_HOLD)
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


def tie_values(columns, holds, gain):
    """Capacitor-held nodes at the end of the last hold, which holds zero, and the level-shift dividers."""
    time_axis = columns["time"]
    last = holds.ends()[-1] - 10e-9
    values = {node: figures.value_at(time_axis, columns[f"v({node})"], last) for node in decks.WATCHED}
    moved = [end - 10e-9 for level, end in zip(holds.levels, holds.ends()) if abs(level * gain) >= 0.4]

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

def whole_run(corner, folder, levels=None, name="whole", minutes=spice.LIMIT_MINUTES, reltol=None):
    if levels is None:
        levels = inputs_for(WHOLE_OUTPUTS, corner["gain"])
    holds = decks.hold_schedule(levels, FIRST_HOLD)
    stop = holds.falls[-1] + decks.PERIOD / 2
    report(f"whole circuit: {len(holds.falls)} holds to {stop * 1e6:g} us, GAIN pins at gain {corner['gain']}")
    fixture_text = decks.set_gain(spice.inline(FIXTURE), corner["gain"])
    deck = decks.whole_deck(corner["SIGNOFF_HEADER"], corner["netlists"], fixture_text, holds, stop, name, reltol)
    spice.run(deck, name, folder, minutes=minutes)
    columns = spice.read_table(folder / f"{name}.dat", ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(ready)"])
    if columns["v(ready)"][-1] < float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2:
        raise figures.MeasureError("whole circuit: READY never rose")
    check_inputs(columns, holds, "whole circuit")
    return holds, figures.differential_at(columns, holds.ends())


# Main

def drawn_extractions(given):
    """C-only extractions of the drawn cells other than the bench's own, from make pex.

    signoff gives a command bench only its own cell, so the other drawn cells come from the
    extractions that signoff extract wrote into build/extracted. One older than its layout or
    its schematic stops the bench.
    """
    config = tomllib.loads(CONFIG.read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    found = []
    for name in drawn:
        if name in spice.subcircuits(given):
            continue
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise spice.SimulationError(f"no extraction {path.relative_to(ROOT)}; run make pex")
        sources = [ROOT / "build" / "layout" / f"{name}.gds", ROOT / "ip" / f"{name}.spice"]
        if any(source.is_file() and source.stat().st_mtime > path.stat().st_mtime for source in sources):
            raise spice.SimulationError(f"{path.relative_to(ROOT)} is older than its layout or schematic; run make pex")
        found.append(path)
    return found


def gather_cells(corner, folder):
    """The cells of the run: the bench's own from signoff, the other drawn cells, then the rest from the project."""
    given = Path(corner["SIGNOFF_NETLIST"]).read_text()
    extracted = drawn_extractions(given)
    drawn = given + "".join(path.read_text() for path in extracted)
    rest = folder / "other_cells.spice"
    rest.write_text("* Cells around the drawn ones, from the project's files\n" + spice.other_cells(TOP, drawn))
    corner["netlists"] = [corner["SIGNOFF_NETLIST"], *[str(path) for path in extracted], rest.name]
    for path in extracted:
        report(f"drawn cell from {path.relative_to(ROOT)}")
    return drawn + rest.read_text()


def sampling_groups(sampling, side="p"):
    """Sampling units of groups a, b and c, found by their bottom-plate nets."""
    plates = [decks.plate(group, side) for group in decks.GROUPS]
    stray = sorted(set(sampling) - set(plates))
    if stray:
        raise spice.SimulationError(f"sc_network: a sampling capacitor on {stray[0]}, which is no group's bottom plate")
    missing = [net for net in plates if net not in sampling]
    if missing:
        raise spice.SimulationError(f"sc_network: no sampling capacitor on {missing[0]}")
    return {group: sampling[net] for group, net in zip(decks.GROUPS, plates)}


def split(groups, gain):
    """Sampling capacitance of the groups that GAIN selects, and of the groups that it leaves idle."""
    chosen = decks.GAINS[gain]
    return (sum(value for group, value in groups.items() if group in chosen),
            sum(value for group, value in groups.items() if group not in chosen))


def with_wires(netlist, cf, cin, groups):
    """Feedback, input and group capacitances with the wires on the summing nodes, both sides averaged.

    A coupling from the output on which a side's Cf closes adds to Cf, one from the other output
    takes away from it, and a coupling to a group's bottom plate on either side does the same to
    that group. Every wire capacitor adds to the summing node's total. A drawn cell gives them
    from its C-only extraction, a schematic gives its wire estimates to ground.
    """
    shifts = {name: [] for name in ("cf", *groups)}
    extras = []
    for side, other in (("p", "n"), ("n", "p")):
        wires = {}
        for cell in WIRED_CELLS:
            for net, value in spice.node_capacitors(netlist, f"vg{side}", cell).items():
                wires[net] = wires.get(net, 0.0) + value
        pairs = {"cf": (f"out{side}", f"out{other}"),
                 **{group: (decks.plate(group, side), decks.plate(group, other)) for group in groups}}
        crossed = 0.0
        for name, (same, opposite) in pairs.items():
            own, reverse = wires.pop(same, 0.0), wires.pop(opposite, 0.0)
            shifts[name].append(own - reverse)
            crossed += reverse
        extras.append(sum(wires.values()) + 2 * crossed)
    shift = {name: float(np.mean(values)) for name, values in shifts.items()}
    report(f"summing-node wires: Cf {shift['cf'] * 1e15:+.3f} fF, "
           + ", ".join(f"group {group} {shift[group] * 1e15:+.3f} fF" for group in groups)
           + f", Cin {np.mean(extras) * 1e15:+.2f} fF")
    return (cf + shift["cf"], cin + float(np.mean(extras)),
            {group: value + shift[group] for group, value in groups.items()})


def build_stage(corner, folder):
    """The stage at the corner and gain of the run, and the capacitance of each sampling group."""
    # Find the tied nets, the capacitors and the OTA's input devices
    netlist = gather_cells(corner, folder)
    network = spice.subcircuits(netlist).get("sc_network", ([], []))[1]
    decks.use_network(flat=any("xhda_p_g" in card.split() for card in network))
    top_text = spice.top_level(TOP)
    fixture_text = decks.set_gain(spice.inline(FIXTURE), corner["gain"])
    missing = decks.missing_nets(netlist, top_text, decks.WATCHED + decks.ENABLES)
    if missing:
        raise spice.SimulationError(f"no net {missing[0]} for its tie or source; inside ota it must be a labelled net")
    sampling, feedback = spice.capacitor_units(netlist)
    grouped = sampling_groups(sampling)
    _, dac_size = decks.sar_switch(fixture_text)
    units = sorted(set(sum(grouped.values(), []) + feedback + [dac_size]))
    devices = spice.gate_devices(netlist)
    report("sampling units: " + ", ".join(f"group {group} {len(sizes)}" for group, sizes in grouped.items())
           + f", feedback {len(feedback)}; gain {corner['gain']} samples on {' '.join(decks.GAINS[corner['gain']])}")

    # Simulate the blocks at this corner
    holds, columns = block_run(corner, folder, top_text, fixture_text)
    values, following = tie_values(columns, holds, corner["gain"])
    report(f"level-shift dividers {following['p']:.3f} (PMOS) and {following['n']:.3f} (NMOS)")
    transfer, cin, unit = transfer_run(corner, folder, top_text, values, following, devices, units)
    groups = {group: sum(unit[size] for size in sizes) for group, sizes in grouped.items()}
    cf, cin, groups = with_wires(netlist, sum(unit[size] for size in feedback), cin, groups)
    cs, cs_idle = split(groups, corner["gain"])
    output_noise = noise_run(corner, folder, top_text, fixture_text, values, following)
    resistance, inductance, shunt = impedance_run(corner, folder, top_text, fixture_text, values, following)
    switch = switch_run(corner, folder, fixture_text)

    # Fit the settling and the output common mode
    base = model.Stage(cs=cs, cs_idle=cs_idle, cf=cf, cin=cin, transfer=transfer,
                       temperature=float(corner["SIGNOFF_TEMP"]),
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

    report("groups " + ", ".join(f"{group} {value * 1e12:.4f} pF" for group, value in groups.items())
           + f"; Cs {cs * 1e12:.4f} pF sampling, {cs_idle * 1e12:.4f} pF idle, Cf {cf * 1e12:.4f} pF, "
           f"Cin {cin * 1e15:.1f} fF")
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
    return stage, groups


def noise_by_gain(stage, groups):
    """Input-referred noise at each gain, with the hold's output noise of this run."""
    return {gain: model.input_noise(model.regrouped(stage, *split(groups, gain))) for gain in sorted(decks.GAINS)}


def summary(corner, gain, stage, groups, found, record):
    """Figures, parameters with their units, noise parts and the sine's held outputs, for model.json."""

    def entry(value, unit):
        return {"value": value, "unit": unit}

    def polynomial(coefficients, unit):
        return {"value": [float(value) for value in coefficients], "unit": unit}

    return {
        "corner": corner,
        "gain": gain,
        "figures": found,
        "parameters": {
            "cs": entry(stage.cs, "F, sampling at this gain"),
            "cs_idle": entry(stage.cs_idle, "F, groups left out at this gain"),
            **{f"group_{group}": entry(value, "F") for group, value in groups.items()},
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
                     "total": model.input_noise(stage) * 1e6, "estimate": True},
        "reset_memory": entry(stage.memory, "V/V of the previous held output"),
        "sine": {"count": SINE_COUNT, "cycles": SINE_CYCLES, "input_amplitude": entry(SINE_OUTPUT / gain, "V"),
                 "held_output": entry([float(value) for value in record], "V")},
    }


def main():
    try:
        corner = environment()
        folder = Path(corner["SIGNOFF_DIR"]).resolve()
        gain = corner["gain"]
        report(f"corner {corner['SIGNOFF_CORNER']}, {os.environ.get('SIGNOFF_VDD', '?')} V, {corner['SIGNOFF_TEMP']} C, "
               f"gain {gain}, working in {folder}")
        stage, groups = build_stage(corner, folder)

        # Compare the held outputs with the whole circuit
        holds, measured = whole_run(corner, folder)
        predicted = model.end_of_hold(stage, holds.levels)
        for level, transistor, behaviour in list(zip(holds.levels, measured, predicted))[1:]:
            report(f"input {level:+.4f} V: transistors {transistor:+.6f} V, model {behaviour:+.6f} V, "
                   f"difference {(behaviour - transistor) * 1e3:+.3f} mV")
        agreement = figures.largest_difference(predicted[1:], measured[1:])

        # Run a coherent sine through the model
        amplitude = SINE_OUTPUT / gain
        report(f"spectrum: {SINE_COUNT} coherent samples, {SINE_CYCLES} cycles, {2 * amplitude * gain:.1f} Vpp out")
        sine = figures.coherent_sine(SINE_COUNT, SINE_CYCLES, amplitude)
        record = model.end_of_hold(stage, sine, periodic=True)
        sfdr = figures.sfdr_db(record, SINE_CYCLES)
        report("spectrum: HD2 {:.1f}, HD3 {:.1f}, HD5 {:.1f} dB".format(
            *(figures.harmonic_db(record, SINE_CYCLES, order) for order in (2, 3, 5))))

        # Add the noise in power, at this gain and at each gain
        report(f"noise estimate: kT/C {model.sampling_noise(stage) * 1e6:.1f} uV, OTA in hold {stage.ota_noise * 1e6:.1f} uV")
        noise = model.input_noise(stage)
        by_gain = noise_by_gain(stage, groups)
        report("noise estimate by gain: " + ", ".join(f"{value * 1e6:.1f} uV at gain {key}"
                                                      for key, value in by_gain.items()))
        found = {"agreement_mv": agreement * 1e3, "sfdr_db": sfdr, "noise_uv": noise * 1e6,
                 **{f"noise_gain{key}_uv": value * 1e6 for key, value in by_gain.items()}}

        # Keep the parameters and the sine for plots
        path = folder / "model.json"
        path.write_text(json.dumps(summary(corner["SIGNOFF_CORNER"], gain, stage, groups, found, record), indent=1))
        report(f"parameters and the {SINE_COUNT} held outputs written to {path.name}")
    except (spice.SimulationError, fit.FitError, figures.MeasureError, ValueError, OSError) as error:
        report(f"failed: {error}")
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name == "agreement_mv" else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
