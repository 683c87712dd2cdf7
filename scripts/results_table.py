#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# results_table.py: results tables from a sign-off run's values      #
# ------------------------------------------------------------------ #
"""Print the results tables of the datasheet and the README from a run.

    results_table.py [VALUES.csv] [--readme N]

VALUES.csv is the values file that `signoff run signoff/maalowpass.toml`
leaves, build/signoff/maalowpass/spec/values.csv by default. For each row of
the configuration and its included limits, the worst value is the one with
the least margin to its limit, relative to the limit. The datasheet's tables
of section 4 are printed as RST, one for the 50 MHz mode and one for the
25 MHz mode; with --readme N, the N rows of least margin of each mode are
printed as the README's Markdown table instead. A row with no value is
printed as not measured, never left out.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/maalowpass.toml"
VALUES = ROOT / "build/signoff/maalowpass/spec/values.csv"

# What each testbench simulates. The top and every leaf block of the filter
# are drawn, and signoff's netlist column names only whether any block is
# still schematic.
WHOLE_FILTER = "filter: drawn top extracted, routes included"
SOURCE = {
    "trim": WHOLE_FILTER, "trimlaw": WHOLE_FILTER, "ac": WHOLE_FILTER, "p1db": WHOLE_FILTER,
    "function": WHOLE_FILTER, "mode": WHOLE_FILTER, "stability": WHOLE_FILTER, "hd3": WHOLE_FILTER,
    "offset": WHOLE_FILTER,
    "model": "Verilog-A model against the filter, its parameters from extracted blocks",
    "integrator": "extracted integrator and neighbouring cells, extracted bias",
    "transconductor": "extracted transconductor and bias",
    "startup": "extracted bias",
}


def load_rows():
    config = tomllib.loads(CONFIG.read_text())
    rows = []
    for include in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return rows + config.get("spec", [])


def mode_of(row):
    mode = row.get("at", {}).get("mode", 0)
    return "both" if isinstance(mode, list) else int(mode)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def margin(row, value):
    """Distance to the nearer limit, relative to that limit (negative when missed)."""
    margins = []
    if "min" in row:
        margins.append((value - row["min"]) / max(abs(row["min"]), 1e-12))
    if "max" in row:
        margins.append((row["max"] - value) / max(abs(row["max"]), 1e-12))
    return min(margins)


def worst(rows, values):
    table = []
    for row in rows:
        entries = values.get(row["name"], [])
        if not entries:
            table.append({"row": row, "value": None, "where": "", "netlist": "", "margin": -1e9})
            continue
        value, where, netlist = min(entries, key=lambda entry: margin(row, entry[0]))
        table.append({"row": row, "value": value, "where": where, "netlist": netlist,
                      "margin": margin(row, value)})
    return table


def load_values(path):
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                number = float(entry["value"])
            except ValueError:
                sys.exit(f"results_table: unparsed value {entry['value']!r} of row {entry['row']}")
            values.setdefault(entry["row"], []).append((number, entry["where"], entry["netlist"]))
    return values


def value_text(entry):
    if entry["value"] is None:
        return "not measured"
    text = f"{entry['value']:.4g}"
    if entry["margin"] < 0:
        text += ", missed"
    return text


def source(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCE:
        sys.exit(f"results_table: no source is known for the testbench {bench} of row {row['name']}")
    if row["name"].startswith("model_range"):
        return "Verilog-A model, parameters from block runs of the extracted blocks"
    return SOURCE[bench]


def label(row):
    text = row.get("about", row["name"])
    text = text.removeprefix("25 MHz mode: ")
    if row.get("stretch"):
        text += " (stretch)"
    return f"{text} [{row['name']}]"


def rst_table(entries):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40 14 12 16 18", "",
             "   * - Row", "     - Limit", "     - Worst value", "     - Where", "     - Simulated"]
    for entry in entries:
        lines += [f"   * - {label(entry['row'])}", f"     - {limit_text(entry['row'])}",
                  f"     - {value_text(entry)}", f"     - {entry['where']}", f"     - {source(entry['row'])}"]
    return "\n".join(lines)


def markdown_table(entries):
    lines = ["| Mode | Row | Limit | Worst value | Where | Simulated |", "|---|---|---|---|---|---|"]
    for mode, entry in entries:
        lines.append(f"| {mode} | {label(entry['row'])} | {limit_text(entry['row'])} | {value_text(entry)} "
                     f"| {entry['where']} | {source(entry['row'])} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", nargs="?", default=VALUES, type=Path)
    parser.add_argument("--readme", type=int, metavar="N")
    arguments = parser.parse_args()
    table = worst(load_rows(), load_values(arguments.values))
    fast = [entry for entry in table if mode_of(entry["row"]) in (0, "both")]
    slow = [entry for entry in table if mode_of(entry["row"]) in (1, "both")]
    if arguments.readme:
        binding = []
        for mode, entries in (("50 MHz", fast), ("25 MHz", slow)):
            judged = [entry for entry in entries if not entry["row"].get("stretch")]
            binding += [(mode, entry) for entry in sorted(judged, key=lambda entry: entry["margin"])[:arguments.readme]]
        print(markdown_table(binding))
        return 0
    print("4.1 The 50 MHz mode\n-------------------\n")
    print(rst_table(fast))
    print("\n4.2 The 25 MHz mode\n-------------------\n")
    print(rst_table(slow))
    return 0


if __name__ == "__main__":
    sys.exit(main())
