import math

import numpy as np
import pytest

from amiphase import enable

IDLE = 8e-3
LEAK = 0.1e-6


def record(fall_tau=50e-9, rise_tau=100e-9, leak=LEAK, stop=enable.STOP):
    time = np.linspace(0, stop, 44001)
    current = np.full_like(time, IDLE)
    low = (time >= enable.EN_FALL) & (time < enable.EN_RISE)
    current[low] = leak + (IDLE - leak) * np.exp(-(time[low] - enable.EN_FALL) / fall_tau)
    high = time >= enable.EN_RISE
    current[high] = IDLE - (IDLE - leak) * np.exp(-(time[high] - enable.EN_RISE) / rise_tau)
    return time, current


def test_exponential_edges_give_their_crossing_times():
    result = enable.figures(*record())
    assert result["idd_off_ua"] == pytest.approx(LEAK * 1e6, rel=1e-3)
    assert result["t_off_us"] == pytest.approx(50e-9 * math.log((IDLE - LEAK) / (10e-6 - LEAK)) * 1e6, abs=1e-3)
    assert result["t_on_us"] == pytest.approx(100e-9 * math.log((IDLE - LEAK) / (0.05 * IDLE)) * 1e6, abs=1e-3)
    assert result["idd_on_ma"] == pytest.approx(IDLE * 1e3)


def test_current_that_never_falls_under_the_threshold_takes_the_whole_window():
    result = enable.figures(*record(leak=20e-6))
    assert result["t_off_us"] == pytest.approx((enable.EN_RISE - enable.EN_FALL) * 1e6, abs=1e-3)
    assert result["idd_off_ua"] == pytest.approx(20.0, rel=1e-3)


def test_record_that_stops_early_raises():
    with pytest.raises(RuntimeError, match="stopped"):
        enable.figures(*record(stop=enable.EN_RISE + 1e-6))
