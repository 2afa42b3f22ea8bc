#!/usr/bin/env python3
"""Sequencer netlist for ngspice."""

import json
import re
import sys
from pathlib import Path


SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_subcircuits(kit_text):
    """Map each kit cell name to its pin list and its whole .subckt text."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", kit_text,
                             re.M | re.S | re.I):
        name, pins, _ = match.groups()
        cells[name] = (pins.split(), match.group(0) + "\n")
    return cells


def net_names(module):
    """Name every bit of the module after its port or net."""
    names = {}
    for net, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = net if len(bits) == 1 else f"{net}_{index}"
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label).strip("_") or f"n{bit}"
    return names


def convert(json_path, kit_path, top):
    design = json.loads(Path(json_path).read_text())
    module = design["modules"][top]
    cells = kit_subcircuits(Path(kit_path).read_text())
    names = net_names(module)
    constants = {"0": "VSS", "1": "VDD"}

    # Write ports in declaration order
    ports = []
    for port, info in module["ports"].items():
        ports += [names[bit] for bit in info["bits"]]
    lines = [f".subckt {top} VDD VSS {' '.join(ports)}"]

    # Write one instance for each kit cell
    used = []
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise SystemExit(f"sequencer_spice: {kind} is not a kit cell")
        pins, _ = cells[kind]
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                nodes.append(names[bit] if isinstance(bit, int) else constants[bit])
            else:
                raise SystemExit(f"sequencer_spice: {instance} leaves pin {pin} open")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)
    lines.append(f".ends {top}")

    # Append the kit's own netlists of the cells used
    text = "* sequencer, written by scripts/sequencer_spice.py from the Yosys netlist\n"
    text += "\n".join(lines) + "\n\n"
    text += "".join(cells[kind][1] for kind in used)
    return text


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: sequencer_spice.py NETLIST.json KIT.spice OUT.spice")
    json_path, kit_path, out_path = sys.argv[1:]
    Path(out_path).write_text(convert(json_path, kit_path, "sequencer"))
    print(f"sequencer_spice: wrote {out_path}")


if __name__ == "__main__":
    main()
