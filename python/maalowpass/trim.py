# ------------------------------------------------------------------ #
# trim.py: production cutoff trim                                    #
# ------------------------------------------------------------------ #
"""Production trim of the cutoff, 50 MHz or 25 MHz.

For a code, the tester reads the output amplitude at 1 MHz and at the target
cutoff. Cutoff falls monotonically with code, so the ratio at the target
does too. The code at which the ratio first falls below -3.01 dB is found by
binary search on single readings. The two codes either side of the crossing
are then read until each has READINGS readings and judged on their mean.
Where the means put the crossing elsewhere, the pair is moved one code at a
time until they bracket it. Of the pair, the code whose cutoff lies nearer
the target is written. The cutoff of a code is estimated from its ratio by the
third-order Butterworth magnitude.

Once the code is chosen it is read READINGS times more, and the part is
rejected, with nothing written, when the cutoff estimated from the mean of
these new readings lies more than 3 % from the target.
"""

import math
import statistics
from dataclasses import dataclass

CODES = 32
TARGET_HZ = 50e6
CROSSING_DB = -3.0103
ORDER = 3
END_CODE_TOLERANCE = 0.03
CHECK_TOLERANCE = 0.03
MAXIMUM_RATIO_DB = 1.0

# Eight readings keep the rejects of a 0.2 dB rms tester under 1 % in the
# fleet of tests/test_trim.py, where four still reject nearly 4 %.
READINGS = 8


class TrimError(Exception):
    """The part cannot be trimmed from these readings, and nothing is written."""


@dataclass
class TrimResult:
    code: int
    ratio_db: float
    cutoff_hz: float
    end_code: bool
    readings: dict
    check_hz: float

    def report(self):
        text = (f"code {self.code}, ratio {self.ratio_db:.3f} dB, cutoff estimate {self.cutoff_hz / 1e6:.2f} MHz, "
                f"{self.check_hz / 1e6:.2f} MHz on the check reading")
        if self.end_code:
            text += ", end code: trim range exhausted"
        return text


def ratio_db(reading):
    """Gain at the target over gain at 1 MHz, in dB, from one (low, high) reading."""
    try:
        low, high = (float(value) for value in reading)
    except (TypeError, ValueError) as error:
        raise TrimError(f"garbled reading {reading!r}") from error
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
        raise TrimError(f"garbled reading {reading!r}")
    value = 20.0 * math.log10(high / low)
    if value > MAXIMUM_RATIO_DB:
        raise TrimError(f"target reading {value:.2f} dB above 1 MHz: no low-pass gives that")
    return value


def cutoff_estimate(ratio_in_db, frequency=TARGET_HZ):
    """Cutoff of a third-order Butterworth response with this ratio at `frequency`."""
    excess = 10.0 ** (-ratio_in_db / 10.0) - 1.0
    if excess <= 0:
        return math.inf
    return frequency / excess ** (1.0 / (2 * ORDER))


def trim(measure, codes=CODES, target=TARGET_HZ, *, readings=READINGS):
    """Trim one part. `measure(code)` returns (amplitude at 1 MHz, at the target).

    Raises TrimError on a garbled reading, on readings that do not fall with
    code, where no code can bring the cutoff within 3 % of the target, and
    where the check readings of the chosen code put it more than 3 % away.
    Raises ValueError when `readings` is not a whole number of at least 1.
    """
    if not isinstance(readings, int) or readings < 1:
        raise ValueError(f"readings must be a whole number of at least 1, not {readings!r}")
    single = {}
    averaged = {}

    def ratio(code):
        if code not in single:
            single[code] = ratio_db(measure(code))
        return single[code]

    # Average the ratio in dB reading by reading, not the amplitudes. Both
    # amplitudes of one reading share the source level, so its drift cancels
    # within the reading. The search's own reading of a code is the first of
    # its average.
    def mean(code):
        if code not in averaged:
            extra = [ratio_db(measure(code)) for _ in range(readings - 1)]
            averaged[code] = statistics.fmean([ratio(code), *extra])
        return averaged[code]

    # end codes first
    first, last = 0, codes - 1
    if ratio(first) <= ratio(last):
        raise TrimError(
            f"ratio at code {first} ({ratio(first):.2f} dB) is not above code {last} "
            f"({ratio(last):.2f} dB): cutoff does not fall with code")

    # binary search on single readings
    if ratio(first) < CROSSING_DB:
        low, high = first - 1, first
    elif ratio(last) >= CROSSING_DB:
        low, high = last, last + 1
    else:
        low, high = first, last
        while high - low > 1:
            middle = (low + high) // 2
            if ratio(middle) >= CROSSING_DB:
                low = middle
            else:
                high = middle

    # confirm the pair on averaged readings
    def above(code):
        if code < first:
            return True
        if code > last:
            return False
        return mean(code) >= CROSSING_DB

    while not above(low):
        low, high = low - 1, low
    while above(high):
        low, high = high, high + 1

    # nearer neighbour
    candidates = [code for code in (low, high) if first <= code <= last]
    cutoffs = {code: cutoff_estimate(mean(code), target) for code in candidates}
    code = min(candidates, key=lambda each: abs(cutoffs[each] - target))
    end_code = len(candidates) == 1
    error = abs(cutoffs[code] / target - 1.0)
    if end_code and error > END_CODE_TOLERANCE:
        raise TrimError(
            f"no code crosses {CROSSING_DB} dB and end code {code} leaves the cutoff at "
            f"{cutoffs[code] / 1e6:.1f} MHz against {target / 1e6:g} MHz: part rejected")

    # check readings of the chosen code, all new
    check_ratio = statistics.fmean(ratio_db(measure(code)) for _ in range(readings))
    check = cutoff_estimate(check_ratio, target)
    if abs(check / target - 1.0) > CHECK_TOLERANCE:
        raise TrimError(
            f"check reading of code {code} gives {check / 1e6:.2f} MHz against "
            f"{target / 1e6:g} MHz: part rejected")
    return TrimResult(code, mean(code), cutoffs[code], end_code, dict(single), check)
