"""The V_PP code the trim and table apply at a corner, beside the tap of flattest gate C(V) there."""

import numpy as np

from amiphase import fixture, trim, trimsearch

SWING = 0.55  # gate swing each side of the bias near OP1dB
GATE_POINTS = 23
OMEGA = 2 * np.pi * 2.44e9


def gate_deck(corner):
    return f"""gate C(V) of pa_core
.include "{corner.header}"
.include "{corner.netlist}"
.param vgate=0.6 vtap=0.9
VDD VDD 0 {{vdd}}
VPP VPP 0 {{vtap}}
IREPLICA VDD GREP 500u
VSENSE ISENSE 0 0
VGATEP INP 0 dc {{vgate}} ac 1
VGATEN INN 0 0.6
XCORE INP INN VDD VDD VDD VDD GREP GREP VPP ISENSE 0 pa_core
.end
"""


def flatness(simulator, temperature, tap, bias):
    """(max - min) / mean of one side's gate capacitance over bias +- SWING."""
    capacitance = []
    for vgate in np.linspace(bias - SWING, bias + SWING, GATE_POINTS):
        trim.apply(simulator, temperature, vgate=f"{vgate:.4f}", vtap=f"{tap:.4f}")
        simulator.command("ac lin 1 2.44e9 2.44e9")
        current = simulator.complex("i(vgatep)")
        capacitance.append(-current.imag / OMEGA)
        simulator.command("destroy all")
    capacitance = np.array(capacitance)
    return (capacitance.max() - capacitance.min()) / capacitance.mean()


def sweep_taps(simulator, vdd, temperature, bias_code):
    """Sensed code, tap voltages and gate bias of the whole circuit at one supply and temperature."""
    sense, taps, grep = {}, {}, None
    for code in trim.VPP_CODES:
        trim.apply(simulator, temperature, vdd=vdd, bcode=bias_code, vcode=code)
        sense[code] = trim.sense_current(simulator)
        taps[code] = float(simulator.vector("v(xdut.vpp)")[-1])
        grep = float(simulator.vector("v(xdut.grep)")[-1])
    sensed = trimsearch.crossing_code(sense, trim.SENSE_FRACTION * fixture.IREF_AMPS)
    print(f"sensed_code_{vdd:g}v_{temperature:g}c = {sensed}")
    print(f"grep_{vdd:g}v_{temperature:g}c_v = {grep:.4f}")
    return sensed, taps, grep


def flattest_code(simulator, vdd, temperature, taps, grep):
    """Tap whose gate C(V) spread is least, on pa_core loaded into the simulator."""
    spread = {}
    for code, tap in taps.items():
        trim.apply(simulator, temperature, vdd=vdd)
        spread[code] = flatness(simulator, temperature, tap, grep)
    for code, value in spread.items():
        print(f"cgate_spread_{vdd:g}v_{temperature:g}c_code{code}_pct = {100 * value:.2f}")
    best = min(spread, key=spread.get)
    print(f"best_code_{vdd:g}v_{temperature:g}c = {best}")
    return best


def load_gate_deck(simulator, corner):
    gate = corner.folder / "amiphase_gate_cv.sp"
    gate.write_text(gate_deck(corner))
    simulator.load(gate)


def main():
    corner = fixture.Corner()
    simulator, codes = trim.trimmed(corner)

    _, taps, grep = sweep_taps(simulator, corner.vdd, corner.temp, codes.bias_code)
    load_gate_deck(simulator, corner)
    best = flattest_code(simulator, corner.vdd, corner.temp, taps, grep)
    print(f"vpp_applied_v = {taps[codes.vpp_code]:.4f}")
    print(f"vpp_flattest_v = {taps[best]:.4f}")
    print(f"alignment_taps = {abs(codes.vpp_code - best)}")
    return 0


if __name__ == "__main__":
    fixture.run_command("alignment", main)
