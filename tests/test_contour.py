import math

import pytest

from amiphase import contour


def test_class_j_reference_point():
    # alpha 1, delta 0, gamma 0: dc = 1, v1r = -cos 0 = -1, v1q = -1 cos 0 + sin 0 = -1,
    # v2r = 0.5 sin 0 = 0, v2q = 0.5 cos 0 = 0.5
    v1r, v1q, v2r, v2q = contour.coefficients(1.0, 0.0, 0.0)
    assert (v1r, v1q, v2r, v2q) == pytest.approx((-1.0, -1.0, 0.0, 0.5))
    z1, z2 = contour.impedances(50.0, 1.0)
    # Z1 = (1 + j) R and Z2 = -j (3 pi / 8) R
    assert z1 == pytest.approx(complex(50.0, 50.0))
    assert z2 == pytest.approx(complex(0.0, -3 * math.pi / 8 * 50.0))


def test_shifted_contour_point():
    # alpha 0.5, delta pi/6, gamma pi/3
    # dc  = 1 - 0.25 sin(-pi/6) = 1 + 0.125 = 1.125
    # v1r = (-0.5 sin(pi/3) - cos(pi/6)) / 1.125 = (-0.4330127 - 0.8660254) / 1.125 = -1.1547005
    # v1q = (-0.5 cos(pi/3) + sin(pi/6)) / 1.125 = (-0.25 + 0.5) / 1.125 = 0.2222222
    # v2r = 0.25 sin(pi/2) / 1.125 = 0.2222222
    # v2q = 0.25 cos(pi/2) / 1.125 = 0
    v1r, v1q, v2r, v2q = contour.coefficients(0.5, math.pi / 6, math.pi / 3)
    assert v1r == pytest.approx(-1.1547005, abs=1e-6)
    assert v1q == pytest.approx(0.2222222, abs=1e-6)
    assert v2r == pytest.approx(0.2222222, abs=1e-6)
    assert v2q == pytest.approx(0.0, abs=1e-12)


def test_design_point_alpha_three_quarters():
    # alpha 0.75: Z1 = R (1 + 0.75 j), Z2 = -j 0.375 (3 pi / 4) R
    z1, z2 = contour.impedances(52.5, 0.75)
    assert z1 == pytest.approx(complex(52.5, 39.375))
    assert z2.imag == pytest.approx(-0.375 * 3 * math.pi / 4 * 52.5)
    assert z2.imag < 0 < z1.imag


def test_trap_is_open_at_its_resonance():
    inductance = 1e-9
    capacitance = 1 / ((2 * math.pi * 2 * contour.F0) ** 2 * inductance)
    at_resonance = contour.trap(inductance, capacitance, 10.0, 2 * contour.F0)
    # parallel resistance of a series-loss inductor: Q^2 r = Q omega L, about 307 ohm here
    assert abs(at_resonance) == pytest.approx(10 * 2 * math.pi * 2 * contour.F0 * inductance, rel=0.02)
    assert abs(contour.trap(inductance, capacitance, 10.0, contour.F0)) < 0.2 * abs(at_resonance)


def test_second_harmonic_is_the_drain_capacitance_behind_an_open_path():
    z2 = contour.second_harmonic_at_drain(1e-12, winding=complex(0, 25.0), centre_tap=complex(1e9, 0))
    assert z2 == pytest.approx(1 / complex(0, 2 * math.pi * 2 * contour.F0 * 1e-12), rel=1e-6)
    # a centre tap straight to the supply leaves the leakage inductance, which makes Z2 inductive
    assert contour.second_harmonic_at_drain(1e-12, complex(0, 25.0), 0j).imag > 0
