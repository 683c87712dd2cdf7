#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# model.py: Verilog-A filter against the transistors                 #
# ------------------------------------------------------------------ #
"""Take the model's parameters from block runs at the corner, in both modes,
then compare its -3 dB frequency with the transistor filter's at codes 0,
12 and 31 in each mode. At the typical corner the 11-point swept drive at
10 MHz is run on both, and the model's P1dB is compared.

--sweep and --noise run the records instead: the model's swept drive at
both load ends, or the output noise density of model and transistors."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from maalowpass import model  # noqa: E402
from maalowpass.compression import input_p1db  # noqa: E402
from maalowpass.ngspice import SimulationError, spice_number  # noqa: E402
from maalowpass.spectrum import MeasurementError  # noqa: E402

CODES = (0, 12, 31)
TYPICAL_CODE = 12
LOADS = ("5k", "10k")
MODES = {0: "", 1: "_25mhz"}

# the p1db testbench's swept drive, 300 ns a point, read over its last two periods
P1DB_POINTS = 11
P1DB_STEP = 0.09
P1DB_FREQUENCY = 10e6
P1DB_LOAD = "10k"
P1DB_RECORD = 300e-9
P1DB_PERIODS = 2

# The p1db testbench's 2 ns steps move the transistors' P1dB by 0.2 % and the
# model's by 0.4 %, so this comparison keeps 1 ns steps, a hundred a period.
P1DB_STEPS = 100


# ------------------------------------------------------------------ cutoff against transistors

def compare(folder, circuits, mode):
    suffix = MODES[mode]
    cutoffs = {}
    for kind, circuit in circuits.items():
        gains = []
        for code in CODES:
            frequency, gain = model.response(folder / f"{kind}_mode{mode}_code_{code:02d}", circuit, code,
                                             model=kind == "model", mode=mode)
            cutoffs[kind, code] = model.cutoff(frequency, gain)
            gains.append(gain)
        columns = " ".join(f"gain_db_code{code}" for code in CODES)
        np.savetxt(folder / f"response_{kind}{suffix}.data", np.column_stack([frequency, *gains]), fmt="%.6e",
                   header=f"frequency_hz {columns}")

    for code in CODES:
        print(f"model: mode {mode} code {code:2d} transistors {cutoffs['transistor', code] / 1e6:.3f} MHz, "
              f"model {cutoffs['model', code] / 1e6:.3f} MHz")
    for code in CODES:
        error = 100 * abs(cutoffs["model", code] / cutoffs["transistor", code] - 1)
        print(f"fc_error{suffix}_pct = {error:.3f}")
    if mode == 0:
        print(f"model_fc_code0_mhz = {cutoffs['model', 0] / 1e6:.4f}")
        print(f"model_fc_code31_mhz = {cutoffs['model', 31] / 1e6:.4f}")


def compression(folder, circuits):
    drives = {}
    for kind, circuit in circuits.items():
        points = model.swept_drive(folder / f"{kind}_p1db", circuit, P1DB_POINTS, P1DB_STEP, P1DB_FREQUENCY,
                                   P1DB_LOAD, code=TYPICAL_CODE, model=kind == "model", record=P1DB_RECORD,
                                   steps=P1DB_STEPS, periods=P1DB_PERIODS)
        drives[kind] = input_p1db(points)
        print(f"model: {kind} P1dB at {P1DB_FREQUENCY / 1e6:g} MHz {drives[kind] * 1e3:.1f} mV")
    error = 100 * abs(drives["model"] / drives["transistor"] - 1)
    print(f"p1db_error_pct = {error:.2f}")


# ------------------------------------------------------------------ records

def sweep(folder, circuit, points, step, frequency):
    for rload in LOADS:
        points_found = model.swept_drive(folder / f"sweep_rload_{rload}", circuit, points, step, frequency, rload,
                                         code=TYPICAL_CODE)
        print(f"sweep: rload {rload}")
        for point in points_found:
            print(f"sweep: drive {point.drive * 1e3:8.2f} mV  gain {point.gain_db:7.3f} dB")
        print(f"p1db_rload_{rload}_mv = {input_p1db(points_found) * 1e3:.1f}")


def noise(folder, circuits):
    for kind, circuit in circuits.items():
        frequency, density, total = model.noise(folder / f"{kind}_noise", circuit, TYPICAL_CODE,
                                                model=kind == "model")
        np.savetxt(folder / f"noise_{kind}.data", np.column_stack([frequency, density]), fmt="%.6e",
                   header="frequency_hz density_v_per_rthz")
        print(f"{kind}_noise_uv = {total:.2f}")


# ------------------------------------------------------------------ main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", nargs=3, metavar=("POINTS", "STEP", "FREQUENCY"),
                        help="swept drive of the model at both load ends, e.g. 51 20m 10Meg")
    parser.add_argument("--noise", action="store_true", help="output noise density of model and transistors")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        parameters = model.characterise(folder, header, netlist)
        for line in parameters.report():
            print(line)
        circuits = {"transistor": model.transistor_filter(header, netlist),
                    "model": model.model_filter(parameters, vdd)}
        if arguments.sweep:
            points, step, frequency = arguments.sweep
            sweep(folder, circuits["model"], int(points), spice_number(step), spice_number(frequency))
        elif arguments.noise:
            noise(folder, circuits)
        else:
            for mode in MODES:
                compare(folder, circuits, mode)
            if os.environ["SIGNOFF_CORNER"] == "tt":
                compression(folder, circuits)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
