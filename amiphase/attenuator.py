"""Attenuator states through the whole circuit, at the codes the trim and V_PP table give."""

import numpy as np

from amiphase import fixture, smallsignal, trim

STEP_DB = 3.0
STATES = range(4)  # acode, ATT1 the 6 dB bit and ATT0 the 3 dB bit
# Every third frequency of the sparam bench's sweep, which keeps four states within two
# CPU-minutes. Its mu is smooth, least at 0.1 GHz with one shallow dip near 3 GHz.
SWEEP = "lin 331 0.1g 10g"
SWEEP_POINTS = int(SWEEP.split()[1])


def single_point(simulator, name):
    values = simulator.complex_vector(name)
    if values.size != 1:
        raise RuntimeError(f"{name} has {values.size} points at 2.44 GHz, not 1")
    return complex(values[0])


def state_figures(simulator):
    """S11 and S21 at 2.44 GHz, then the least mu of the sweep, in the state loaded."""
    simulator.command("sp lin 1 2.44g 2.44g")
    s11 = single_point(simulator, "s_1_1")
    s21 = single_point(simulator, "s_2_1")

    simulator.command(f"sp {SWEEP}")
    sweep = smallsignal.two_port(simulator)
    if any(values.size != SWEEP_POINTS for values in sweep):
        raise RuntimeError(f"the sweep has {[values.size for values in sweep]} points, not {SWEEP_POINTS}")
    mu = smallsignal.mu(*sweep)
    if not np.all(np.isfinite(mu)):
        raise RuntimeError("mu is not finite over the sweep")
    return smallsignal.db(s11), smallsignal.db(s21), float(np.min(mu))


def step_errors(s21_db):
    """Attenuation of each state against state 0, and its error against n times the step."""
    if sorted(s21_db) != list(STATES):
        raise RuntimeError(f"states {sorted(s21_db)} simulated, not {list(STATES)}")
    attenuation = {state: s21_db[0] - s21_db[state] for state in STATES if state}
    errors = {state: abs(value - state * STEP_DB) for state, value in attenuation.items()}
    return attenuation, errors


def main():
    corner = fixture.Corner()
    simulator, codes = trim.trimmed(corner, fixture.PORTS)

    s11_db, s21_db, mu_least = {}, {}, {}
    for state in STATES:
        trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code, acode=state)
        s11_db[state], s21_db[state], mu_least[state] = state_figures(simulator)
        print(f"state{state}_s11_db = {s11_db[state]:.4f}")
        print(f"state{state}_s21_db = {s21_db[state]:.4f}")
        print(f"state{state}_mu_min = {mu_least[state]:.5f}")

    attenuation, errors = step_errors(s21_db)
    for state, value in attenuation.items():
        print(f"att_state{state}_db = {value:.4f}")
    print(f"att_step_error_db = {max(errors.values()):.4f}")
    print(f"s11_worst_db = {max(s11_db.values()):.4f}")
    print(f"mu_min_states = {min(mu_least.values()):.5f}")
    print(f"cpu_s = {fixture.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    fixture.run_command("attenuator", main)
