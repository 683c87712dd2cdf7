#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# pin_capacitance.py: wiring capacitance on each port of a cell      #
# ------------------------------------------------------------------ #
"""Sum the extracted wiring capacitance that touches each port of the drawn
cells, as written by `signoff extract` into build/extracted/CELL.spice.
Capacitance between two ports is counted on both. Device junctions and gates
are not wiring and are left out.

--routes prints the drawn top's routes instead: each net's capacitance in the
top's flat extraction less its leaves' own wiring on that net, a side, with a
capacitor to the other side of a pair counted twice."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from maalowpass.model import capacitors, routes, subcircuits  # noqa: E402

CELLS = ("transconductor", "transconductor_input", "capacitor_bank", "integrator", "bias", "buffer")

# nets of the top in the ladder's naming or the top's (top.), with the other side of each pair
ROUTES = {"node 1": ("n1p", "n1n"), "node 2": ("n2p", "n2n"), "node 3": ("outp", "outn"),
          "cmc1": ("cmc1", None), "cmc2": ("cmc2", None), "cmc3": ("cmc3", None),
          "vbn": ("vbn", None), "vbp": ("vbp", None), "vbn_b": ("vbn_b", None), "vbp_b": ("vbp_b", None),
          "vbs": ("top.vbs", None), "vcm": ("vcm", None),
          "inputs": ("top.inp", "top.inn"), "outputs": ("top.outp", "top.outn")}


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run signoff extract signoff/maalowpass.toml {cell}")
    return path


def print_routes():
    netlist = "".join(extracted(cell).read_text() for cell in (*CELLS, "maalowpass"))
    sides = []
    for net, partner in ROUTES.values():
        sides += [(net, partner), (partner, net)] if partner else [(net, None)]
    found = routes(netlist, sides)
    if found is None:
        raise SystemExit("build/extracted/maalowpass.spice is not a flat extraction")
    values = iter(found)
    print("| Net | Route, p side or net (fF) | Route, n side (fF) |")
    print("|---|---|---|")
    for name, (_, partner) in ROUTES.items():
        first = next(values)
        other = f"{next(values) * 1e15:.1f}" if partner else ""
        print(f"| {name} | {first * 1e15:.1f} | {other} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--routes", action="store_true", help="the drawn top's routes, net by net")
    arguments = parser.parse_args()
    if arguments.routes:
        print_routes()
        return 0

    print("| Cell | Port | To ground (fF) | To other ports (fF) | Total (fF) |")
    print("|---|---|---|---|---|")
    for cell in arguments.cells:
        path = extracted(cell)
        found = subcircuits(path.read_text())
        if cell not in found:
            raise SystemExit(f"{path}: no subcircuit {cell}")
        ports, lines = found[cell]
        wiring = capacitors(lines)
        for port in ports:
            if port in ("vdd", "vss"):
                continue
            grounded = sum(value for a, b, value in wiring
                           if port in (a, b) and {a, b} & {"vss", "vdd", "0"} and a != b)
            coupled = sum(value for a, b, value in wiring
                          if port in (a, b) and not {a, b} & {"vss", "vdd", "0"} and a != b)
            print(f"| {cell} | {port} | {grounded * 1e15:.1f} | {coupled * 1e15:.1f} | "
                  f"{(grounded + coupled) * 1e15:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
