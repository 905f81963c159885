"""Class-J drain voltage coefficients and the impedances that make them.

The drain voltage, normalised to its DC value, is
    v(theta) = (1 - cos(theta + delta)) (1 - alpha sin(theta + gamma))
and its Fourier coefficients follow "Design of a class-J power amplifier in
CMOS technology" (University of Padova thesis), section 1.5.8, equations 1.51
and 1.52. A phasor of a cos + b sin is written a + jb, so alpha > 0 gives an
inductive fundamental and a capacitive second harmonic.
"""

import argparse
import cmath
import math

F0 = 2.44e9

# Class-B current: I1 = Imax / 2, I2 = 2 Imax / (3 pi), so I1 / I2 = 3 pi / 4
CURRENT_RATIO_1_TO_2 = 3 * math.pi / 4


def coefficients(alpha, delta, gamma):
    """v1r, v1q, v2r, v2q of the normalised drain voltage."""
    dc = 1 - alpha / 2 * math.sin(delta - gamma)
    v1r = (-alpha * math.sin(gamma) - math.cos(delta)) / dc
    v1q = (-alpha * math.cos(gamma) + math.sin(delta)) / dc
    v2r = (alpha / 2 * math.sin(delta + gamma)) / dc
    v2q = (alpha / 2 * math.cos(delta + gamma)) / dc
    return v1r, v1q, v2r, v2q


def impedances(resistance, alpha, delta=0.0, gamma=0.0):
    """Z1 and Z2 at one drain, for R = 2 Vdc / Imax (per side)."""
    v1r, v1q, v2r, v2q = coefficients(alpha, delta, gamma)
    z1 = -complex(v1r, v1q) * resistance
    z2 = -complex(v2r, v2q) * resistance * CURRENT_RATIO_1_TO_2
    return z1, z2


# COMMON-MODE PATH AT 2F0

def trap(inductance, capacitance, q, frequency):
    """Parallel LC with the inductor's series loss for quality factor q at its own resonance."""
    omega = 2 * math.pi * frequency
    resonance = 1 / math.sqrt(inductance * capacitance)
    branch_l = complex(resonance * inductance / q, omega * inductance)
    branch_c = 1 / complex(0, omega * capacitance)
    return branch_l * branch_c / (branch_l + branch_c)


def second_harmonic_at_drain(drain_capacitance, winding, centre_tap, frequency=2 * F0):
    """Z2 at one drain: its capacitance beside the half winding and twice the shared centre-tap path."""
    omega = 2 * math.pi * frequency
    path = winding + 2 * centre_tap
    return 1 / (complex(0, omega * drain_capacitance) + 1 / path)


def describe(resistance, alpha, delta=0.0, gamma=0.0):
    v1r, v1q, v2r, v2q = coefficients(alpha, delta, gamma)
    z1, z2 = impedances(resistance, alpha, delta, gamma)
    rows = [
        ("v1r", v1r), ("v1q", v1q), ("v2r", v2r), ("v2q", v2q),
        ("z1_re_ohm", z1.real), ("z1_im_ohm", z1.imag), ("z2_re_ohm", z2.real), ("z2_im_ohm", z2.imag),
        ("z1_diff_ohm", 2 * abs(z1)), ("z1_angle_deg", math.degrees(cmath.phase(z1))),
    ]
    return "\n".join(f"{name} = {value:.6g}" for name, value in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="class-J impedances at one drain")
    parser.add_argument("--resistance", type=float, default=52.5, help="per-side R in ohm")
    parser.add_argument("--alpha", type=float, default=0.75)
    parser.add_argument("--delta", type=float, default=0.0, help="radians")
    parser.add_argument("--gamma", type=float, default=0.0, help="radians")
    args = parser.parse_args(argv)
    print(describe(args.resistance, args.alpha, args.delta, args.gamma))


if __name__ == "__main__":
    main()
