# ------------------------------------------------------------------ #
# spectrum.py: waveform files and tone amplitudes                    #
# ------------------------------------------------------------------ #
"""Reading ngspice wrdata files and taking tone amplitudes by FFT."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or reading that cannot give a trustworthy figure."""


# ------------------------------------------------------------------ wrdata files

def read_wrdata(path, columns):
    """Return time and the named signal columns of an ngspice wrdata file.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. Every time column must agree with the first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable waveform ({error})") from error
    if table.shape[0] < 16 or table.shape[1] != 2 * columns:
        raise MeasurementError(
            f"{path}: expected {2 * columns} columns and 16 rows at least, "
            f"found {table.shape[1]} columns and {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: waveform holds a value that is not finite")
    time = table[:, 0]
    for index in range(1, columns):
        if not np.allclose(table[:, 2 * index], time, rtol=0, atol=1e-15):
            raise MeasurementError(f"{path}: time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


# ------------------------------------------------------------------ tones

def tone_amplitude(time, signal, frequency, periods, harmonic=1, points_per_period=256):
    """Peak amplitude of one harmonic over the last whole periods of a record.

    The record is resampled onto a uniform grid spanning exactly `periods`
    periods at its end, so the tone falls on an FFT bin and needs no window.
    """
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(
            f"record of {time[-1] - time[0]:.3e} s is shorter than {periods} periods")
    count = int(periods * points_per_period)
    grid = time[-1] - span + np.arange(count) * (span / count)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) / count
    bin_index = periods * harmonic
    if bin_index >= len(spectrum):
        raise MeasurementError(f"harmonic {harmonic} lies above the resampled band")
    return 2.0 * abs(spectrum[bin_index])


def decibels(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasurementError(f"cannot take decibels of {ratio}")
    return 20.0 * math.log10(ratio)
