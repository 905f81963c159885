import numpy as np
import pytest

from amiphase.smallsignal import mu


def test_matched_attenuator():
    # S11 = S22 = 0, S12 = S21 = 0.5: delta = -0.25, mu = 1 / (0 + 0.25) = 4
    assert mu(0, 0.5, 0.5, 0) == pytest.approx(4.0)


def test_unilateral_amplifier():
    # S12 = 0: mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22| = 2, whatever S11 and S21
    assert mu(0.3 - 0.4j, 0, 5.0, 0.5j) == pytest.approx(2.0)


def test_negative_input_resistance_is_unstable():
    # |S11| > 1 makes the numerator negative
    assert mu(1.2, 0.05, 3.0, 0.2) < 0


@pytest.mark.parametrize("order", [1, -1])
def test_least_value_over_a_sweep_in_both_orders(order):
    s11 = np.array([0.1, 0.9, 0.5])[::order]
    values = mu(s11, 0.05, 4.0, 0.3)
    expected = mu(0.9, 0.05, 4.0, 0.3)
    assert float(np.min(values)) == pytest.approx(float(expected))
    assert expected < mu(0.1, 0.05, 4.0, 0.3)
