"""EN bench: the supply current at the VDD pin through one transient that takes EN low and back high.

The IP is trimmed as on the tester, runs at the corner's codes with the RF drive off, and EN falls
at EN_FALL and rises at EN_RISE. The current is the one into the IP's VDD pin, through the route
inductor of bench/pins.inc, so the regulator's own capacitor is not counted.
"""

import sys

import numpy as np

from amiphase import fixture, trim

EN_FALL = 1e-6
EN_RISE = 6e-6
STOP = 11e-6
MAX_STEP = 1e-9        # 5 ns stopped on a too-small step within the 10 ns EN edge
WINDOW = 1e-6           # averages: the last microsecond before each edge, and before the stop
OFF_THRESHOLD = 10e-6   # t_off ends when the current stays under this
ON_BAND = 0.05          # t_on ends when the current stays within this fraction of its settled value
PIN_CURRENT = "i(lroute)"
TRTOL = 7
RELTOL = 1e-4


def last_outside(time, inside, start, stop):
    """Time after start of the last sample before stop at which inside is false (0 when none is)."""
    window = (time >= start) & (time <= stop)
    outside = np.flatnonzero(window & ~inside)
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1]] - start)


def figures(time, current):
    """The four EN figures and the currents they are read against, from one record of the pin current."""
    if time[-1] < STOP * (1 - 1e-9):
        raise RuntimeError(f"the transient stopped at {time[-1]:.3e} s, before {STOP:.3e} s")
    on_before = trim.window_mean(time[time <= EN_FALL], current[time <= EN_FALL], EN_FALL - WINDOW)
    low = time <= EN_RISE
    off = trim.window_mean(time[low], current[low], EN_RISE - WINDOW)
    settled = trim.window_mean(time, current, STOP - WINDOW)
    t_off = last_outside(time, current < OFF_THRESHOLD, EN_FALL, EN_RISE)
    t_on = last_outside(time, np.abs(current - settled) <= ON_BAND * abs(settled), EN_RISE, STOP)
    return {
        "idd_on_ma": on_before * 1e3,
        "idd_settled_ma": settled * 1e3,
        "idd_off_ua": off * 1e6,
        "t_off_us": t_off * 1e6,
        "t_on_us": t_on * 1e6,
    }


def main():
    corner = fixture.Corner()
    simulator, codes = trim.trimmed(corner)
    trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code, en_fall=EN_FALL, en_rise=EN_RISE)
    # The trim's idle transients loosen the truncation-error tolerance, so this run takes the
    # default back. At reltol 1e-3 the step collapsed 30 ns after EN fell at tt, ss_cold and
    # ff_cold, while REPD ran down through the level shift, so the transient keeps the deck's 1e-4.
    simulator.command(f"option trtol={TRTOL} reltol={RELTOL}")
    simulator.command(f"save {PIN_CURRENT}")
    simulator.command(f"tran 1n {STOP:g} 0 {MAX_STEP:g}")
    time = simulator.vector("time")
    current = simulator.vector(PIN_CURRENT)
    result = figures(time, current)
    if result["t_off_us"] >= (EN_RISE - EN_FALL) * 1e6 * 0.99:
        print(f"note: the supply current never stayed under {OFF_THRESHOLD * 1e6:g} uA while EN was low")
    np.savetxt(corner.folder / "enable_current.csv", np.column_stack([time * 1e6, current * 1e3]),
               fmt="%.10g", delimiter=",", header="time_us,idd_ma", comments="")
    fixture.print_figures(result)
    return 0


if __name__ == "__main__":
    fixture.run_command("enable", main)
