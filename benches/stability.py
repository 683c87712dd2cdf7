#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# stability.py: common-mode loop margin of each ladder node          #
# ------------------------------------------------------------------ #
"""Phase margin of each node's CM loop in the whole filter, at codes 0 and 31,
in the mode that the row sets (50 MHz unless set).

The filter comes from the sign-off netlist, the drawn top's flat extraction
(or the schematic, under signoff sim --schematic). A copy of the subcircuit
that holds the three cmc joint resistors is made in the run folder, in which
each joint reaches its node's cmc net through its own Tian probe. A probe is a 0 V
source with no injection, so a loop is closed until alter sets the AC
magnitude of its probe, and one loop at a time is broken in a single ngspice
run.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from maalowpass import ngspice  # noqa: E402

NODES = (1, 2, 3)
CODES = (0, 31)

# Tian's formula from a voltage-injection and a current-injection run.
# alter changes only the AC magnitudes, so the circuit is reloaded only for a new code.
PROBE = """alter @{source}[acmag] = 1
alter @{current}[acmag] = 0
ac dec 40 1e4 3e9
set first = $curplot
let vx1 = v({drive})
let ix1 = i({source})
alter @{source}[acmag] = 0
alter @{current}[acmag] = 1
ac dec 40 1e4 3e9
let ix2 = i({source})
let vx2 = v({drive})
alter @{current}[acmag] = 0
let loop = -1/(1-1/(2*({{$first}}.ix1*vx2-{{$first}}.vx1*ix2)+{{$first}}.vx1+ix2))
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
meas ac crossover when loopdb=0 fall=1
meas ac phase find loopphase when loopdb=0 fall=1
let phase_margin_deg = 180 + phase
echo "node {node} code {code} crossover $&crossover Hz"
echo "node {node} code {code} phase_margin_deg = $&phase_margin_deg"
destroy all
"""


class BenchError(Exception):
    pass


JOINT = re.compile(r"^(r\S*)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_generic_m1\b.*)$", flags=re.MULTILINE | re.IGNORECASE)


def joints(text):
    """Each cmc joint resistor of a subcircuit as (line, name, cmc_out net, node, cmc net, rest)."""
    found = []
    for line in JOINT.finditer(text):
        name, first, second, rest = line.groups()
        for joint_out, joint_in in ((first, second), (second, first)):
            match = re.fullmatch(r"\S*cmc_out(\d)", joint_out, flags=re.IGNORECASE)
            if match and re.fullmatch(rf"\S*cmc{match[1]}", joint_in, flags=re.IGNORECASE):
                found.append((line[0], name, joint_out, match[1], joint_in, rest))
    return found


def rename_subcircuit(text, old, new):
    text, count = re.subn(rf"^\.subckt {old}\b", f".subckt {new}", text, flags=re.MULTILINE | re.IGNORECASE)
    text = re.sub(rf"^\.ends {old}\b", f".ends {new}", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise BenchError(f"subcircuit {old} not found exactly once")
    return text


def retarget(text, old, new):
    """Point the one instance of subcircuit old (its last token) at new, and give its name."""
    pattern = rf"^(x\S+)(\s.*\s){old}(\s*)$"
    found = re.findall(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"instance of {old} not found exactly once")
    text = re.sub(pattern, rf"\g<1>\g<2>{new}\g<3>", text, flags=re.MULTILINE | re.IGNORECASE)
    return text, found[0][0]


def probed_netlist(netlist):
    """Copies of the filter with a probe in series with the cmc joint of every node, and the
    instance path of the subcircuit that holds the probes."""
    cells = ngspice.subcircuit_texts(netlist)
    holders = [name for name, body in cells.items() if len(joints(body)) == len(NODES)]
    if len(holders) != 1:
        raise BenchError(f"no one subcircuit holds the {len(NODES)} cmc joint resistors")
    holder = holders[0]
    body = rename_subcircuit(cells[holder], holder, f"{holder}_probed")
    probes = []
    for line, name, joint_out, node, joint_in, rest in joints(cells[holder]):
        body = body.replace(line, "")
        probes.append(f"{name} {joint_out} cmc_drive{node} {rest}\n"
                      f"vprobe{node} cmc_drive{node} {joint_in} dc 0 ac 0\n"
                      f"iprobe{node} 0 cmc_drive{node} dc 0 ac 0")
    body = re.sub(rf"^\.ends {holder}_probed", "\n".join([*probes, f".ends {holder}_probed"]), body,
                  flags=re.MULTILINE)
    parts = [body]
    path = "xdut"
    if holder != "maalowpass":
        top, instance = retarget(rename_subcircuit(cells["maalowpass"], "maalowpass", "maalowpass_probed"),
                                 holder, f"{holder}_probed")
        parts.append(top)
        path += f".{instance.lower()}"
    fixture, _ = retarget((ROOT / "benches/fixture.spice").read_text(), "maalowpass", "maalowpass_probed")
    parts.append(fixture)
    return "\n".join(parts), path


def control(path):
    lines = ["set num_threads=1"]
    for index, code in enumerate(CODES):
        if index:
            lines += [f"alterparam code = {code}", "reset"]
        for node in NODES:
            lines.append(PROBE.format(node=node, code=code, drive=f"{path}.cmc_drive{node}",
                                      source=f"v.{path}.vprobe{node}", current=f"i.{path}.iprobe{node}"))
    return "\n".join(lines)


def run(header, netlist, folder, mode):
    probed, path = probed_netlist(Path(netlist).read_text())
    deck = f"""maalowpass common-mode loops of the three nodes
{header}
.include {netlist}
{probed}
{ngspice.operating_point(netlist)}
.param code = {CODES[0]}
.param mode = {mode}
.param rload = 10k
.param supply_start = 1
.param ramp = 1u
vsp sp 0 dc 0.9
vsn sn 0 dc 0.9
.control
{control(path)}
.endc
.end
"""
    output = ngspice.run(folder, deck)
    crossovers = dict(re.findall(r"^(node \d+ code \d+) (crossover \S+ Hz)$", output, flags=re.MULTILINE))
    margins = dict(re.findall(r"^(node \d+ code \d+) phase_margin_deg = (\S+)$", output, flags=re.MULTILINE))
    wanted = [f"node {node} code {code}" for node in NODES for code in CODES]
    if missing := [key for key in wanted if key not in crossovers or key not in margins]:
        raise BenchError(f"no crossover or margin for {', '.join(missing)}, see {folder}/run.log")
    for key in wanted:
        print(f"{key} {crossovers[key]}")
    return [float(margins[key]) for key in wanted]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        mode = ngspice.mode_setting()
        margins = run(header, netlist, folder / "loops", mode)
    except (BenchError, ngspice.SimulationError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for margin in margins:
        print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
