# ------------------------------------------------------------------ #
# test_settling.py: edges, envelopes and settling times              #
# ------------------------------------------------------------------ #
import math

import numpy as np
import pytest

from maalowpass.settling import edge_time, settling_time, tone_fit
from maalowpass.spectrum import MeasurementError

TIME = np.linspace(0, 10e-6, 10001)


# ------------------------------------------------------------------ edges

@pytest.mark.parametrize("low, high", [(0.0, 1.8), (1.8, 0.0)])
def test_edge_in_either_direction(low, high):
    pin = np.where(TIME < 3e-6, low, high)
    assert edge_time(TIME, pin) == pytest.approx(3e-6, abs=1e-9)


def test_edge_after_a_power_up_ramp_is_the_last_one():
    pin = np.where(TIME < 3e-6, np.minimum(TIME / 1e-6, 1.0) * 1.8, 0.0)
    assert edge_time(TIME, pin) == pytest.approx(3e-6, abs=1e-9)


def test_flat_pin_has_no_edge():
    with pytest.raises(MeasurementError):
        edge_time(TIME, np.full_like(TIME, 0.9))


# ------------------------------------------------------------------ settling

def test_exponential_settles_at_its_known_time():
    # 10 mV step decaying with 0.5 us: within 1 mV after 0.5 us * ln(10)
    signal = np.where(TIME < 3e-6, 0.0, 10e-3 * np.exp(-(TIME - 3e-6) / 0.5e-6))
    expected = 0.5e-6 * math.log(10)
    assert settling_time(TIME, signal, 0.0, 1e-3, 3e-6) == pytest.approx(expected, abs=2e-9)


def test_settling_of_a_negative_step_is_the_same():
    signal = np.where(TIME < 3e-6, 0.0, -10e-3 * np.exp(-(TIME - 3e-6) / 0.5e-6))
    assert settling_time(TIME, signal, 0.0, 1e-3, 3e-6) == pytest.approx(0.5e-6 * math.log(10), abs=2e-9)


def test_disturbance_before_the_start_is_not_counted():
    signal = np.where(TIME < 2e-6, 1.0, 0.0)
    assert settling_time(TIME, signal, 0.0, 1e-3, 3e-6) == 0.0


def test_unsettled_record_fails():
    with pytest.raises(MeasurementError):
        settling_time(TIME, TIME * 1e3, 0.0, 1e-3, 3e-6)


def test_record_with_nan_fails():
    signal = np.zeros_like(TIME)
    signal[5000] = math.nan
    with pytest.raises(MeasurementError):
        settling_time(TIME, signal, 0.0, 1e-3, 3e-6)


# ------------------------------------------------------------------ tones

def test_tone_fit_recovers_offset_amplitude_and_phase():
    signal = 0.01 + 0.1 * np.sin(2 * np.pi * 1e6 * TIME + 0.3)
    fitted, amplitude = tone_fit(TIME, signal, 1e6)
    assert amplitude == pytest.approx(0.1, rel=1e-4)
    assert np.max(np.abs(fitted - signal)) < 1e-4


def test_tone_with_a_phase_step_settles_at_the_step():
    # 0.04 rad at 3 us is a 4 % error until then, and none after
    phase = np.where(TIME < 3e-6, 0.0, 0.04)
    signal = 0.1 * np.sin(2 * np.pi * 1e6 * TIME + phase)
    fitted, amplitude = tone_fit(TIME, signal, 1e6)
    error = settling_time(TIME, signal - fitted, 0.0, 0.01 * amplitude, 2e-6)
    assert 0.5e-6 < error <= 1.0e-6 + 2e-9


def test_short_record_has_no_tone():
    with pytest.raises(MeasurementError):
        tone_fit(TIME[:50], np.sin(2 * np.pi * 1e6 * TIME[:50]), 1e6)
