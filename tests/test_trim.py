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

    # only the check takes a code past its first READINGS readings
    def drifting(code):
        low, high = measure(code)
        if measure.calls.count(code) > trim_module.READINGS:
            return low, high * 0.5
        return low, high

    with pytest.raises(TrimError, match="check reading"):
        trim(drifting)


@pytest.mark.parametrize("readings", [1, trim_module.READINGS])
def test_check_reading_is_a_new_reading(readings):
    measure = part()
    result = trim(measure, readings=readings)
    assert measure.calls.count(result.code) == 2 * readings
    assert result.check_hz == pytest.approx(result.cutoff_hz, rel=1e-9)


# ------------------------------------------------------------------ averaging

def test_averaging_leaves_the_search_alone():
    single, averaged = part(), part()
    assert trim(single, readings=1).code == trim(averaged).code == 12
    assert set(single.calls) == set(averaged.calls)
    assert all(averaged.calls.count(code) == 1 for code in set(averaged.calls) - {12, 13})


@pytest.mark.parametrize("readings", [1, 3, 8])
def test_neighbours_and_check_take_the_configured_readings(readings):
    measure = part()
    result = trim(measure, readings=readings)
    assert (result.code, result.code + 1) == (12, 13)
    assert measure.calls.count(13) == readings
    assert measure.calls.count(12) == 2 * readings


def misread(code, offset_db):
    """The known part, with the first reading of one code off by offset_db at the target."""
    measure = part()

    def reading(each):
        low, high = measure(each)
        if each == code and measure.calls.count(each) == 1:
            return low, high * 10 ** (offset_db / 20)
        return low, high

    return reading


def test_neighbour_decision_uses_the_mean():
    assert trim(misread(12, 0.25), readings=1).code == 13
    assert trim(misread(12, 0.25)).code == 12


def test_pair_moved_where_the_means_disagree_with_the_search():
    with pytest.raises(TrimError, match="check reading of code 15"):
        trim(misread(15, 1.0), readings=1)
    assert trim(misread(15, 1.0)).code == 12


@pytest.mark.parametrize("readings", [0, -1, 2.5])
def test_readings_count_below_one_or_fractional_is_refused(readings):
    measure = part()
    with pytest.raises(ValueError):
        trim(measure, readings=readings)
    assert measure.calls == []


# ------------------------------------------------------------------ noisy readings

NOISE_PARTS = 2000


def noisy_fleet(noise_db, target, seed=12, parts=NOISE_PARTS):
    """Trim a seeded fleet whose readings carry noise_db rms each. Returns the
    parts written outside 4 %, the parts rejected and the mean readings a part.

    Each part's code-0 cutoff lies uniformly between 1.1 and 1.6 times the
    target, with the code-31 cutoff at 0.582 of it, the ratio of the drawn
    filter. The written code is judged by the part's true cutoff.
    """
    rng = numpy.random.default_rng(seed)
    rejected = outside = readings = 0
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
        else:
            if abs(measure.cutoff(result.code) / target - 1.0) > 0.04:
                outside += 1
        readings += len(measure.calls)
    return outside, rejected, readings / parts


def test_noiseless_fleet_is_written_inside_4_percent():
    outside, rejected, _ = noisy_fleet(0.0, 50e6, parts=200)
    assert (outside, rejected) == (0, 0)


@pytest.mark.parametrize("target", [50e6, 25e6])
def test_noisy_readings_figure(target, capsys):
    """Reports the parts written outside 4 %, the parts rejected and the mean
    readings a part. It is a figure, not a bar."""
    for noise_db in (0.1, 0.2, 0.3):
        outside, rejected, readings = noisy_fleet(noise_db, target)
        assert 0 <= outside + rejected <= NOISE_PARTS
        with capsys.disabled():
            print(f"\ntrim at {target / 1e6:g} MHz, {noise_db} dB rms on each reading, {NOISE_PARTS} parts, "
                  f"mean of {trim_module.READINGS} readings: {outside} written outside 4 %, {rejected} rejected, "
                  f"{readings:.1f} readings a part", end="")
