#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# mode_post.py: tone and common-mode settling after a mode edge      #
# ------------------------------------------------------------------ #
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from maalowpass.settling import edge_time, settling_time, tone_fit  # noqa: E402
from maalowpass.spectrum import MeasurementError, read_wrdata  # noqa: E402

TONE = 1e6
TONE_TOLERANCE = 0.01
COMMON_TOLERANCE = 5e-3


def main():
    record = Path(os.environ["SIGNOFF_DIR"]) / "mode_record"
    try:
        time, (vout, pin, *commons) = read_wrdata(record, 5)
        edge = edge_time(time, pin)

        # The tone has settled once the output stays within 1 % of the
        # amplitude from the steady tone of the last period.
        fitted, amplitude = tone_fit(time, vout, TONE)
        times = {"tone": settling_time(time, vout - fitted, 0.0, TONE_TOLERANCE * amplitude, edge)}
        last_period = time >= time[-1] - 1 / TONE
        for node, common in enumerate(commons, start=1):
            level = common[last_period].mean()
            times[f"node {node} common mode"] = settling_time(time, common, level, COMMON_TOLERANCE, edge)
            print(f"node {node} common mode {level * 1e3:.2f} mV from vcm after the edge")
        print(f"mode edge at {edge * 1e6:.3f} us, tone {amplitude * 1e3:.2f} mV after it")
        for name, value in times.items():
            print(f"{name} settles in {value * 1e6:.3f} us")
        print(f"settle_us = {max(times.values()) * 1e6:.3f}")
    except MeasurementError as error:
        print(f"mode_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
