import math

import numpy as np
import pytest

import synthetic
from amiphase import measure
from amiphase.measure import Level, MeasureError


def _input_op1db_dbm(amplifier, lowest_dbm):
    source, _, _ = amplifier.exact_op1db(synthetic.source_for_dbm(lowest_dbm))
    return 10 * math.log10(source ** 2 / (8 * measure.SOURCE_OHM) / 1e-3)


# SINE OF KNOWN AMPLITUDE AND PHASE

@pytest.mark.parametrize("amplitude, phase_deg", [(0.3, 40.0), (1.7, -120.0), (0.05, 0.0)])
def test_phasor_amplitude_and_phase(amplitude, phase_deg):
    time = np.linspace(0, 12 / measure.F0, 3001)
    value = 0.4 + amplitude * np.cos(2 * math.pi * measure.F0 * time + math.radians(phase_deg))
    result = measure.phasor(time, value, 1 / measure.F0, 11 / measure.F0)
    assert abs(result) == pytest.approx(amplitude, rel=2e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(phase_deg, abs=0.1)


def test_sine_lags_cosine_by_ninety_degrees():
    time = np.linspace(0, 4 / measure.F0, 2001)
    value = np.sin(2 * math.pi * measure.F0 * time)
    assert math.degrees(np.angle(measure.phasor(time, value, 0, 4 / measure.F0))) == pytest.approx(-90, abs=0.1)


def test_window_outside_record_fails():
    time = np.linspace(0, 4 / measure.F0, 101)
    with pytest.raises(MeasureError):
        measure.phasor(time, np.cos(time), 2 / measure.F0, 6 / measure.F0)


# ONE LEVEL

def test_level_powers_and_pae():
    amplifier = synthetic.Amplifier(gain=4.0, saturation=50.0)
    path = synthetic.write_staircase("level.txt", amplifier, [-20, -17])
    wave = measure.read_waveforms(path, ["source", "rfin", "rfout", "idd"])
    level = measure.measure_level(wave, 0, vdd=1.2)
    emf = synthetic.source_for_dbm(-20)
    assert level.pavs_dbm == pytest.approx(-20, abs=0.01)
    # matched input: delivered power equals available power
    assert level.pin_dbm == pytest.approx(-20, abs=0.01)
    assert level.gain_db == pytest.approx(20 * math.log10(4.0) + 20 * math.log10(2 * 0.5), abs=0.01)
    pout = (4.0 * emf / 2) ** 2 / 100
    pdc = 1.2 * amplifier.supply(emf)
    assert level.pdc_mw == pytest.approx(pdc * 1e3, rel=1e-3)
    assert level.pae_pct == pytest.approx(100 * (pout - 1e-5) / pdc, rel=1e-3)


def test_phase_step_of_known_sign():
    amplifier = synthetic.Amplifier(gain=4.0, saturation=50.0, ampm_per_volt2=0.0)
    base = synthetic.write_staircase("step.txt", amplifier, [-20, -10])
    wave = measure.read_waveforms(base, ["source", "rfin", "rfout", "idd"])
    # delay rfout by 3 degrees during the second level only
    t = wave["time"]
    second = t >= measure.CYCLES_PER_LEVEL / measure.F0
    carrier = 2 * math.pi * measure.F0 * t
    emf = synthetic.source_for_dbm(-10)
    wave["rfout"][second] = 2.0 * emf * np.cos(carrier[second] + 0.7 - math.radians(3.0))
    levels = [measure.measure_level(wave, k, 1.2) for k in range(2)]
    assert levels[1].phase_deg - levels[0].phase_deg == pytest.approx(-3.0, abs=0.05)


# STAIRCASE (OP1DB BRACKETED AND INTERPOLATED)

@pytest.mark.parametrize("offsets", [
    [-25, -9, -6, -3, 0, 3],            # OP1dB on a level
    [-25, -10.5, -7.5, -4.5, -1.5, 1.5],  # OP1dB between levels
    [-25, -11, -8, -5, -2, 1],
])
def test_staircase_op1db_and_ampm(offsets):
    amplifier = synthetic.Amplifier()
    lowest = -30.0
    p1 = _input_op1db_dbm(amplifier, lowest)
    levels_dbm = [p1 + offset for offset in offsets]
    source, op1db, phase = amplifier.exact_op1db(synthetic.source_for_dbm(levels_dbm[0]))
    path = synthetic.write_staircase("stair.txt", amplifier, levels_dbm)
    _, levels, summary = measure.measure_staircase(path, 1.275, len(levels_dbm))
    assert summary.op1db_dbm == pytest.approx(op1db, abs=0.45)
    assert summary.ampm_deg == pytest.approx(abs(phase), abs=0.25)
    assert summary.gain_db == pytest.approx(amplifier.transducer_gain_db(synthetic.source_for_dbm(levels_dbm[0])), abs=0.02)
    assert summary.psat_dbm == pytest.approx(levels[-1].pout_dbm)


def test_uncompressed_staircase_is_an_error():
    amplifier = synthetic.Amplifier(saturation=50.0)
    path = synthetic.write_staircase("flat.txt", amplifier, [-30, -20, -15, -12, -9, -6])
    with pytest.raises(MeasureError, match="not bracketed"):
        measure.measure_staircase(path, 1.275, 6)


@pytest.mark.parametrize("backoff, refused", [(19.6, True), (20.4, False)])
def test_lowest_level_must_be_20_db_under_compression(backoff, refused):
    # gain falls 1 dB exactly on level 2, so the input compression point is level 2's drive
    gains = [20.0, 19.6, 19.0, 18.0]
    drive = [-backoff, -3.0, 0.0, 3.0]
    levels = [_level(g, 0.0, pout=d + g) for g, d in zip(gains, drive)]
    if refused:
        with pytest.raises(MeasureError, match="less than 20 dB"):
            measure.compression(levels)
    else:
        assert measure.compression(levels).ip1db_dbm == pytest.approx(0.0)


# WORST PICKED IN BOTH ORDERS

def _level(gain, phase, pout=0.0):
    return Level(pavs_dbm=pout - gain, pin_dbm=pout - gain, pout_dbm=pout, gain_db=gain, pdc_mw=10.0, pae_pct=10.0, phase_deg=phase)


@pytest.mark.parametrize("phases, worst", [([0, 2.0, -3.0, -3.5], 3.0), ([0, -3.0, 2.0, 2.5], 3.0), ([10, 12.5, 8.0, 7.0], 2.5)])
def test_ampm_takes_largest_magnitude_below_op1db(phases, worst):
    # gains fall 0, 0.2, 0.5, 1.5 dB so OP1dB lies halfway between levels 2 and 3
    gains = [20.0, 19.8, 19.5, 18.5]
    levels = [_level(g, p, pout=float(k) - 30 * (k == 0)) for k, (g, p) in enumerate(zip(gains, phases))]
    summary = measure.compression(levels)
    at_op1db = abs(phases[2] + 0.5 * (phases[3] - phases[2]) - phases[0])
    assert summary.ampm_deg == pytest.approx(max(worst, at_op1db))
    assert summary.fraction == pytest.approx(0.5)


def test_phase_wraps_across_180():
    levels = [_level(20.0, 179.0, -30), _level(19.5, -179.0, 1), _level(18.0, -178.0, 2)]
    summary = measure.compression(levels)
    assert summary.ampm_deg == pytest.approx(2.0 + (3.0 - 2.0) / 3, abs=1e-9)


@pytest.mark.parametrize("first, second", [((0.5, 3.1), (1.0, 2.2)), ((1.0, 2.2), (0.5, 3.1))])
def test_peak_difference_takes_largest_pair(first, second):
    wave = {"a": np.array(first), "b": np.array(second), "c": np.zeros(2)}
    assert measure.peak_difference(wave, [("a", "c"), ("b", "c")]) == pytest.approx(3.1)
    # sample by sample: (0.5, -0.9) or (-0.5, 0.9)
    assert measure.peak_difference(wave, [("b", "a")]) == pytest.approx(0.9)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        measure.read_waveforms(tmp_path / "absent.txt", ["rfout"])


def test_truncated_row_fails():
    path = synthetic.write_staircase("cut.txt", synthetic.Amplifier(), [-20, -10])
    text = path.read_text()
    path.write_text(text[: len(text) - 30])
    with pytest.raises(MeasureError, match="columns"):
        measure.read_waveforms(path, ["rfout"])


def test_short_record_fails():
    path = synthetic.write_staircase("short.txt", synthetic.Amplifier(), [-30, -20, -10, -5, -2, 1], cycles_cut=5)
    with pytest.raises(MeasureError, match="covers"):
        measure.measure_staircase(path, 1.275, 6)


def test_garbled_file_fails():
    path = synthetic.OUT / "garbled.txt"
    path.write_text("time source rfin rfout idd\n0 1 2 3 4\n1e-12 x 2 3 4\n2e-12 1 2 3 4\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_waveforms(path, ["rfout"])


def test_missing_column_fails():
    path = synthetic.OUT / "columns.txt"
    path.write_text("time source rfin idd\n0 1 2 3\n1e-12 1 2 3\n2e-12 1 2 3\n")
    with pytest.raises(MeasureError, match="no column rfout"):
        measure.read_waveforms(path, ["source", "rfout"])
