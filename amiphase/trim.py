"""Tester-style trim: bias code on idle current, then the V_PP code from the sense current."""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from amiphase import fixture, trimsearch
from amiphase.spice import Simulator

TESTER_TEMP = 27.0
TESTER_VDD = 1.275
IQ_TARGET = 8e-3
IQ_TOLERANCE = 0.10
SENSE_FRACTION = 0.1  # of IREF, between taps at tt, ss and ff so that no corner senses an end code
BIAS_CODES = range(16)
VPP_CODES = range(8)
BIAS_SEARCH_VPP_CODE = 4  # as in the testbench, held while the bias code is searched

# The operating point leaves the RF devices' non-quasi-static nodes unset, so each idle transient
# starts with a kick that rings for about 4 ns. A looser truncation-error tolerance and a 50 ps
# step limit get through it in fewer points, and the time average over the last ns of 3 ns lies
# within 0.013 % of the settled current.
IDLE_STOP = 3e-9
IDLE_AVERAGE = 1e-9
IDLE_MAX_STEP = 50e-12
IDLE_TRTOL = 30
TABLE = Path(__file__).with_name("vpp_table.csv")


class TrimError(RuntimeError):
    pass


# V_PP TABLE

def read_table(path=TABLE):
    """(sensed code, supply, temperature) -> code to apply."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path} is missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(rows)
    header = next(reader, None)
    if header != ["sensed_code", "vdd", "temp", "code"]:
        raise TrimError(f"{path}: header must be sensed_code,vdd,temp,code, not {header}")
    table = {}
    try:
        for row in reader:
            if len(row) != 4:
                raise TrimError(f"{path}: row {row} has {len(row)} fields")
            key = (int(row[0]), float(row[1]), float(row[2]))
            code = int(row[3])
            if key[0] not in VPP_CODES or code not in VPP_CODES:
                raise TrimError(f"{path}: code out of range in {row}")
            if key in table:
                raise TrimError(f"{path}: {row[:3]} appears twice")
            table[key] = code
    except ValueError as error:
        raise TrimError(f"{path}: {error}") from None
    supplies = sorted({key[1] for key in table})
    temperatures = sorted({key[2] for key in table})
    grid = {(sensed, vdd, temp) for sensed in VPP_CODES for vdd in supplies for temp in temperatures}
    if not table or set(table) != grid:
        missing = sorted(grid - set(table))[:4]
        raise TrimError(f"{path}: entries do not cover every sensed code, supply and temperature (missing {missing})")
    return table


def applied_code(table, sensed, vdd, temperature):
    """Entry at the nearest supply, then the nearest temperature, of the table's grid."""
    supplies = sorted({key[1] for key in table})
    temperatures = sorted({key[2] for key in table})
    supply = min(supplies, key=lambda known: (abs(known - vdd), known))
    temp = min(temperatures, key=lambda known: (abs(known - temperature), known))
    return table[(sensed, supply, temp)]


# SIMULATOR STEPS

def window_mean(time, values, start):
    """Time average of values from start to the end of the record."""
    window = time >= start
    if window.sum() < 3:
        raise TrimError("idle transient too short to average")
    time, values = time[window], values[window]
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2 / (time[-1] - time[0]))


def idle_currents(simulator, stop=IDLE_STOP):
    """Supply and sense currents, from one transient with the RF drive off.

    Run it after apply. The tolerance set on a circuit that had already run a transient, with
    no reload between, stopped the next transient on a too-small step.
    """
    simulator.command(f"option trtol={IDLE_TRTOL}")
    simulator.command(f"tran 10p {stop:g} 0 {IDLE_MAX_STEP:g}")
    time = simulator.vector("time")
    start = stop - IDLE_AVERAGE
    supply = window_mean(time, -simulator.vector("i(vvdd)"), start)
    # the sense PMOS drives its current into the positive terminal of VISENSE
    sense = window_mean(time, simulator.vector("i(visense)"), start)
    return supply, sense


def idle_current(simulator, stop=IDLE_STOP):
    return idle_currents(simulator, stop)[0]


def sense_current(simulator, stop=IDLE_STOP):
    return idle_currents(simulator, stop)[1]


def apply(simulator, temperature=None, **params):
    """Set parameters (vdd among them) and the temperature, then reload the circuit."""
    for name, value in params.items():
        simulator.command(f"alterparam {name}={value}")
    simulator.command("reset")
    if temperature is not None:
        simulator.command(f"option temp={temperature:g}")


@dataclass
class Trim:
    bias_code: int
    iq_27c: float
    iq_error_pct_27c: float
    missed: list
    sensed_code: int
    vpp_code_tester: int
    vpp_code: int
    idle: dict
    sense: dict


def at_tester(simulator, **codes):
    apply(simulator, TESTER_TEMP, vdd=TESTER_VDD, **codes)


def at_corner(simulator, corner, **codes):
    apply(simulator, corner.temp, vdd=corner.vdd, **codes)


def run(simulator, corner, table=None):
    """Trim at the tester condition, then pick the code for the corner's own supply and temperature."""
    table = table if table is not None else read_table()

    held = {}

    def idle_at(code):
        at_tester(simulator, bcode=code, vcode=BIAS_SEARCH_VPP_CODE)
        held[code] = idle_currents(simulator)
        return held[code][0]

    result, idle = trimsearch.bisect_code(idle_at, IQ_TARGET, IQ_TOLERANCE, len(BIAS_CODES))

    # The search already simulated the chosen bias code at its own V_PP code.
    sense = {BIAS_SEARCH_VPP_CODE: held[result.code][1]}
    for code in VPP_CODES:
        if code not in sense:
            at_tester(simulator, bcode=result.code, vcode=code)
            sense[code] = sense_current(simulator)
    sense = dict(sorted(sense.items()))
    sensed = trimsearch.crossing_code(sense, SENSE_FRACTION * fixture.IREF_AMPS)

    return Trim(
        bias_code=result.code,
        iq_27c=idle[result.code],
        iq_error_pct_27c=abs(result.error_pct),
        missed=list(result.missed or []),
        sensed_code=sensed,
        vpp_code_tester=applied_code(table, sensed, TESTER_VDD, TESTER_TEMP),
        vpp_code=applied_code(table, sensed, corner.vdd, corner.temp),
        idle=idle,
        sense=sense,
    )


def report(trim):
    lines = [f"idle_27c_code{code}_ma = {current * 1e3:.4f}" for code, current in trim.idle.items()]
    lines += [f"isense_27c_code{code}_ua = {current * 1e6:.4f}" for code, current in trim.sense.items()]
    for code, current in trim.missed:
        lines.append(f"trim miss: bias code {code} gives {current * 1e3:.4f} mA against {IQ_TARGET * 1e3:g} mA")
    lines += [
        f"bias_code = {trim.bias_code}",
        f"sensed_code = {trim.sensed_code}",
        f"vpp_code_tester = {trim.vpp_code_tester}",
        f"vpp_code = {trim.vpp_code}",
    ]
    return "\n".join(lines)


def open_simulator(corner, terminations=None):
    """Write the testbench into the run folder and load it."""
    for stale in corner.folder.glob("amiphase_*"):
        stale.unlink()
    path = corner.folder / "amiphase_tb.sp"
    path.write_text(fixture.deck(corner, terminations or fixture.staircase_terminations()))
    log = (corner.folder / "amiphase_ngspice.log").open("w")
    simulator = Simulator(log=log)
    simulator.load(path)
    return simulator


def trimmed(corner, terminations=None):
    """A simulator loaded with the testbench and trimmed as on the tester; the trim is printed."""
    simulator = open_simulator(corner, terminations)
    codes = run(simulator, corner)
    print(report(codes))
    return simulator, codes


def main():
    corner = fixture.Corner()
    simulator, trim = trimmed(corner)

    # idle current at the corner with the tester's codes
    at_corner(simulator, corner, bcode=trim.bias_code, vcode=trim.vpp_code)
    iq = idle_current(simulator)
    print(f"iq_ma = {iq * 1e3:.4f}")
    print(f"iq_error_pct = {abs(iq - IQ_TARGET) / IQ_TARGET * 100:.3f}")
    return 0


if __name__ == "__main__":
    fixture.run_command("trim", main)
