import math

import numpy as np
import pytest

from amiphase import agreement, fixture, measure, model, model_tables
from amiphase.model import CASCODE, DRAIN, GATE, Curve, ModelError, Networks, Stage, Surface, Tables

GATE_BIAS = 0.5
NODE_IDLE = 0.4
VDD = 1.2
CASCODE_CONDUCTANCE = 1.0  # ideal enough that the cascode node barely moves
LOAD_DC_OHM = 1.0


# SYNTHETIC TABLES

def axis(low, high, step):
    return low + step * np.arange(round((high - low) / step) + 1)


def surface(name, first, second, currents, gate_capacitance=None):
    """A Surface from port currents(a, b) -> (3,), slopes by central differences."""
    grid_a, grid_b = np.meshgrid(first, second, indexing="ij")
    delta = 1e-6
    current = currents(grid_a, grid_b)
    slope = np.stack([
        (currents(grid_a + delta, grid_b) - currents(grid_a - delta, grid_b)) / (2 * delta),
        (currents(grid_a, grid_b + delta) - currents(grid_a, grid_b - delta)) / (2 * delta),
    ], axis=-1)
    dynamic = np.zeros(first.shape + second.shape + (3, 2, len(model.HARMONICS)), dtype=complex)
    if gate_capacitance is not None:
        for k, harmonic in enumerate(model.HARMONICS):
            dynamic[..., GATE, 0, k] = 1j * harmonic * model.OMEGA * gate_capacitance(grid_a)
    return Surface(name, first, second, current, slope, dynamic)


def transconductor(drain_current, gate_conductance=0.0, gate_capacitance=None, gate_step=0.02):
    """Common source of drain_current(v_g) under an ideal cascode; returns the two surfaces."""

    def cascode_current(node):
        return drain_current(np.full_like(node, GATE_BIAS)) + CASCODE_CONDUCTANCE * (NODE_IDLE - node)

    def common_source(gate, node):
        return np.stack([
            gate_conductance * (gate - GATE_BIAS),
            drain_current(gate) - cascode_current(node),
            cascode_current(node),
        ], axis=-1)

    def cascode(node, drain):
        return common_source(np.full_like(node, GATE_BIAS), node) + 0 * drain[..., None]

    gates = axis(GATE_BIAS - 1.2, GATE_BIAS + 1.2, gate_step)
    nodes = axis(NODE_IDLE - 0.3, NODE_IDLE + 0.3, 0.05)
    drains = axis(0.0, 3.0, 0.1)
    return (
        surface("common source", gates, nodes, common_source, gate_capacitance),
        surface("cascode", nodes, drains, cascode),
    )


def networks(source_ohm=100.0, load_ohm=50.0, second_gate_ohm=None, gate_open=None, third_load_ohm=None):
    """A lossless match from 50 ohm to source_ohm per gate, and load_ohm per drain into 50 ohm."""
    return Networks(
        gate_open=gate_open if gate_open is not None else math.sqrt(source_ohm / 100),
        gate_impedance=(complex(source_ohm), complex(second_gate_ohm or source_ohm), complex(source_ohm)),
        rfin_open=0.5,
        rfin_transfer=0.0,
        load_impedance=(complex(LOAD_DC_OHM), complex(load_ohm), complex(load_ohm), complex(third_load_ohm or load_ohm)),
        rfout_transfer=math.sqrt(100 * load_ohm),
        emf_noise=4 * 1.380649e-23 * 300 * 50,
    )


def tables(surfaces, nets, gate_curve=None):
    common_source, cascode = surfaces
    curve = gate_curve or Curve("gate", common_source.first, np.zeros((common_source.first.size, len(model.HARMONICS))))
    return Tables(
        corner="synthetic", vdd=VDD, temp=27.0, bias_code=7, vpp_code=4,
        gate_bias=GATE_BIAS, bias_supply=0.0,
        common_source=common_source, cascode=cascode,
        gate_by_code={code: curve for code in range(8)}, gate_bare=curve,
        taps={code: 0.7 + 0.075 * code for code in range(8)},
        dac_currents={code: 1e-4 for code in range(16)},
        sense_tester={code: 1e-6 * code for code in range(8)},
        cascode_noise=1e-21, networks=nets,
    )


# LINEAR TRANSCONDUCTOR

@pytest.mark.parametrize("gm, source_ohm, load_ohm", [(0.1, 100.0, 50.0), (0.05, 100.0, 50.0), (0.1, 200.0, 100.0)])
def test_matched_transconductor_gain(gm, source_ohm, load_ohm):
    surfaces = transconductor(lambda gate: 4e-3 + gm * (gate - GATE_BIAS), gate_conductance=1 / source_ohm)
    stage = Stage(tables(surfaces, networks(source_ohm, load_ohm)))
    expected_db = 10 * math.log10(gm ** 2 * source_ohm * load_ohm)

    point = stage.sweep([-40.0])[0]
    assert point.gain_db == pytest.approx(expected_db, abs=0.01)
    assert stage.small_signal().gain_db == pytest.approx(expected_db, abs=0.01)
    # matched input, so the source delivers all of its available power
    assert 10 * math.log10(point.pin_w / 1e-3) == pytest.approx(-40.0, abs=0.01)


def test_transconductor_gain_scales_with_gm_squared_and_load():
    def gain(gm, load_ohm):
        surfaces = transconductor(lambda gate: 4e-3 + gm * (gate - GATE_BIAS), gate_conductance=0.01)
        return Stage(tables(surfaces, networks(100.0, load_ohm))).sweep([-40.0])[0].gain_db

    reference = gain(0.1, 50.0)
    assert gain(0.2, 50.0) - reference == pytest.approx(20 * math.log10(2), abs=0.01)
    assert gain(0.1, 100.0) - reference == pytest.approx(10 * math.log10(2), abs=0.01)


def test_open_gate_doubles_the_gate_voltage():
    gm, source_ohm, load_ohm = 0.1, 100.0, 50.0
    surfaces = transconductor(lambda gate: 4e-3 + gm * (gate - GATE_BIAS))
    point = Stage(tables(surfaces, networks(source_ohm, load_ohm))).sweep([-40.0])[0]
    assert point.gain_db == pytest.approx(10 * math.log10(4 * gm ** 2 * source_ohm * load_ohm), abs=0.01)


def test_reactive_networks_set_gate_and_drain_phasors():
    gm, capacitance = 0.05, 0.8e-12
    source, load = complex(50, 80), complex(40, -25)
    surfaces = transconductor(lambda gate: 4e-3 + gm * (gate - GATE_BIAS), gate_capacitance=lambda gate: capacitance + 0 * gate)
    nets = Networks(
        gate_open=complex(0.3, -0.2), gate_impedance=(source, source, source), rfin_open=0.5, rfin_transfer=0.0,
        load_impedance=(complex(LOAD_DC_OHM), load, load, load), rfout_transfer=complex(30, 40), emf_noise=1e-18,
    )
    point = Stage(tables(surfaces, nets)).sweep([-40.0])[0]
    emf = fixture.emf_for_dbm(-40.0)

    gate = nets.gate_open * emf / (1 + 1j * model.OMEGA * capacitance * source)
    drain = -load * gm * gate
    assert point.phasors[GATE, 0] == pytest.approx(gate, rel=1e-6)
    assert point.phasors[DRAIN, 0] == pytest.approx(drain, rel=1e-5)
    assert point.phase_deg == pytest.approx(math.degrees(np.angle(nets.rfout_transfer * drain / load)), abs=1e-3)


# CLIPPED DEVICE

def test_class_b_fundamental_and_supply_current():
    gm, load_ohm, swing = 0.05, 20.0, 0.5
    surfaces = transconductor(lambda gate: gm * np.maximum(gate - GATE_BIAS, 0.0), gate_step=0.01)
    nets = networks(100.0, load_ohm)
    emf = swing / nets.gate_open  # the open gate takes the whole open-circuit voltage
    pavs_dbm = 10 * math.log10(emf ** 2 / (8 * measure.SOURCE_OHM) / 1e-3)
    point = Stage(tables(surfaces, nets)).sweep([pavs_dbm - 20, pavs_dbm])[1]

    fundamental = gm * swing / 2
    assert abs(point.phasors[GATE, 0]) == pytest.approx(swing, rel=1e-6)
    assert point.pout_w == pytest.approx(2 * 0.5 * fundamental ** 2 * load_ohm, rel=0.01)
    assert point.pdc_w == pytest.approx(VDD * 2 * gm * swing / math.pi, rel=0.01)
    assert point.bias[DRAIN] == pytest.approx(VDD - LOAD_DC_OHM * gm * swing / math.pi, rel=1e-3)


# CAPACITANCE STEP

def test_gate_capacitance_step_delays_the_output():
    low, step, offset, width, source_ohm = 1e-12, 1e-12, 0.1, 0.02, 100.0

    def capacitance(gate):
        return low + step * 0.5 * (1 + np.tanh((gate - GATE_BIAS - offset) / width))

    surfaces = transconductor(lambda gate: 4e-3 + 0.05 * (gate - GATE_BIAS), gate_capacitance=capacitance, gate_step=0.005)
    # the second harmonic shorted at the gate, so only the fundamental sees the capacitance
    nets = networks(source_ohm, 50.0, second_gate_ohm=1e-4, gate_open=1.0)
    stage = Stage(tables(surfaces, nets))
    small, large = stage.sweep([-40.0, 3.0])

    # effective capacitance at the fundamental for a gate swing V about the bias
    theta = np.linspace(-math.pi, math.pi, 200001)

    def effective(swing):
        return np.trapezoid(capacitance(GATE_BIAS + swing * np.cos(theta)) * np.sin(theta) ** 2, theta) / math.pi

    swing = abs(large.phasors[GATE, 0])
    for _ in range(50):
        swing = fixture.emf_for_dbm(3.0) / abs(1 + 1j * model.OMEGA * effective(swing) * source_ohm)
    expected = math.degrees(math.atan(model.OMEGA * effective(1e-3) * source_ohm) -
                            math.atan(model.OMEGA * effective(swing) * source_ohm))

    shift = measure.wrapped(large.phase_deg - small.phase_deg)
    assert expected < -5
    assert shift < 0
    assert shift == pytest.approx(expected, abs=0.2)


# COMPRESSION FIGURES

def test_ampm_is_referred_to_twenty_db_backoff():
    surfaces = transconductor(lambda gate: 4e-3 + 0.1 * (gate - GATE_BIAS))
    stage = Stage(tables(surfaces, networks()))
    levels = np.arange(-40.0, 1.0, 1.0)
    points = stage.sweep([-40.0])
    base = points[0]
    made = []
    for level in levels:
        gain_drop = max(0.0, (level + 10) * 0.5)  # compresses from -10 dBm, 1 dB down at -8 dBm
        phase = 30.0 if level < -29.5 else 2.0 * max(0.0, level + 20)
        made.append(model.Point(level, 10 ** ((level - 30) / 10), 10 ** ((level + 20 - gain_drop - 30) / 10),
                                1.0, phase, base.unknowns, base.bias, base.phasors))
    whole, ampm = model.ampm_from_backoff(made)
    assert whole.ip1db_dbm == pytest.approx(-8.0, abs=1e-6)
    # the reference is the level at -28 dBm, so the 30 degrees under -29.5 dBm do not count
    assert ampm == pytest.approx(24.0, abs=1e-6)


# MISSING OR GARBLED TABLES

def test_surface_with_a_gap_fails():
    common_source, _ = transconductor(lambda gate: 4e-3 + 0.1 * (gate - GATE_BIAS))
    current = common_source.current.copy()
    current[3, 2, CASCODE] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        Surface("gap", common_source.first, common_source.second, current, common_source.slope, common_source.dynamic)


def test_surface_on_an_uneven_axis_fails():
    common_source, _ = transconductor(lambda gate: 4e-3 + 0.1 * (gate - GATE_BIAS))
    first = common_source.first.copy()
    first[5] += 1e-3
    with pytest.raises(ModelError, match="equal steps"):
        Surface("uneven", first, common_source.second, common_source.current, common_source.slope, common_source.dynamic)


def test_surface_of_the_wrong_shape_fails():
    common_source, _ = transconductor(lambda gate: 4e-3 + 0.1 * (gate - GATE_BIAS))
    with pytest.raises(ModelError, match="shape"):
        Surface("short", common_source.first, common_source.second, common_source.current[:-1],
                common_source.slope, common_source.dynamic)


def test_network_without_resistance_fails():
    with pytest.raises(ModelError, match="positive real part"):
        Networks(1.0, (100.0, -5j, 100.0), 0.5, 0.0, (1.0, 50.0, 50.0, 50.0), 70.0, 1e-18)


def test_tables_without_every_code_fail():
    surfaces = transconductor(lambda gate: 4e-3 + 0.1 * (gate - GATE_BIAS))
    complete = tables(surfaces, networks())
    with pytest.raises(ModelError, match="every V_PP code"):
        Tables(**{**complete.__dict__, "gate_by_code": {code: complete.gate_bare for code in range(1, 8)}})


def test_gate_curves_on_two_grids_fail():
    surfaces = transconductor(lambda gate: 4e-3 + 0.1 * (gate - GATE_BIAS))
    complete = tables(surfaces, networks())
    coarse = complete.gate_bare.gate[::2]
    other = Curve("coarse", coarse, np.zeros((coarse.size, len(model.HARMONICS))))
    with pytest.raises(ModelError, match="one grid"):
        Tables(**{**complete.__dict__, "gate_by_code": {**complete.gate_by_code, 3: other}})


def test_pmos_comes_from_the_curve_of_its_own_tap():
    surfaces = transconductor(lambda gate: 4e-3 + 0.1 * (gate - GATE_BIAS))
    complete = tables(surfaces, networks())
    gates = complete.gate_bare.gate

    def curve(code):
        # a capacitance that grows with the gate voltage, more at higher codes
        admittance = 1j * model.OMEGA * 1e-13 * (1 + code) * (gates[:, None] - GATE_BIAS + 2) * np.array(model.HARMONICS)
        return Curve(f"code {code}", gates, admittance)

    made = Tables(**{**complete.__dict__, "gate_by_code": {code: curve(code) for code in range(8)}})
    probe = np.array([GATE_BIAS - 0.3, GATE_BIAS, GATE_BIAS + 0.4])
    for variant, code in (("trimmed", made.vpp_code), ("untrimmed", 0), (6, 6)):
        assert model.Core(made, variant).pmos(probe) == pytest.approx(curve(code).at(probe))
    held = model.Core(made, "uncompensated").pmos(probe)
    assert held == pytest.approx(np.tile(curve(made.vpp_code).at(GATE_BIAS), (3, 1)))


def test_tables_missing_a_field_fail():
    surfaces = transconductor(lambda gate: 4e-3 + 0.1 * (gate - GATE_BIAS))
    fields = dict(tables(surfaces, networks()).__dict__)
    del fields["networks"]
    with pytest.raises(TypeError):
        Tables(**fields)


# NETLIST COPIES

CORE = """* cells
.subckt pa_core INP INN OUTP OUTN VCASP VCASN GREP REPD VPP ISENSE VSS
X1 casp INP VSS VSS sg13_lv_nmos w=40u l=0.13u
X2 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u
X3 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u
X4 ISENSE GREP VPP VPP sg13_lv_pmos w=20u l=0.13u
.ends pa_core
.subckt other A B
X9 A INP B B sg13_lv_pmos w=1u l=0.13u
.ends other
"""


def test_bare_netlist_drops_only_the_gate_pmos():
    bare = model_tables.bare_netlist(CORE)
    assert "X2 " not in bare and "X3 " not in bare
    assert "X1 casp INP" in bare and "X4 ISENSE GREP" in bare and "X9 A INP" in bare


def test_bare_netlist_without_pmos_fails():
    with pytest.raises(ModelError, match="not found"):
        model_tables.bare_netlist(CORE.replace("X3 VPP INN VPP VPP sg13_lv_pmos w=20u l=0.13u\n", "")
                                  .replace("X2 VPP INP VPP VPP sg13_lv_pmos w=20u l=0.13u\n", ""))


def test_stub_holds_grep_and_keeps_the_ports():
    stub = model_tables.stub_netlist(CORE, 0.48)
    assert (".subckt pa_core INP INN OUTP OUTN VCASP VCASN GREP REPD VPP ISENSE VSS\nVTARGET target VSS 0.480000\n"
            "GREPLICA REPD sink GREP target 1\nVREPLICA sink VSS 0\n.ends") in stub
    assert "sg13_lv_nmos" not in stub and "X9 A INP" in stub


def test_stub_without_repd_fails():
    with pytest.raises(ModelError, match="lack REPD"):
        model_tables.stub_netlist(CORE.replace(" GREP REPD ", " GREP "), 0.48)


def test_stub_without_core_fails():
    with pytest.raises(ModelError, match="no subckt pa_core"):
        model_tables.stub_netlist(".subckt other A B\n.ends other\n", 0.48)


# AGREEMENT

def test_largest_error_in_both_orders():
    assert agreement.largest_error([1.0, 2.0, 3.5], [1.1, 2.0, 3.0]) == pytest.approx(0.5)
    assert agreement.largest_error([3.5, 2.0, 1.0], [3.0, 2.0, 1.1]) == pytest.approx(0.5)
    assert agreement.largest_error([0.0, -2.0], [0.5, 0.0]) == pytest.approx(2.0)


def test_largest_error_of_unequal_lists_fails():
    with pytest.raises(ValueError):
        agreement.largest_error([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        agreement.largest_error([], [])


def test_relative_phases_wrap():
    assert agreement.relative_phases([170.0, -175.0, 160.0]) == pytest.approx([0.0, 15.0, -10.0])


# THIRD HARMONIC

def test_linear_stage_has_no_harmonics():
    surfaces = transconductor(lambda gate: 4e-3 + 0.05 * (gate - GATE_BIAS), gate_conductance=0.01,
                              gate_capacitance=lambda gate: 0.5e-12 + 0 * gate)
    point = Stage(tables(surfaces, networks(100.0, 50.0, third_load_ohm=30.0))).sweep([-40.0, 0.0])[1]
    assert abs(point.phasors[DRAIN, 0]) > 0.1
    assert np.max(np.abs(point.phasors[:, 1:])) < 1e-9 * abs(point.phasors[DRAIN, 0])


@pytest.mark.parametrize("cubic", [-0.2, 0.2])
def test_cubic_device_third_harmonic(cubic):
    gm, swing, load_ohm, third_ohm = 0.05, 0.3, 50.0, 20.0
    surfaces = transconductor(lambda gate: 4e-3 + gm * (gate - GATE_BIAS) + cubic * (gate - GATE_BIAS) ** 3)
    nets = networks(100.0, load_ohm, third_load_ohm=third_ohm)
    emf = swing / nets.gate_open  # open gate, so the gate takes the whole open-circuit voltage
    pavs_dbm = 10 * math.log10(emf ** 2 / (8 * measure.SOURCE_OHM) / 1e-3)
    point = Stage(tables(surfaces, nets)).sweep([pavs_dbm - 20, pavs_dbm])[1]

    # v^3 = 3/4 V^3 cos(wt) + 1/4 V^3 cos(3wt), and the drain voltage is -Z times the device current
    gate = point.phasors[GATE, 0]
    assert gate == pytest.approx(swing, rel=1e-6)
    assert point.phasors[DRAIN, 0] == pytest.approx(-load_ohm * (gm * swing + 0.75 * cubic * swing ** 3), rel=1e-5)
    assert point.phasors[DRAIN, 2] == pytest.approx(-third_ohm * 0.25 * cubic * swing ** 3, rel=1e-5)
    assert abs(point.phasors[DRAIN, 1]) < 1e-9


def test_per_side_share_follows_the_symmetry():
    values = {"p": np.array([1.0, 3 + 1j, 2.0, 5 - 2j]), "n": np.array([1.0, -3 - 1j, 2.0, -5 + 2j])}
    assert model_tables.per_side(values, "p", "n", 0) == pytest.approx(1.0)
    assert model_tables.per_side(values, "p", "n", 1) == pytest.approx(3 + 1j)
    assert model_tables.per_side(values, "p", "n", 2) == pytest.approx(2.0)
    assert model_tables.per_side(values, "p", "n", 3) == pytest.approx(5 - 2j)
    assert list(model_tables.COUPLING_SIGN) == [-1, 1, -1]


def test_networks_without_the_third_harmonic_fail():
    with pytest.raises(ModelError, match="harmonics"):
        Networks(1.0, (100.0, 100.0), 0.5, 0.0, (1.0, 50.0, 50.0), 70.0, 1e-18)


# V_PP CODES AND ATTENUATOR STATES

def compressing_tables(states=()):
    """A stage that compresses near -8 dBm and turns its phase through a gate capacitance step."""

    def capacitance(gate):
        return 1e-12 + 1e-12 * 0.5 * (1 + np.tanh((gate - GATE_BIAS - 0.1) / 0.02))

    surfaces = transconductor(lambda gate: 4e-3 + 0.015 * np.tanh((gate - GATE_BIAS) / 0.3),
                              gate_capacitance=capacitance, gate_step=0.005)
    nets = networks(100.0, 50.0, second_gate_ohm=1e-4, gate_open=1.0)
    attenuated = {
        state: Networks(**{**nets.__dict__, "gate_open": nets.gate_open * 10 ** (-model.ATTENUATOR_STEP_DB * state / 20)})
        for state in states
    }
    return Tables(**{**tables(surfaces, nets).__dict__, "attenuator_networks": attenuated})


def test_attenuator_states_shift_compression_and_keep_ampm():
    made = compressing_tables(model.ATTENUATOR_STATES)
    reference = model.ampm_from_backoff(Stage(made).sweep_to_compression(model.COARSE_SWEEP_DBM))[1]
    ampm = model.ampm_by_attenuator(made)
    assert reference > 1.0
    assert list(ampm) == list(model.ATTENUATOR_STATES)
    for value in ampm.values():
        assert value == pytest.approx(reference, abs=1e-6)


def test_attenuator_states_missing_fail():
    with pytest.raises(ModelError, match="attenuator states"):
        model.ampm_by_attenuator(compressing_tables((0, 1)))


def test_sweep_ends_at_compression():
    points = Stage(compressing_tables()).sweep_to_compression(model.COARSE_SWEEP_DBM)
    drop = [points[0].gain_db - point.gain_db for point in points]
    assert drop[-1] >= 1.0 and max(drop[:-1]) < 1.0


def test_sweep_without_compression_fails():
    surfaces = transconductor(lambda gate: 4e-3 + 0.05 * (gate - GATE_BIAS))
    with pytest.raises(ModelError, match="no compression"):
        Stage(tables(surfaces, networks())).sweep_to_compression([-40.0, -30.0, -20.0])


def test_least_ampm_code_takes_the_lower_code_on_a_tie():
    assert model.least_ampm_code({0: 3.0, 1: 1.2, 2: 0.8, 3: 0.8, 4: 2.0}) == 2
    assert model.least_ampm_code({5: 0.1, 2: 0.1}) == 2


def test_transistor_nodes_split_odd_and_even_harmonics():
    period = 1 / measure.F0
    time = np.linspace(0, measure.CYCLES_PER_LEVEL * period, 1000 * measure.CYCLES_PER_LEVEL + 1)
    phase = 2 * math.pi * measure.F0 * time + 0.3  # the source leads by 0.3 rad
    wave = {"time": time, "source": 0.1 * np.cos(phase)}
    for high, low, dc, first, second, third in (("inp", "inn", 0.5, 0.2, 0.01, 0.003),
                                                ("casp", "casn", 0.4, 0.1, 0.02, 0.01),
                                                ("outp", "outn", 1.2, 0.8, 0.05, 0.02)):
        common = dc + second * np.cos(2 * phase)
        odd = first * np.cos(phase - 0.5) + third * np.cos(3 * phase + 1.0)
        wave[high], wave[low] = common + odd, common - odd
    bias, phasors = agreement.transistor_nodes(wave, 0)
    assert bias == pytest.approx([0.5, 0.4, 1.2], abs=1e-9)
    assert phasors[GATE] == pytest.approx([0.2 * np.exp(-0.5j), 0.01, 0.003 * np.exp(1j)], abs=1e-5)
    assert phasors[DRAIN] == pytest.approx([0.8 * np.exp(-0.5j), 0.05, 0.02 * np.exp(1j)], abs=1e-5)


def test_supply_error_is_signed_per_level_and_referred_to_the_transistors():
    errors = agreement.supply_errors_pct([19.0, 10.0], [20.0, 8.0])
    assert errors == pytest.approx([-5.0, 25.0])
    assert max(abs(value) for value in agreement.supply_errors_pct([8.0, 19.0], [8.0, 20.0])) == pytest.approx(5.0)
