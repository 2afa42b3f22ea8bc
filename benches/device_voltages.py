#!/usr/bin/env python3
"""Largest voltages across the devices of one block."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError, read_waveforms  # noqa: E402
from model import spice  # noqa: E402

# Terminal names of the kit's devices, in netlist order
TERMINALS = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
}

# Pairs of terminals that are reported, with the names that the figures use
PAIRS = {
    ("d", "g", "s", "b"): (("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"), ("d", "b"), ("s", "b")),
    ("c0", "c1"): (("c0", "c1"),),
}


# Read the netlists

def read_subcircuits(texts):
    """Subcircuits by name: their ports and the instance cards inside them, as lists of words."""
    found = spice.subcircuits("\n".join(texts))
    return {name: {"ports": ports, "cards": [card.split() for card in cards if card.startswith("x")]}
            for name, (ports, cards) in found.items()}


def instance_nets(words):
    """Nets and the subcircuit or model name of an instance card."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"instance {words[0]} has no nets")
    return plain[:-1], plain[-1]


def flatten(subcircuits, cell, nets, prefix):
    """Every kit device inside cell as (path, model, {terminal: net}), with nets named as ngspice saves them."""
    if cell not in subcircuits:
        raise MeasureError(f"no subcircuit {cell}")
    ports = subcircuits[cell]["ports"]
    if len(ports) != len(nets):
        raise MeasureError(f"{prefix}: {cell} has {len(ports)} ports, the instance gives {len(nets)} nets")
    mapping = dict(zip(ports, nets))

    def net_of(local):
        if local in mapping:
            return mapping[local]
        if local in ("0", "gnd"):
            return "0"
        return f"{prefix}.{local}"

    devices = []
    for words in subcircuits[cell]["cards"]:
        local_nets, name = instance_nets(words)
        path = f"{prefix}.{words[0]}"
        outer = [net_of(local) for local in local_nets]
        if name in TERMINALS:
            if len(outer) != len(TERMINALS[name]):
                raise MeasureError(f"{path}: {name} takes {len(TERMINALS[name])} nets")
            devices.append((path, name, dict(zip(TERMINALS[name], outer))))
        elif name.startswith("sky130_fd_pr__"):
            raise MeasureError(f"{path}: no terminal list for {name}")
        else:
            devices.extend(flatten(subcircuits, name, outer, path))
    return devices


def find_instance(subcircuits, parent, cell):
    """The nets and name of the one instance of cell inside parent."""
    hits = [words for words in subcircuits.get(parent, {"cards": []})["cards"] if instance_nets(words)[1] == cell]
    if len(hits) != 1:
        raise MeasureError(f"{parent} holds {len(hits)} instances of {cell}, not one")
    return instance_nets(hits[0])[0], hits[0][0]


def top_instance(text, cell):
    """Nets and name of the instance of cell at the top of a bench."""
    cards = [card.lower().split() for card in spice.cards(text)]
    hits = [words for words in cards if words[0].startswith("x") and instance_nets(words)[1] == cell]
    if len(hits) != 1:
        raise MeasureError(f"the bench holds {len(hits)} instances of {cell}, not one")
    return instance_nets(hits[0])[0], hits[0][0]


# Measure the pairs

def node_voltage(waves, net):
    if net == "0":
        return np.zeros_like(waves["time"])
    for name in (net, f"v({net})"):
        if name in waves:
            return waves[name]
    raise MeasureError(f"net {net} was not saved")


def device_maxima(devices, waves):
    """For each device and pair, the largest magnitude and the time where it occurs."""
    time = waves["time"]
    rows = []
    for path, model, nets in devices:
        for first, second in PAIRS[TERMINALS[model]]:
            difference = np.abs(node_voltage(waves, nets[first]) - node_voltage(waves, nets[second]))
            index = int(np.argmax(difference))
            rows.append((path, model, first + second, float(difference[index]), float(time[index])))
    return rows


def worst(rows, pairs):
    """The largest entry over the given pair names, or None."""
    chosen = [row for row in rows if row[2] in pairs]
    return max(chosen, key=lambda row: row[3]) if chosen else None


def short_name(path, prefix):
    return path[len(prefix) + 1:] if path.startswith(prefix + ".") else path


# Print the table and the figures

def main(argv):
    if len(argv) != 5:
        print("usage: device_voltages.py FIXTURE PARENT_FILE:PARENT CELL DATA", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parent_file, parent = argv[2].split(":")
        cell = argv[3]

        # Take the cell from the netlist that was simulated, the parent from the project
        subcircuits = read_subcircuits([Path(parent_file).read_text(), (folder / "cells.spice").read_text()])
        top_nets, top_name = top_instance(Path(argv[1]).read_text(), parent)
        parent_nets = dict(zip(subcircuits[parent]["ports"], top_nets))
        inner_nets, inner_name = find_instance(subcircuits, parent, cell)
        nets = [parent_nets.get(net, "0" if net == "0" else f"{top_name}.{net}") for net in inner_nets]
        prefix = f"{top_name}.{inner_name}"
        devices = flatten(subcircuits, cell, nets, prefix)
        print(f"device_voltages: {len(devices)} devices in {cell}")
        waves = read_waveforms(folder / argv[4], [])
        rows = device_maxima(devices, waves)
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write every pair, largest first
    table = folder / "device_voltages.txt"
    lines = [f"{'device':28} {'model':28} {'pair':5} {'max_v':>7} {'at_us':>8}"]
    for path, model, pair, value, instant in sorted(rows, key=lambda row: -row[3]):
        lines.append(f"{short_name(path, prefix):28} {model:28} {pair:5} {value:7.3f} {instant * 1e6:8.4f}")
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # Print the largest of each kind
    kinds = {"gate_channel": ("gs", "gd"), "drain_source": ("ds",), "gate_body": ("gb",),
             "junction": ("db", "sb"), "mim": ("c0c1",)}
    for kind, pairs in kinds.items():
        row = worst(rows, pairs)
        if row is None:
            continue
        where = re.sub(r"\W", "_", short_name(row[0], prefix))
        print(f"{kind}_max_v = {row[3]:.4f}")
        print(f"note: {kind} largest on {where} ({row[2]}) at {row[4] * 1e6:.4f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
