#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# pin_capacitance.py: wiring capacitance on each port of a cell      #
# ------------------------------------------------------------------ #
"""Sum the extracted wiring capacitance that touches each port of the drawn
cells, as written by `signoff extract` into build/extracted/CELL.spice.
Capacitance between two ports is counted on both. Device junctions and gates
are not wiring and are left out."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from maalowpass.ngspice import spice_number  # noqa: E402

CELLS = ("transconductor", "transconductor_input", "capacitor_bank", "integrator", "bias", "buffer")


def ports_and_capacitors(path):
    ports, capacitors = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif re.match(r"^c", words[0], re.IGNORECASE) and len(words) >= 4:
            capacitors.append((words[1], words[2], spice_number(words[3])))
    if ports is None:
        raise SystemExit(f"{path}: no .subckt line")
    return ports, capacitors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    arguments = parser.parse_args()

    print("| Cell | Port | To ground (fF) | To other ports (fF) | Total (fF) |")
    print("|---|---|---|---|---|")
    for cell in arguments.cells:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run signoff extract signoff/maalowpass.toml {cell}")
        ports, capacitors = ports_and_capacitors(path)
        for port in ports:
            if port in ("vdd", "vss"):
                continue
            grounded = sum(value for a, b, value in capacitors
                           if port in (a, b) and {a, b} & {"vss", "vdd", "0"} and a != b)
            coupled = sum(value for a, b, value in capacitors
                          if port in (a, b) and not {a, b} & {"vss", "vdd", "0"} and a != b)
            print(f"| {cell} | {port} | {grounded * 1e15:.1f} | {coupled * 1e15:.1f} | "
                  f"{(grounded + coupled) * 1e15:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
