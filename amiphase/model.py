"""Harmonic-balance model of one side of the stage at DC, f0, 2f0 and 3f0, fed by block simulations."""

import csv
import math
import pickle
from dataclasses import dataclass, field

import numpy as np

from amiphase import fixture, measure

F0 = measure.F0
OMEGA = 2 * math.pi * F0
SAMPLES = 32  # time points per period; 64 moves AM-PM by less than 0.01 deg
HARMONICS = (1, 2, 3)  # odd ones differential, even ones common mode
GATE, CASCODE, DRAIN = 0, 1, 2

# UNKNOWN LAYOUT
# gate phasors, then DC and phasors of the cascode node and of the drain, real and imaginary parts
PHASOR_PARTS = 2 * len(HARMONICS)
NODE_DC = PHASOR_PARTS
DRAIN_DC = 2 * PHASOR_PARTS + 1
UNKNOWNS = 3 * PHASOR_PARTS + 2
AC_INDEX = np.array([k for k in range(UNKNOWNS) if k not in (NODE_DC, DRAIN_DC)])

SWEEP_DBM = np.arange(-36.0, 6.0 + 0.25, 0.5)
# The V_PP codes and attenuator states need only AM-PM, and this grid gives the applied code's
# within 0.01 deg of the full sweep at tt.
COARSE_SWEEP_DBM = np.arange(-36.0, 6.0 + 0.25, 1.0)
ATTENUATOR_STATES = range(4)
ATTENUATOR_STEP_DB = 3.0
MAX_STEP_DB = 1.0
NEWTON_ITERATIONS = 40
NEWTON_TOLERANCE = 1e-9  # amperes
NEWTON_PROBE = 1e-6  # volts, finite-difference step of the Jacobian
NEWTON_LARGEST_STEP = 0.25  # volts per iteration
IQ_TARGET = 8e-3
SWEEP_COLUMNS = [
    "pavs_dbm", "pout_dbm", "gain_db", "phase_deg", "pae_pct", "pdc_mw",
    "phase_untrimmed_deg", "phase_uncompensated_deg",
]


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
    common_source: Surface  # against (gate, cascode node), drain at VDD
    cascode: Surface  # against (cascode node, drain), gate at its bias
    gate_by_code: dict  # V_PP code -> Curve, cascode node at idle
    gate_bare: Curve  # compensation PMOS removed
    taps: dict  # V_PP code -> tap voltage at the corner
    dac_currents: dict  # bias code -> DAC current into the replica at the corner
    sense_tester: dict  # V_PP code -> sense current at 27 C and 1.275 V
    cascode_noise: float  # short-circuit noise current at the cascode node, A^2/Hz
    networks: Networks
    attenuator_networks: dict = field(default_factory=dict)  # attenuator code -> Networks

    def __post_init__(self):
        if self.vpp_code not in self.gate_by_code or 0 not in self.gate_by_code:
            raise ModelError("tables: the gate is needed at the applied V_PP code and at code 0")
        if not self.common_source.first[0] <= self.gate_bias <= self.common_source.first[-1]:
            raise ModelError(f"tables: gate bias {self.gate_bias:.3f} V lies outside the common-source grid")
        for name in ("gate_bias", "bias_supply", "cascode_noise", "vdd"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"tables: {name} is not finite")


# STAGE

class Stage:
    """One side; the other carries the negative of the odd harmonics and the same even ones.

    gate is "trimmed" (the applied V_PP code), "untrimmed" (code 0), a V_PP code, or
    "uncompensated". networks default to the tables' own, the attenuator at 0 dB.
    """

    def __init__(self, tables, gate="trimmed", networks=None):
        self.tables = tables
        self.gate = gate
        self.networks = networks or tables.networks
        self.theta = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
        self.rotation = np.exp(1j * np.outer(HARMONICS, self.theta))  # (H, N)
        nets = self.networks
        self.gate_admittance = np.array([1 / z for z in nets.gate_impedance])
        self.load_admittance = np.array([1 / z for z in nets.load_impedance])
        self.rfout_per_drain = nets.rfout_transfer * self.load_admittance[1]
        if gate == "untrimmed":
            self.code = 0
        elif gate == "trimmed":
            self.code = tables.vpp_code
        elif gate == "uncompensated":
            self.code = None
        elif gate in tables.gate_by_code:
            self.code = gate
        else:
            raise ModelError(f"unknown gate variant {gate}")
        self.label = gate if isinstance(gate, str) else f"V_PP code {gate}"
        self.jacobian = None

    # DEVICE CURRENTS

    def _gate_correction(self, gate):
        """Change of the gate self-admittance against the trimmed, compensated gate."""
        tables = self.tables
        applied = tables.gate_by_code[tables.vpp_code]
        if self.code == tables.vpp_code:
            return np.zeros(np.shape(gate) + (len(HARMONICS),), dtype=complex)
        if self.code is not None:
            return tables.gate_by_code[self.code].at(gate) - applied.at(gate)
        # PMOS held at its small-signal admittance at the bias point
        pmos = applied.at(gate) - tables.gate_bare.at(gate)
        pmos_bias = applied.at(tables.gate_bias) - tables.gate_bare.at(tables.gate_bias)
        return pmos_bias - pmos

    def core_currents(self, waves):
        """DC currents and dynamic admittances at every sample; waves (..., 3, N).

        The three voltages are combined as separable about the bias,
        F(g, x, d) = F_cs(g, x) + F_cg(x, d) - F_cs(g_bias, x).
        """
        gate, node, drain = waves[..., GATE, :], waves[..., CASCODE, :], waves[..., DRAIN, :]
        cs_current, cs_dynamic = self.tables.common_source.at(gate, node)
        cg_current, cg_dynamic = self.tables.cascode.at(node, drain)
        idle_current, idle_dynamic = self.tables.common_source.at(np.full_like(node, self.tables.gate_bias), node)

        current = cs_current + cg_current - idle_current
        dynamic = np.zeros(gate.shape + (3, 3, len(HARMONICS)), dtype=complex)
        dynamic[..., :, GATE, :] = cs_dynamic[..., :, 0, :]
        dynamic[..., :, CASCODE, :] = cs_dynamic[..., :, 1, :] + cg_dynamic[..., :, 0, :] - idle_dynamic[..., :, 1, :]
        dynamic[..., :, DRAIN, :] = cg_dynamic[..., :, 1, :]
        dynamic[..., GATE, GATE, :] += self._gate_correction(gate)
        return current, dynamic

    def harmonic_currents(self, bias, phasors):
        """Core port currents at DC and each harmonic; bias (..., 3), phasors (..., 3, H)."""
        waves = bias[..., None] + np.real(np.einsum("...ph,hn->...pn", phasors, self.rotation))
        current, dynamic = self.core_currents(waves)
        # i(t) = I_dc(v(t)) + Re sum_k Y_dyn(v(t), k f0) V_k exp(j k w0 t)
        ac = np.einsum("...npqh,...qh,hn->...np", dynamic, phasors, self.rotation)
        samples = current + np.real(ac)
        dc = samples.mean(axis=-2)
        harmonics = 2 * np.einsum("...np,hn->...ph", samples, np.conj(self.rotation)) / SAMPLES
        return dc, harmonics

    # UNKNOWNS AND RESIDUALS

    def unpack(self, unknowns):
        """Real unknowns (..., UNKNOWNS) to node DC (..., 3) and phasors (..., 3, H)."""
        u = np.asarray(unknowns)
        parts = PHASOR_PARTS

        def phasors(first):
            return u[..., first:first + parts:2] + 1j * u[..., first + 1:first + parts:2]

        bias = np.stack([np.full(u.shape[:-1], self.tables.gate_bias), u[..., NODE_DC], u[..., DRAIN_DC]], axis=-1)
        return bias, np.stack([phasors(0), phasors(NODE_DC + 1), phasors(DRAIN_DC + 1)], axis=-2)

    @staticmethod
    def pack(bias, phasors):
        gate, node, drain = (_real_parts(np.asarray(values)) for values in phasors)
        return np.concatenate([gate, [bias[CASCODE]], node, [bias[DRAIN]], drain])

    def residual(self, unknowns, emf):
        """KCL at the gate (harmonics), the cascode node and the drain (DC and harmonics), in amperes."""
        nets = self.networks
        bias, phasors = self.unpack(unknowns)
        dc, harmonics = self.harmonic_currents(bias, phasors)

        drive = np.zeros(len(HARMONICS), dtype=complex)
        drive[0] = nets.gate_open * emf
        gate = harmonics[..., GATE, :] + self.gate_admittance * (phasors[..., GATE, :] - drive)
        node_dc, node = dc[..., CASCODE], harmonics[..., CASCODE, :]
        drain_dc = dc[..., DRAIN] + (bias[..., DRAIN] - self.tables.vdd) / nets.load_impedance[0].real
        drain = harmonics[..., DRAIN, :] + self.load_admittance[1:] * phasors[..., DRAIN, :]
        return np.concatenate([
            _real_parts(gate),
            node_dc[..., None], _real_parts(node),
            drain_dc[..., None], _real_parts(drain),
        ], axis=-1)

    def newton(self, emf, start):
        """Newton with the Jacobian kept while each step at least halves the error.

        The Jacobian also carries over from the last solution, which saves most of the probing
        along a sweep in fine steps.
        """
        unknowns = np.array(start, dtype=float)
        probes = np.eye(unknowns.size) * NEWTON_PROBE
        jacobian, last = self.jacobian, np.inf
        for _ in range(NEWTON_ITERATIONS):
            if jacobian is None:
                batch = self.residual(np.vstack([unknowns, unknowns + probes]), emf)
                error = batch[0]
                jacobian = self.jacobian = (batch[1:] - error).T / NEWTON_PROBE
            else:
                error = self.residual(unknowns, emf)
            size = np.max(np.abs(error))
            if size < NEWTON_TOLERANCE:
                return unknowns
            if size > 0.5 * last:
                jacobian, last = None, np.inf
                continue
            last = size
            try:
                step = -np.linalg.solve(jacobian, error)
            except np.linalg.LinAlgError:
                return None
            largest = np.max(np.abs(step))
            if largest > NEWTON_LARGEST_STEP:
                step *= NEWTON_LARGEST_STEP / largest
            unknowns = unknowns + step
        return None

    # SOLUTIONS

    def idle(self):
        """Operating point without drive."""
        start = np.zeros(UNKNOWNS)
        start[NODE_DC] = float(np.mean(self.tables.common_source.second))
        start[DRAIN_DC] = self.tables.vdd
        solution = self.newton(0.0, start)
        if solution is None:
            raise ModelError(f"{self.label} gate: no DC operating point")
        return solution

    def solutions(self, levels_dbm):
        """Solutions at rising available powers, each continued from the one before."""
        levels = list(levels_dbm)
        if any(b <= a for a, b in zip(levels, levels[1:])):
            raise ModelError("levels must rise")
        unknowns = self.idle()
        previous = None
        for level in levels:
            unknowns = self._walk(previous, level, unknowns)
            previous = level
            yield self.point(level, unknowns)

    def sweep(self, levels_dbm):
        return list(self.solutions(levels_dbm))

    def sweep_to_compression(self, levels_dbm):
        """As sweep, but it ends at the first level 1 dB or more under the gain of the lowest."""
        points = []
        for point in self.solutions(levels_dbm):
            points.append(point)
            if points[0].gain_db - point.gain_db >= 1.0:
                return points
        raise ModelError(f"{self.label} gate: no compression up to {points[-1].pavs_dbm:.1f} dBm")

    def _walk(self, previous, level, unknowns):
        """Continue in power from previous to level, halving the step when Newton fails."""
        if previous is None:
            return self._step(None, level, unknowns, depth=0)
        count = max(1, math.ceil((level - previous) / MAX_STEP_DB - 1e-9))
        for k in range(1, count + 1):
            target = previous + (level - previous) * k / count
            unknowns = self._step(previous + (level - previous) * (k - 1) / count, target, unknowns, depth=0)
        return unknowns

    def _step(self, here, target, unknowns, depth):
        start = np.array(unknowns)
        if here is not None:
            start[AC_INDEX] *= 10 ** ((target - here) / 20)
        solution = self.newton(fixture.emf_for_dbm(target), start)
        if solution is not None:
            return solution
        if here is None or depth >= 6:
            raise ModelError(f"{self.label} gate: harmonic balance does not converge at {target:.2f} dBm")
        middle = 0.5 * (here + target)
        halfway = self._step(here, middle, unknowns, depth + 1)
        return self._step(middle, target, halfway, depth + 1)

    def point(self, pavs_dbm, unknowns):
        tables, nets = self.tables, self.networks
        emf = fixture.emf_for_dbm(pavs_dbm)
        bias, phasors = self.unpack(unknowns)
        dc, harmonics = self.harmonic_currents(bias, phasors)

        rfout = self.rfout_per_drain * phasors[DRAIN, 0]
        rfin = nets.rfin_open * emf - nets.rfin_transfer * harmonics[GATE, 0]
        pin = 0.5 * (rfin * np.conj((emf - rfin) / measure.SOURCE_OHM)).real
        pout = abs(rfout) ** 2 / (2 * measure.LOAD_OHM)
        pavs = emf ** 2 / (8 * measure.SOURCE_OHM)
        pdc = tables.vdd * (2 * dc[DRAIN] + tables.bias_supply)
        return Point(
            pavs_dbm=pavs_dbm,
            pin_w=float(pin),
            pout_w=float(pout),
            pdc_w=float(pdc),
            phase_deg=math.degrees(np.angle(rfout / emf)),
            unknowns=unknowns,
            bias=bias,
            phasors=phasors,
        )

    # SMALL SIGNAL

    def admittance(self, harmonic=1):
        """Core 3x3 admittance at the idle point: dynamic part plus the conductances."""
        unknowns = self.idle()
        bias, _ = self.unpack(unknowns)
        _, dynamic = self.core_currents(bias[:, None])
        conductance = np.zeros((3, 3))
        for column in range(3):
            probe = np.zeros(3)
            probe[column] = NEWTON_PROBE
            high, _ = self.core_currents((bias + probe)[:, None])
            low, _ = self.core_currents((bias - probe)[:, None])
            conductance[:, column] = (high - low)[0] / (2 * NEWTON_PROBE)
        return dynamic[0, :, :, HARMONICS.index(harmonic)] + conductance, bias

    def small_signal(self):
        """Linear transfer at f0: RFOUT per volt of EMF, and per ampere injected at the cascode node."""
        nets = self.networks
        core, bias = self.admittance()
        nodal = core + np.diag([self.gate_admittance[0], 0.0, self.load_admittance[1]])
        drive = np.array([self.gate_admittance[0] * nets.gate_open, 0.0, 0.0])
        injection = np.array([0.0, 1.0, 0.0])
        voltages = np.linalg.solve(nodal, np.column_stack([drive, injection]))
        signal, noise = self.rfout_per_drain * voltages[DRAIN]
        return SmallSignal(
            gain_db=10 * math.log10(abs(signal) ** 2 * 4 * measure.SOURCE_OHM / measure.LOAD_OHM),
            emf_transfer=complex(signal),
            node_transfer=complex(noise),
            # shorted drain against a current injected at the cascode node, which the node's own
            # capacitance and the common-source output share
            cascode_current_gain=abs(core[DRAIN, CASCODE] / core[CASCODE, CASCODE]),
            bias=bias,
        )


def _real_parts(values):
    return np.stack([values.real, values.imag], axis=-1).reshape(values.shape[:-1] + (-1,))


@dataclass
class Point:
    pavs_dbm: float
    pin_w: float
    pout_w: float
    pdc_w: float
    phase_deg: float
    unknowns: np.ndarray
    bias: np.ndarray
    phasors: np.ndarray

    @property
    def pout_dbm(self):
        return measure.dbm(self.pout_w)

    @property
    def gain_db(self):
        return self.pout_dbm - self.pavs_dbm

    @property
    def pae_pct(self):
        return 100 * (self.pout_w - self.pin_w) / self.pdc_w

    def level(self):
        return measure.Level(
            pavs_dbm=self.pavs_dbm,
            pin_dbm=measure.dbm(self.pin_w) if self.pin_w > 0 else float("-inf"),
            pout_dbm=self.pout_dbm,
            gain_db=self.gain_db,
            pdc_mw=self.pdc_w * 1e3,
            pae_pct=self.pae_pct,
            phase_deg=self.phase_deg,
        )


@dataclass
class SmallSignal:
    gain_db: float
    emf_transfer: complex
    node_transfer: complex
    cascode_current_gain: float
    bias: np.ndarray


# FIGURES

def ampm_from_backoff(points):
    """Compression figures, and AM-PM from 20 dB under the input compression point to OP1dB."""
    whole = measure.compression([point.level() for point in points])
    start = max(k for k, point in enumerate(points) if point.pavs_dbm <= whole.ip1db_dbm - measure.BACKOFF_DB)
    phase = [measure.wrapped(point.phase_deg - points[start].phase_deg) for point in points]
    lower = whole.bracket - 1
    at_op1db = phase[lower] + whole.fraction * (phase[whole.bracket] - phase[lower])
    return whole, max([abs(phase[k]) for k in range(start, whole.bracket)] + [abs(at_op1db)])


def noise_floor_dbm_hz(tables, small):
    """Output noise into 50 ohm from the input network and each side's cascode-node current noise.

    A current at one cascode node splits into equal differential and common-mode halves, and only
    the differential half reaches RFOUT, so each of the two uncorrelated sides adds |H|^2 S / 4.
    """
    density = (
        tables.networks.emf_noise * abs(small.emf_transfer) ** 2
        + 2 * tables.cascode_noise * abs(small.node_transfer) ** 2 / 4
    )
    return 10 * math.log10(density / measure.LOAD_OHM / 1e-3)


def quiescent_current(stage):
    bias, _ = stage.unpack(stage.idle())
    dc, _ = stage.harmonic_currents(bias, np.zeros((3, len(HARMONICS)), dtype=complex))
    return 2 * dc[DRAIN] + stage.tables.bias_supply


def cascode_node_at(tables, drain_current, points=200):
    """Cascode node with the drain at VDD where one side carries drain_current, as bench/cascode_f1.sp reads it."""
    stage = Stage(tables)
    gates = np.linspace(tables.common_source.first[0], tables.common_source.first[-1], points)
    nodes = np.linspace(tables.cascode.first[0], tables.cascode.first[-1], points)
    grid_gate, grid_node = np.meshgrid(gates, nodes, indexing="ij")
    waves = np.stack([grid_gate, grid_node, np.full_like(grid_gate, tables.vdd)], axis=-2)
    current, _ = stage.core_currents(waves)
    node_current, drain_current_grid = current[..., CASCODE], current[..., DRAIN]

    settled = []
    for row in range(points):
        sign = np.sign(node_current[row])
        crossing = np.nonzero(np.diff(sign) != 0)[0]
        if crossing.size:
            k = crossing[0]
            fraction = node_current[row, k] / (node_current[row, k] - node_current[row, k + 1])
            settled.append((
                drain_current_grid[row, k] + fraction * (drain_current_grid[row, k + 1] - drain_current_grid[row, k]),
                nodes[k] + fraction * (nodes[k + 1] - nodes[k]),
            ))
    settled.sort()
    currents, voltages = np.array(settled).T
    if not currents[0] <= drain_current <= currents[-1]:
        raise ModelError(f"drain current {drain_current * 1e3:.1f} mA lies outside the tables")
    return float(np.interp(drain_current, currents, voltages))


@dataclass
class Result:
    levels_dbm: list
    trimmed: list
    untrimmed: list
    uncompensated: list
    small: SmallSignal
    figures: dict


def ampm_by_code(tables, levels_dbm=COARSE_SWEEP_DBM):
    """AM-PM with the gate of each V_PP code, at the trimmed bias code."""
    levels = [float(level) for level in levels_dbm]
    return {
        code: ampm_from_backoff(Stage(tables, code).sweep_to_compression(levels))[1]
        for code in sorted(tables.gate_by_code)
    }


def ampm_by_attenuator(tables, levels_dbm=COARSE_SWEEP_DBM):
    """AM-PM in each attenuator state, the sweep moved up by the state's nominal loss."""
    if set(tables.attenuator_networks) != set(ATTENUATOR_STATES):
        raise ModelError(f"tables hold attenuator states {sorted(tables.attenuator_networks)}, "
                         f"not {list(ATTENUATOR_STATES)}")
    ampm = {}
    for state in ATTENUATOR_STATES:
        levels = [float(level) + ATTENUATOR_STEP_DB * state for level in levels_dbm]
        stage = Stage(tables, networks=tables.attenuator_networks[state])
        ampm[state] = ampm_from_backoff(stage.sweep_to_compression(levels))[1]
    return ampm


def least_ampm_code(ampm):
    """Code with the least AM-PM, the lower code on a tie."""
    return min(sorted(ampm), key=lambda code: ampm[code])


def run(tables, levels_dbm=SWEEP_DBM):
    """Full sweep with the trimmed, untrimmed and uncompensated gate, and the figures."""
    levels = [float(level) for level in levels_dbm]
    sweeps = {variant: Stage(tables, variant).sweep(levels) for variant in ("trimmed", "untrimmed", "uncompensated")}
    stage = Stage(tables)
    small = stage.small_signal()
    whole, ampm = ampm_from_backoff(sweeps["trimmed"])
    iq = quiescent_current(stage)
    figures = {
        "ampm_deg": ampm,
        "op1db_dbm": whole.op1db_dbm,
        "gain_db": whole.gain_db,
        "pae_op1db_pct": whole.pae_op1db_pct,
        "psat_dbm": max(point.pout_dbm for point in sweeps["trimmed"]),
        "iq_error_pct": abs(iq - IQ_TARGET) / IQ_TARGET * 100,
        "floor_dbm_hz": noise_floor_dbm_hz(tables, small),
        "ampm_untrimmed_deg": ampm_from_backoff(sweeps["untrimmed"])[1],
        "ampm_uncompensated_deg": ampm_from_backoff(sweeps["uncompensated"])[1],
        "iq_ma": iq * 1e3,
        "gain_small_signal_db": small.gain_db,
        "cascode_current_gain": small.cascode_current_gain,
    }

    by_code = ampm_by_code(tables)
    for code, value in by_code.items():
        figures[f"ampm_vpp{code}_deg"] = value
    figures["vpp_code_model"] = least_ampm_code(by_code)
    figures["vpp_table_match"] = int(figures["vpp_code_model"] == tables.vpp_code)
    for state, value in ampm_by_attenuator(tables).items():
        figures[f"ampm_att{state}_deg"] = value
    return Result(levels, sweeps["trimmed"], sweeps["untrimmed"], sweeps["uncompensated"], small, figures)


def write_sweep(result, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for point, untrimmed, uncompensated in zip(result.trimmed, result.untrimmed, result.uncompensated):
            writer.writerow([
                f"{point.pavs_dbm:.2f}", f"{point.pout_dbm:.4f}", f"{point.gain_db:.4f}", f"{point.phase_deg:.4f}",
                f"{point.pae_pct:.4f}", f"{point.pdc_w * 1e3:.4f}",
                f"{untrimmed.phase_deg:.4f}", f"{uncompensated.phase_deg:.4f}",
            ])


# BENCH

def main():
    from amiphase import model_tables, trim

    corner = fixture.Corner()
    simulator, codes = trim.trimmed(corner)
    tables = model_tables.build(simulator, corner, codes)
    cpu_tables = fixture.cpu_seconds()

    # tables kept beside the sweep, so that the solver can be rerun without the simulator
    with open(corner.folder / "model_tables.pickle", "wb") as handle:
        pickle.dump(tables, handle)
    result = run(tables)
    write_sweep(result, corner.folder / "model_sweep.csv")

    print(f"gate_bias_v = {tables.gate_bias:.4f}")
    print(f"cascode_idle_v = {cascode_node_at(tables, 4e-3):.4f}")
    print(f"cascode_20ma_v = {cascode_node_at(tables, 20e-3):.4f}")
    for name in ("iq_ma", "gain_small_signal_db", "cascode_current_gain"):
        print(f"{name} = {result.figures[name]:.4f}")
    for name in ("ampm_deg", "op1db_dbm", "gain_db", "pae_op1db_pct", "psat_dbm", "iq_error_pct",
                 "floor_dbm_hz", "ampm_untrimmed_deg", "ampm_uncompensated_deg"):
        print(f"{name} = {result.figures[name]:.4f}")

    # V_PP CODES AND ATTENUATOR STATES
    for code in sorted(tables.gate_by_code):
        print(f"ampm_vpp{code}_deg = {result.figures[f'ampm_vpp{code}_deg']:.4f}")
    print(f"vpp_code_model = {result.figures['vpp_code_model']}")
    print(f"vpp_table_match = {result.figures['vpp_table_match']}")
    for state in ATTENUATOR_STATES:
        print(f"ampm_att{state}_deg = {result.figures[f'ampm_att{state}_deg']:.4f}")
    # one line a state under one name, so that the row judges every state
    for state in ATTENUATOR_STATES:
        print(f"ampm_attenuator_deg = {result.figures[f'ampm_att{state}_deg']:.4f}")
    print(f"cpu_tables_s = {cpu_tables:.1f}")
    print(f"cpu_s = {fixture.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    fixture.run_command("model", main)
