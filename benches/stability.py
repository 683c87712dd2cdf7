#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# stability.py: common-mode loop margin of each ladder node          #
# ------------------------------------------------------------------ #
"""Phase margin of each node's CM loop in the whole filter, at codes 0 and 31,
in the mode that the row sets (50 MHz unless set).

Copies of the ladder and the filter are made in the run folder, in which the
cmc_out port of every node's integrator reaches the node's cmc net through
its own Tian probe. A probe is a 0 V source with no injection, so a loop is
closed until alter sets the AC magnitude of its probe, and one loop at a time
is broken in a single ngspice run. The integrator itself comes from the
sign-off netlist, so the loop is measured on the extracted layout.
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


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def rename_subcircuit(text, old, new):
    text, count = re.subn(rf"^\.subckt {old}\b", f".subckt {new}", text, flags=re.MULTILINE)
    text = re.sub(rf"^\.ends {old}\b", f".ends {new}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"subcircuit {old} not found exactly once")
    return text


def retarget(text, instance, old, new):
    """Point one instance line at another subcircuit (its last token)."""
    pattern = rf"^({instance}\s.*\s){old}(\s*)$"
    text, count = re.subn(pattern, rf"\g<1>{new}\g<2>", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"instance {instance} of {old} not found exactly once")
    return text


def probed_netlist():
    """Copies of the ladder and the filter with a probe between cmc_out and cmc of every node."""
    ladder = strip_includes((ROOT / "cells/ladder.spice").read_text())
    ladder = rename_subcircuit(ladder, "ladder", "ladder_probed")
    probes = []
    for node in NODES:
        ladder, count = re.subn(rf"^(xnode{node}(?:\s+\S+){{4}}\s+)cmc{node}(\s+cmc{node}\s.*\sintegrator\s*)$",
                                rf"\g<1>cmc_drive{node}\2", ladder, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"integrator xnode{node} with cmc_out on cmc{node} not found exactly once in the ladder")
        probes += [f"vprobe{node} cmc_drive{node} cmc{node} dc 0 ac 0",
                   f"iprobe{node} 0 cmc_drive{node} dc 0 ac 0"]
    ladder = ladder.replace(".ends ladder_probed", "\n".join([*probes, ".ends ladder_probed"]))

    top = strip_includes((ROOT / "cells/maalowpass.spice").read_text())
    top = rename_subcircuit(top, "maalowpass", "maalowpass_probed")
    top = retarget(top, "xladder", "ladder", "ladder_probed")

    fixture = retarget((ROOT / "benches/fixture.spice").read_text(), "xdut", "maalowpass", "maalowpass_probed")
    return "\n".join([ladder, top, fixture])


def control():
    lines = ["set num_threads=1"]
    for index, code in enumerate(CODES):
        if index:
            lines += [f"alterparam code = {code}", "reset"]
        for node in NODES:
            lines.append(PROBE.format(node=node, code=code, drive=f"xdut.xladder.cmc_drive{node}",
                                      source=f"v.xdut.xladder.vprobe{node}", current=f"i.xdut.xladder.iprobe{node}"))
    return "\n".join(lines)


def run(header, netlist, folder, mode):
    deck = f"""maalowpass common-mode loops of the three nodes
{header}
.include {netlist}
.include {ROOT}/cells/maalowpass.spice
{probed_netlist()}
.include {ROOT}/benches/operating_point.spice
.param code = {CODES[0]}
.param mode = {mode}
.param rload = 10k
.param supply_start = 1
.param ramp = 1u
vsp sp 0 dc 0.9
vsn sn 0 dc 0.9
.control
{control()}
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
