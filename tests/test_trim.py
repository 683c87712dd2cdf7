# ------------------------------------------------------------------ #
# test_trim.py: production trim procedure                            #
# ------------------------------------------------------------------ #
import math

import numpy
import pytest

from maalowpass import trim as trim_module
from maalowpass.trim import TrimError, cutoff_estimate, trim


def butterworth(frequency, cutoff):
    return 1.0 / math.sqrt(1.0 + (frequency / cutoff) ** 6)


def part(cutoff_code0=65e6, cutoff_code31=37e6, gain=1.0, high_scale=1.0, target=50e6):
    """A synthetic part whose capacitance grows linearly with code, read at 1 MHz and the target."""
    step = (cutoff_code0 / cutoff_code31 - 1.0) / 31
    calls = []

    def cutoff(code):
        return cutoff_code0 / (1.0 + step * code)

    def measure(code):
        calls.append(code)
        return (gain * butterworth(1e6, cutoff(code)),
                gain * high_scale * butterworth(target, cutoff(code)))

    measure.cutoff = cutoff
    measure.calls = calls
    return measure


# ------------------------------------------------------------------ known answers

def test_known_code():
    measure = part()
    assert measure.cutoff(12) == pytest.approx(50.24e6, rel=1e-3)
    assert measure.cutoff(13) == pytest.approx(49.34e6, rel=1e-3)
    result = trim(measure)
    assert result.code == 12
    assert not result.end_code
    assert result.cutoff_hz == pytest.approx(measure.cutoff(12), rel=1e-6)
    assert len(set(measure.calls)) <= 8


def test_nearer_neighbour_is_the_upper_code():
    measure = part(cutoff_code0=61e6, cutoff_code31=36e6)
    below = [code for code in range(32) if measure.cutoff(code) < 50e6][0]
    expected = min((below - 1, below), key=lambda code: abs(measure.cutoff(code) - 50e6))
    assert expected == below
    assert trim(measure).code == expected


def test_cutoff_estimate_inverts_the_response():
    for cutoff in (40e6, 50e6, 63e6):
        ratio = 20 * math.log10(butterworth(50e6, cutoff))
        assert cutoff_estimate(ratio) == pytest.approx(cutoff, rel=1e-9)


def test_known_code_at_25_mhz():
    measure = part(cutoff_code0=32.5e6, cutoff_code31=18.5e6, target=25e6)
    assert measure.cutoff(12) == pytest.approx(25.12e6, rel=1e-3)
    result = trim(measure, target=25e6)
    assert result.code == 12
    assert result.cutoff_hz == pytest.approx(measure.cutoff(12), rel=1e-6)


# ------------------------------------------------------------------ scale and sign

def test_response_scaled_by_two_trims_the_same():
    assert trim(part(gain=2.0)).code == trim(part()).code


def test_high_reading_doubled_is_not_the_same_part():
    with pytest.raises(TrimError):
        trim(part(high_scale=2.0))


def test_swapped_readings_fail():
    measure = part()

    def swapped(code):
        low, high = measure(code)
        return high, low

    with pytest.raises(TrimError):
        trim(swapped)


def test_trim_law_of_the_wrong_sign_fails():
    measure = part()
    with pytest.raises(TrimError, match="does not fall"):
        trim(lambda code: measure(31 - code))


# ------------------------------------------------------------------ garbled readings

@pytest.mark.parametrize("reading", [("x", 1.0), (math.nan, 0.5), (1.0, -0.5), (0.0, 0.5), None, (1.0,)])
def test_garbled_reading_fails(reading):
    measure = part()

    def garbled(code):
        return reading if code == 31 else measure(code)

    with pytest.raises(TrimError):
        trim(garbled)


# ------------------------------------------------------------------ end codes

def test_crossing_beyond_code_31_writes_end_code():
    measure = part(cutoff_code0=90e6, cutoff_code31=50.8e6)
    result = trim(measure)
    assert result.code == 31
    assert result.end_code
    assert "exhausted" in result.report()


def test_crossing_below_code_0_writes_end_code():
    result = trim(part(cutoff_code0=49.2e6, cutoff_code31=28e6))
    assert result.code == 0
    assert result.end_code


def test_part_out_of_range_is_rejected():
    with pytest.raises(TrimError, match="rejected"):
        trim(part(cutoff_code0=97e6, cutoff_code31=55e6))


def test_open_high_path_is_rejected():
    measure = part()
    with pytest.raises(TrimError):
        trim(lambda code: (measure(code)[0], measure(code)[1] * 0.01))


def test_stuck_equal_readings_are_rejected():
    with pytest.raises(TrimError):
        trim(lambda code: (0.5, 0.5))


# ------------------------------------------------------------------ check reading

def test_check_reading_off_target_rejects_the_part():
    measure = part()
    seen = set()

    def drifting(code):
        low, high = measure(code)
        if code in seen:
            return low, high * 0.5
        seen.add(code)
        return low, high

    with pytest.raises(TrimError, match="check reading"):
        trim(drifting)


def test_check_reading_is_a_new_reading():
    measure = part()
    result = trim(measure)
    assert measure.calls.count(result.code) == 2
    assert result.check_hz == pytest.approx(result.cutoff_hz, rel=1e-9)


# ------------------------------------------------------------------ noisy readings

NOISE_PARTS = 2000


def noisy_fleet(noise_db, target, seed=12, parts=NOISE_PARTS):
    """Trim a seeded fleet whose readings carry noise_db rms each; count the outcomes.

    Each part's code-0 cutoff lies uniformly between 1.1 and 1.6 times the
    target, with the code-31 cutoff at 0.582 of it, the ratio of the drawn
    filter. The written code is judged by the part's true cutoff.
    """
    rng = numpy.random.default_rng(seed)
    rejected = outside = 0
    for cutoff_code0 in rng.uniform(1.1 * target, 1.6 * target, parts):
        measure = part(cutoff_code0=cutoff_code0, cutoff_code31=0.582 * cutoff_code0, target=target)

        def noisy(code):
            low, high = measure(code)
            low_db, high_db = rng.normal(0.0, noise_db, 2)
            return low * 10 ** (low_db / 20), high * 10 ** (high_db / 20)

        try:
            result = trim(noisy, target=target)
        except TrimError:
            rejected += 1
            continue
        if abs(measure.cutoff(result.code) / target - 1.0) > 0.04:
            outside += 1
    return rejected, outside


def test_noiseless_fleet_is_written_inside_4_percent():
    assert noisy_fleet(0.0, 50e6, parts=200) == (0, 0)


@pytest.mark.parametrize("target", [50e6, 25e6])
def test_noisy_readings_figure(target, capsys, monkeypatch):
    """Reports how many parts are rejected or written outside 4 %, with the check
    reading and with its tolerance lifted for comparison; a figure, not a bar."""
    for noise_db in (0.1, 0.2, 0.3):
        rejected, outside = noisy_fleet(noise_db, target)
        with monkeypatch.context() as patch:
            patch.setattr(trim_module, "CHECK_TOLERANCE", math.inf)
            unchecked_rejected, unchecked_outside = noisy_fleet(noise_db, target)
        assert 0 <= rejected + outside <= NOISE_PARTS
        with capsys.disabled():
            print(f"\ntrim at {target / 1e6:g} MHz, {noise_db} dB rms on each reading, {NOISE_PARTS} parts: "
                  f"{rejected} rejected, {outside} written outside 4 %; without the check reading "
                  f"{unchecked_rejected} rejected, {unchecked_outside} written outside 4 %", end="")
