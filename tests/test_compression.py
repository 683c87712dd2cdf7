# ------------------------------------------------------------------ #
# test_compression.py: swept-drive 1 dB compression                  #
# ------------------------------------------------------------------ #
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from maalowpass.compression import harmonic_distortion, input_p1db, sweep_from_files
from maalowpass.spectrum import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 10e6
PERIODS = 4
SATURATION = 0.3
GAIN = 0.9


def fundamental_of_tanh(amplitude):
    """Fundamental of SATURATION*tanh(x/SATURATION) for x = amplitude*sin, by quadrature."""
    value, _ = quad(lambda theta: SATURATION * math.tanh(amplitude * math.sin(theta) / SATURATION)
                    * math.sin(theta), 0, 2 * math.pi, limit=200)
    return value / math.pi


def exact_p1db():
    target = 10 ** (-1 / 20)
    return brentq(lambda amplitude: fundamental_of_tanh(amplitude) / amplitude - target,
                  1e-3, 5 * SATURATION)


def write_point(path, amplitude, seed):
    # uneven steps, as a transient writes them
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-9, 1.0e-9, 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 6 / FREQUENCY]
    drive = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    output = GAIN * SATURATION * np.tanh(drive / SATURATION)
    np.savetxt(path, np.column_stack([time, drive, time, output]))


@pytest.fixture
def sweep_files(tmp_path):
    drives = np.linspace(0.05, 0.55, 11)
    paths = []
    for index, drive in enumerate(drives):
        path = tmp_path / f"p1db_{index:02d}.data"
        write_point(path, drive, index)
        paths.append(path)
    return paths


# ------------------------------------------------------------------ known answer

def test_tanh_p1db_is_found(sweep_files):
    expected = exact_p1db()
    assert 0.15 < expected < 0.35
    measured = input_p1db(sweep_from_files(sweep_files, FREQUENCY, PERIODS))
    assert measured == pytest.approx(expected, rel=0.03)


def test_gain_of_the_small_points(sweep_files):
    points = sweep_from_files(sweep_files, FREQUENCY, PERIODS)
    expected = 20 * math.log10(GAIN * fundamental_of_tanh(0.05) / 0.05)
    assert points[0].gain_db == pytest.approx(expected, abs=0.01)
    assert points[0].drive == pytest.approx(0.05, rel=1e-3)


def test_drive_order_does_not_matter(sweep_files):
    forward = sweep_from_files(sweep_files, FREQUENCY, PERIODS)
    backward = sweep_from_files(list(reversed(sweep_files)), FREQUENCY, PERIODS)
    assert input_p1db(backward) == pytest.approx(input_p1db(forward), rel=1e-12)


def test_sweep_without_compression_fails(sweep_files):
    with pytest.raises(MeasurementError, match="no 1 dB point"):
        input_p1db(sweep_from_files(sweep_files[:3], FREQUENCY, PERIODS))


# ------------------------------------------------------------------ distortion

def test_third_harmonic_of_tanh(tmp_path):
    path = tmp_path / "hd3.data"
    write_point(path, 0.1, 7)
    expected = 20 * math.log10((0.1 / SATURATION) ** 2 / 12)
    assert harmonic_distortion(path, FREQUENCY, PERIODS) == pytest.approx(expected, abs=1.0)


# ------------------------------------------------------------------ bad inputs

def test_missing_file_fails(sweep_files, tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        sweep_from_files(sweep_files[:5] + [tmp_path / "absent.data"], FREQUENCY, PERIODS)


@pytest.mark.parametrize("name", ["garbled.data", "one_column.data", "short.data", "nan.data"])
def test_garbled_file_fails(name):
    with pytest.raises(MeasurementError):
        sweep_from_files([CASES / name], FREQUENCY, PERIODS)
