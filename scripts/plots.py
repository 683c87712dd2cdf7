#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# plots.py: datasheet plots from named runs                          #
# ------------------------------------------------------------------ #
import argparse
import functools
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.image
import matplotlib.ticker
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import records  # noqa: E402

OUT = ROOT / "doc/plots"
SIGNOFF = ROOT / "build/signoff"

CONFIG        = "signoff/maalowpass.toml"
MODEL_CONFIG  = "build/records/model.toml"
SWEEP_RECORD  = "records/sweep51.txt"
DRAWN         = ["transconductor", "capacitor_bank", "integrator", "bias", "buffer", "maalowpass"]
RENDER        = "scripts/render_layout.py"

CODES         = [0, 12, 31]
NOISE_CODE    = 12
TRIM_CORNERS  = ["tt", "ss_cold", "ff_hot"]
TRIM_STEPS    = 31
TRIM_ROWS_MHZ = [62.5, 37.5]
TARGET_MHZ    = 50.0
FC_TOLERANCE  = 0.01

FIGURE_SIZE   = (8.0, 5.0)
DPI           = 100
FOOTER_PX     = 35

plt.rcParams.update({"font.size": 10, "axes.titlesize": 11, "legend.fontsize": 8})


class PlotError(Exception):
    pass


# ------------------------------------------------------------------ runs

def netlists(output):
    """Where signoff says the transistor netlists came from."""
    match = re.search(r"^Not a sign-off\. (.+?); runs in ", output, re.MULTILINE)
    if not match:
        raise PlotError("signoff printed no line naming its netlists")
    text = match.group(1)
    if text == "Extracted netlists":
        return "extracted layout"
    if text == "Configured netlists":
        return "every leaf extracted"
    names = text.removeprefix("Schematic of ").split(", ")
    if "integrator" in names:
        return "schematic"
    if " more" in names[-1]:
        return text.lower()
    return "drawn blocks extracted, " + text.lower()


def simulate(config, bench, corner):
    """One signoff sim run from the project root, with its command and netlists."""
    try:
        run = records.simulate(config, bench, corner, {}, False)
    except records.SignoffError as error:
        raise PlotError(str(error)) from error
    if run["failure"]:
        raise PlotError(f"{run['command']} failed: {run['failure']}")
    return run["command"], netlists(run["netlists"])


# ------------------------------------------------------------------ files

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not finite")
    return value


def read_columns(path, names, marked=True):
    """The named columns of a whitespace-separated file with a header line,
    marked by '#' unless marked is false (ngspice's wrdata with wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    lines = path.read_text().splitlines()
    if not lines or (marked and not lines[0].startswith("#")):
        raise PlotError(f"{path}: the first line must be a '#' header naming the columns")
    header = lines[0].lstrip("#").split()
    if missing := [name for name in names if name not in header]:
        raise PlotError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")

    rows = []
    for index, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise PlotError(f"{path}:{index}: {len(words)} values, the header names {len(header)}")
        rows.append([number(word, f"{path}:{index}") for word in words])
    if not rows:
        raise PlotError(f"{path}: no data")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ------------------------------------------------------------------ figures

def figure():
    return plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)


def save(fig, name, footer):
    fig.text(0.01, 0.012, f"make plots: {footer}", fontsize=7, color="grey")
    fig.savefig(OUT / name, dpi=DPI)
    plt.close(fig)
    print(f"wrote {relative(OUT / name)}")


def finish(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", color="0.9")
    axes.legend(loc="best")
    axes.figure.tight_layout(rect=(0, FOOTER_PX / (FIGURE_SIZE[1] * DPI), 1, 1))


# ------------------------------------------------------------------ response

def response():
    command, source = simulate(CONFIG, "model", "tt")
    folder = SIGNOFF / "maalowpass.sim.model/spec/model/tt"
    columns = ["frequency_hz"] + [f"gain_db_code{code}" for code in CODES]
    transistor = read_columns(folder / "response_transistor.data", columns)
    model = read_columns(folder / "response_model.data", columns)

    fig, axes = figure()
    for index, code in enumerate(CODES):
        colour = f"C{index}"
        axes.semilogx(transistor["frequency_hz"], transistor[f"gain_db_code{code}"], color=colour,
                      label=f"code {code}, transistors")
        axes.semilogx(model["frequency_hz"], model[f"gain_db_code{code}"], color=colour, linestyle="--",
                      label=f"code {code}, model")
    axes.set_xlim(1e6, 200e6)
    finish(axes, "Frequency (Hz)", "Gain (dB)", "Response at tt")
    save(fig, "response.png", f"{command} (transistors: {source}; dashed: Verilog-A model)")
    return [command, f"read {relative(folder / 'response_transistor.data')}",
            f"read {relative(folder / 'response_model.data')}"]


# ------------------------------------------------------------------ response in both modes

def model_config():
    """Write the records' configuration, which the model and response runs name."""
    try:
        records.write_model_config()
    except records.SignoffError as error:
        raise PlotError(str(error)) from error


def response_run(axes, mode, schematic):
    """One run of the response testbench at tt, drawn at codes 0, 12 and 31; returns its lines and source."""
    try:
        run = records.simulate(MODEL_CONFIG, "response", "tt", {"mode": mode}, schematic)
    except records.SignoffError as error:
        raise PlotError(str(error)) from error
    if run["failure"]:
        raise PlotError(f"{run['command']} failed: {run['failure']}")
    lines = [run["command"]]
    # every run empties the bench folder, so it holds this run's folder alone
    runs = [path for path in (SIGNOFF / "model.sim.response/spec/response").iterdir() if path.is_dir()]
    if len(runs) != 1:
        raise PlotError(f"expected one run folder of the response testbench, found {len(runs)}")
    for index, code in enumerate(CODES):
        data = runs[0] / f"response_code{code}"
        table = read_columns(data, ["frequency", "gain_db"], marked=False)
        frequency, gain = table["frequency"], table["gain_db"]
        axes.semilogx(frequency, gain, color=f"C{index}", label=f"code {code}")
        lines.append(f"read {relative(data)}")
    axes.axhline(-3.0103 + gain[0], color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(1e6, 200e6)
    axes.set_ylim(-40, 3)
    return lines, netlists(run["netlists"])


def response_modes():
    model_config()
    fig, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI, sharey=True)
    lines, sources = [], set()
    for axes, mode in zip(panels, (0, 1)):
        run_lines, source = response_run(axes, mode, False)
        lines += run_lines
        sources.add(source)
        finish(axes, "Frequency (Hz)", "Gain (dB)", f"{TARGET_MHZ / (1 + mode):g} MHz mode, tt")
    save(fig, "response_modes.png", f"signoff sim {MODEL_CONFIG} response --corner tt --at mode=M, "
         f"for M in 0, 1 (transistors: {', '.join(sorted(sources))})")
    return lines


def response_extracted():
    model_config()
    fig, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI, sharey=True)
    lines = []
    for axes, schematic in zip(panels, (True, False)):
        run_lines, source = response_run(axes, 0, schematic)
        lines += run_lines
        finish(axes, "Frequency (Hz)", "Gain (dB)", f"{'schematic' if schematic else 'drawn top'}, 50 MHz mode, tt")
    save(fig, "response_extracted.png", f"signoff sim {MODEL_CONFIG} response --corner tt --at mode=0, "
         "with --schematic (left) and without (right, the drawn top extracted)")
    return lines


# ------------------------------------------------------------------ trim law

def read_trim_log(path):
    """Cutoff in MHz at every trim code from the trimlaw log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    figures = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"(fc_code0_mhz|step_pct|fc_code31_mhz)\b(.*)$", line)
        if not match:
            continue
        value = re.fullmatch(r"\s*=\s*(\S+)\s*", match.group(2))
        if not value:
            raise PlotError(f"{path}:{index}: cannot read {line!r}")
        figures.append((match.group(1), number(value.group(1), f"{path}:{index}")))

    names = [name for name, _ in figures]
    expected = ["fc_code0_mhz"] + ["step_pct"] * TRIM_STEPS + ["fc_code31_mhz"]
    if names != expected:
        raise PlotError(f"{path}: expected fc_code0_mhz, {TRIM_STEPS} step_pct and fc_code31_mhz in order, "
                        f"found {names.count('fc_code0_mhz')}, {names.count('step_pct')} and "
                        f"{names.count('fc_code31_mhz')}")

    cutoff = [figures[0][1]]
    for _, step in figures[1:-1]:
        cutoff.append(cutoff[-1] * (1 - step / 100))
    if abs(cutoff[-1] - figures[-1][1]) > FC_TOLERANCE:
        raise PlotError(f"{path}: the steps give {cutoff[-1]:.4f} MHz at code 31, "
                        f"the log {figures[-1][1]:.4f} MHz")
    return np.array(cutoff)


def trim_law():
    # Both modes run at every corner, in folders named by corner and mode.
    modes = {0: ("", TARGET_MHZ), 1: ("_mode_1", TARGET_MHZ / 2)}
    cutoffs = {}
    lines = []
    sources = set()
    for corner in TRIM_CORNERS:
        # every run empties the bench folder, so each log is read before the next run
        command, source = simulate(CONFIG, "trimlaw", corner)
        sources.add(source)
        lines.append(command)
        for mode, (suffix, _) in modes.items():
            log = SIGNOFF / f"maalowpass.sim.trimlaw/spec/trimlaw/{corner}{suffix}/run.log"
            cutoffs[corner, mode] = read_trim_log(log)
            lines.append(f"read {relative(log)}")

    codes = np.arange(TRIM_STEPS + 1)
    fig, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    for axes, (mode, (_, target)) in zip(panels, modes.items()):
        scale = target / TARGET_MHZ
        for corner in TRIM_CORNERS:
            axes.plot(codes, cutoffs[corner, mode], marker=".", markersize=3, label=corner)
        for limit in TRIM_ROWS_MHZ:
            axes.axhline(limit * scale, color="black", linestyle=":", linewidth=1)
        axes.axhline(target, color="grey", linestyle="-.", linewidth=1, label=f"{target:g} MHz target")
        axes.plot([], [], color="black", linestyle=":", linewidth=1,
                  label=f"rows at tt ({', '.join(f'{limit * scale:g}' for limit in TRIM_ROWS_MHZ)} MHz)")
        axes.set_xlim(0, TRIM_STEPS)
        finish(axes, "Trim code", "Cutoff (MHz)", f"{target:g} MHz mode")
    save(fig, "trim_law.png", f"signoff sim {CONFIG} trimlaw --corner C, for C in "
         f"{', '.join(TRIM_CORNERS)} in turn, both modes ({', '.join(sorted(sources))})")
    return lines


# ------------------------------------------------------------------ noise

def noise():
    model_config()
    command, source = simulate(MODEL_CONFIG, "model_noise", "tt")
    folder = SIGNOFF / "model.sim.model_noise/spec/model_noise/tt"
    columns = ["frequency_hz", "density_v_per_rthz"]
    transistor = read_columns(folder / "noise_transistor.data", columns)
    model = read_columns(folder / "noise_model.data", columns)
    for name, table in [("noise_transistor.data", transistor), ("noise_model.data", model)]:
        if (table["frequency_hz"] <= 0).any() or (table["density_v_per_rthz"] <= 0).any():
            raise PlotError(f"{relative(folder / name)}: a frequency or density is not positive")

    fig, axes = figure()
    axes.loglog(transistor["frequency_hz"], transistor["density_v_per_rthz"] * 1e9, color="C0",
                label="transistors")
    axes.loglog(model["frequency_hz"], model["density_v_per_rthz"] * 1e9, color="C0", linestyle="--",
                label="model")
    axes.set_xlim(100e3, 100e6)
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    finish(axes, "Frequency (Hz)", "Output noise (nV/\u221aHz)",
           f"Differential output noise at tt, code {NOISE_CODE}")
    save(fig, "noise.png", f"{command} (transistors: {source}; dashed: Verilog-A model)")
    return [command, f"read {relative(folder / 'noise_transistor.data')}",
            f"read {relative(folder / 'noise_model.data')}"]


# ------------------------------------------------------------------ gain against drive

def read_sweeps(path):
    """Command line of the record and its sweeps as {label: [(drive_mv, gain_db)]}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise PlotError(f"{path}: the first line must be the command that wrote the record")

    sections = {}
    label = None
    for index, line in enumerate(lines, 1):
        if title := re.match(r"^\d+\.\d+ (.+)$", line):
            label = title.group(1)
            continue
        if not line.startswith("sweep:"):
            continue
        point = re.match(r"^sweep: drive\s+(\S+) mV\s+gain\s+(\S+) dB$", line)
        if not point:
            raise PlotError(f"{path}:{index}: cannot read {line!r}")
        if label is None:
            raise PlotError(f"{path}:{index}: a sweep line before any section title")
        where = f"{path}:{index}"
        sections.setdefault(label, []).append((number(point.group(1), where), number(point.group(2), where)))
    if not sections:
        raise PlotError(f"{path}: no sweep lines")
    return lines[0].strip(), sections


def gain_vs_drive():
    command, sections = read_sweeps(ROOT / SWEEP_RECORD)

    conditions = {}
    fig, axes = figure()
    for label, points in sections.items():
        kind, _, condition = label.partition(",")
        if kind not in ("transistors", "model"):
            raise PlotError(f"{SWEEP_RECORD}: section {label!r} is neither transistors nor model")
        colour = conditions.setdefault(condition.strip(), f"C{len(conditions)}")
        drive, gain = np.array(points).T
        axes.plot(drive, gain - gain[0], color=colour, linestyle="--" if kind == "model" else "-",
                  marker=".", label=label)
    axes.axhline(-1, color="black", linestyle=":", linewidth=1, label="-1 dB")
    finish(axes, "Peak differential drive (mV)", "Fundamental gain change (dB)", "Gain against drive")

    source = "schematic" if "SCHEMATIC=1" in command.split() else "every leaf extracted"
    save(fig, "gain_vs_drive.png", f"read {SWEEP_RECORD}, written by '{command}', not re-run "
         f"(transistors: {source}; dashed: Verilog-A model)")
    return [f"read {SWEEP_RECORD} (written by '{command}', not re-run)"]


# ------------------------------------------------------------------ layout

def layout(cell):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    gds = f"build/layout/{cell}.gds"
    if not (ROOT / gds).is_file():
        raise PlotError(f"no file {gds}; run make layout")

    width, height = int(FIGURE_SIZE[0] * DPI), int(FIGURE_SIZE[1] * DPI) - FOOTER_PX
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "layout.png"
        command = [python, RENDER, gds, str(image), "--width", str(width), "--height", str(height)]
        text = " ".join([python, RENDER, gds, "PNG", "--width", str(width), "--height", str(height)])
        print(f"== {text}", flush=True)
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise PlotError(f"{text}: {error}") from error
        print(result.stdout + result.stderr, end="", flush=True)
        if result.returncode != 0 or not image.is_file():
            raise PlotError(f"{text} exited with {result.returncode}")
        pixels = matplotlib.image.imread(image)

    facts = dict(re.findall(r"^(\w+)\s*=\s*(.+?)\s*$", result.stdout, re.MULTILINE))
    if missing := [key for key in ("cell", "width_um", "height_um", "colours", "klayout") if key not in facts]:
        raise PlotError(f"{RENDER} printed no {', '.join(missing)}")
    size = f"{number(facts['width_um'], RENDER):.1f} um x {number(facts['height_um'], RENDER):.1f} um"
    colours = "sky130A colours" if facts["colours"] != "plain" else "KLayout default colours"

    # figimage places the render pixel for pixel, above the footer
    fig = plt.figure(figsize=FIGURE_SIZE, dpi=DPI)
    fig.figimage(pixels, xo=0, yo=FOOTER_PX)
    save(fig, f"layout_{cell}.png", f"{RENDER} {gds}, KLayout {facts['klayout']}, {colours} "
         f"(drawn layout, cell {facts['cell']} {size})")
    return [text, f"cell {facts['cell']}, {size}, {colours}"]


# ------------------------------------------------------------------ run list

PLOTS = {
    "response":      response,
    "response_modes": response_modes,
    "response_extracted": response_extracted,
    "trim_law":      trim_law,
    "noise":         noise,
    "gain_vs_drive": gain_vs_drive,
    **{f"layout_{cell}": functools.partial(layout, cell) for cell in DRAWN},
}

HEADER = "Written by scripts/plots.py (make plots). Each plot in doc/plots with the runs or record it came from."


def write_runs(done):
    """Update runs.txt, keeping the entries of the plots not redone."""
    path = OUT / "runs.txt"
    entries = {}
    if path.is_file():
        name = None
        for line in path.read_text().splitlines()[1:]:
            if line.endswith(".png") and not line.startswith(" "):
                name = line.removesuffix(".png")
                entries[name] = []
            elif line.startswith("    ") and name:
                entries[name].append(line.strip())
    entries.update(done)

    lines = [HEADER, ""]
    for name in PLOTS:
        if name in entries:
            lines += [f"{name}.png"] + [f"    {line}" for line in entries[name]] + [""]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots into doc/plots.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default all)")
    args = parser.parse_args()
    if unknown := [name for name in args.plots if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    OUT.mkdir(parents=True, exist_ok=True)
    done = {}
    try:
        for name in args.plots or list(PLOTS):
            done[name] = PLOTS[name]()
    except PlotError as error:
        sys.exit(f"plots: {error}")
    finally:
        write_runs(done)


if __name__ == "__main__":
    main()
