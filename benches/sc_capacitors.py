#!/usr/bin/env python3
# Capacitor ratios and summing-node coupling of sc_network

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import decks, spice  # noqa: E402

# Summing node, output and group bottom plates of each side
SIDES = {
    "p": {"summing": "vgp", "output": "outp", "plates": {group: decks.plate(group, "p") for group in decks.GROUPS}},
    "n": {"summing": "vgn", "output": "outn", "plates": {group: decks.plate(group, "n") for group in decks.GROUPS}},
}

# MIM edge growth of the kit at the typical corner; every unit has the same size, so the ratios
# barely depend on it
EDGE_UM = 0.15
AREA_FF = 2.0


def unit_ff(size):
    """Capacitance of one MIM unit of (w, l) in um."""
    width, length = size
    return AREA_FF * (width + EDGE_UM) * (length + EDGE_UM)


def side_units(cells, side):
    """Feedback capacitance and the capacitance of each group of one side, in fF."""
    sampling, feedback = spice.capacitor_units(cells, summing=side["summing"], output=side["output"])
    stray = sorted(set(sampling) - set(side["plates"].values()))
    if stray:
        raise spice.SimulationError(f"a sampling capacitor on {stray[0]}, which is no group's bottom plate")
    groups = {}
    for name, plate in side["plates"].items():
        if plate not in sampling:
            raise spice.SimulationError(f"no sampling capacitor on {plate}")
        groups[name] = sum(unit_ff(size) for size in sampling[plate])
    return sum(unit_ff(size) for size in feedback), groups


def side_figures(feedback, groups, wires, side, other):
    """Net coupling into one summing node outside the MIM units, its load and the ratio error of each gain."""
    output = side["output"]
    couplings = {net: value * 1e15 for net, value in wires.items()}
    own_output = couplings.get(output, 0.0)
    other_output = couplings.get(other["output"], 0.0)
    cross = sum(couplings.get(plate, 0.0) for plate in other["plates"].values())

    # Take the extraction's own edge capacitance of a unit from the sampling units
    # Every unit in the array carries the same fringe to its bottom plate and its strap, which
    # keeps the ratios. Only what Cf carries beyond that share is coupling from the output.
    own_plates = sum(couplings.get(plate, 0.0) for plate in side["plates"].values())
    per_unit = own_plates / sum(groups.values())
    excess = own_output - per_unit * feedback - other_output

    # Count wire from the own side as part of Cs and Cf, from the other side against them
    errors = {}
    for gain, names in decks.GAINS.items():
        sampling = sum(groups[name] + couplings.get(side["plates"][name], 0.0) for name in names) - cross
        ratio = sampling / (feedback + own_output - other_output)
        errors[gain] = abs(ratio / gain - 1) * 100
    load = sum(couplings.values()) - own_plates - own_output
    return abs(excess) + cross, errors, load


def figures(cells):
    result = {}
    worst = {gain: 0.0 for gain in decks.GAINS}
    for name, side in SIDES.items():
        other = SIDES["n" if name == "p" else "p"]
        feedback, groups = side_units(cells, side)
        wires = spice.node_capacitors(cells, side["summing"], cell="sc_network")
        coupling, errors, load = side_figures(feedback, groups, wires, side, other)
        result[f"coupling_{side['summing']}_ff"] = coupling
        result[f"load_{side['summing']}_ff"] = load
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
