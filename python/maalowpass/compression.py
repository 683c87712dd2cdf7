# ------------------------------------------------------------------ #
# compression.py: swept-drive 1 dB compression                       #
# ------------------------------------------------------------------ #
"""Input 1 dB compression from a linear sweep of drive amplitude.

Each sweep point is one transient. The fundamental of the input and of the
output is taken by FFT, gain is plotted against drive, and the 1 dB point is
the drive at which gain has fallen 1 dB below its small-signal value (the
method of the power-amplifier design tutorial on IHP SG13G2, section
Non-Linear Simulation).
"""

from dataclasses import dataclass

import numpy as np

from .spectrum import MeasurementError, decibels, read_wrdata, tone_amplitude


@dataclass
class SweepPoint:
    drive: float
    output: float

    @property
    def gain_db(self):
        return decibels(self.output / self.drive)


def sweep_from_files(paths, frequency, periods):
    """Sweep points from wrdata files holding input and output differential waveforms."""
    if not paths:
        raise MeasurementError("no sweep files")
    points = []
    for path in paths:
        time, (drive_wave, output_wave) = read_wrdata(path, 2)
        points.append(SweepPoint(tone_amplitude(time, drive_wave, frequency, periods),
                                 tone_amplitude(time, output_wave, frequency, periods)))
    return points


def input_p1db(points):
    """Drive at which gain is 1 dB below the gain of the smallest drive.

    Points may come in any order. The crossing is interpolated linearly in
    drive between the two points that bracket it; a sweep that never
    compresses by 1 dB gives no figure.
    """
    if len(points) < 3:
        raise MeasurementError(f"a sweep needs three points at least, got {len(points)}")
    ordered = sorted(points, key=lambda point: point.drive)
    drives = np.array([point.drive for point in ordered])
    if np.any(np.diff(drives) <= 0) or drives[0] <= 0:
        raise MeasurementError("drives must be positive and distinct")
    gains = np.array([point.gain_db for point in ordered])
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0:
        raise MeasurementError(
            f"gain fell only {drop.max():.2f} dB up to {drives[-1]:.4g}; no 1 dB point in the sweep")
    upper = beyond[0]
    lower = upper - 1
    fraction = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    return drives[lower] + fraction * (drives[upper] - drives[lower])


def harmonic_distortion(path, frequency, periods, harmonic=3):
    """Ratio in dB of one harmonic to the fundamental of the output column."""
    time, (_, output_wave) = read_wrdata(path, 2)
    fundamental = tone_amplitude(time, output_wave, frequency, periods)
    return decibels(tone_amplitude(time, output_wave, frequency, periods, harmonic) / fundamental)
