#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# compression_post.py: 1 dB point of a swept-drive run               #
# ------------------------------------------------------------------ #
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from maalowpass.compression import input_p1db, sweep_from_files  # noqa: E402
from maalowpass.ngspice import spice_number  # noqa: E402
from maalowpass.spectrum import MeasurementError  # noqa: E402

# The record is 300 ns long, and the last 200 ns hold up to two whole periods.
PERIODS = 2
WINDOW = 200e-9


def main():
    points = int(sys.argv[1])
    # the tone from the command line, else the row's, else the deck's default
    if len(sys.argv) > 2:
        frequency = float(sys.argv[2])
    else:
        frequency = spice_number(os.environ.get("SIGNOFF_FREQUENCY", "10Meg"))
    folder = Path(os.environ["SIGNOFF_DIR"])
    paths = [folder / f"sweep_point_{index}" for index in range(1, points + 1)]
    periods = min(PERIODS, int(WINDOW * frequency + 1e-6))
    try:
        sweep = sweep_from_files(paths, frequency, periods)
        for point in sweep:
            print(f"sweep: drive {point.drive * 1e3:8.2f} mV  gain {point.gain_db:7.3f} dB")
        print(f"p1db_mv = {input_p1db(sweep) * 1e3:.1f}")
    except MeasurementError as error:
        print(f"compression_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
