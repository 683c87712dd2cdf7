# ------------------------------------------------------------------ #
# model.py: block runs and runs of the Verilog-A model               #
# ------------------------------------------------------------------ #
"""Parameters of the Verilog-A filter from transistor block runs, and its runs.

Every capacitance, conductance and current is per side, taken with the
two sides driven in antiphase, so a capacitor between outp and outn
counts twice. Admittances are read at LOW (conductances, Gm) and at
HIGH (capacitances).
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import ngspice
from .ngspice import SimulationError
from .compression import input_p1db, sweep_from_files
from .spectrum import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build" / "model" / "maalowpass.osdi"
NETLIST = ROOT / "model" / "maalowpass.spice"

LOW = 1e6
HIGH = 50e6
BIT_CODES = (0, 1, 2, 4, 8, 16)
DROP_3DB = -3.0103


# ------------------------------------------------------------------ parameters

@dataclass
class Parameters:
    """The model cards, each a dictionary of Verilog-A parameters."""
    unit: dict = field(default_factory=dict)
    input: dict = field(default_factory=dict)
    bank_node: dict = field(default_factory=dict)
    bank_extra: dict = field(default_factory=dict)
    wires: list = field(default_factory=list)
    buffer: dict = field(default_factory=dict)

    def cards(self):
        lines = [self._card("transconductor_unit", "transconductor_model", self.unit),
                 self._card("transconductor_input", "transconductor_model", self.input),
                 self._card("capacitor_bank_node", "capacitor_bank_model", self.bank_node),
                 self._card("capacitor_bank_extra", "capacitor_bank_model", self.bank_extra),
                 self._card("buffer_output", "buffer_model", self.buffer)]
        for node, wire in enumerate(self.wires, 1):
            lines.append(self._card(f"wires_node{node}", "wires_model", wire))
        return "\n".join(lines) + "\n"

    @staticmethod
    def _card(name, module, values):
        if not values:
            raise SimulationError(f"no parameters for {name}")
        for key, value in values.items():
            if not math.isfinite(value):
                raise SimulationError(f"{name}: {key} = {value} is not finite")
        text = " ".join(f"{key}={value:.6e}" for key, value in values.items())
        return f".model {name} {module} {text}"

    def report(self):
        """Lines naming each parameter, for the bench's log; a _25 suffix marks the 25 MHz mode."""
        lines = []
        for name in ("unit", "input", "bank_node", "bank_extra", "buffer"):
            values = getattr(self, name)
            lines.append(f"model {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))
        for node, wire in enumerate(self.wires, 1):
            lines.append(f"model wires node {node}: c {wire['c']:.4g}")
        return lines


# ------------------------------------------------------------------ deck parts

def environment(title, header, netlist, mode=0):
    """Header, netlist, supply, mode pin and bias shared by the block runs."""
    return f"""{title}
{header}
.include {netlist}
.include {ROOT}/benches/bias_lines.spice

vsupply vdd 0 {{vdd}}
vmode   mode 0 {{{mode}*vdd}}
xbias        vbn vbp vbn_b vbp_b vbs vcm mode vdd 0  bias
xbias_lines  vbn vbp vbn_b vbp_b vbs vcm 0      bias_lines

* vcm copied, so the held nodes load no bias line
ecommon cm 0 vcm 0 1
"""


def held_cell(prefix, cell, common):
    """A transconductor with its input difference from one source and both outputs held at vcm."""
    return f"""
e{prefix}_inp   {prefix}_inp_drive  {common}  {prefix}_diff 0  0.5
e{prefix}_inn   {prefix}_inn_drive  {common}  {prefix}_diff 0  -0.5
v{prefix}_diff  {prefix}_diff 0 dc 0 ac 0
v{prefix}_inp   {prefix}_inp_drive  {prefix}_inp  0
v{prefix}_inn   {prefix}_inn_drive  {prefix}_inn  0
x{prefix}       {prefix}_inp {prefix}_inn {prefix}_outp {prefix}_outn cmc vbn vbp vbn_b vbp_b vdd 0  {cell}
v{prefix}_outp  {prefix}_outp cm dc 0 ac 0
v{prefix}_outn  {prefix}_outn cm dc 0 ac 0 180
h{prefix}_a     {prefix}_noise_half 0 v{prefix}_outp 0.5
h{prefix}_b     {prefix}_noise {prefix}_noise_half v{prefix}_outn -0.5
"""


TRIM_PINS = """
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
vtrim4 trim4_source 0 {bit4*vdd}
vtrim3 trim3_source 0 {bit3*vdd}
vtrim2 trim2_source 0 {bit2*vdd}
vtrim1 trim1_source 0 {bit1*vdd}
vtrim0 trim0_source 0 {bit0*vdd}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
"""


def control(body):
    return f""".control
set num_threads=1
{body}
.endc
.end
"""


# ------------------------------------------------------------------ block run: transconductors

def cells_deck(header, netlist, mode):
    measures = []
    for prefix in ("unit", "input"):
        measures.append(f"""
* {prefix} cell: Gm and input capacitance, then output admittance
alter @v{prefix}_diff[acmag] = 1
ac lin 3 {LOW:g} {HIGH:g}
let current = (i(v{prefix}_outp)-i(v{prefix}_outn))/2
let inward = i(v{prefix}_inp)-i(v{prefix}_inn)
let {prefix}_gm = real(current[0])
let {prefix}_gm_high_real = real(current[2])
let {prefix}_gm_high_imag = imag(current[2])
let {prefix}_cin = imag(inward[2])/(2*pi*{HIGH:g})
echo "{prefix}_gm = $&{prefix}_gm"
echo "{prefix}_gm_high_real = $&{prefix}_gm_high_real"
echo "{prefix}_gm_high_imag = $&{prefix}_gm_high_imag"
echo "{prefix}_cin = $&{prefix}_cin"
destroy all
alter @v{prefix}_diff[acmag] = 0
alter @v{prefix}_outp[acmag] = 0.5
alter @v{prefix}_outn[acmag] = 0.5
ac lin 3 {LOW:g} {HIGH:g}
let admittance = -(i(v{prefix}_outp)-i(v{prefix}_outn))
let reverse = i(v{prefix}_inp)-i(v{prefix}_inn)
let {prefix}_go = real(admittance[0])
let {prefix}_cout = imag(admittance[2])/(2*pi*{HIGH:g})
let {prefix}_cfb = imag(reverse[2])/(2*pi*{HIGH:g})
echo "{prefix}_go = $&{prefix}_go"
echo "{prefix}_cout = $&{prefix}_cout"
echo "{prefix}_cfb = $&{prefix}_cfb"
destroy all
alter @v{prefix}_outp[acmag] = 0
alter @v{prefix}_outn[acmag] = 0

* {prefix} cell: output current noise, input held
noise v({prefix}_noise) v{prefix}_diff dec 20 100k 100Meg
setplot noise1
wrdata {prefix}_noise.data onoise_spectrum
destroy all

* {prefix} cell: static transfer, output held
dc v{prefix}_diff -1.2 1.2 0.01
let current = (i(v{prefix}_outp)-i(v{prefix}_outn))/2
wrdata {prefix}_transfer.data current
destroy all
""")
    return (environment("maalowpass model block run: transconductors", header, netlist, mode)
            + f"""
* replica integrator, whose cmfb sets the cmc of both cells as a node's cmfb does in the ladder
xreplica cm cm replica_outp replica_outn cmc cmc vcm vbn vbp vbn_b vbp_b 0 0 0 0 0 mode vdd 0 integrator

* input cells sit on the source's 0.9 V
vinput_common input_cm 0 0.9
{held_cell("unit", "transconductor", "cm")}
{held_cell("input", "transconductor_input", "input_cm")}
""" + control("op\n" + "".join(measures)))


def fit_noise(path):
    """White and 1/f terms of a current noise spectrum, A^2/Hz and A^2."""
    frequency, density = read_columns(path)
    power = density ** 2
    # relative error, so both ends of the band weigh alike
    matrix = np.column_stack([1 / power, 1 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)
    if not (white > 0 and flicker >= 0):
        raise SimulationError(f"{path}: noise fit gave white {white:.3g}, flicker {flicker:.3g}")
    fitted = white + flicker / frequency
    error = np.max(np.abs(np.sqrt(fitted / power) - 1))
    return white, flicker, error


def clip(voltage, gm, imax, knee):
    """Static transfer of the model's cell: linear at gm, clipping at imax with a knee of given sharpness."""
    x = gm * voltage / imax
    return imax * x / (1 + np.abs(x) ** knee) ** (1 / knee)


def sine_gain(transfer, amplitudes):
    """Fundamental of transfer(A sin) over A, for each amplitude A: the describing function."""
    angle = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    return np.array([2 * np.mean(transfer(amplitude * np.sin(angle)) * np.sin(angle)) / amplitude
                     for amplitude in amplitudes])


def fit_clip(path, gm):
    """Imax and knee of the clipping transfer, fitted so that a sine through it compresses as through
    the cell's static transfer, taken with the output held, at every drive up to the end of the sweep.
    The sine's compression is what the filter's swept drive sees, and it weighs the early bend of the
    transfer that a fit of the current point by point leaves to the clip."""
    voltage, current = read_columns(path)
    current = current - np.interp(0.0, voltage, current)
    peak = np.max(np.abs(current))
    reach = min(-voltage[0], voltage[-1])
    if not peak > 0:
        raise SimulationError(f"{path}: no current in the static transfer")
    if peak > 0.8 * gm * reach:
        raise SimulationError(f"{path}: the static transfer does not clip up to {reach:g} V")
    amplitudes = np.linspace(0.05, reach, 47)
    measured = sine_gain(lambda v: np.interp(v, voltage, current), amplitudes)
    fit = least_squares(lambda guess: (sine_gain(lambda v: clip(v, gm, *guess), amplitudes) - measured) / gm,
                        [peak, 5.0], bounds=([0.5 * peak, 1.0], [2.0 * peak, 20.0]))
    if not fit.success:
        raise SimulationError(f"{path}: clipping fit failed: {fit.message}")
    imax, knee = fit.x
    return imax, knee, np.max(np.abs(fit.fun))


def read_columns(path):
    """Scale and values of a wrdata file of one real vector."""
    scale, (values,) = read_wrdata(path, 1)
    return scale, values


def cells_run(folder, header, netlist, mode):
    names = [f"{prefix}_{name}" for prefix in ("unit", "input")
             for name in ("gm", "gm_high_real", "gm_high_imag", "cin", "go", "cout", "cfb")]
    values = simulate(folder, cells_deck(header, netlist, mode), names)
    cards = {}
    for prefix in ("unit", "input"):
        gm = values[f"{prefix}_gm"]
        white, flicker, error = fit_noise(folder / f"{prefix}_noise.data")
        limit, knee, misfit = fit_clip(folder / f"{prefix}_transfer.data", gm)
        # Each port's capacitance was taken with the other port held, so both hold the feedback part.
        feedback = values[f"{prefix}_cfb"]
        if not 0 <= feedback < min(values[f"{prefix}_cin"], values[f"{prefix}_cout"]):
            raise SimulationError(f"{prefix} cell: feedback capacitance {feedback:.3g} F out of range")
        # The feedback capacitance also carries input to the held outputs, and the model has it
        # as its own element, so only the rest of the phase goes into the lag.
        forward = complex(values[f"{prefix}_gm_high_real"], values[f"{prefix}_gm_high_imag"])
        forward += 0.5j * 2 * math.pi * HIGH * feedback
        # A lag cannot stand for a lead, which is a few millidegrees at most, so a lead sets no lag.
        phase = math.atan2(forward.imag, forward.real)
        if not abs(phase) < 0.1:
            raise SimulationError(f"{prefix} cell: excess phase {math.degrees(phase):.3g} deg out of range")
        cards[prefix] = {"gm": gm, "imax": limit, "knee": knee, "tau": max(0.0, math.tan(-phase)) / (2 * math.pi * HIGH),
                         "go": values[f"{prefix}_go"],
                         "cin": values[f"{prefix}_cin"] - feedback, "cout": values[f"{prefix}_cout"] - feedback,
                         "cfb": feedback, "noise_white": white, "noise_flicker": flicker}
        print(f"model: mode {mode} {prefix} cell excess phase at {HIGH / 1e6:g} MHz {math.degrees(-phase):.2f} deg, "
              f"sine gain of the clipping fit within {100 * misfit:.1f} % of gm, noise fit within {100 * error:.1f} %")
    return cards


# ------------------------------------------------------------------ block run: nodes

def nodes_deck(header, netlist, mode):
    loop = " ".join(str(code) for code in BIT_CODES)
    return (environment("maalowpass model block run: node capacitance", header, netlist, mode)
            + f"""
.param code = 0
{TRIM_PINS}
* drawn integrator, both ports held at vcm, its node driven in antiphase
vnode_inp node_inp cm 0
vnode_inn node_inn cm 0
xnode node_inp node_inn node_outp node_outn node_cmc node_cmc vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd 0 integrator
vnode_outp node_outp cm dc 0 ac 0.5
vnode_outn node_outn cm dc 0 ac 0.5 180

* second bank of node 2
xextra       extra_outp extra_outn trim4 trim3 trim2 trim1 trim0 mode 0 capacitor_bank
vextra_outp  extra_outp cm dc 0 ac 0.5
vextra_outn  extra_outn cm dc 0 ac 0.5 180

""" + control(f"""
foreach code {loop}
  alterparam code = $code
  reset
  ac lin 1 {HIGH:g} {HIGH:g}
  let node_c = imag(-(i(vnode_outp)-i(vnode_outn)))/(2*pi*{HIGH:g})
  let extra_c = imag(-(i(vextra_outp)-i(vextra_outn)))/(2*pi*{HIGH:g})
  echo "node_c_code$code = $&node_c"
  echo "extra_c_code$code = $&extra_c"
  destroy all
end
"""))


def trim_law(values, prefix, less=0.0):
    """C0 and bit weights from the capacitance at codes 0, 1, 2, 4, 8 and 16."""
    base = values[f"{prefix}_c_code0"] - less
    card = {"c0": base}
    for bit in range(5):
        weight = values[f"{prefix}_c_code{1 << bit}"] - values[f"{prefix}_c_code0"]
        if not weight > 0:
            raise SimulationError(f"{prefix} bit {bit} adds {weight:.3g} F")
        card[f"weight{bit}"] = weight
    return card


def nodes_run(folder, header, netlist, unit, mode):
    names = [f"{prefix}_c_code{code}" for prefix in ("node", "extra") for code in BIT_CODES]
    values = simulate(folder, nodes_deck(header, netlist, mode), names)
    # The model's integrator is the unit cell plus this bank, so the node loses the unit's own output,
    # taken with its input held as the node was.
    bank_node = trim_law(values, "node", less=unit["cout"] + unit["cfb"])
    bank_extra = trim_law(values, "extra")
    return bank_node, bank_extra


# ------------------------------------------------------------------ block run: buffer
# Currents are injected at one port at a time, so no held node moves the
# followers off their own operating point. The open-circuit impedances
# are turned into admittances: Y11 = s(cin + cgs), Y12 = -s cgs,
# Y21 = -gain/rout, Y22 = 1/rout + s(cout + cgs).

def buffer_deck(header, netlist):
    return (environment("maalowpass model block run: buffer", header, netlist)
            + """
rbuffer_inp   buffer_inp  cm  1G
rbuffer_inn   buffer_inn  cm  1G
ibuffer_inp   0 buffer_inp  dc 0 ac 0
ibuffer_inn   0 buffer_inn  dc 0 ac 0 180
xbuffer       buffer_inp buffer_inn buffer_outp buffer_outn vbs vdd 0 buffer
ibuffer_outp  0 buffer_outp dc 0 ac 0
ibuffer_outn  0 buffer_outn dc 0 ac 0 180
""" + control(f"""
op
alter @ibuffer_inp[acmag] = 0.5
alter @ibuffer_inn[acmag] = 0.5
ac lin 3 {LOW:g} {HIGH:g}
let z11 = v(buffer_inp)-v(buffer_inn)
let z21 = v(buffer_outp)-v(buffer_outn)
set first = $curplot
alter @ibuffer_inp[acmag] = 0
alter @ibuffer_inn[acmag] = 0
alter @ibuffer_outp[acmag] = 0.5
alter @ibuffer_outn[acmag] = 0.5
ac lin 3 {LOW:g} {HIGH:g}
let z11 = {{$first}}.z11
let z21 = {{$first}}.z21
let z12 = v(buffer_inp)-v(buffer_inn)
let z22 = v(buffer_outp)-v(buffer_outn)
let determinant = z11*z22-z12*z21
let y11 = z22/determinant
let y12 = -z12/determinant
let y21 = -z21/determinant
let y22 = z11/determinant
let buffer_rout = 1/real(y22[0])
let buffer_gain = -real(y21[0])*buffer_rout
let buffer_cgs = -imag(y12[2])/(2*pi*{HIGH:g})
let buffer_cin = imag(y11[2])/(2*pi*{HIGH:g})-buffer_cgs
let buffer_cout = imag(y22[2])/(2*pi*{HIGH:g})-buffer_cgs
echo "buffer_gain = $&buffer_gain"
echo "buffer_rout = $&buffer_rout"
echo "buffer_cgs = $&buffer_cgs"
echo "buffer_cin = $&buffer_cin"
echo "buffer_cout = $&buffer_cout"
"""))


def buffer_run(folder, header, netlist):
    names = ["buffer_gain", "buffer_rout", "buffer_cgs", "buffer_cin", "buffer_cout"]
    values = simulate(folder, buffer_deck(header, netlist), names)
    card = {name.removeprefix("buffer_"): values[name] for name in names}
    if not (0 < card["gain"] <= 1 and card["rout"] > 0 and card["cgs"] >= 0 and card["cin"] >= 0):
        raise SimulationError(f"buffer two-port out of range: {card}")
    return card


# ------------------------------------------------------------------ routes of the drawn top
# Each node's route is its capacitance in the top's flat extraction less the
# wiring that the leaves on it (the buffer's inputs too) carry in their own
# extractions, which the block runs already hold. Which leaf port sits on
# which node is read from the ladder's and the top's schematics, which LVS
# holds equal to the layout.
# Per side, with a capacitor to the other side of the pair counted twice.

NODES = (("n1p", "n1n"), ("n2p", "n2n"), ("outp", "outn"))


def subcircuits(text):
    """Ports and element lines of every subcircuit of a netlist, with continuations joined."""
    cells = {}
    for name, body in ngspice.subcircuit_texts(re.sub(r"\n\+", " ", text)).items():
        lines = [line.split("$")[0].split() for line in body.splitlines()]
        lines = [tokens for tokens in lines if tokens and not tokens[0].startswith("*")]
        header, *elements = lines[:-1]
        cells[name] = ([token for token in header[2:] if "=" not in token], elements)
    return cells


def capacitors(lines, rename=lambda net: net):
    return [(rename(tokens[1]), rename(tokens[2]), ngspice.spice_number(tokens[3]))
            for tokens in lines if tokens[0][0] in "cC" and len(tokens) >= 4]


def side_capacitance(capacitors, net, partner):
    total = 0.0
    for first, second, value in capacitors:
        if net in (first, second) and first != second:
            total += value * (2 if partner in (first, second) else 1)
    return total


def instances(lines):
    """Subcircuit instances as (name, nets, subcircuit)."""
    return [(tokens[0], tokens[1:-1], tokens[-1].lower()) for tokens in lines
            if tokens[0][0] in "xX" and all("=" not in token for token in tokens)]


def routes(netlist, pairs):
    """Route capacitance a side of each (net, partner) in the ladder's naming, or the top's where
    the name starts with top., partner None for a single net, on a flat top; None for the
    schematic top, which has no routes."""
    if not ngspice.flat_top(netlist):
        return None
    cells = subcircuits(netlist)

    schematic = subcircuits((ROOT / "cells/maalowpass.spice").read_text() + (ROOT / "cells/ladder.spice").read_text())
    ladder_ports, ladder_lines = schematic["ladder"]
    (ladder_name, ladder_nets, _), = [entry for entry in instances(schematic["maalowpass"][1]) if entry[2] == "ladder"]
    outer = dict(zip(ladder_ports, ladder_nets))

    def top_net(net):
        if net.startswith("top."):
            return net.removeprefix("top.").lower()
        return outer.get(net, f"{ladder_name}_{net}").lower()

    # every leaf with its ports on the top's nets, the ladder's and the top's own (bias, buffer)
    leaves = [(name, cell, [top_net(net) for net in nets]) for name, nets, cell in instances(ladder_lines)]
    leaves += [(name, cell, [net.lower() for net in nets]) for name, nets, cell in instances(schematic["maalowpass"][1])
               if cell != "ladder"]
    for _, cell, _ in leaves:
        if cell not in cells:
            raise SimulationError(f"the sign-off netlist has no {cell}, which the top uses")
    own = []
    for name, cell, nets in leaves:
        ports, lines = cells[cell]
        joined = dict(zip(ports, nets))
        own += capacitors(lines, lambda local: joined.get(local, f"{name}/{local}"))
    top = capacitors(cells["maalowpass"][1], str.lower)

    found = []
    for net, partner in pairs:
        net, partner = top_net(net), (top_net(partner) if partner else None)
        found.append(side_capacitance(top, net, partner) - side_capacitance(own, net, partner))
    return found


def route_capacitance(netlist):
    """The wires card of each node: its route a side, the mean of its two sides."""
    pairs = [pair for node in NODES for pair in (node, node[::-1])]
    found = routes(netlist, pairs)
    if found is None:
        return [{"c": 0.0} for _ in NODES]
    cards = []
    for index, node in enumerate(NODES):
        route = (found[2 * index] + found[2 * index + 1]) / 2
        if not 0 <= route < 1e-12:
            raise SimulationError(f"route capacitance of {node[0]} and {node[1]} is {route:.3g} F")
        cards.append({"c": route})
    return cards


# ------------------------------------------------------------------ parameters from block runs

def characterise(folder, header, netlist):
    """Cards of both modes: the block runs are made with the mode pin low and high, and the
    25 MHz values join each card under a _25 suffix."""
    folder = Path(folder)
    cards = {}
    for mode in (0, 1):
        cells = cells_run(folder / f"block_cells_mode{mode}", header, netlist, mode)
        bank_node, bank_extra = nodes_run(folder / f"block_nodes_mode{mode}", header, netlist, cells["unit"], mode)
        suffix = "_25" if mode else ""
        for name, card in {**cells, "bank_node": bank_node, "bank_extra": bank_extra}.items():
            cards.setdefault(name, {}).update({key + suffix: value for key, value in card.items()})
    buffer = buffer_run(folder / "block_buffer", header, netlist)
    return Parameters(unit=cards["unit"], input=cards["input"], bank_node=cards["bank_node"],
                      bank_extra=cards["bank_extra"], wires=route_capacitance(Path(netlist).read_text()),
                      buffer=buffer)


def simulate(folder, text, names):
    return ngspice.figures(ngspice.run(folder, text, timeout=900), names)


# ------------------------------------------------------------------ filter runs

def transistor_filter(header, netlist):
    return f"""{header}
.include {netlist}
{ngspice.operating_point(netlist)}
"""


def model_filter(parameters, vdd):
    """The model in place of the maalowpass cell, so the same fixture serves both."""
    return f""".param vdd = {vdd}
{parameters.cards()}
.include {NETLIST}
.subckt maalowpass inp inn outp outn trim4 trim3 trim2 trim1 trim0 mode vdd vss
xmodel inp inn outp outn trim4 trim3 trim2 trim1 trim0 mode vdd vss maalowpass_model
.ends maalowpass
"""


def fixture_deck(title, circuit, code, rload, sources, body, model, mode=0):
    load = f"pre_osdi {LIBRARY}\n" if model else ""
    return f"""{title}
{circuit}
.include {ROOT}/benches/fixture.spice
.param code = {code}
.param mode = {mode}
.param rload = {rload}
.param supply_start = 1
.param ramp = 1u
{sources}
.control
{load}set num_threads=1
{body}
.endc
.end
"""


AC_SOURCES = """vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180
"""

RESPONSE = """ac dec 100 1Meg 300Meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
set wr_singlescale
wrdata response.data gain
"""


def response(folder, circuit, code, model, rload="10k", mode=0):
    """Frequency and gain in dB of output over the input pins."""
    folder = Path(folder)
    ngspice.run(folder, fixture_deck("maalowpass response", circuit, code, rload, AC_SOURCES, RESPONSE, model, mode))
    frequency, gain = read_columns(folder / "response.data")
    return frequency, gain


def cutoff(frequency, gain):
    """-3 dB frequency against the gain at the first point, interpolated in log frequency."""
    drop = gain - gain[0]
    below = np.nonzero(drop <= DROP_3DB)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError(f"no -3 dB crossing up to {frequency[-1]:.3g} Hz")
    upper = below[0]
    lower = upper - 1
    fraction = (DROP_3DB - drop[lower]) / (drop[upper] - drop[lower])
    logarithm = math.log(frequency[lower]) + fraction * (math.log(frequency[upper]) - math.log(frequency[lower]))
    return math.exp(logarithm)


# ------------------------------------------------------------------ swept drive and noise

PERIODS = 4
RECORD = 600e-9
STEPS = 100

SWEEP = """save v(inp) v(inn) v(outp) v(outn)
let index = 1
while index <= {points}
  let amplitude = index*{step}
  alterparam drive = $&amplitude
  reset
  tran {tstep} {record:.4g} 0 {tstep}
  linearize v(inp) v(inn) v(outp) v(outn)
  let vin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  wrdata sweep_point_$&index vin vout
  destroy all
  let index = index + 1
end
"""


def swept_drive(folder, circuit, points, step, frequency, rload, code=12, model=True,
                record=RECORD, steps=STEPS, periods=PERIODS):
    """Fundamental gain against peak differential drive, one transient a point; step in V, frequency in Hz.

    Each transient runs for record seconds at steps time steps a period, and
    the gain is taken over its last periods."""
    folder = Path(folder)
    sources = f""".param drive = {step}
vsp sp 0 dc 0.9 sin(0.9 {{drive/2}} {frequency})
vsn sn 0 dc 0.9 sin(0.9 {{-drive/2}} {frequency})
"""
    body = SWEEP.format(points=points, step=step, record=record, tstep=f"{1 / (steps * frequency):.4g}")
    ngspice.run(folder, fixture_deck("maalowpass swept drive", circuit, code, rload, sources, body, model),
                timeout=3600)
    return sweep_from_files([folder / f"sweep_point_{index}" for index in range(1, points + 1)],
                            frequency, periods)


NOISE = """noise v(outp,outn) vsp dec 20 100k 100Meg
setplot noise1
set wr_singlescale
wrdata noise.data onoise_spectrum
setplot noise2
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"
"""


def noise(folder, circuit, code, model):
    """Output noise density and its total from 100 kHz to 100 MHz, in uV."""
    folder = Path(folder)
    output = ngspice.run(folder, fixture_deck("maalowpass output noise", circuit, code, "10k",
                                              AC_SOURCES, NOISE, model))
    frequency, density = read_columns(folder / "noise.data")
    return frequency, density, ngspice.figures(output, ["noise_uv"])["noise_uv"]
