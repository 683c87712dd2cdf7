#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# function_post.py: two-tone selectivity after power-up              #
# ------------------------------------------------------------------ #
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from maalowpass.spectrum import MeasurementError, decibels, read_wrdata, tone_amplitude  # noqa: E402

# last 400 ns: four periods of 10 MHz, eighty of 200 MHz
PERIODS_LOW = 4
PERIODS_HIGH = 80


def main():
    record = Path(os.environ["SIGNOFF_DIR"]) / "function_record"
    try:
        time, (vin, vout) = read_wrdata(record, 2)
        gain_low = tone_amplitude(time, vout, 10e6, PERIODS_LOW) / tone_amplitude(time, vin, 10e6, PERIODS_LOW)
        gain_high = (tone_amplitude(time, vout, 200e6, PERIODS_HIGH, points_per_period=16)
                     / tone_amplitude(time, vin, 200e6, PERIODS_HIGH, points_per_period=16))
        print(f"gain at 10 MHz {decibels(gain_low):.2f} dB, at 200 MHz {decibels(gain_high):.2f} dB")
        print(f"selectivity_db = {decibels(gain_low / gain_high):.2f}")
    except MeasurementError as error:
        print(f"function_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
