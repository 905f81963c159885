"""Tables that the model reads and the block simulations write, shared by both."""

import math
from dataclasses import dataclass, field

import numpy as np

from amiphase import measure

OMEGA = 2 * math.pi * measure.F0
HARMONICS = (1, 2, 3)  # odd ones differential, even ones common mode
GATE, CASCODE, DRAIN = 0, 1, 2
ATTENUATOR_STATES = range(4)
V_PP_CODES = range(8)


class ModelError(RuntimeError):
    pass


# TABLES

def _uniform_axis(name, axis):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size < 2 or not np.all(np.isfinite(axis)):
        raise ModelError(f"{name}: axis must hold two finite values or more")
    steps = np.diff(axis)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * abs(steps[0]):
        raise ModelError(f"{name}: axis must rise in equal steps")
    return axis


def _finite(name, values, shape, dtype=float):
    values = np.asarray(values, dtype=dtype)
    if values.shape != shape:
        raise ModelError(f"{name}: shape {values.shape}, expected {shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: a value is not finite")
    return values


def _cell(axis, value):
    """Cell index, fraction inside it (clamped to the grid) and the distance beyond the grid."""
    step = axis[1] - axis[0]
    position = (value - axis[0]) / step
    index = np.clip(np.floor(position), 0, axis.size - 2).astype(int)
    fraction = position - index
    clamped = np.clip(fraction, 0.0, 1.0)
    return index, clamped, (fraction - clamped) * step, step


@dataclass
class Surface:
    """Port quantities of the core against two of its port voltages, the others held.

    current: DC current into each port (gate, cascode, drain), shape (n1, n2, 3).
    slope: its derivative against the two swept voltages, shape (n1, n2, 3, 2).
    dynamic: Y - dI/dv for the two swept columns at each of HARMONICS (odd ones differential,
    even ones common mode), shape (n1, n2, 3, 2, len(HARMONICS)).
    """

    name: str
    first: np.ndarray
    second: np.ndarray
    current: np.ndarray
    slope: np.ndarray
    dynamic: np.ndarray
    packed: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        self.first = _uniform_axis(f"{self.name} first axis", self.first)
        self.second = _uniform_axis(f"{self.name} second axis", self.second)
        size = (self.first.size, self.second.size)
        self.current = _finite(f"{self.name} current", self.current, (*size, 3))
        self.slope = _finite(f"{self.name} slope", self.slope, (*size, 3, 2))
        self.dynamic = _finite(f"{self.name} dynamic", self.dynamic, (*size, 3, 2, len(HARMONICS)), complex)
        # Values, slopes along each axis and mixed derivatives, one row per node, so that each corner
        # of a cell is a single gather. The currents' slopes are the simulated conductances and the
        # admittances' are central differences.
        dynamic = np.concatenate([self.dynamic.real.reshape(*size, -1), self.dynamic.imag.reshape(*size, -1)], axis=-1)
        dynamic_first = np.gradient(dynamic, self.first, axis=0)
        dynamic_second = np.gradient(dynamic, self.second, axis=1)
        self.width = 3 + dynamic.shape[-1]
        self.packed = np.concatenate([
            self.current, dynamic,
            self.slope[..., 0], dynamic_first,
            self.slope[..., 1], dynamic_second,
            np.gradient(self.slope[..., 0], self.second, axis=1), np.gradient(dynamic_first, self.second, axis=1),
        ], axis=-1)

    def at(self, first, second):
        """DC currents (..., 3) and dynamic admittances (..., 3, 2, H) by bicubic Hermite patches.

        Beyond the grid the current continues along its edge slope and the admittances hold.
        """
        first, second = np.broadcast_arrays(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
        shape = first.shape
        i, s, beyond_first, h1 = _cell(self.first, first.ravel())
        j, t, beyond_second, h2 = _cell(self.second, second.ravel())
        width = self.width

        value = np.zeros((s.size, width))
        edge = np.zeros((s.size, 6))
        for a, (value_s, tangent_s, linear_s) in enumerate(_hermite(s)):
            for b, (value_t, tangent_t, linear_t) in enumerate(_hermite(t)):
                corner = self.packed[i + a, j + b]
                value += (
                    (value_s * value_t)[:, None] * corner[:, 0:width]
                    + (h1 * tangent_s * value_t)[:, None] * corner[:, width:2 * width]
                    + (h2 * value_s * tangent_t)[:, None] * corner[:, 2 * width:3 * width]
                    + (h1 * h2 * tangent_s * tangent_t)[:, None] * corner[:, 3 * width:4 * width]
                )
                edge += (linear_s * linear_t)[:, None] * np.concatenate(
                    [corner[:, width:width + 3], corner[:, 2 * width:2 * width + 3]], axis=-1)
        current = value[:, :3] + edge[:, :3] * beyond_first[:, None] + edge[:, 3:] * beyond_second[:, None]
        size = 6 * len(HARMONICS)
        dynamic = value[:, 3:3 + size] + 1j * value[:, 3 + size:3 + 2 * size]
        return current.reshape(shape + (3,)), dynamic.reshape(shape + (3, 2, len(HARMONICS)))


def _hermite(s):
    """Per cell end: cubic value basis, cubic tangent basis and linear weight."""
    s2, s3 = s * s, s * s * s
    return (
        (2 * s3 - 3 * s2 + 1, s3 - 2 * s2 + s, 1 - s),
        (-2 * s3 + 3 * s2, s3 - s2, s),
    )


@dataclass
class Curve:
    """Gate self-admittance against gate voltage at each of HARMONICS, shape (n, H)."""

    name: str
    gate: np.ndarray
    admittance: np.ndarray

    def __post_init__(self):
        self.gate = _uniform_axis(f"{self.name} axis", self.gate)
        self.admittance = _finite(f"{self.name} admittance", self.admittance, (self.gate.size, len(HARMONICS)), complex)
        self.slope = np.gradient(self.admittance, self.gate, axis=0)

    def at(self, gate):
        """Cubic Hermite in the gate voltage, as the surfaces are, held beyond the grid."""
        i, s, _, step = _cell(self.gate, np.asarray(gate, dtype=float))
        (value_low, tangent_low, _), (value_high, tangent_high, _) = _hermite(s)
        return (
            value_low[..., None] * self.admittance[i] + (step * tangent_low)[..., None] * self.slope[i]
            + value_high[..., None] * self.admittance[i + 1] + (step * tangent_high)[..., None] * self.slope[i + 1]
        )


@dataclass
class Networks:
    """Input and output networks per side, from AC runs with the core stubbed.

    gate_open: open-circuit gate voltage at f0 per volt of source EMF (differential half).
    gate_impedance: impedance seen from one gate at each of HARMONICS (odd ones differential,
    even ones common mode).
    rfin_open, rfin_transfer: RFIN voltage per volt of EMF with the gates open, and per ampere
    injected into each gate in antiphase.
    load_impedance: per drain at DC, then at each of HARMONICS.
    rfout_transfer: RFOUT voltage per ampere injected into each drain in antiphase.
    emf_noise: input network noise referred to the source EMF, V^2/Hz (source resistor included).
    """

    gate_open: complex
    gate_impedance: tuple
    rfin_open: complex
    rfin_transfer: complex
    load_impedance: tuple
    rfout_transfer: complex
    emf_noise: float

    def __post_init__(self):
        values = [self.gate_open, *self.gate_impedance, self.rfin_open, self.rfin_transfer,
                  *self.load_impedance, self.rfout_transfer, self.emf_noise]
        if len(self.gate_impedance) != len(HARMONICS) or len(self.load_impedance) != 1 + len(HARMONICS):
            raise ModelError(f"networks: gate impedance needs {len(HARMONICS)} harmonics, "
                             f"load impedance DC and {len(HARMONICS)} harmonics")
        if not all(np.isfinite(complex(value)) for value in values):
            raise ModelError("networks: a value is not finite")
        if any(complex(z).real <= 0 for z in (*self.gate_impedance, *self.load_impedance)):
            raise ModelError("networks: an impedance has no positive real part")


@dataclass
class Tables:
    """Everything the model reads, from one run at one corner."""

    corner: str
    vdd: float
    temp: float
    bias_code: int
    vpp_code: int
    gate_bias: float  # gate DC from the replica, V
    bias_supply: float  # supply current of everything but the stage, A
    common_source: Surface  # against (gate, cascode node), drain at VDD, compensation PMOS removed
    cascode: Surface  # against (cascode node, drain), gate at its bias
    gate_by_code: dict  # V_PP code -> Curve simulated at that tap, cascode node at idle
    gate_bare: Curve  # the same grid with the compensation PMOS removed
    taps: dict  # V_PP code -> tap voltage at the corner
    dac_currents: dict  # bias code -> DAC current into the replica at the corner
    sense_tester: dict  # V_PP code -> sense current at 27 C and 1.275 V
    cascode_noise: float  # short-circuit noise current at the cascode node, A^2/Hz
    networks: Networks
    attenuator_networks: dict = field(default_factory=dict)  # attenuator code -> Networks

    def __post_init__(self):
        if set(self.gate_by_code) != set(V_PP_CODES):
            raise ModelError(f"tables: the gate is needed at every V_PP code, not {sorted(self.gate_by_code)}")
        if self.vpp_code not in V_PP_CODES:
            raise ModelError(f"tables: V_PP code {self.vpp_code} does not exist")
        axes = [curve.gate for curve in (*self.gate_by_code.values(), self.gate_bare)]
        if any(axis.shape != axes[0].shape or not np.allclose(axis, axes[0]) for axis in axes):
            raise ModelError("tables: the gate curves do not share one grid")
        if not self.common_source.first[0] <= self.gate_bias <= self.common_source.first[-1]:
            raise ModelError(f"tables: gate bias {self.gate_bias:.3f} V lies outside the common-source grid")
        for name in ("gate_bias", "bias_supply", "cascode_noise", "vdd"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"tables: {name} is not finite")
