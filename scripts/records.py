#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# records.py: records of the runs too long for CI                    #
# ------------------------------------------------------------------ #
import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from maalowpass.ngspice import spice_number  # noqa: E402

CONFIG = "signoff/maalowpass.toml"
CROSSINGS_CONFIG = "build/records/crossings.toml"

# ------------------------------------------------------------------ crossings
# Points inside the specification's ranges that no locked corner covers

CROSSINGS = [
    {"name": "ss_cold_low",       "process": "ss", "vdd": 1.7, "temp": 0},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.7, "temp": 85},
    {"name": "ss_low_passives",   "process": "ss", "vdd": 1.7, "temp": 85, "res": "low",  "cap": "low"},
    {"name": "ff_high_passives",  "process": "ff", "vdd": 1.9, "temp": 0,  "res": "high", "cap": "high"},
]

# Shortest bench for each block, in order of run time at tt, with the modes
# it runs in. The transconductor and integrator decks hold the mode pin low.
CROSSING_BENCHES = [
    ("transconductor", ["transconductor"],         [0]),
    ("ac",             ["buffer", "whole filter"], [0, 1]),
    ("startup",        ["bias"],                   [0, 1]),
    ("stability",      ["cmfb"],                   [0, 1]),
    ("trimlaw",        ["capacitor_bank"],         [0, 1]),
    ("integrator",     ["integrator"],             [0]),
]

# Benches with a load row run at its harder end only
HARD_LOAD = "5k"

# ------------------------------------------------------------------ model records
# Benches of the records, added to a copy of the configuration at the locked corners

MODEL_CONFIG = "build/records/model.toml"
MODEL_CORNERS = ["tt", "ss_cold", "ff_hot"]
LOADS = ["5k", "10k"]
SWEEPS = {
    "sweep51":       {"frequency": "10Meg", "points": 51, "step": "20m"},
    "compression40": {"frequency": "40Meg", "points": 11, "step": "90m"},
}

# ------------------------------------------------------------------ ramps

RAMP_CORNERS = ["tt", "ss_cold", "ff_hot"]
RAMPS = {"10n": "10 ns", "1u": "1 us", "1m": "1 ms"}
ROW_RAMP = "1u"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$", re.IGNORECASE)


class SignoffError(Exception):
    pass


# ------------------------------------------------------------------ configuration

def load_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def load_rows(config):
    """Specification rows of a configuration and the files it includes."""
    data = load_toml(config)
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += load_rows(path)
    return rows


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise SignoffError(f"cannot write {value!r} to TOML")


def toml_table(header, table):
    lines = [header]
    width = max((len(key) for key in table), default=0)
    for key, value in table.items():
        lines.append(f"{key.ljust(width)} = {toml_value(value)}")
    return "\n".join(lines) + "\n"


def write_config(path, corners, benches):
    """A copy of the sign-off configuration with its own corners and benches and no rows."""
    source = load_toml(CONFIG)
    limits = load_toml(source["include"])

    parts = [f'kind = {toml_value(limits["kind"])}\nkit  = {toml_value(limits["kit"])}\n']
    if "models" in limits:
        parts.append(toml_table("[models]", limits["models"]))
    for key in ("vars", "library", "spice"):
        if key in source:
            parts.append(toml_table(f"[{key}]", source[key]))
    for cell in source.get("cell", []):
        parts.append(toml_table("[[cell]]", cell))
    for corner in corners:
        parts.append(toml_table("[[corner]]", corner))
    for bench in benches:
        parts.append(toml_table("[[bench]]", bench))

    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(parts))

    try:
        result = subprocess.run(["signoff", "validate", path], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise SignoffError(f"signoff validate: {error}") from error
    if result.returncode != 0:
        raise SignoffError(f"signoff validate {path} failed:\n{result.stdout}{result.stderr}")


def write_crossings_config():
    """The sign-off configuration with the crossings in place of the locked corners."""
    write_config(CROSSINGS_CONFIG, CROSSINGS, load_toml(CONFIG).get("bench", []))


def write_model_config():
    """The sign-off configuration at the locked corners, with the benches of the model records and plots."""
    source = load_toml(CONFIG)
    limits = load_toml(source["include"])
    benches = {bench["name"]: bench for bench in source.get("bench", [])}
    if "model" not in benches or "p1db" not in benches:
        raise SignoffError(f"{CONFIG} needs the benches model and p1db")

    model = benches["model"]
    post = benches["p1db"]["post"].rsplit(" ", 1)[0]
    records = []
    for name, sweep in SWEEPS.items():
        records.append({**model, "name": f"model_{name}", "minutes": 30,
                        "command": f"{model['command']} --sweep {sweep['points']} {sweep['step']} {sweep['frequency']}"})
        # A 51-point sweep of the extracted filter takes about 45 minutes a load.
        records.append({**benches["p1db"], "name": f"p1db_{name}", "minutes": 120,
                        "post": f"{post} {sweep['points']} {spice_number(sweep['frequency']):g}"})
    records.append({**model, "name": "model_noise", "command": f"{model['command']} --noise"})
    # the datasheet's response at codes 0, 12 and 31 in either mode, for make plots
    records.append({"name": "response", "deck": "benches/response.sp"})
    write_config(MODEL_CONFIG, [corner for corner in limits["corner"] if corner["name"] in MODEL_CORNERS], records)


def simulate(config, bench, corner, at, schematic):
    """One signoff sim run, with the figures that signoff printed."""
    command = ["signoff", "sim", config, bench, "--corner", corner]
    if schematic:
        command.append("--schematic")
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    text = " ".join(command)
    print(f"== {text}", flush=True)

    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise SignoffError(f"{text}: {error}") from error
    output = result.stdout + result.stderr
    print(output, end="", flush=True)

    # 0 is a clean run and 1 a failed run or missed row; anything else is signoff's own failure
    if result.returncode not in (0, 1):
        raise SignoffError(f"{text} exited with {result.returncode}:\n{output}")

    prefix = f"{bench} {corner}"
    line = next((line for line in output.splitlines()
                 if line.startswith(prefix + " ") or line.startswith(prefix + ":")), None)
    netlists = next((line for line in output.splitlines() if line.startswith("Not a sign-off")), "")
    run = {"command": text, "line": line or output.strip(), "netlists": netlists, "figures": {}, "failure": None}
    if line is None:
        run["failure"] = "signoff printed no result line"
        return run

    remainder = line.split(": ", 1)[1] if ": " in line else ""
    for item in remainder.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            run["figures"] = {}
            run["failure"] = remainder or line
            break
        low = float(match.group(2))
        high = float(match.group(3)) if match.group(3) else low
        run["figures"][match.group(1)] = (low, high)
    return run


# ------------------------------------------------------------------ judging

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def value_text(span):
    low, high = span
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def verdict(span, row):
    low, high = span
    if low != low or high != high:
        return "missed (nan)"
    if "min" in row and low < row["min"]:
        return "missed"
    if "max" in row and high > row["max"]:
        return "missed"
    return "met"


def row_modes(row):
    """The modes that a row holds in, 0 (50 MHz) unless its at sets the mode."""
    mode = row.get("at", {}).get("mode", 0)
    return set(mode) if isinstance(mode, list) else {mode}


def judge(run, bench, corner, rows, notes=None, mode=0):
    """Table lines of each row that the bench feeds in this mode, and the run's state.

    A row for other corners, or a stretch row, is judged but sets no missed
    state. A row named in notes is only recorded. A missing figure always counts.
    """
    lines = []
    missed = []
    missing = []
    for row in rows:
        owner, _, figure = row["figure"].partition(".")
        if owner != bench or mode not in row_modes(row):
            continue
        remarks = []
        if row.get("corners") and corner not in row["corners"]:
            remarks.append(f"row holds at {', '.join(row['corners'])} only")
        if row.get("stretch"):
            remarks.append("stretch row")
        if notes and row["name"] in notes:
            remarks.append(notes[row["name"]])

        if run["failure"]:
            value, result = "none", "missing (run failed)"
        elif figure not in run["figures"]:
            value, result = "none", "missing (not printed)"
        elif notes and row["name"] in notes:
            value, result = value_text(run["figures"][figure]), "recorded"
        else:
            value = value_text(run["figures"][figure])
            result = verdict(run["figures"][figure], row)

        if result.startswith("missing"):
            missing.append(figure)
        elif result != "met" and not remarks:
            missed.append(row["name"])
        if remarks:
            result += f" ({'; '.join(remarks)})"
        unit = f" {row['unit']}" if row.get("unit") else ""
        shown = value if value == "none" else value + unit
        lines.append(f"| {row['name']} | {figure} | {shown} | {limit_text(row)}{unit} | {result} |")

    if run["failure"]:
        state = "failed"
    elif missing or missed:
        state = " ".join([f"missing {name}" for name in dict.fromkeys(missing)]
                         + [f"missed {name}" for name in missed])
    else:
        state = "met"
    return lines, state


def result_block(title, run, table):
    lines = [title, "", f"    {run['command']}", f"    {run['line']}"]
    if run["netlists"]:
        lines.append(f"    {run['netlists']}")
    lines.append("")
    if run["failure"]:
        lines += [f"The run failed: {run['failure']}", ""]
    if table:
        lines += ["| Row | Figure | Value | Limit | Verdict |", "|---|---|---|---|---|"] + table + [""]
    else:
        lines += ["No row reads a figure of this bench.", ""]
    return lines


# ------------------------------------------------------------------ crossings record

def netlist_statement(schematic):
    if schematic:
        return "with every block simulated from its schematic (signoff sim --schematic)"
    return "on the netlists that the configuration names (a drawn block's extraction, else its schematic)"


def crossings(schematic):
    write_crossings_config()
    source = load_toml(CONFIG)
    rows = load_rows(CONFIG)
    benches = {bench["name"] for bench in source.get("bench", [])}

    loads = {}
    for bench, _, _ in CROSSING_BENCHES:
        if bench not in benches:
            raise SignoffError(f"{CONFIG} has no bench {bench}")
        rated = any("rload" in row.get("at", {}) for row in rows if row["figure"].startswith(bench + "."))
        loads[bench] = {"rload": HARD_LOAD} if rated else {}

    columns = [(bench, mode) for bench, _, modes in CROSSING_BENCHES for mode in modes]
    sections = []
    summary = []
    for number, crossing in enumerate(CROSSINGS, 1):
        name = crossing["name"]
        sections += [f"4.{number} {name}", ""]
        states = []
        for bench, mode in columns:
            at = {**loads[bench], **({"mode": mode} if mode else {})}
            run = simulate(CROSSINGS_CONFIG, bench, name, at, schematic)
            table, state = judge(run, bench, name, rows, mode=mode)
            settings = "".join(f", {key} = {value}" for key, value in at.items())
            sections += result_block(f"{bench}{settings}", run, table)
            states.append(state)
        summary.append(f"| {name} | " + " | ".join(states) + " |")

    crossing_rows = []
    for crossing in CROSSINGS:
        passives = f"res {crossing['res']}, cap {crossing['cap']}" if "res" in crossing else "typical"
        crossing_rows.append(f"| {crossing['name']} | {crossing['process']} | {passives} | "
                             f"{crossing['temp']} | {crossing['vdd']} |")

    bench_rows = []
    for bench, blocks, modes in CROSSING_BENCHES:
        load = f"rload = {HARD_LOAD}" if loads[bench] else "deck default"
        bench_rows.append(f"| {bench} | {', '.join(blocks)} | {load} | {', '.join(map(str, modes))} |")

    names = [f"{bench} mode {mode}" for bench, mode in columns]
    text = [
        "make crossings" + (" SCHEMATIC=1" if schematic else ""),
        "",
        f"Each block's shortest testbench was run once through signoff sim, {netlist_statement(schematic)}, "
        "at the four crossings that the specification's ranges allow and the locked corners (tt, ss_cold, ff_hot) "
        "leave out. "
        f"The configuration {CROSSINGS_CONFIG} is written from {CONFIG} with its library, cells, SPICE options "
        "and benches, and with the crossings in place of the included locked corners. It holds no rows, so "
        "every figure is judged here against the rows of signoff/maalowpass.limits.toml and signoff/maalowpass.toml "
        "that read it. A row that names other corners, or a stretch row, is shown but does not set the bench's state.",
        "",
        "1 Crossings",
        "",
        "The crossings are given in the table below (temperature in C, supply in V).",
        "",
        "| Crossing | Process | Passives | Temp | Vdd |",
        "|---|---|---|---|---|",
        *crossing_rows,
        "",
        "2 Benches",
        "",
        "Each bench below is the shortest that exercises its blocks. A bench with a load row runs at the harder "
        f"end ({HARD_LOAD}), and the others at the deck's own load. Mode 0 is the 50 MHz mode and mode 1 the "
        "25 MHz mode, and a run is judged against the rows of its own mode.",
        "",
        "| Bench | Blocks | Load | Modes |",
        "|---|---|---|---|",
        *bench_rows,
        "",
        "3 Summary",
        "",
        "The state of each run is given in the table below (met, missed, missing or failed).",
        "",
        "| Crossing | " + " | ".join(names) + " |",
        "|---" * (len(names) + 1) + "|",
        *summary,
        "",
        "4 Results",
        "",
        "Each run lists its command, the lines that signoff printed and the rows that its figures feed.",
        "",
        *sections,
    ]
    write_record("records/crossings.txt", text)


# ------------------------------------------------------------------ ramps record

def ramps(schematic):
    rows = load_rows(CONFIG)
    note = {row["name"]: f"the row holds for the {RAMPS[ROW_RAMP]} ramp only"
            for row in rows if row["figure"].startswith("startup.")}

    sections = []
    summary = []
    for number, corner in enumerate(RAMP_CORNERS, 1):
        sections += [f"3.{number} {corner}", ""]
        for ramp in RAMPS:
            run = simulate(CONFIG, "startup", corner, {"ramp": ramp}, schematic)
            table, state = judge(run, "startup", corner, rows, None if ramp == ROW_RAMP else note)
            sections += result_block(f"{RAMPS[ramp]} ramp", run, table)
            settle = run["figures"].get("settle_us")
            current = run["figures"].get("ramp_ua")
            settle_text = value_text(settle) if settle else ("failed" if run["failure"] else "missing")
            current_text = value_text(current) if current else ("failed" if run["failure"] else "missing")
            if ramp != ROW_RAMP and state == "met":
                state = "recorded"
            summary.append(f"| {corner} | {RAMPS[ramp]} | {settle_text} | {current_text} | {state} |")

    text = [
        "make ramps" + (" SCHEMATIC=1" if schematic else ""),
        "",
        f"The bias start-up testbench (startup) was run through signoff sim, {netlist_statement(schematic)}, "
        f"at the three locked corners, with supply ramps of 10 ns and 1 ms, and with the {RAMPS[ROW_RAMP]} ramp of the sign-off row for "
        f"reference. The ramp is the deck's parameter ramp, set with --at, and the ramp run stops 19 us after "
        "the ramp ends. settle_us is printed only when the forced run started and the ramp run ended above 90 % "
        f"of the forced-start tail current. The bias_startup row (at most 5 us) holds for the {RAMPS[ROW_RAMP]} ramp "
        "only, so the other ramps are recorded as measured.",
        "",
        "1 Runs",
        "",
        "Each corner was run with the commands below.",
        "",
        *[f"    signoff sim {CONFIG} startup --corner CORNER{' --schematic' if schematic else ''} --at ramp={ramp}"
          for ramp in RAMPS],
        "",
        "2 Summary",
        "",
        "The settling time and the final tail current of each ramp run are given in the table below.",
        "",
        "| Corner | Ramp | settle_us | ramp_ua | State |",
        "|---|---|---|---|---|",
        *summary,
        "",
        "3 Results",
        "",
        *sections,
    ]
    write_record("records/ramps.txt", text)


# ------------------------------------------------------------------ swept-drive records

def run_log(config, bench, name):
    """A log of the one run that signoff sim left for a bench."""
    folder = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir())
    if len(runs) != 1:
        raise SignoffError(f"expected one run folder under {folder.relative_to(ROOT)}, found {len(runs)}")
    path = runs[0] / name
    if not path.is_file():
        raise SignoffError(f"no {path.relative_to(ROOT)}")
    return path.read_text(), path.relative_to(ROOT)


def model_sweeps(text, where):
    """The model command's sweep lines, split by load."""
    sections = {}
    load = None
    for line in text.splitlines():
        if title := re.match(r"^sweep: rload (\S+)$", line):
            load = title.group(1)
            sections[load] = []
        elif line.startswith("sweep: "):
            if load is None:
                raise SignoffError(f"{where}: a sweep line before its load")
            sections[load].append(line)
    if sorted(sections) != sorted(LOADS) or not all(sections.values()):
        raise SignoffError(f"{where}: expected sweeps at {', '.join(LOADS)}")
    return sections


def sweep_runs(record, schematic):
    """Each run of a swept-drive record: transistors at tt at both loads, then the model at every corner."""
    sweep = SWEEPS[record]
    write_model_config()
    runs = []
    for load in LOADS:
        at = {"rload": load, "frequency": sweep["frequency"], "points": sweep["points"], "drive_step": sweep["step"]}
        run = simulate(MODEL_CONFIG, f"p1db_{record}", "tt", at, schematic)
        lines, source = [], None
        if not run["failure"]:
            try:
                text, source = run_log(MODEL_CONFIG, f"p1db_{record}", "post.log")
                lines = [line for line in text.splitlines() if line.startswith("sweep: ")]
            except SignoffError as error:
                run["failure"] = str(error)
        runs.append({"label": f"transistors, tt, rload {load}", "run": run, "lines": lines, "log": source,
                     "p1db": run["figures"].get("p1db_mv")})

    for corner in MODEL_CORNERS:
        run = simulate(MODEL_CONFIG, f"model_{record}", corner, {}, schematic)
        sections, source = {}, None
        if not run["failure"]:
            try:
                text, source = run_log(MODEL_CONFIG, f"model_{record}", "command.log")
                sections = model_sweeps(text, source)
            except SignoffError as error:
                run["failure"] = str(error)
        for load in LOADS:
            runs.append({"label": f"model, {corner}, rload {load}", "run": run, "lines": sections.get(load, []),
                         "log": source, "p1db": run["figures"].get(f"p1db_rload_{load}_mv")})
    return runs


def sweep_record(record, schematic):
    sweep = SWEEPS[record]
    runs = sweep_runs(record, schematic)
    rows = load_rows(CONFIG)
    p1db_row = next(row for row in rows if row["name"] == "p1db")

    summary = []
    sections = []
    for number, entry in enumerate(runs, 1):
        run = entry["run"]
        if run["failure"]:
            value, state = "none", "failed"
        elif entry["p1db"] is None:
            value, state = "none", "missing"
        else:
            value = value_text(entry["p1db"])
            state = "recorded"
            if record == "sweep51" and entry["label"].startswith("transistors"):
                state = verdict(entry["p1db"], p1db_row) + f" (the p1db row, at least {p1db_row['min']:g} mV)"
        summary.append(f"| {entry['label']} | {len(entry['lines'])} | {value} | {state} |")

        sections += [f"3.{number} {entry['label']}", "", f"    {run['command']}", f"    {run['line']}"]
        if run["netlists"]:
            sections.append(f"    {run['netlists']}")
        if entry["log"]:
            sections.append(f"    sweep lines from {entry['log']}")
        sections.append("")
        if run["failure"]:
            sections += [f"The run failed: {run['failure']}", ""]
        if entry["lines"]:
            sections += entry["lines"] + [""]

    frequency = f"{spice_number(sweep['frequency']) / 1e6:g} MHz"
    text = [
        f"make {record}" + (" SCHEMATIC=1" if schematic else ""),
        "",
        f"The swept drive at {frequency} with {sweep['points']} points of {spice_number(sweep['step']) * 1e3:g} mV peak differential "
        "each, at trim code 12, on the transistor filter at tt at both load ends and on the Verilog-A model at "
        "the three locked corners. Each point is one transient whose fundamental is taken by FFT. The transistor "
        f"runs use the p1db testbench through signoff sim, {netlist_statement(schematic)}. The model runs use "
        "the model testbench, which takes the parameters from block runs on the same netlists at the corner and "
        f"then sweeps the model at both loads. The configuration {MODEL_CONFIG} is written from {CONFIG} with "
        "its library, cells and SPICE options, the locked corners and the benches of the records, and holds no rows.",
        "",
        "1 Runs",
        "",
        "Each run was made with the commands below.",
        "",
        *[f"    signoff sim {MODEL_CONFIG} p1db_{record} --corner tt{' --schematic' if schematic else ''} "
          f"--at rload={load} --at frequency={sweep['frequency']} --at points={sweep['points']} "
          f"--at drive_step={sweep['step']}" for load in LOADS],
        *[f"    signoff sim {MODEL_CONFIG} model_{record} --corner {corner}{' --schematic' if schematic else ''}"
          for corner in MODEL_CORNERS],
        "",
        "2 Summary",
        "",
        "The input 1 dB compression point of each run is given in the table below (mV peak differential).",
        "",
        "| Run | Points | P1dB | State |",
        "|---|---|---|---|",
        *summary,
        "",
        "3 Results",
        "",
        "Each run lists its command, the line that signoff printed and its gain against drive.",
        "",
        *sections,
    ]
    write_record(f"records/{record}.txt", text)


def write_record(path, lines):
    target = ROOT / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines).rstrip() + "\n")
    print(f"== wrote {path}")


# ------------------------------------------------------------------ main

def main():
    parser = argparse.ArgumentParser(description="Write one of the records.")
    parser.add_argument("record", choices=["crossings", "ramps", "sweep51", "compression40"])
    parser.add_argument("--schematic", action="store_true",
                        help="simulate every block from its schematic, drawn or not")
    arguments = parser.parse_args()

    os.chdir(ROOT)
    try:
        if arguments.record in SWEEPS:
            sweep_record(arguments.record, arguments.schematic)
        else:
            {"crossings": crossings, "ramps": ramps}[arguments.record](arguments.schematic)
    except SignoffError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
