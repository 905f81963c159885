import numpy as np
import pytest

from amiphase import trim
from amiphase.trim import TrimError


def _ramp():
    # dense at the start of the window, sparse after, as the idle transient steps
    time = np.concatenate([np.linspace(0, 1, 11), np.linspace(1.001, 1.1, 100), np.linspace(1.2, 2, 9)])
    return time, 3 * time


def test_time_average_of_a_ramp():
    time, values = _ramp()
    assert trim.window_mean(time, values, 1.0) == pytest.approx(4.5, rel=1e-12)
    # the plain mean of the samples leans to the dense end
    assert np.mean(values[time >= 1.0]) < 3.6


def test_step_weighted_by_its_duration():
    time = np.array([0.0, 1.0, 1.0001, 1.0002, 1.0003, 3.0, 4.0])
    values = np.array([1.0, 1.0, 1.0, 1.0, 5.0, 5.0, 5.0])
    assert trim.window_mean(time, values, 1.0) == pytest.approx(5.0 - 4 * 0.00025 / 3.0, rel=1e-9)


def test_window_too_short():
    time, values = _ramp()
    with pytest.raises(TrimError):
        trim.window_mean(time, values, 1.95)
    with pytest.raises(TrimError):
        trim.window_mean(time, values, 3.0)
