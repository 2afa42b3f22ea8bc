# ngspice decks of the model bench

import re
from dataclasses import dataclass

from model import spice

PERIOD = 2e-6
FIRST_RISE = 1e-6
EDGE = 2e-9
DAC_CLOSE = 20e-9
DAC_OPEN = 10e-9
SEQUENCER_DELAY = 50e-9
VCM = 0.9

# Sampling groups of each gain, and their bottom-plate nets in sc_network
GAINS = {4: "abc", 2: "ab", 1: "a"}
GROUPS = "abc"


def plate(group, side):
    return f"b{group}{side}"


# Nodes that only capacitors hold during the hold phase
# Inside ota they must be nets labelled in its layout, or they vanish from the extraction. The
# control nodes are the top-level nets vctl1 and vctl2, where boundswing.spice joins each pair
# of gate and sense ports. Every group's p2 switch closes in hold at every gain.
def boosted(flat=False):
    """Boosted gates of the six p2 switches, by their schematic path or by the flat extraction's net names."""
    return [f"xnetwork.xhd{group}_{side}{'_' if flat else '.'}g" for side in "pn" for group in GROUPS]


def use_network(flat):
    """Name the boosted gates as the sampling network in the run names them."""
    global BOOSTED, HELD, WATCHED
    BOOSTED = boosted(flat)
    HELD = ["vgp", "vgn", "xota.gpp", "xota.gpn", "xota.gnp", "xota.gnn", "vctl1", "vctl2", *BOOSTED]
    WATCHED = HELD + ["xota.vo1p", "xota.vo1n", "outp", "outn"]


use_network(flat=False)

# Group enables, which sources drive in place of the sequencer
ENABLES = ["enable_b", "enable_c"]

# Phase lines of the top level and their levels in hold
HOLD_LEVELS = [("p1", "0"), ("p1_b", "{vdd}"), ("q1", "0"), ("q1_b", "{vdd}"), ("q2", "{vdd}"), ("q2_b", "0"),
               ("pre", "0"), ("pre_b", "{vdd}"), ("pd_buf", "0"), ("pd_b", "{vdd}")]


@dataclass
class Holds:
    """Hold phases of a deck: the CLK falling edge of each and the differential input it holds."""
    falls: list
    levels: list

    def ends(self):
        return [fall + PERIOD / 2 - DAC_OPEN for fall in self.falls]


def hold_schedule(levels, first_fall):
    """Holds at every CLK falling edge from first_fall, one input level each."""
    return Holds([first_fall + index * PERIOD for index in range(len(levels))], list(levels))


def input_sources(holds):
    """PWL sources behind 1 kohm for INP and INN, each level settled before its sample phase."""
    points_p, points_n = ["0", f"{VCM + holds.levels[0] / 2:.6g}"], ["0", f"{VCM - holds.levels[0] / 2:.6g}"]
    for index in range(1, len(holds.levels)):
        change = holds.falls[index] - 0.75 * PERIOD
        for points, sign in ((points_p, 1), (points_n, -1)):
            before = VCM + sign * holds.levels[index - 1] / 2
            after = VCM + sign * holds.levels[index] / 2
            points += [f"{change:.6g}", f"{before:.6g}", f"{change + EDGE:.6g}", f"{after:.6g}"]
    return [f"vin_p inp_src 0 pwl({' '.join(points_p)})",
            f"vin_n inn_src 0 pwl({' '.join(points_n)})"]


def clock_source(static=False):
    if static:
        return "vclk clk_src 0 0"
    return f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_RISE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"


def dac_sources(static=False, closed=True):
    """Gate drives of the SAR switch, closed DAC_CLOSE after each CLK fall and opened DAC_OPEN before each rise."""
    if static:
        return ["vdac_on dac_on 0 {vdd}", "vdac_off dac_off 0 0"] if closed else \
            ["vdac_on dac_on 0 0", "vdac_off dac_off 0 {vdd}"]
    start = FIRST_RISE + PERIOD / 2 + DAC_CLOSE
    width = PERIOD / 2 - DAC_CLOSE - DAC_OPEN - EDGE
    return [f"vdac_on dac_on 0 pulse(0 {{vdd}} {start:g} {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})",
            f"vdac_off dac_off 0 pulse({{vdd}} 0 {start:g} {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})"]


def set_gain(fixture_text, gain):
    """The fixture with its gain parameter set to GAIN.

    The fixture's own .param comes after signoff's header, and ngspice keeps the last value of a
    parameter, so the gain is written into the fixture itself.
    """
    text, count = re.subn(r"(?im)^(\.param\b.*?\bgain\s*=\s*)\S+", rf"\g<1>{gain:g}", fixture_text)
    if count != 1:
        raise spice.SimulationError(f"the fixture sets its gain parameter {count} times, not once")
    return text


def without_sequencer(top_text):
    """Cards of the top level with its sequencer taken out and VSS written as node 0."""
    lines = []
    for card in spice.cards(top_text):
        words = card.split()
        if words[0].lower() in (".subckt", ".ends") or words[0].startswith("."):
            continue
        if words[0].lower().startswith("x") and spice.instance(card.lower())[2] == "sequencer":
            continue
        lines.append(" ".join("0" if word.lower() == "vss" else word for word in words))
    return lines


def without_dut(fixture_text):
    """Cards of the bench fixture (supply, pin impedances, SAR switch and DAC) without its boundswing."""
    return [card for card in spice.cards(fixture_text)
            if not (card.lower().startswith("x") and spice.instance(card.lower())[2] == "boundswing")]


def block_circuit(top_text, fixture_text, static=False, holds=None, dac_closed=True):
    """The fixture with the top level in place of its DUT, less the sequencer.

    Sources take the sequencer's place. As after a wake, force holds the reset phase until the
    third rising CLK edge, and preset is high from the second rising edge to the third. The group
    enables hold the fixture's gain throughout.
    """
    lines = ["* pins", "vpd pd_src 0 0", clock_source(static)]
    if static:
        lines += ["vforce force_src 0 0", "vpreset preset_src 0 0",
                  f"vin_p inp_src 0 {VCM}", f"vin_n inn_src 0 {VCM}"]
    else:
        second, third = FIRST_RISE + PERIOD + SEQUENCER_DELAY, FIRST_RISE + 2 * PERIOD + SEQUENCER_DELAY
        lines += [f"vforce force_src 0 pwl(0 {{vdd}} {third:g} {{vdd}} {third + EDGE:g} 0)",
                  f"vpreset preset_src 0 pwl(0 0 {second:g} 0 {second + EDGE:g} {{vdd}} {third:g} {{vdd}} "
                  f"{third + EDGE:g} 0)",
                  *input_sources(holds)]
    lines += ["rforce force_src force 1k", "rpreset preset_src preset 1k"]

    # Select the groups from the fixture's gain, as the sequencer does from the GAIN pins
    lines += ["venable_b enable_b_src 0 {gain > 1.5 ? vdd : 0}", "venable_c enable_c_src 0 {gain > 3 ? vdd : 0}",
              "renable_b enable_b_src enable_b 1k", "renable_c enable_c_src enable_c 1k"]
    lines += [*dac_sources(static, dac_closed), "",
              "* fixture", *without_dut(fixture_text), "",
              "* the top level without its sequencer", *without_sequencer(top_text)]
    return "\n".join(lines) + "\n"


def includes(header, netlists):
    return "".join(f'.include "{path}"\n' for path in [header, *netlists])


def hold_deck(header, netlist, top_text, fixture_text, holds, stop):
    """Switched transient of the stage without its sequencer, written to hold.dat."""
    vectors = " ".join(f"v({node})" for node in ["clk", "inp", "inn", "dacp", "dacn", *WATCHED])
    return f"""boundswing model, block run in hold
{includes(header, netlist)}
{block_circuit(top_text, fixture_text, holds=holds)}
.control
set num_threads=1
save {vectors}
echo "hold: switched transient to {stop * 1e6:g} us"
tran 1n {stop:g} 0 2n
set wr_singlescale
set wr_vecnames
wrdata hold.dat {vectors}
.endc
.end
"""


def tie_lines(values, following, driven=False):
    """Sources that hold each capacitor-held node at its value from the transient.

    A servo sets the summing nodes so that the differential output equals v(target). The
    level-shifted gates follow vo1 by the capacitive divider measured in the transient, and each
    control node follows its stage's output common mode one for one, which closes both
    common-mode loops at DC. The bootstrapped gates of the p2 switches keep their boosted level.
    Each tie is a 1 GH inductor, which holds the operating point exactly and opens above
    about 10 Hz, so that .noise sees the hold's own capacitors.
    """
    first = (values["xota.vo1p"] + values["xota.vo1n"]) / 2
    second = (values["outp"] + values["outn"]) / 2
    summing = ("vgp", "vgn") if driven else ("tie_vgp", "tie_vgn")
    lines = ["vtarget target 0 dc 0 ac 1",
             "bvid vid 0 v = v(outp) - v(outn) - v(target)",
             f"btie_vgp {summing[0]} 0 v = {values['vgp']:.9g} + v(vid)/2",
             f"btie_vgn {summing[1]} 0 v = {values['vgn']:.9g} - v(vid)/2"]
    for gate, drain, side in (("gpp", "vo1p", "p"), ("gpn", "vo1n", "p"), ("gnp", "vo1p", "n"), ("gnn", "vo1n", "n")):
        lines.append(f"btie_{gate} tie_{gate} 0 v = {values['xota.' + gate]:.9g} + "
                     f"{following[side]:.6g}*(v(xota.{drain}) - {values['xota.' + drain]:.9g})")
    lines += [f"btie_vctl1 tie_vctl1 0 v = {values['vctl1']:.9g} + "
              f"(v(xota.vo1p) + v(xota.vo1n))/2 - {first:.9g}",
              f"btie_vctl2 tie_vctl2 0 v = {values['vctl2']:.9g} + "
              f"(v(outp) + v(outn))/2 - {second:.9g}"]
    if not driven:
        for node in BOOSTED:
            lines.append(f"vtie_{tie_name(node)} tie_{tie_name(node)} 0 {values[node]:.9g}")
    for node in HELD:
        if not (driven and (node in BOOSTED or node in ("vgp", "vgn"))):
            lines.append(f"ltie_{tie_name(node)} {node} tie_{tie_name(node)} 1e9")
    return "\n".join(lines) + "\n"


def missing_nets(cells_text, top_text, nodes=None):
    """Nodes among NODES that name no net of the top level or of the subcircuit on their path.

    A tie on a net that does not exist would make its own node and hold nothing, so the bench
    must stop on any name that this returns.
    """
    blocks = spice.subcircuits(cells_text + "\n" + top_text)
    nodes = WATCHED if nodes is None else nodes
    missing = []
    for node in nodes:
        *path, net = node.lower().split(".")
        ports, cards = blocks["boundswing"]
        for name in path:
            found = [card for card in cards if card.split()[0] == name]
            model = spice.instance(found[0])[2] if found else None
            if model not in blocks:
                cards = None
                break
            ports, cards = blocks[model]
        if cards is None or not (net in ports or any(net in card.split()[1:] for card in cards)):
            missing.append(node)
    return missing


def tie_name(node):
    return node.replace("xnetwork.", "").replace("xota.", "").replace(".", "_")


def ota_in_hold(top_text):
    """The OTA and bias_ref of the top level, every phase line held at its hold level by a source."""
    lines = ["* supply and phase lines in hold",
             "vdd VDD 0 {vdd}",
             f"vcm VCM 0 {VCM}"]
    lines += [f"v{net} {net} 0 {level}" for net, level in HOLD_LEVELS]
    lines += ["", "* bias and OTA of the top level"]
    lines += [card for card in without_sequencer(top_text)
              if card.lower().startswith("x") and spice.instance(card.lower())[2] in ("ota", "bias_ref")]
    return "\n".join(lines) + "\n"


def sweep_deck(header, netlist, top_text, values, following, devices, units, span=0.9, points=9):
    """Open-loop DC transfer of the OTA in the hold state, its input capacitance and the MIM units."""
    capacitance = " + ".join(f"abs(@m.{device}[cgg])" for device in devices)
    probes = "\n".join(f"vprobe{index} probe{index} 0 dc 0 ac 1\n"
                       f"xprobe{index} probe{index} 0 {spice.MIM} w={w:g} l={l:g}"
                       for index, (w, l) in enumerate(units))
    units_let = "\n".join(f"let unit{index} = -imag(i(vprobe{index}))/(2*pi*1e6)\nprint unit{index}"
                          for index in range(len(units)))
    return f"""boundswing model, OTA transfer in hold
{includes(header, netlist)}
.options reltol=1e-4 vntol=1e-10
{ota_in_hold(top_text)}
* ties, with a servo on the summing nodes that sets the differential output to v(target)
{tie_lines(values, following, driven=True)}
* one of each MIM unit on its own
{probes}

.control
set num_threads=1
echo "sweep: operating point"
op
let op_outp = v(outp)
let op_outn = v(outn)
let cin = {capacitance}
print op_outp op_outn cin

* Sweep out from the operating point each way, because a first step to a full-scale output fails
echo "sweep: differential output from 0 to {span:g} V"
dc vtarget 0 {span:g} {span / points:g}
set wr_singlescale
set wr_vecnames
wrdata sweep_up.dat v(target) v(outp) v(outn) v(vgp) v(vgn)
echo "sweep: differential output from 0 to {-span:g} V"
dc vtarget 0 {-span:g} {-span / points:g}
wrdata sweep_down.dat v(target) v(outp) v(outn) v(vgp) v(vgn)

echo "sweep: MIM units at 1 MHz"
ac lin 1 1meg 1meg
{units_let}
.endc
.end
"""


def tied_hold_deck(title, name, header, netlist, top_text, fixture_text, values, following, analysis,
                   dac_closed=True, sources=""):
    """The hold state at its tied operating point, which the deck prints for the bench to check, then ANALYSIS."""
    return f"""boundswing model, {title}
{includes(header, netlist)}
{block_circuit(top_text, fixture_text, static=True, dac_closed=dac_closed)}
* ties
{tie_lines(values, following)}{sources}
.control
set num_threads=1
echo "{name}: operating point"
op
let op_outp = v(outp)
let op_outn = v(outn)
print op_outp op_outn
{analysis}
.endc
.end
"""


def noise_deck(header, netlist, top_text, fixture_text, values, following, start=100, stop=1e10):
    """Noise on the DAC in the hold state, integrated from START to STOP Hz.

    The DAC is the node that the SAR samples, so its switch limits the band and adds its own noise.
    """
    analysis = f"""echo "noise: {start:g} Hz to {stop:g} Hz"
noise v(dacp,dacn) vtarget dec 10 {start:g} {stop:g}
setplot noise2
print onoise_total"""
    return tied_hold_deck("OTA noise in hold", "noise", header, netlist, top_text, fixture_text, values, following,
                          analysis)


def impedance_deck(header, netlist, top_text, fixture_text, values, following, start=1e4, stop=3.2e6):
    """Closed-loop differential output impedance in the hold state, the SAR switch open, from START to STOP Hz.

    A current of 0.5 A ac enters OUTP and leaves OUTN, so v(outp, outn) reads the impedance that
    a differential current of 1 A meets.
    """
    analysis = f"""echo "impedance: {start:g} Hz to {stop:g} Hz"
ac dec 10 {start:g} {stop:g}
let resistance = real(v(outp, outn))
let reactance = imag(v(outp, outn))
set wr_singlescale
set wr_vecnames
wrdata impedance.dat resistance reactance"""
    return tied_hold_deck("output impedance in hold", "impedance", header, netlist, top_text, fixture_text, values,
                          following, analysis, dac_closed=False, sources="iout outn outp dc 0 ac 0.5\n")


def sar_switch(fixture_text, side="dacp"):
    """Cards of the fixture's SAR switch on one side with its gate resistors, and the DAC's MIM size (w, l).

    The switch is every transistor from the DAC node to another node. A dummy, with its drain and
    source both on the DAC, carries no current and is left out. The DAC is the MIM capacitor there.
    """
    switch, gates, size = [], set(), None
    for card in without_dut(fixture_text):
        if not card.lower().startswith("x"):
            continue
        name, nodes, model, parameters = spice.instance(card.lower())
        if side not in nodes:
            continue
        if model == spice.MIM:
            size = (spice.number(parameters["w"]), spice.number(parameters["l"]))
        elif "fet" in model and nodes[0] != nodes[2]:
            switch.append(card)
            gates.add(nodes[1])
    resistors = [card for card in without_dut(fixture_text)
                 if card.lower().startswith("r") and gates & set(card.lower().split()[1:3])]
    if not switch or size is None or len(resistors) != len(gates):
        raise spice.SimulationError(f"the fixture has no SAR switch, gate drive or DAC capacitor on {side}")
    return resistors + switch, size


def switch_deck(header, fixture_text, low=0.4, high=1.4, widest=1.0, step=5e-3):
    """DC current of the SAR switch over the mean and the difference of its two terminals, closed.

    The output side is driven to mean - half and the DAC side to mean + half, and the current into
    the DAC side is written to switch.dat with both.
    """
    cards, _ = sar_switch(fixture_text)
    return f"""boundswing model, SAR switch
{includes(header, [])}
vdd VDD 0 {{vdd}}
{chr(10).join(dac_sources(static=True))}
{chr(10).join(cards)}

* both terminals about a swept mean
vmean mean 0 {VCM}
vhalf half 0 0
bout OUTP 0 v = v(mean) - v(half)
bdac dac_drive 0 v = v(mean) + v(half)
vprobe dac_drive DACP 0

.control
set num_threads=1
echo "switch: mean {low:g} to {high:g} V, difference up to {widest:g} V"
dc vhalf {step / 10:g} {widest / 2 + step / 10:g} {step / 2:g} vmean {low:g} {high:g} {step:g}
set wr_singlescale
set wr_vecnames
wrdata switch.dat v(mean) v(half) i(vprobe)
.endc
.end
"""


def whole_deck(header, netlist, fixture_text, holds, stop, name="whole", reltol=None):
    """The whole circuit in its fixture, power-down released before the first clock edge, written to NAME.dat.

    RELTOL, when given, tightens the simulator's relative tolerance over the header's.
    """
    vectors = "v(clk) v(ready) v(outp) v(outn) v(dacp) v(dacn) v(inp) v(inn)"
    tolerance = f".option reltol={reltol:g}\n" if reltol else ""
    return f"""boundswing model, whole circuit
{includes(header, netlist)}{tolerance}
* fixture
{fixture_text}

vpd pd_src 0 pulse({{vdd}} 0 0.5u 2n 2n 1 1)
{clock_source()}
{chr(10).join(input_sources(holds))}
{chr(10).join(dac_sources())}

.control
set num_threads=1
save {vectors}
echo "{name}: transient to {stop * 1e6:g} us"
tran 1n {stop:g} 0 2n
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {vectors}
.endc
.end
"""
