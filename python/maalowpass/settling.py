# ------------------------------------------------------------------ #
# settling.py: edges, tone envelopes and settling times              #
# ------------------------------------------------------------------ #
"""Settling of a record after a step on one of its signals."""

import numpy as np

from .spectrum import MeasurementError


def edge_time(time, signal):
    """Time of the last crossing of the signal through the middle of its range."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 1e-3:
        raise MeasurementError(f"no edge: the signal stays between {low:.4g} and {high:.4g}")
    above = signal > (low + high) / 2
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise MeasurementError("no edge: the signal never crosses the middle of its range")
    index = changes[-1]
    middle = (low + high) / 2
    fraction = (middle - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def tone_fit(time, signal, frequency, points_per_period=256):
    """The steady tone of the record's last period, offset included, evaluated at every time.

    Returns the fitted waveform and its peak amplitude.
    """
    period = 1.0 / frequency
    if time[-1] - time[0] < period:
        raise MeasurementError(f"record of {time[-1] - time[0]:.3e} s is shorter than one period")
    grid = time[-1] - period + np.arange(points_per_period) * (period / points_per_period)
    samples = np.interp(grid, time, signal)
    phasor = 2.0 * np.dot(samples, np.exp(-2j * np.pi * frequency * grid)) / points_per_period
    fitted = samples.mean() + np.real(phasor * np.exp(2j * np.pi * frequency * time))
    return fitted, abs(phasor)


def settling_time(time, signal, final, tolerance, start):
    """Time from start to the last sample that lies more than tolerance from final, 0 if none does."""
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("the record holds a value that is not finite")
    outside = np.nonzero((time >= start) & (np.abs(signal - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        raise MeasurementError(f"still {abs(signal[-1] - final):.3g} from its final value at the end of the record")
    return time[outside[-1]] - start
