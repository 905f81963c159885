import pytest

from amiphase.attenuator import step_errors


def test_steps_against_the_zero_db_state():
    attenuation, errors = step_errors({0: -0.5, 1: -3.4, 2: -6.7, 3: -9.5})
    assert attenuation == pytest.approx({1: 2.9, 2: 6.2, 3: 9.0})
    assert errors == pytest.approx({1: 0.1, 2: 0.2, 3: 0.0}, abs=1e-12)


def test_largest_error_in_either_order():
    forward = step_errors({0: 0.0, 1: -3.0, 2: -6.8, 3: -9.1})[1]
    backward = step_errors({3: -9.1, 2: -6.8, 1: -3.0, 0: 0.0})[1]
    assert max(forward.values()) == pytest.approx(0.8)
    assert max(backward.values()) == pytest.approx(0.8)


def test_a_gain_instead_of_a_loss_is_an_error():
    # a swapped sign shows as twice the step, not as a small error
    errors = step_errors({0: 0.0, 1: 3.0, 2: -6.0, 3: -9.0})[1]
    assert errors[1] == pytest.approx(6.0)


def test_missing_state_fails():
    with pytest.raises(RuntimeError):
        step_errors({0: 0.0, 1: -3.0, 3: -9.0})
