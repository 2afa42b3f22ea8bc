#!/usr/bin/env python3
# Electrical characteristics of the datasheet

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")

# The fixture selects gain 4 unless a row sets another, so a figure that names no gain is at 4.
DEFAULT_GAIN = 4.0

# Rows of the gain select, each shown at every gain of its row's at.gain
# A fourth entry replaces the gain cell of a row that sweeps no gain.
GAIN_ROWS = [
    ("settle_time_gain", "Settling to 0.1% after a full-scale step", "extracted", None),
    ("gain_error_gain", "Closed-loop gain error against the selected gain", "extracted", None),
    ("output_cm_gain", "Output common mode from 0.9 V", "extracted", None),
    ("gain_error_mismatch_gain1", "Closed-loop gain error, 30 mismatch samples", "extracted", None),
    ("gain_change", "Gain error of the last hold before and the first after GAIN changes late in a sample phase",
     "extracted", "4 to 1"),
    ("model_agreement_gain", "Model against the whole circuit, held output", "model", None),
]

# Rows in the order of the datasheet, with the label and the kind of netlist behind each figure
# "extracted" is a whole-circuit or block bench with the OTA and sc_network from the C-only
# extractions of their drawn cells, "schematic" a bench of blocks that stay schematics, "model"
# the stage model with parameters from block runs on the extracted OTA, "estimate" the model's
# noise estimate.
SECTIONS = [
    ("Transfer at gain 4", [
        ("function_typical", "Output swing for ±0.2 V in, typical corner", "extracted"),
        ("function", "Output swing for ±0.2 V in", "extracted"),
        ("gain_error", "Closed-loop gain error against 4", "extracted"),
        ("gain_error_mismatch", "Closed-loop gain error, 30 mismatch samples", "extracted"),
        ("output_cm", "Output common mode from 0.9 V", "extracted"),
        ("output_cm_mismatch", "Output common mode from 0.9 V, 30 mismatch samples", "extracted"),
        ("input_offset", "Input offset at 3σ, 30 mismatch samples, stretch", "extracted"),
        ("dac_previous", "DAC voltage just before the SAR switch closes (previous −0.8 V sample)", "extracted"),
    ]),
    ("Settling and linearity at gain 4", [
        ("settle_time", "Settling to 0.1% after a 1.6 Vpp step", "extracted"),
        ("sfdr", "SFDR at 1.2 Vpp differential output", "model"),
        ("model_agreement", "Model against the whole circuit, held output", "model"),
        ("input_noise", "Input-referred noise, stretch", "estimate"),
    ]),
    ("Gain select", GAIN_ROWS),
    ("Supply, power-down and wake", [
        ("active_current", "Active supply current", "extracted"),
        ("sleep_current", "Power-down supply current", "extracted"),
        ("wake_time", "PD release to an output settled to 0.1%", "extracted"),
        ("wake_output_cm", "Output common mode of the first hold after READY", "extracted"),
        ("startup_ramp", "Reference current after a slow supply ramp", "schematic"),
        ("startup_time", "Reference up after PD release", "schematic"),
        ("startup_time_plan", "Reference up after PD release, wake budget", "schematic"),
    ]),
    ("OTA and its loops", [
        ("ota_gain", "OTA open-loop gain at the hold operating point", "extracted"),
        ("ota_gain_swing", "OTA open-loop gain with the outputs near ±0.77 V", "extracted"),
        ("phase_margin", "Differential phase margin in hold", "extracted"),
        ("phase_margin_step", "Differential phase margin from a 1 mV step", "extracted"),
        ("phase_margin_cm1", "First-stage common-mode loop phase margin", "extracted"),
        ("phase_margin_cm2", "Second-stage common-mode loop phase margin", "extracted"),
        ("stability_operating_point", "Stability deck's operating point against its transient", "extracted"),
        ("coupling_vgp", "Net coupling from the outputs to vgp, OTA alone", "extracted"),
        ("coupling_vgn", "Net coupling from the outputs to vgn, OTA alone", "extracted"),
        ("summing_node_load_vgp", "Capacitance of vgp, OTA alone", "extracted"),
        ("summing_node_load_vgn", "Capacitance of vgn, OTA alone", "extracted"),
    ]),
    ("Sampling network alone", [
        ("input_switch_range", "Input switch resistance of group a, 0.45 to 1.35 V", "extracted"),
        ("p2_switch_range", "Bottom-plate switch resistance of group a, 0.45 to 1.35 V", "extracted"),
        ("network_coupling_vgp", "Net coupling into vgp outside the MIM units", "extracted"),
        ("network_coupling_vgn", "Net coupling into vgn outside the MIM units", "extracted"),
        ("network_ratio_gain4", "Capacitor ratio error against 4, wire included", "extracted"),
        ("network_ratio_gain2", "Capacitor ratio error against 2, wire included", "extracted"),
        ("network_ratio_gain1", "Capacitor ratio error against 1, wire included", "extracted"),
    ]),
    ("Switches and phases", [
        ("input_switch", "Input switch resistance of group a, 0.45 to 1.35 V, drawn sampling network", "extracted"),
        ("p2_switch", "Bottom-plate switch resistance of group a, 0.45 to 1.35 V, drawn sampling network",
         "extracted"),
        ("bootstrap_vds", "Largest drain-source voltage in the bootstrap", "extracted"),
        ("bootstrap_gate", "Largest gate-oxide voltage in the bootstrap", "extracted"),
        ("bootstrap_channel", "Largest boosted gate to channel voltage, input range of gain 1", "extracted"),
        ("hold_delay", "CLK falling edge to p2", "schematic"),
        ("gated_nonoverlap", "q1c (group c, gated) low to p2 high", "schematic"),
    ]),
    ("Sequencer", [
        ("sequencer_bench", "Failed checks of the sequencer bench", "logic"),
        ("sequencer_reset", "Outputs unknown after reset", "logic"),
        ("flow_violations", "Routing and antenna violations of the stock flow", "logic"),
        ("flow_setup_slack", "Setup slack, slow and fast Liberty, 5% derate", "logic"),
        ("flow_hold_slack", "Hold slack, slow and fast Liberty, 5% derate", "logic"),
    ]),
]

# Edges of the phase generator, printed by the phases bench
PHASE_FIGURES = [
    ("clk_fall_to_p2_ns", "CLK falling edge to p2 (hold) high"),
    ("p1e_lead_ns", "top-plate reset (p1e) open before p1 falls"),
    ("nonoverlap_p1_p2_ns", "p1 low to p2 high"),
    ("nonoverlap_q1c_p2_ns", "q1c (group c, gated) low to p2 high"),
    ("nonoverlap_p2_p1_ns", "p2 low to p1 high"),
    ("clk_rise_to_p1_ns", "CLK rising edge to p1 (reset and sample) high"),
]

# Figures of the capacitors bench on sc_network that are no rows
NETWORK_FIGURES = [
    ("load_vgp_ff", "Load of vgp in the sampling network, outside its own units (fF)"),
    ("load_vgn_ff", "Load of vgn in the sampling network, outside its own units (fF)"),
]

# Gains of the model's noise estimate
NOISE_GAINS = (4, 2, 1)

# Run place of a figure: corner, conditions, then a sample or a statistic over samples
WHERE = re.compile(r"(?P<corner>[A-Za-z]\w*)(?P<conditions>(?: [A-Za-z_]\w*=[^\s,]+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>\w+) of (?P<count>\d+) samples)?")

UNITS = {"uA": "µA", "uV": "µV", "us": "µs", "deg": "°", "kohm": "kΩ"}


def fail(text):
    print(f"datasheet_table: {text}", file=sys.stderr)
    sys.exit(1)


def read_limits(configs):
    """Every [[spec]] row of the configurations and the files that they include."""
    rows = {}
    owners = {}
    pending = list(configs)
    while pending:
        path = Path(pending.pop(0))
        if not path.is_file():
            fail(f"no configuration {path}")
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(data["include"])
        for row in data.get("spec", []):
            # Refuse a name used twice, because the values files are merged by row name
            if row["name"] in rows:
                fail(f"row {row['name']} is in both {owners[row['name']]} and {path}")
            rows[row["name"]] = row
            owners[row["name"]] = path
    return rows


def read_values(paths):
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            fail(f"no values file {path}; run the sign-off first")
        with path.open(newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    number = float(record["value"])
                except (KeyError, TypeError, ValueError):
                    fail(f"{path}: unreadable line {record}")
                values.setdefault(record["row"], []).append((record["where"], number, record["unit"]))
    return values


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}".replace("-", "−")


def bound(value):
    return f"{value:g}".replace("-", "−")


def limit_text(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    if "min" in row and "max" in row:
        return f"{bound(row['min'])} to {bound(row['max'])} {unit}".strip()
    if "max" in row:
        return f"≤ {bound(row['max'])} {unit}".strip()
    return f"≥ {bound(row['min'])} {unit}".strip()


def split_where(where):
    """Corner, gain and whether the figure is of mismatch samples, from the where column."""
    match = WHERE.fullmatch(where.strip())
    if not match:
        fail(f"unreadable place {where!r}")
    conditions = dict(pair.split("=", 1) for pair in match["conditions"].split())
    gain = conditions.pop("gain", None)
    if conditions:
        fail(f"place {where!r} sets {', '.join(conditions)}, which the datasheet has no column for")
    try:
        gain = DEFAULT_GAIN if gain is None else float(gain)
    except ValueError:
        fail(f"unreadable gain in {where!r}")
    return match["corner"], gain, bool(match["sample"] or match["statistic"])


def margin(row, value):
    sides = [value - row["min"]] if "min" in row else []
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides, default=0)


def worst(row, figures):
    return min(figures, key=lambda value: margin(row, value))


def shown_gains(row):
    """Gains that the row is measured at, as floats."""
    gains = row.get("at", {}).get("gain", DEFAULT_GAIN)
    return sorted({float(gain) for gain in (gains if isinstance(gains, list) else [gains])}, reverse=True)


def cells(row, found, gain=DEFAULT_GAIN):
    """Figures at the three corners, and the worst of the mismatch samples, at one gain."""
    corners = {}
    samples = []
    for where, value, _ in found:
        corner, at_gain, sampled = split_where(where)
        if at_gain != gain:
            continue
        if sampled:
            samples.append(value)
        else:
            corners.setdefault(corner, []).append(value)
    corner_cells = [number(worst(row, corners[corner])) if corner in corners else "" for corner in CORNERS]
    suffix = "" if gain == DEFAULT_GAIN else f" at gain {bound(gain)}"
    if row.get("statistic") == "3sigma" and samples:
        return corner_cells, f"{number(min(samples))} to {number(max(samples))} (3σ)"
    if samples:
        return corner_cells, f"{number(worst(row, samples))}, worst of {len(samples)}"

    # Check every corner that the row is judged at
    missing = [corner for corner in row.get("corners", CORNERS) if corner not in corners]
    if not any(corner_cells):
        fail(f"row {row['name']} has no figure{suffix} at {', '.join(CORNERS)}")
    if missing:
        fail(f"row {row['name']} has no figure{suffix} at {', '.join(missing)}")
    return corner_cells, ""


def checked(name, limits, values, gains):
    """The row's limit and figures, failing on a missing row or a figure at a gain that is not shown."""
    if name not in limits:
        fail(f"row {name} is in no configuration")
    if name not in values:
        fail(f"row {name} has no figure in the run")
    row, found = limits[name], values[name]
    extra = sorted({split_where(where)[1] for where, _, _ in found} - set(gains))
    if extra:
        fail(f"row {name} has figures at gain {', '.join(map(bound, extra))}, which the datasheet does not show")
    unit = UNITS.get(found[0][2], found[0][2])
    if unit and not limit_text(row).endswith(unit):
        fail(f"row {name}: figures in {unit}, limit in {row.get('unit')}")
    return row, found


def heading(title, columns, widths):
    return [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", "",
            f"   * - {columns[0]}", *[f"     - {column}" for column in columns[1:]]]


def section(title, rows, limits, values):
    lines = heading(title, ["Parameter", "Limit", *CORNERS, "Mismatch", "Netlist"], "40 14 10 10 10 16 10")
    for name, label, source in rows:
        row, found = checked(name, limits, values, [DEFAULT_GAIN])
        corner_cells, mismatch = cells(row, found)
        lines += [f"   * - {label} ({name})", f"     - {limit_text(row)}",
                  *[f"     - {cell}" for cell in corner_cells], f"     - {mismatch}", f"     - {source}"]
    return lines + [""]


def gain_section(title, rows, limits, values):
    """One line for each row and gain, gains from the highest down."""
    lines = heading(title, ["Parameter", "Limit", "Gain", *CORNERS, "Mismatch", "Netlist"],
                    "34 12 8 10 10 10 16 10")
    for name, label, source, gain_text in rows:
        gains = shown_gains(limits.get(name, {}))
        row, found = checked(name, limits, values, gains)
        for gain in gains:
            corner_cells, mismatch = cells(row, found, gain)
            lines += [f"   * - {label} ({name})", f"     - {limit_text(row)}", f"     - {gain_text or bound(gain)}",
                      *[f"     - {cell}" for cell in corner_cells], f"     - {mismatch}", f"     - {source}"]
    return lines + [""]


def table(limits, values, run):
    listed = {name for _, rows in SECTIONS for name, *_ in rows}
    unlisted = sorted((set(values) | set(limits)) - listed)
    if unlisted:
        fail(f"rows without a place in the datasheet: {', '.join(unlisted)}")

    lines = [f".. Generated by scripts/datasheet_table.py from {run}. Edit the script, not this file.", ""]
    for title, rows in SECTIONS:
        lines += (gain_section if rows is GAIN_ROWS else section)(title, rows, limits, values)
    return "\n".join(lines)


def printed_figures(path):
    """name = value lines that a bench printed into its log."""
    if not path.is_file():
        fail(f"no bench log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{path}: unreadable figure in {line.strip()!r}")
    return found


def phase_table(run_folder):
    """Edges of the phase generator at the three corners, from the phases bench of the run."""
    logs = {corner: printed_figures(Path(run_folder) / "spec" / "phases" / corner / "run.log") for corner in CORNERS}
    lines = [".. list-table:: Phase edges (ns)", "   :header-rows: 1", "",
             "   * - Edge", *[f"     - {corner}" for corner in CORNERS]]
    for name, label in PHASE_FIGURES:
        missing = [corner for corner in CORNERS if name not in logs[corner]]
        if missing:
            fail(f"the phases bench printed no {name} at {', '.join(missing)}")
        lines += [f"   * - {label}", *[f"     - {number(logs[corner][name])}" for corner in CORNERS]]
    return "\n".join(lines) + "\n"


def network_table(network_folder):
    """Summing-node load of sc_network, from the capacitors bench, which runs at tt alone."""
    path = Path(network_folder) / "spec" / "capacitors" / "tt" / "command.log"
    found = printed_figures(path)
    missing = [name for name, _ in NETWORK_FIGURES if name not in found]
    if missing:
        fail(f"the capacitors bench printed no {', '.join(missing)} in {path}")
    lines = [".. list-table:: Sampling network load on the summing nodes, from the extraction", "   :header-rows: 1", "",
             "   * - Figure", "     - Value"]
    for name, label in NETWORK_FIGURES:
        lines += [f"   * - {label}", f"     - {number(found[name])}"]
    return "\n".join(lines) + "\n"


def model_table(run_folder):
    """Memory, noise parts and the SAR switch at the three corners, from the model bench of the run."""
    records = {}
    for corner in CORNERS:
        path = Path(run_folder) / "spec" / "model" / corner / "model.json"
        if not path.is_file():
            fail(f"no model record {path}")
        try:
            record = json.loads(path.read_text())
            records[corner] = {
                "memory": 1e6 * record["reset_memory"]["value"],
                "ktc": record["noise_uv"]["sampled_ktc"],
                "hold": record["noise_uv"]["ota_in_hold"],
                "total": record["noise_uv"]["total"],
                **{f"noise_gain{gain}": float(record["figures"][f"noise_gain{gain}_uv"]) for gain in NOISE_GAINS},
                "switch": record["parameters"]["switch_resistance_at_vcm"]["value"] / 1e3,
            }
        except (ValueError, KeyError, TypeError) as error:
            fail(f"{path}: unreadable ({type(error).__name__}: {error})")
    rows = [("memory", "Previous held output kept by the reset (ppm)"),
            ("ktc", "Sampled kT/C, input-referred (µV rms, estimate)"),
            ("hold", "OTA and switches in hold, input-referred (µV rms, estimate)"),
            ("total", "Input-referred noise, both parts (µV rms, estimate)"),
            *[(f"noise_gain{gain}", f"Input-referred noise at gain {gain} (µV rms, estimate)")
              for gain in NOISE_GAINS],
            ("switch", "Bench SAR switch at 0.9 V (kΩ)")]
    lines = [".. list-table:: Model parameters fitted at each corner", "   :header-rows: 1", "",
             "   * - Parameter", *[f"     - {corner}" for corner in CORNERS]]
    for key, label in rows:
        lines += [f"   * - {label}", *[f"     - {number(records[corner][key])}" for corner in CORNERS]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the sign-off run that made the figures, as the table names it")
    parser.add_argument("--config", action="append", required=True)
    parser.add_argument("--values", action="append", required=True)
    parser.add_argument("--run-folder", required=True, help="folder of the sign-off run, for the bench logs")
    parser.add_argument("--network-folder", required=True, help="folder of the sign-off run of sc_network")
    parser.add_argument("output")
    arguments = parser.parse_args()

    print(f"datasheet_table: reading {', '.join(arguments.values)}", file=sys.stderr)
    text = table(read_limits(arguments.config), read_values(arguments.values), arguments.run)
    print("datasheet_table: reading the phases, capacitors and model logs", file=sys.stderr)
    text += "\n" + phase_table(arguments.run_folder)
    text += "\n" + network_table(arguments.network_folder)
    text += "\n" + model_table(arguments.run_folder)
    Path(arguments.output).write_text(text)
    print(f"datasheet_table: wrote {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
