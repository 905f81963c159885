"""Model against the transistor staircase, both at the codes of one trim."""

import csv
import math
import pickle

import numpy as np

from amiphase import fixture, measure, model, model_tables, staircase, trim

# Per-side nodes of the staircase record, with their partner on the other side
NODE_PAIRS = {model.GATE: ("inp", "inn"), model.CASCODE: ("casp", "casn"), model.DRAIN: ("outp", "outn")}
NODE_NAMES = {model.GATE: "gate", model.CASCODE: "cascode", model.DRAIN: "drain"}


def largest_error(modelled, simulated):
    """Largest magnitude of modelled minus simulated, over paired values."""
    modelled, simulated = list(modelled), list(simulated)
    if not modelled or len(modelled) != len(simulated):
        raise ValueError(f"{len(modelled)} modelled values against {len(simulated)} simulated")
    return max(abs(a - b) for a, b in zip(modelled, simulated))


def supply_errors_pct(modelled_mw, simulated_mw):
    """Model's supply current against the transistors' at each level, in per cent of the transistors'."""
    return [100 * (modelled / simulated - 1) for modelled, simulated in zip(modelled_mw, simulated_mw)]


def relative_phases(phases):
    """Each phase against the first, wrapped to +-180 degrees."""
    return [measure.wrapped(phase - phases[0]) for phase in phases]


def harmonic(time, value, start, stop, order):
    """Complex amplitude at order times F0 over whole cycles of the window, as measure.phasor at F0.

    The window must lie inside the record, which measure_staircase has checked for every level.
    """
    count = round((stop - start) * measure.F0) * measure.SAMPLES_PER_CYCLE
    grid = start + np.arange(count) / (measure.F0 * measure.SAMPLES_PER_CYCLE)
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * order * measure.F0 * grid))


def transistor_nodes(wave, index):
    """Per-side DC and harmonics of the gate, cascode node and drain, phase against the source EMF.

    Odd harmonics are taken as half the difference of the sides, even ones as their mean, as the
    model carries them.
    """
    start, stop = measure.level_window(index)
    time = wave["time"]
    source = harmonic(time, wave["source"], start, stop, 1)
    turn = source / abs(source)
    bias = np.zeros(3)
    phasors = np.zeros((3, len(model.HARMONICS)), dtype=complex)
    for port, (high, low) in NODE_PAIRS.items():
        bias[port] = 0.5 * (measure.average(time, wave[high], start, stop) + measure.average(time, wave[low], start, stop))
        for k, order in enumerate(model.HARMONICS):
            sign = -1 if order % 2 else 1
            value = 0.5 * (harmonic(time, wave[high], start, stop, order) + sign * harmonic(time, wave[low], start, stop, order))
            phasors[port, k] = value / turn ** order
    return bias, phasors


def write_nodes(path, levels, points, transistors, vdd):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pavs_dbm", "quantity", "transistors", "model"])
        for level, point, (bias, phasors) in zip(levels, points, transistors):
            rows = [("idd_ma", level.pdc_mw / vdd, point.pdc_w * 1e3 / vdd)]
            for port, name in NODE_NAMES.items():
                rows.append((f"{name}_dc_v", bias[port], point.bias[port]))
                for k, order in enumerate(model.HARMONICS):
                    rows.append((f"{name}_h{order}_v", abs(phasors[port, k]), abs(point.phasors[port, k])))
                    rows.append((f"{name}_h{order}_deg", math.degrees(np.angle(phasors[port, k])),
                                 math.degrees(np.angle(point.phasors[port, k]))))
            for quantity, simulated, modelled in rows:
                writer.writerow([f"{level.pavs_dbm:.2f}", quantity, f"{simulated:.6g}", f"{modelled:.6g}"])


def main():
    corner = fixture.Corner()
    simulator, codes = trim.trimmed(corner)

    path = staircase.run_transient(simulator, corner, codes)
    names = [name for pair in NODE_PAIRS.values() for name in pair]
    wave, levels, _ = measure.measure_staircase(path, corner.vdd, len(fixture.LEVELS_DBM), extra=names)

    tables = model_tables.build(simulator, corner, codes)
    with open(corner.folder / "model_tables.pickle", "wb") as handle:
        pickle.dump(tables, handle)
    points = model.Stage(tables).sweep([level.pavs_dbm for level in levels])
    transistors = [transistor_nodes(wave, index) for index in range(len(levels))]
    write_nodes(corner.folder / "agreement_nodes.csv", levels, points, transistors, corner.vdd)

    transistor_phase = relative_phases([level.phase_deg for level in levels])
    model_phase = relative_phases([point.phase_deg for point in points])
    for index, (level, point) in enumerate(zip(levels, points)):
        print(
            f"level{index}: pavs {level.pavs_dbm:.2f} dBm, gain {level.gain_db:.2f} dB transistors, "
            f"{point.gain_db:.2f} dB model, phase {transistor_phase[index]:+.2f} deg transistors, "
            f"{model_phase[index]:+.2f} deg model"
        )
    for index, (level, point, (bias, phasors)) in enumerate(zip(levels, points, transistors)):
        third = model.HARMONICS.index(3)
        print(
            f"nodes{index}: supply {level.pdc_mw / corner.vdd:.2f} mA transistors, {point.pdc_w * 1e3 / corner.vdd:.2f} mA model, "
            f"cascode DC {bias[model.CASCODE]:.4f} V transistors, {point.bias[model.CASCODE]:.4f} V model, "
            f"cascode 3f0 {abs(phasors[model.CASCODE, third]):.4f} V transistors, "
            f"{abs(point.phasors[model.CASCODE, third]):.4f} V model"
        )
    supply = supply_errors_pct([point.pdc_w * 1e3 for point in points], [level.pdc_mw for level in levels])
    pae_model = measure.compression([point.level() for point in points]).pae_op1db_pct
    pae_transistors = measure.compression(levels).pae_op1db_pct
    figures = {
        "pae_op1db_model_pct": pae_model,
        "pae_op1db_transistors_pct": pae_transistors,
        "gain_error_db": largest_error([p.gain_db for p in points], [l.gain_db for l in levels]),
        "ampm_error_deg": largest_error(model_phase, transistor_phase),
        "supply_error_pct": max(abs(value) for value in supply),
        "pae_op1db_error_pct": abs(pae_model - pae_transistors),
    }
    fixture.print_figures(figures)
    return 0


if __name__ == "__main__":
    fixture.run_command("agreement", main)
