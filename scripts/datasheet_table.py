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

# Rows in the order of the datasheet, with the label and the kind of netlist behind each figure
# "extracted" is a whole-circuit or block bench with the OTA from its drawn core, "schematic" a
# bench of blocks that stay schematics, "model" the stage model with parameters from block runs
# on the extracted OTA, "estimate" the model's noise estimate.
SECTIONS = [
    ("Transfer", [
        ("function_typical", "Output swing for ±0.2 V in, typical corner", "extracted"),
        ("function", "Output swing for ±0.2 V in", "extracted"),
        ("gain_error", "Closed-loop gain error against 4", "extracted"),
        ("gain_error_mismatch", "Closed-loop gain error, 30 mismatch samples", "extracted"),
        ("output_cm", "Output common mode from 0.9 V", "extracted"),
        ("output_cm_mismatch", "Output common mode from 0.9 V, 30 mismatch samples", "extracted"),
        ("input_offset", "Input offset at 3σ, 30 mismatch samples, stretch", "extracted"),
        ("dac_previous", "DAC voltage just before the SAR switch closes (previous −0.8 V sample)", "extracted"),
    ]),
    ("Settling and linearity", [
        ("settle_time", "Settling to 0.1% after a 1.6 Vpp step", "extracted"),
        ("sfdr", "SFDR at 1.2 Vpp differential output", "model"),
        ("model_agreement", "Model against the whole circuit, held output", "model"),
        ("input_noise", "Input-referred noise, stretch", "estimate"),
    ]),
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
    ("Switches and phases", [
        ("input_switch", "Input switch resistance, 0.75 to 1.05 V", "schematic"),
        ("p2_switch", "Bottom-plate switch resistance, 0.75 to 1.05 V", "schematic"),
        ("bootstrap_vds", "Largest drain-source voltage in the bootstrap", "schematic"),
        ("bootstrap_gate", "Largest gate-oxide voltage in the bootstrap", "schematic"),
        ("hold_delay", "CLK falling edge to p2", "schematic"),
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
    ("nonoverlap_p2_p1_ns", "p2 low to p1 high"),
    ("clk_rise_to_p1_ns", "CLK rising edge to p1 (reset and sample) high"),
]

UNITS = {"uA": "µA", "uV": "µV", "us": "µs", "deg": "°", "kohm": "kΩ"}


def fail(text):
    print(f"datasheet_table: {text}", file=sys.stderr)
    sys.exit(1)


def read_limits(configs):
    """Every [[spec]] row of the configurations and the files that they include."""
    rows = {}
    pending = list(configs)
    while pending:
        path = Path(pending.pop(0))
        if not path.is_file():
            fail(f"no configuration {path}")
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(data["include"])
        for row in data.get("spec", []):
            rows[row["name"]] = row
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


def cells(row, found):
    """Figures at the three corners, and the worst of the mismatch samples."""
    at = {where: value for where, value, _ in found}
    corner_cells = [number(at[corner]) if corner in at else "" for corner in CORNERS]
    samples = [value for where, value, _ in found if "sample" in where]
    if row.get("statistic") == "3sigma":
        return corner_cells, f"{number(min(samples))} to {number(max(samples))} (3σ)"
    if samples:
        worst = max(samples) if "max" in row else min(samples)
        return corner_cells, f"{number(worst)}, worst of {len(samples)}"
    if not any(corner_cells):
        fail(f"row {row['name']} has no figure at {', '.join(CORNERS)}")
    return corner_cells, ""


def table(limits, values, run):
    listed = {name for _, rows in SECTIONS for name, _, _ in rows}
    unlisted = sorted(set(values) - listed)
    if unlisted:
        fail(f"rows without a place in the datasheet: {', '.join(unlisted)}")

    lines = [f".. Generated by scripts/datasheet_table.py from {run}. Edit the script, not this file.", ""]
    for title, rows in SECTIONS:
        lines += [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 40 14 10 10 10 16 10", "",
                  "   * - Parameter", "     - Limit", "     - tt", "     - ss_cold", "     - ff_hot",
                  "     - Mismatch", "     - Netlist"]
        for name, label, source in rows:
            if name not in limits:
                fail(f"row {name} is in no configuration")
            if name not in values:
                fail(f"row {name} has no figure in the run")
            corner_cells, mismatch = cells(limits[name], values[name])
            unit = UNITS.get(values[name][0][2], values[name][0][2])
            lines += [f"   * - {label} ({name})", f"     - {limit_text(limits[name])}",
                      *[f"     - {cell}" for cell in corner_cells], f"     - {mismatch}", f"     - {source}"]
            if unit and not limit_text(limits[name]).endswith(unit):
                fail(f"row {name}: figures in {unit}, limit in {limits[name].get('unit')}")
        lines.append("")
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
                "switch": record["parameters"]["switch_resistance_at_vcm"]["value"] / 1e3,
            }
        except (ValueError, KeyError, TypeError) as error:
            fail(f"{path}: unreadable ({type(error).__name__}: {error})")
    rows = [("memory", "Previous held output kept by the reset (ppm)"),
            ("ktc", "Sampled kT/C, input-referred (µV rms, estimate)"),
            ("hold", "OTA and switches in hold, input-referred (µV rms, estimate)"),
            ("total", "Input-referred noise, both parts (µV rms, estimate)"),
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
    parser.add_argument("output")
    arguments = parser.parse_args()

    print(f"datasheet_table: reading {', '.join(arguments.values)}", file=sys.stderr)
    text = table(read_limits(arguments.config), read_values(arguments.values), arguments.run)
    text += "\n" + phase_table(arguments.run_folder)
    text += "\n" + model_table(arguments.run_folder)
    Path(arguments.output).write_text(text)
    print(f"datasheet_table: wrote {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
