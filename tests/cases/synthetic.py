"""Synthetic staircase waveforms with a known answer, written as ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np

from amiphase import measure

OUT = Path(__file__).parent / "out"


def rapp(amplitude, gain, saturation, smoothness):
    drive = gain * amplitude
    return drive / (1 + (drive / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


class Amplifier:
    """Rapp AM-AM with AM-PM growing as the square of the output amplitude."""

    def __init__(self, gain=4.0, saturation=0.9, smoothness=2.0, ampm_per_volt2=6.0, idle=8e-3, slope=20e-3):
        self.gain, self.saturation, self.smoothness = gain, saturation, smoothness
        self.ampm_per_volt2, self.idle, self.slope = ampm_per_volt2, idle, slope

    def output(self, source):
        # source is the open-circuit EMF; a matched input sees half of it
        return rapp(source / 2, self.gain, self.saturation, self.smoothness)

    def phase_deg(self, source):
        return -self.ampm_per_volt2 * self.output(source) ** 2

    def supply(self, source):
        return self.idle + self.slope * self.output(source)

    def transducer_gain_db(self, source):
        pout = self.output(source) ** 2 / (2 * measure.LOAD_OHM)
        pavs = source ** 2 / (8 * measure.SOURCE_OHM)
        return 10 * math.log10(pout / pavs)

    def exact_op1db(self, lowest):
        """Source amplitude, output power and phase where gain is 1 dB under its value at the lowest level."""
        target = self.transducer_gain_db(lowest) - 1.0
        low, high = lowest, lowest * 1e3
        for _ in range(200):
            middle = math.sqrt(low * high)
            if self.transducer_gain_db(middle) > target:
                low = middle
            else:
                high = middle
        pout = self.output(low) ** 2 / (2 * measure.LOAD_OHM)
        return low, 10 * math.log10(pout / 1e-3), self.phase_deg(low) - self.phase_deg(lowest)


def source_for_dbm(pavs_dbm):
    return math.sqrt(8 * measure.SOURCE_OHM * 1e-3 * 10 ** (pavs_dbm / 10))


def write_staircase(name, amplifier, levels_dbm, samples_per_cycle=128, cycles_cut=0, vdd=1.275):
    """One wrdata file: time source rfin rfout idd, six levels of CYCLES_PER_LEVEL cycles each."""
    OUT.mkdir(exist_ok=True)
    period = 1 / measure.F0
    total = len(levels_dbm) * measure.CYCLES_PER_LEVEL - cycles_cut
    time = np.arange(total * samples_per_cycle + 1) * period / samples_per_cycle
    level = np.minimum((time / period) // measure.CYCLES_PER_LEVEL, len(levels_dbm) - 1).astype(int)
    emf = np.array([source_for_dbm(p) for p in levels_dbm])[level]
    carrier = 2 * math.pi * measure.F0 * time
    source = emf * np.cos(carrier)
    rfin = 0.5 * source
    rfout = amplifier.output(emf) * np.cos(carrier + np.radians(amplifier.phase_deg(emf)) + 0.7)
    idd = amplifier.supply(emf)
    path = OUT / name
    with path.open("w") as handle:
        handle.write("time source rfin rfout idd\n")
        for row in zip(time, source, rfin, rfout, idd):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path
