import math
import numbers
from dataclasses import dataclass, field

MONOTONIC_SLACK = 0.01


class TrimSearchError(ValueError):
    pass


@dataclass
class BiasTrimResult:
    code: int
    current: float
    error_pct: float
    missed: list = field(default_factory=list)  # every (code, current) when the nearest code is out of tolerance

    def describe(self):
        lines = [f"bias code {self.code}: {self.current:.6g} A, error {self.error_pct:+.2f} %"]
        if self.missed:
            lines.append("missed, target outside the DAC range:")
            lines += [f"  code {code}: {current:.6g} A" for code, current in self.missed]
        return "\n".join(lines)


# READINGS

def readings(currents, code_count=None):
    """Check a code -> current mapping and return its (code, current) pairs in code order."""
    if not hasattr(currents, "items"):
        raise TrimSearchError(f"expected a mapping of code to current, got {type(currents).__name__}")
    if not currents:
        raise TrimSearchError("no readings")

    pairs = []
    for code, current in currents.items():
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code < 0:
            raise TrimSearchError(f"code {code!r} is not a non-negative integer")
        if isinstance(current, bool) or not isinstance(current, numbers.Real):
            raise TrimSearchError(f"code {code}: reading {current!r} is not a number")
        if not math.isfinite(current):
            raise TrimSearchError(f"code {code}: reading {current!r} is not finite")
        pairs.append((int(code), float(current)))
    pairs.sort()

    expected = list(range(code_count if code_count is not None else pairs[-1][0] + 1))
    codes = [code for code, _ in pairs]
    if codes != expected:
        missing = sorted(set(expected) - set(codes))
        extra = sorted(set(codes) - set(expected))
        raise TrimSearchError(f"codes do not cover 0 to {len(expected) - 1}: missing {missing}, unexpected {extra}")
    return pairs


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise TrimSearchError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# BIAS CODE

def nearest_code(currents, target, code_count=None):
    """Code whose current is nearest the target, and its relative error.

    Every code is compared, so a code inside the tolerance never hides a nearer one.
    Equal distances go to the lower current, then to the lower code.
    """
    target = _positive(target, "target")
    pairs = readings(currents, code_count)
    code, current = min(pairs, key=lambda pair: (abs(pair[1] - target), pair[1], pair[0]))
    return code, (current - target) / target


def bias_trim_result(currents, target, tolerance, code_count=None):
    """Nearest code to the target. A miss beyond the tolerance (a fraction of the target) lists every reading."""
    tolerance = _positive(tolerance, "tolerance")
    code, error = nearest_code(currents, target, code_count)
    pairs = readings(currents, code_count)
    missed = pairs if abs(error) > tolerance else []
    return BiasTrimResult(code=code, current=dict(pairs)[code], error_pct=100 * error, missed=missed)


# V_PP SENSE

def crossing_code(sense_currents, threshold, code_count=None, slack=MONOTONIC_SLACK):
    """Lowest code whose sense current exceeds the threshold.

    The current must rise with the code. A reading may fall below the highest one before it by
    at most slack times that reading (or the threshold, whichever is larger), so a garbled
    sweep fails instead of giving a code.
    """
    threshold = _positive(threshold, "threshold")
    pairs = readings(sense_currents, code_count)

    highest = -math.inf
    for code, current in pairs:
        if current < highest - slack * max(abs(highest), threshold):
            raise TrimSearchError(
                f"sense current falls at code {code} ({current:.6g} A after {highest:.6g} A), "
                f"so the sweep is not monotonic: {pairs}"
            )
        highest = max(highest, current)

    for code, current in pairs:
        if current > threshold:
            return code
    raise TrimSearchError(f"no code exceeds {threshold:.6g} A: {pairs}")


# BISECTION OVER A MONOTONIC DAC

def bisect_code(measure, target, tolerance, code_count, slack=MONOTONIC_SLACK):
    """Nearest code to the target, simulating about log2(code_count) + 2 codes.

    measure(code) returns the current of one code; the currents must rise with the code. The
    search finds the lowest code at or above the target, then compares it with the code below
    (M3: the nearest code is kept, not the first one inside the tolerance). Both neighbours of
    the pick are read as well, so a DAC that is not monotonic there fails instead of giving a
    code. Returns the result and every reading taken.
    """
    target = _positive(target, "target")
    if not isinstance(code_count, numbers.Integral) or code_count < 2:
        raise TrimSearchError(f"code_count must be an integer of 2 or more, got {code_count!r}")
    taken = {}

    def read(code):
        if code not in taken:
            current = measure(code)
            if isinstance(current, bool) or not isinstance(current, numbers.Real) or not math.isfinite(current):
                raise TrimSearchError(f"code {code}: reading {current!r} is not a finite number")
            taken[code] = float(current)
        return taken[code]

    low, high = 0, code_count - 1
    while low < high:
        middle = (low + high) // 2
        if read(middle) >= target:
            high = middle
        else:
            low = middle + 1

    # neighbours of the first code at or above the target
    for code in (low - 1, low, low + 1):
        if 0 <= code < code_count:
            read(code)
    pairs = sorted(taken.items())
    for (code_a, current_a), (code_b, current_b) in zip(pairs, pairs[1:]):
        if current_b < current_a - slack * max(abs(current_a), target):
            raise TrimSearchError(f"current falls from code {code_a} to {code_b}, so the DAC is not monotonic: {pairs}")

    candidates = {code: taken[code] for code in (low - 1, low) if code in taken}
    code = min(candidates, key=lambda key: (abs(candidates[key] - target), candidates[key], key))
    error = (taken[code] - target) / target
    missed = pairs if abs(error) > _positive(tolerance, "tolerance") else []
    return BiasTrimResult(code=code, current=taken[code], error_pct=100 * error, missed=missed), dict(taken)
