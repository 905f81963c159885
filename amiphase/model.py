"""Harmonic-balance model of one side of the stage at DC, f0, 2f0 and 3f0, fed by block simulations."""

import argparse
import csv
import math
import pickle
from dataclasses import dataclass

import numpy as np

from amiphase import fixture, measure, model_tables, trim
from amiphase.model_types import (
    ATTENUATOR_STATES, CASCODE, DRAIN, GATE, HARMONICS, OMEGA, Curve, ModelError, Networks, Surface, Tables,
)

SAMPLES = 32  # time points per period; 64 moves AM-PM by less than 0.01 deg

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


# DEVICES

class Core:
    """Port currents of one side's devices against the gate, cascode node and drain voltages.

    gate is "trimmed" (the applied V_PP code), "untrimmed" (code 0), a V_PP code, or
    "uncompensated" (the applied code's PMOS held at its small-signal admittance).
    """

    def __init__(self, tables, gate="trimmed"):
        self.tables = tables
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

    def pmos(self, gate):
        """Compensation PMOS admittance at each harmonic, from the gate curves of its tap."""
        tables = self.tables
        if self.code is None:
            held = tables.gate_by_code[tables.vpp_code].at(tables.gate_bias) - tables.gate_bare.at(tables.gate_bias)
            return np.broadcast_to(held, np.shape(gate) + (len(HARMONICS),))
        return tables.gate_by_code[self.code].at(gate) - tables.gate_bare.at(gate)

    def currents(self, waves):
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
        dynamic[..., GATE, GATE, :] += self.pmos(gate)
        return current, dynamic


class Harmonics:
    """Time samples of one period, and the currents at DC and each harmonic that they carry."""

    def __init__(self, core):
        self.core = core
        theta = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
        self.rotation = np.exp(1j * np.outer(HARMONICS, theta))  # (H, N)

    def currents(self, bias, phasors):
        """Core port currents at DC and each harmonic; bias (..., 3), phasors (..., 3, H)."""
        waves = bias[..., None] + np.real(np.einsum("...ph,hn->...pn", phasors, self.rotation))
        current, dynamic = self.core.currents(waves)
        # i(t) = I_dc(v(t)) + Re sum_k Y_dyn(v(t), k f0) V_k exp(j k w0 t)
        ac = np.einsum("...npqh,...qh,hn->...np", dynamic, phasors, self.rotation)
        samples = current + np.real(ac)
        dc = samples.mean(axis=-2)
        harmonics = 2 * np.einsum("...np,hn->...ph", samples, np.conj(self.rotation)) / SAMPLES
        return dc, harmonics


# UNKNOWNS

def unpack(unknowns, gate_bias):
    """Real unknowns (..., UNKNOWNS) to node DC (..., 3) and phasors (..., 3, H)."""
    u = np.asarray(unknowns)
    parts = PHASOR_PARTS

    def phasors(first):
        return u[..., first:first + parts:2] + 1j * u[..., first + 1:first + parts:2]

    bias = np.stack([np.full(u.shape[:-1], gate_bias), u[..., NODE_DC], u[..., DRAIN_DC]], axis=-1)
    return bias, np.stack([phasors(0), phasors(NODE_DC + 1), phasors(DRAIN_DC + 1)], axis=-2)


def _real_parts(values):
    return np.stack([values.real, values.imag], axis=-1).reshape(values.shape[:-1] + (-1,))


# STAGE

class Stage:
    """One side in its networks; the other carries the negative of the odd harmonics and the same even ones.

    networks default to the tables' own, the attenuator at 0 dB.
    """

    def __init__(self, tables, gate="trimmed", networks=None):
        self.tables = tables
        self.core = Core(tables, gate)
        self.harmonics = Harmonics(self.core)
        self.label = self.core.label
        self.networks = networks or tables.networks
        self.gate_admittance = np.array([1 / z for z in self.networks.gate_impedance])
        self.load_admittance = np.array([1 / z for z in self.networks.load_impedance])
        self.rfout_per_drain = self.networks.rfout_transfer * self.load_admittance[1]
        self.jacobian = None

    def unpack(self, unknowns):
        return unpack(unknowns, self.tables.gate_bias)

    def residual(self, unknowns, emf):
        """KCL at the gate (harmonics), the cascode node and the drain (DC and harmonics), in amperes."""
        nets = self.networks
        bias, phasors = self.unpack(unknowns)
        dc, harmonics = self.harmonics.currents(bias, phasors)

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

    def idle(self):
        """Operating point without drive."""
        start = np.zeros(UNKNOWNS)
        start[NODE_DC] = float(np.mean(self.tables.common_source.second))
        start[DRAIN_DC] = self.tables.vdd
        solution = self.newton(0.0, start)
        if solution is None:
            raise ModelError(f"{self.label} gate: no DC operating point")
        return solution

    def point(self, pavs_dbm, unknowns):
        tables, nets = self.tables, self.networks
        emf = fixture.emf_for_dbm(pavs_dbm)
        bias, phasors = self.unpack(unknowns)
        dc, harmonics = self.harmonics.currents(bias, phasors)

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

    def sweep(self, levels_dbm):
        return list(solutions(self, levels_dbm))

    def sweep_to_compression(self, levels_dbm):
        """As sweep, but it ends at the first level 1 dB or more under the gain of the lowest."""
        points = []
        for point in solutions(self, levels_dbm):
            points.append(point)
            if points[0].gain_db - point.gain_db >= 1.0:
                return points
        raise ModelError(f"{self.label} gate: no compression up to {points[-1].pavs_dbm:.1f} dBm")

    def small_signal(self):
        return small_signal(self)


# POWER SWEEP

def solutions(stage, levels_dbm):
    """Solutions at rising available powers, each continued from the one before."""
    levels = list(levels_dbm)
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ModelError("levels must rise")
    unknowns = stage.idle()
    previous = None
    for level in levels:
        if previous is None:
            unknowns = _step(stage, None, level, unknowns, depth=0)
        else:
            count = max(1, math.ceil((level - previous) / MAX_STEP_DB - 1e-9))
            for k in range(1, count + 1):
                here = previous + (level - previous) * (k - 1) / count
                unknowns = _step(stage, here, previous + (level - previous) * k / count, unknowns, depth=0)
        previous = level
        yield stage.point(level, unknowns)


def _step(stage, here, target, unknowns, depth):
    """Newton at target from the solution at here, scaled in amplitude; the step halves on failure."""
    start = np.array(unknowns)
    if here is not None:
        start[AC_INDEX] *= 10 ** ((target - here) / 20)
    solution = stage.newton(fixture.emf_for_dbm(target), start)
    if solution is not None:
        return solution
    if here is None or depth >= 6:
        raise ModelError(f"{stage.label} gate: harmonic balance does not converge at {target:.2f} dBm")
    middle = 0.5 * (here + target)
    halfway = _step(stage, here, middle, unknowns, depth + 1)
    return _step(stage, middle, target, halfway, depth + 1)


# SMALL SIGNAL

def core_admittance(stage, harmonic=1):
    """Core 3x3 admittance at the idle point: dynamic part plus the conductances."""
    bias, _ = stage.unpack(stage.idle())
    _, dynamic = stage.core.currents(bias[:, None])
    conductance = np.zeros((3, 3))
    for column in range(3):
        probe = np.zeros(3)
        probe[column] = NEWTON_PROBE
        high, _ = stage.core.currents((bias + probe)[:, None])
        low, _ = stage.core.currents((bias - probe)[:, None])
        conductance[:, column] = (high - low)[0] / (2 * NEWTON_PROBE)
    return dynamic[0, :, :, HARMONICS.index(harmonic)] + conductance, bias


def small_signal(stage):
    """Linear transfer at f0: RFOUT per volt of EMF, and per ampere injected at the cascode node."""
    nets = stage.networks
    core, bias = core_admittance(stage)
    nodal = core + np.diag([stage.gate_admittance[0], 0.0, stage.load_admittance[1]])
    drive = np.array([stage.gate_admittance[0] * nets.gate_open, 0.0, 0.0])
    injection = np.array([0.0, 1.0, 0.0])
    voltages = np.linalg.solve(nodal, np.column_stack([drive, injection]))
    signal, noise = stage.rfout_per_drain * voltages[DRAIN]
    return SmallSignal(
        gain_db=10 * math.log10(abs(signal) ** 2 * 4 * measure.SOURCE_OHM / measure.LOAD_OHM),
        emf_transfer=complex(signal),
        node_transfer=complex(noise),
        # shorted drain against a current injected at the cascode node, which the node's own
        # capacitance and the common-source output share
        cascode_current_gain=abs(core[DRAIN, CASCODE] / core[CASCODE, CASCODE]),
        bias=bias,
    )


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
    dc, _ = stage.harmonics.currents(bias, np.zeros((3, len(HARMONICS)), dtype=complex))
    return 2 * dc[DRAIN] + stage.tables.bias_supply


def cascode_node_at(tables, drain_current, points=200):
    """Cascode node with the drain at VDD where one side carries drain_current, as bench/cascode_f1.sp reads it."""
    stage = Stage(tables)
    gates = np.linspace(tables.common_source.first[0], tables.common_source.first[-1], points)
    nodes = np.linspace(tables.cascode.first[0], tables.cascode.first[-1], points)
    grid_gate, grid_node = np.meshgrid(gates, nodes, indexing="ij")
    waves = np.stack([grid_gate, grid_node, np.full_like(grid_gate, tables.vdd)], axis=-2)
    current, _ = stage.core.currents(waves)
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

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amiphase.model")
    parser.add_argument("--gate-step", type=float, default=model_tables.GATE_CURVE_STEP,
                        help="grid step of the gate curves at every tap, V")
    args = parser.parse_args(argv)
    corner = fixture.Corner()
    simulator, codes = trim.trimmed(corner)
    tables = model_tables.build(simulator, corner, codes, gate_step=args.gate_step)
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
