# ngspice runs and netlist reading for the model bench

import re
import subprocess
from pathlib import Path

import numpy as np

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Lines of an ngspice log that make its results worthless
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
    r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|"
    r"singular matrix|[Nn]o convergence|doAnalyses: .*not found|is not available or has zero length")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


# Run ngspice

# Guards against a hung ngspice. The whole-circuit transient takes 2.6 minutes alone at tt and more than
# 5 beside make check's other benches; signoff stops the whole bench run at 30 minutes.
LIMIT_MINUTES = 20


def run(deck, name, folder, minutes=LIMIT_MINUTES):
    """Write DECK as folder/name.sp, run it in batch mode and return the log text."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran longer than {minutes} minutes, see {log}") from None
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH") from None
    text = log.read_text(errors="replace")
    check_log(text, name)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    return text


def check_log(text, name):
    """Raise on any line that voids a run, and on a run that never started an analysis."""
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0][:160]}")
    if "Doing analysis at TEMP" not in text:
        raise SimulationError(f"{name}: ngspice ran no analysis")


# Read results

def read_values(text):
    """The 'name = number' lines of a log as {name: value}, the last one of each name winning."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        word = match[2].split(",")[0]
        try:
            values[match[1].lower()] = float(word)
        except ValueError:
            continue
    return values


def need(values, names, source):
    """The named values, each finite, or an error naming the first that is not."""
    found = []
    for name in names:
        value = values.get(name.lower())
        if value is None or not np.isfinite(value):
            raise SimulationError(f"{source}: no value for {name}")
        found.append(value)
    return found


def read_table(path, needed):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise SimulationError(f"{path.name}: too few rows")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: a value is not finite")
    # Keep the last of two rows at one time
    # ngspice can write a breakpoint twice, at the same time to every printed digit.
    if "time" in names:
        time = data[:, names.index("time")]
        data = data[np.append(np.diff(time) != 0, True)]
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if "time" in columns and np.any(np.diff(columns["time"]) <= 0):
        raise SimulationError(f"{path.name}: time does not increase")
    missing = [name for name in needed if name.lower() not in columns]
    if missing:
        raise SimulationError(f"{path.name}: no column {missing[0]}")
    return columns


# Read the netlist

def cards(text):
    """Logical lines of a netlist, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s\$$|;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{name: (ports, cards)} of every subcircuit, names and nodes in lower case."""
    found, current = {}, None
    for card in cards(text):
        words = card.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(card.lower())
    return found


def instance(card):
    """(name, nodes, model, parameters) of an x card."""
    words = card.split()
    plain = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = value
    return plain[0], plain[1:-1], plain[-1], parameters


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise SimulationError(f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match[1]) * scale.get(match[2], 1.0)


def capacitor_units(cells, network="sc_network", summing="vgp", output="outp"):
    """MIM capacitors on one summing node as ({bottom-plate net: sampling units}, feedback units).

    Each unit is its (w, l) in um. Sampling units that share a bottom plate switch together, so
    they are grouped by that net, which the drawn network keeps as a label.
    """
    blocks = subcircuits(cells)
    if network not in blocks:
        raise SimulationError(f"the netlist has no subcircuit {network}")
    sampling, feedback = {}, []
    for card in blocks[network][1]:
        if not card.startswith("x"):
            continue
        _, nodes, model, parameters = instance(card)
        if model != MIM or summing not in nodes[:2]:
            continue
        try:
            size = (number(parameters["w"]), number(parameters["l"]))
        except KeyError:
            raise SimulationError(f"{network}: a MIM capacitor without w and l") from None
        copies = int(number(parameters.get("m", "1")))
        other = nodes[1] if nodes[0] == summing else nodes[0]
        if other == output:
            feedback.extend([size] * copies)
        else:
            sampling.setdefault(other, []).extend([size] * copies)
    if not sampling or not feedback:
        raise SimulationError(f"{network}: no sampling or no feedback capacitor on {summing}")
    return sampling, feedback


def node_capacitors(cells, node, cell="ota"):
    """Plain capacitors of one cell on one of its nets, as {other net: farads}.

    A schematic gives none. The C-only extraction of a drawn cell gives its wire capacitance to
    ground and its coupling to every other net.
    """
    blocks = subcircuits(cells)
    if cell not in blocks:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    node = node.lower()
    found = {}
    for card in blocks[cell][1]:
        if not card.startswith("c"):
            continue
        words = card.split()
        if len(words) < 4:
            raise SimulationError(f"{cell}: a capacitor card without two nodes and a value: {card}")
        first, second, value = words[1], words[2], number(words[3])
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        found[other] = found.get(other, 0.0) + value
    return found


def gate_devices(cells, top="ota", port="vgp", prefix="xota"):
    """Hierarchical names of the kit transistors whose gate is the given port of a subcircuit."""
    blocks = subcircuits(cells)
    found = []

    def walk(block, net, path):
        if block not in blocks:
            return
        for card in blocks[block][1]:
            if not card.startswith("x"):
                continue
            name, nodes, model, _ = instance(card)
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                if len(nodes) >= 2 and nodes[1] == net:
                    found.append(f"{path}.{name}.m{model}")
            elif model in blocks:
                ports = blocks[model][0]
                for position, node in enumerate(nodes[:len(ports)]):
                    if node == net:
                        walk(model, ports[position], f"{path}.{name}")

    walk(top, port, prefix)
    if not found:
        raise SimulationError(f"no transistor of {top} has its gate on {port}")
    return found


def inline(path):
    """Text of a netlist file with every .include written out, relative to the file that names it."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""^\.include\s+["']?([^"'\s]+)""", line, re.I)
        lines.append(inline(path.parent / match[1]) if match else line)
    return "\n".join(lines) + "\n"


def without_subcircuits(text, names):
    """TEXT with the definitions of the named subcircuits taken out."""
    kept, skipping = [], None
    for line in text.splitlines():
        words = line.split()
        if skipping is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = words[1].lower()
        if skipping is None:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            skipping = None
    return "\n".join(kept) + "\n"


def other_cells(top_path, given):
    """Every subcircuit under the top level that the given netlist text does not define.

    signoff writes only the bench's own cell into $SIGNOFF_NETLIST, so the blocks around it come
    from the project's files. The given text keeps its own definitions, drawn or not.
    """
    return without_subcircuits(inline(top_path), set(subcircuits(given)))


def top_level(path, name="boundswing"):
    """The top-level subcircuit text of PATH without its .include lines."""
    text = Path(path).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SimulationError(f"{path}: no subcircuit {name}")
    return match[0] + "\n"


def wire_loads(path, name="boundswing"):
    """The cw_ wire capacitors of the top level, with VSS written as node 0."""
    loads = []
    for card in cards(top_level(path, name)):
        words = card.split()
        if words[0].lower().startswith("cw_"):
            nodes = ["0" if word.lower() == "vss" else word for word in words[1:3]]
            loads.append(" ".join([words[0], *nodes, *words[3:]]))
    return loads
