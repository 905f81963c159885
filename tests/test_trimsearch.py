import math

import numpy as np
import pytest

from amiphase import trimsearch
from amiphase.trimsearch import TrimSearchError

TARGET = 8e-3


def linear_dac(first, step, count=16):
    return {code: first + step * code for code in range(count)}


# NEAREST BIAS CODE

def test_nearest_code_on_a_synthetic_dac():
    currents = {code: 4e-3 * math.exp(0.055 * code) for code in range(16)}
    values = np.array([currents[code] for code in range(16)])
    expected = int(np.argmin(abs(values - TARGET)))

    code, error = trimsearch.nearest_code(currents, TARGET)

    assert code == expected
    assert error == pytest.approx((currents[expected] - TARGET) / TARGET)


def test_first_code_inside_tolerance_is_not_taken():
    currents = linear_dac(5.3e-3, 0.5e-3)  # code 4 reads -8.75 %, code 5 reads -2.5 %

    code, error = trimsearch.nearest_code(currents, TARGET)

    assert abs(currents[4] - TARGET) / TARGET < 0.10
    assert code == 5
    assert error == pytest.approx(-0.025)


def test_nearest_code_above_the_target():
    currents = linear_dac(5.2e-3, 0.5e-3)  # 7.7 mA at code 5, 8.2 mA at code 6

    code, error = trimsearch.nearest_code(currents, TARGET)

    assert code == 6
    assert error == pytest.approx(0.025)


@pytest.mark.parametrize("currents, chosen", [
    ({0: 7.9e-3, 1: 8.2e-3}, 0),
    ({0: 8.2e-3, 1: 7.9e-3}, 1),
    ({1: 7.9e-3, 0: 8.2e-3}, 1),
    ({0: 8.1e-3, 1: 7.7e-3}, 0),
    ({0: 7.7e-3, 1: 8.1e-3}, 1),
])
def test_choice_follows_the_values_not_the_order(currents, chosen):
    assert trimsearch.nearest_code(currents, TARGET)[0] == chosen


@pytest.mark.parametrize("currents, chosen", [
    ({0: 7.5, 1: 8.5}, 0),
    ({0: 8.5, 1: 7.5}, 1),
    ({0: 8.5, 1: 9.0, 2: 7.5}, 2),
])
def test_tie_goes_to_the_lower_current(currents, chosen):
    assert trimsearch.nearest_code(currents, 8.0)[0] == chosen


# BIAS TRIM RESULT

def test_trim_inside_tolerance_has_no_miss():
    result = trimsearch.bias_trim_result(linear_dac(5.3e-3, 0.5e-3), TARGET, 0.10)

    assert result.code == 5
    assert result.current == pytest.approx(7.8e-3)
    assert result.error_pct == pytest.approx(-2.5)
    assert not result.missed
    assert "missed" not in result.describe()


@pytest.mark.parametrize("first, code, sign", [(2e-3, 15, -1), (9.5e-3, 0, 1)])
def test_target_outside_the_dac_range_is_reported(first, code, sign):
    currents = linear_dac(first, 0.2e-3)  # 2.0 to 5.0 mA, or 9.5 to 12.5 mA

    result = trimsearch.bias_trim_result(currents, TARGET, 0.10)

    assert result.code == code
    assert math.copysign(1, result.error_pct) == sign
    assert abs(result.error_pct) > 10
    assert result.missed == [(each, currents[each]) for each in range(16)]
    text = result.describe()
    assert "missed" in text
    assert all(f"code {each}:" in text for each in range(16))


def test_nearest_code_just_outside_tolerance_is_a_miss():
    currents = {0: 7.1e-3, 1: 9.0e-3}  # -11.25 % and +12.5 %

    result = trimsearch.bias_trim_result(currents, TARGET, 0.10)

    assert result.code == 0
    assert result.error_pct == pytest.approx(-11.25)
    assert [code for code, _ in result.missed] == [0, 1]


# V_PP CROSSING

def sense_curve(onset_code, count=8):
    """Subthreshold rise of a decade per code, 1 uA at the onset code."""
    return {code: 1e-6 * 10.0 ** (code - onset_code) for code in range(count)}


@pytest.mark.parametrize("onset", [1, 4, 6])
def test_crossing_code_of_a_known_curve(onset):
    assert trimsearch.crossing_code(sense_curve(onset), 0.5e-6) == onset


def test_reading_equal_to_threshold_does_not_cross():
    currents = {0: 0.1e-6, 1: 1e-6, 2: 3e-6}
    assert trimsearch.crossing_code(currents, 1e-6) == 2


def test_crossing_at_the_first_code():
    assert trimsearch.crossing_code(sense_curve(-1), 1e-6) == 0


def test_no_crossing_raises():
    with pytest.raises(TrimSearchError, match="no code exceeds"):
        trimsearch.crossing_code(sense_curve(9), 1e-6)


def test_small_noise_on_a_flat_floor_passes():
    currents = {0: 2e-12, 1: 1e-12, 2: -1e-12, 3: 4e-9, 4: 2e-6, 5: 1.999e-6 + 1e-5, 6: 1.2e-5, 7: 1.19e-5}
    assert trimsearch.crossing_code(currents, 1e-6) == 4


@pytest.mark.parametrize("currents", [
    {0: 1e-9, 1: 2e-6, 2: 1e-9, 3: 3e-6},  # one garbled reading
    {0: 5e-6, 1: 4e-6, 2: 3e-6, 3: 2e-6},  # falling curve
    {0: 1e-9, 1: 1e-7, 2: 2e-6, 3: 1.5e-6},  # drop of a quarter after the crossing
])
def test_non_monotonic_sense_curve_raises(currents):
    with pytest.raises(TrimSearchError, match="not monotonic"):
        trimsearch.crossing_code(currents, 1e-6)


# GARBLED INPUT

GARBLED = [
    {0: 7e-3, 1: float("nan"), 2: 9e-3},
    {0: 7e-3, 1: float("inf"), 2: 9e-3},
    {0: 7e-3, 1: "8e-3", 2: 9e-3},
    {0: 7e-3, 1: None, 2: 9e-3},
    {0: 7e-3, 1: True, 2: 9e-3},
    {0: 7e-3, 2: 9e-3},
    {1: 7e-3, 2: 9e-3},
    {0: 7e-3, -1: 9e-3},
    {0: 7e-3, 1.0: 9e-3},
    {0: 7e-3, "1": 9e-3},
    {},
    [7e-3, 8e-3],
]


@pytest.mark.parametrize("currents", GARBLED)
def test_garbled_bias_readings_raise(currents):
    with pytest.raises(ValueError):
        trimsearch.nearest_code(currents, TARGET)
    with pytest.raises(ValueError):
        trimsearch.bias_trim_result(currents, TARGET, 0.10)


@pytest.mark.parametrize("currents", GARBLED)
def test_garbled_sense_readings_raise(currents):
    with pytest.raises(ValueError):
        trimsearch.crossing_code(currents, 1e-6)


def test_missing_last_code_is_caught_with_the_code_count():
    currents = linear_dac(5.3e-3, 0.5e-3, count=15)
    with pytest.raises(ValueError, match="missing \\[15\\]"):
        trimsearch.nearest_code(currents, TARGET, code_count=16)


def test_numpy_readings_are_accepted():
    currents = {np.int64(code): np.float64(value) for code, value in linear_dac(5.3e-3, 0.5e-3).items()}
    assert trimsearch.nearest_code(currents, TARGET)[0] == 5


@pytest.mark.parametrize("target", [0, -8e-3, float("nan"), "8e-3"])
def test_bad_target_raises(target):
    with pytest.raises(ValueError):
        trimsearch.nearest_code(linear_dac(5.3e-3, 0.5e-3), target)


# BISECTION

class CountingDac:
    def __init__(self, currents):
        self.currents = currents
        self.reads = []

    def __call__(self, code):
        self.reads.append(code)
        return self.currents[code]


@pytest.mark.parametrize("first, step", [(4e-3, 0.5e-3), (5.3e-3, 0.5e-3), (5.2e-3, 0.5e-3), (6e-3, 0.13e-3), (9e-3, 0.1e-3), (1e-3, 0.2e-3)])
def test_bisection_gives_the_full_sweep_code(first, step):
    currents = linear_dac(first, step)
    dac = CountingDac(currents)
    expected = trimsearch.bias_trim_result(currents, TARGET, 0.10)

    result, taken = trimsearch.bisect_code(dac, TARGET, 0.10, 16)

    assert result.code == expected.code
    assert result.error_pct == pytest.approx(expected.error_pct)
    assert bool(result.missed) == bool(expected.missed)
    assert len(set(dac.reads)) <= 7
    assert taken == {code: currents[code] for code in set(dac.reads)}


def test_bisection_keeps_the_nearest_code_not_the_first_inside():
    currents = linear_dac(5.3e-3, 0.5e-3)  # code 4 reads -8.75 %, code 5 reads -2.5 %
    result, _ = trimsearch.bisect_code(CountingDac(currents), TARGET, 0.10, 16)
    assert result.code == 5


def test_bisection_on_a_dac_that_falls_near_the_pick_fails():
    currents = linear_dac(5.2e-3, 0.5e-3)
    currents[5] = 8.5e-3  # above code 6 (8.2 mA), next to the pick
    with pytest.raises(TrimSearchError, match="not monotonic"):
        trimsearch.bisect_code(CountingDac(currents), TARGET, 0.10, 16)


def test_bisection_with_a_garbled_reading_fails():
    currents = linear_dac(5.2e-3, 0.5e-3)
    currents[7] = float("nan")
    with pytest.raises(TrimSearchError, match="finite"):
        trimsearch.bisect_code(CountingDac(currents), TARGET, 0.10, 16)


def test_bisection_miss_lists_the_codes_read():
    currents = linear_dac(1e-3, 0.1e-3)  # 2.5 mA at the top code
    result, taken = trimsearch.bisect_code(CountingDac(currents), TARGET, 0.10, 16)
    assert result.code == 15
    assert result.missed == sorted(taken.items())
