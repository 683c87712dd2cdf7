#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# stability.py: common-mode loop margin of each ladder node          #
# ------------------------------------------------------------------ #
"""Phase margin of each node's CM loop in the whole filter, at codes 0 and 31,
in the mode that the row sets (50 MHz unless set).

For node k, copies of the ladder and the filter are made in the run folder,
in which the cmc_out port of node k's integrator reaches the node's cmc net
through a Tian probe. The integrator itself comes from the sign-off netlist,
so the loop is measured on the extracted layout once it is drawn.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from maalowpass import ngspice  # noqa: E402

# Tian's formula from a voltage-injection and a current-injection run.
CONTROL = """set num_threads=1
foreach code 0 31
  alterparam code = $code
  alterparam probe_v = 1
  alterparam probe_i = 0
  reset
  ac dec 40 1e4 3e9
  set first = $curplot
  let vx1 = v({drive})
  let ix1 = i({source})
  alterparam probe_v = 0
  alterparam probe_i = 1
  reset
  ac dec 40 1e4 3e9
  let ix2 = i({source})
  let vx2 = v({drive})
  let loop = -1/(1-1/(2*({{$first}}.ix1*vx2-{{$first}}.vx1*ix2)+{{$first}}.vx1+ix2))
  let loopdb = db(loop)
  let loopphase = 180/pi*cph(loop)
  meas ac crossover when loopdb=0 fall=1
  meas ac phase find loopphase when loopdb=0 fall=1
  let phase_margin_deg = 180 + phase
  echo "node {node} code $code crossover $&crossover Hz"
  echo "phase_margin_deg = $&phase_margin_deg"
  destroy all
end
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


def probed_netlist(node):
    """Copies of the ladder and the filter with node k's loop broken between cmc_out and cmc."""
    ladder = strip_includes((ROOT / "cells/ladder.spice").read_text())
    ladder = rename_subcircuit(ladder, "ladder", "ladder_probed")
    ladder, count = re.subn(rf"^(xnode{node}(?:\s+\S+){{4}}\s+)cmc{node}(\s+cmc{node}\s.*\sintegrator\s*)$",
                            r"\1cmc_drive\2", ladder, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"integrator xnode{node} with cmc_out on cmc{node} not found exactly once in the ladder")
    ladder = ladder.replace(
        ".ends ladder_probed",
        f"vprobe cmc_drive cmc{node} dc 0 ac {{probe_v}}\niprobe 0 cmc_drive dc 0 ac {{probe_i}}\n.ends ladder_probed")

    top = strip_includes((ROOT / "cells/maalowpass.spice").read_text())
    top = rename_subcircuit(top, "maalowpass", "maalowpass_probed")
    top = retarget(top, "xladder", "ladder", "ladder_probed")

    fixture = retarget((ROOT / "benches/fixture.spice").read_text(), "xdut", "maalowpass", "maalowpass_probed")
    return "\n".join([ladder, top, fixture])


def run(node, header, netlist, folder, mode):
    drive = "xdut.xladder.cmc_drive"
    source = "v.xdut.xladder.vprobe"
    deck = f"""maalowpass common-mode loop of node {node}
{header}
.include {netlist}
.include {ROOT}/cells/maalowpass.spice
{probed_netlist(node)}
.include {ROOT}/benches/operating_point.spice
.param code = 0
.param mode = {mode}
.param rload = 10k
.param supply_start = 1
.param ramp = 1u
.param probe_v = 0
.param probe_i = 0
vsp sp 0 dc 0.9
vsn sn 0 dc 0.9
.control
{CONTROL.format(drive=drive, source=source, node=node)}
.endc
.end
"""
    output = ngspice.run(folder, deck)
    margins = re.findall(r"^phase_margin_deg = (\S+)$", output, flags=re.MULTILINE)
    if len(margins) != 2:
        raise BenchError(f"node {node}: {len(margins)} margins instead of 2, see {folder}/run.log")
    for line in re.findall(r"^node \d code .*$", output, flags=re.MULTILINE):
        print(line)
    return [float(margin) for margin in margins]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        mode = ngspice.mode_setting()
        margins = [margin for node in (1, 2, 3) for margin in run(node, header, netlist, folder / f"node{node}", mode)]
    except (BenchError, ngspice.SimulationError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for margin in margins:
        print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
