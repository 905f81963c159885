"""Model against the transistor staircase, both at the codes of one trim."""

from amiphase import fixture, measure, model, model_tables, staircase, trim


def largest_error(modelled, simulated):
    """Largest magnitude of modelled minus simulated, over paired values."""
    modelled, simulated = list(modelled), list(simulated)
    if not modelled or len(modelled) != len(simulated):
        raise ValueError(f"{len(modelled)} modelled values against {len(simulated)} simulated")
    return max(abs(a - b) for a, b in zip(modelled, simulated))


def relative_phases(phases):
    """Each phase against the first, wrapped to +-180 degrees."""
    return [measure.wrapped(phase - phases[0]) for phase in phases]


def main():
    corner = fixture.Corner()
    simulator, codes = trim.trimmed(corner)

    path = staircase.run_transient(simulator, corner, codes)
    _, levels, _ = measure.measure_staircase(path, corner.vdd, len(fixture.LEVELS_DBM))

    tables = model_tables.build(simulator, corner, codes)
    points = model.Stage(tables).sweep([level.pavs_dbm for level in levels])

    transistor_phase = relative_phases([level.phase_deg for level in levels])
    model_phase = relative_phases([point.phase_deg for point in points])
    for index, (level, point) in enumerate(zip(levels, points)):
        print(
            f"level{index}: pavs {level.pavs_dbm:.2f} dBm, gain {level.gain_db:.2f} dB transistors, "
            f"{point.gain_db:.2f} dB model, phase {transistor_phase[index]:+.2f} deg transistors, "
            f"{model_phase[index]:+.2f} deg model"
        )
    print(f"gain_error_db = {largest_error([p.gain_db for p in points], [l.gain_db for l in levels]):.4f}")
    print(f"ampm_error_deg = {largest_error(model_phase, transistor_phase):.4f}")
    print(f"cpu_s = {model.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    fixture.run_command("agreement", main)
