#!/usr/bin/env python3
# Capacitor ratios and summing-node coupling of sc_network

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

# Sampling groups of each side and the gains that select them
SIDES = {
    "p": {"summing": "vgp", "output": "outp", "plates": {"a": "bap", "b": "bbp", "c": "bcp"}},
    "n": {"summing": "vgn", "output": "outn", "plates": {"a": "ban", "b": "bbn", "c": "bcn"}},
}
GROUPS = {4: "abc", 2: "ab", 1: "a"}

# MIM edge growth of the kit at the typical corner; every unit has the same size, so the ratios
# barely depend on it
EDGE_UM = 0.15
AREA_FF = 2.0


def mim_units(cells, cell="sc_network"):
    """MIM capacitance in fF between each pair of nets of one cell, keyed by (top, bottom)."""
    blocks = spice.subcircuits(cells)
    if cell not in blocks:
        raise spice.SimulationError(f"the netlist has no subcircuit {cell}")
    found = {}
    for card in blocks[cell][1]:
        if not card.startswith("x"):
            continue
        _, nodes, model, parameters = spice.instance(card)
        if model != spice.MIM:
            continue
        try:
            width, length = spice.number(parameters["w"]), spice.number(parameters["l"])
        except KeyError:
            raise spice.SimulationError(f"{cell}: a MIM capacitor without w and l") from None
        copies = spice.number(parameters.get("m", parameters.get("mult", "1")))
        value = AREA_FF * (width + EDGE_UM) * (length + EDGE_UM) * copies
        key = (nodes[0], nodes[1])
        found[key] = found.get(key, 0.0) + value
    return found


def side_figures(units, wires, side, other):
    """Net coupling into one summing node outside the MIM units, its load and the ratio error of each gain."""
    summing, output = side["summing"], side["output"]
    couplings = {net: value * 1e15 for net, value in wires.items()}
    own_output = couplings.get(output, 0.0)
    other_output = couplings.get(other["output"], 0.0)
    cross = sum(couplings.get(plate, 0.0) for plate in other["plates"].values())
    feedback = units.get((summing, output), 0.0)
    if feedback <= 0:
        raise spice.SimulationError(f"no feedback capacitor between {summing} and {output}")
    groups = {}
    for name, plate in side["plates"].items():
        groups[name] = units.get((summing, plate), 0.0)
        if groups[name] <= 0:
            raise spice.SimulationError(f"no sampling capacitor on {plate}")

    # Take the extraction's own edge capacitance of a unit from the sampling units
    # Every unit in the array carries the same fringe to its bottom plate and its strap, which
    # keeps the ratios. Only what Cf carries beyond that share is coupling from the output.
    own_plates = sum(couplings.get(plate, 0.0) for plate in side["plates"].values())
    per_unit = own_plates / sum(groups.values())
    excess = own_output - per_unit * feedback - other_output

    # Count wire from the own side as part of Cs and Cf, from the other side against them
    errors = {}
    for gain, names in GROUPS.items():
        sampling = sum(groups[name] + couplings.get(side["plates"][name], 0.0) for name in names) - cross
        ratio = sampling / (feedback + own_output - other_output)
        errors[gain] = abs(ratio / gain - 1) * 100
    load = sum(couplings.values()) - own_plates - own_output
    return abs(excess) + cross, errors, load


def figures(cells):
    units = mim_units(cells)
    result = {}
    worst = {gain: 0.0 for gain in GROUPS}
    for name, side in SIDES.items():
        other = SIDES["n" if name == "p" else "p"]
        wires = spice.node_capacitors(cells, side["summing"], cell="sc_network")
        coupling, errors, wire = side_figures(units, wires, side, other)
        result[f"coupling_{side['summing']}_ff"] = coupling
        result[f"load_{side['summing']}_ff"] = wire
        for gain, error in errors.items():
            worst[gain] = max(worst[gain], error)
    for gain, error in worst.items():
        result[f"ratio_error_gain{gain}_pct"] = error
    return result


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        print("capacitors: SIGNOFF_NETLIST names no file; run the bench through signoff", file=sys.stderr)
        return 1
    print(f"capacitors: reading {netlist}", file=sys.stderr)
    try:
        values = figures(Path(netlist).read_text())
    except spice.SimulationError as error:
        print(f"capacitors: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
