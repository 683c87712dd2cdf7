#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# hd3_post.py: third harmonic of the tone record                     #
# ------------------------------------------------------------------ #
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from maalowpass.compression import harmonic_distortion  # noqa: E402
from maalowpass.ngspice import spice_number  # noqa: E402
from maalowpass.spectrum import MeasurementError  # noqa: E402


def main():
    record = Path(os.environ["SIGNOFF_DIR"]) / "hd3_record"
    # the row's tone, else the deck's default, over up to two whole periods of the last 400 ns
    tone = spice_number(os.environ.get("SIGNOFF_TONE", "5Meg"))
    periods = min(2, int(400e-9 * tone + 1e-6))
    try:
        print(f"hd3_dbc = {harmonic_distortion(record, tone, periods):.2f}")
    except MeasurementError as error:
        print(f"hd3_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
