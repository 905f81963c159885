"""Staircase figures from one transient: power, gain, PAE and phase by a DFT at the carrier."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F0 = 2.44e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
CYCLES_PER_LEVEL = 30
MEASURED_CYCLES = 10
SAMPLES_PER_CYCLE = 256
BACKOFF_DB = 20.0  # least distance of the lowest level under the input compression point


class MeasureError(ValueError):
    pass


# WAVEFORM FILE

def read_waveforms(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name; the first is time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short to hold a waveform")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row has the wrong number of columns (truncated?)")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


# ONE WINDOW

def _window(time, start, stop):
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, window needs {start:.4g} to {stop:.4g} s")
    cycles = round((stop - start) * F0)
    count = cycles * SAMPLES_PER_CYCLE
    return start + np.arange(count) / (F0 * SAMPLES_PER_CYCLE)


def phasor(time, value, start, stop):
    """Complex amplitude A at F0, so that value ~ Re(A exp(j 2 pi F0 t)) over the window."""
    grid = _window(time, start, stop)
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * F0 * grid))


def average(time, value, start, stop):
    grid = _window(time, start, stop)
    return float(np.mean(np.interp(grid, time, value)))


# LEVELS

@dataclass
class Level:
    pavs_dbm: float
    pin_dbm: float
    pout_dbm: float
    gain_db: float
    pdc_mw: float
    pae_pct: float
    phase_deg: float


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts:g} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def level_window(index, start=0.0):
    """Start and stop of the measured cycles of level index."""
    period = 1 / F0
    stop = start + (index + 1) * CYCLES_PER_LEVEL * period
    return stop - MEASURED_CYCLES * period, stop


def measure_level(wave, index, vdd, start=0.0):
    """Wave holds time, source (open-circuit EMF), rfin, rfout and idd (positive supply current)."""
    begin, end = level_window(index, start)
    t = wave["time"]
    source = phasor(t, wave["source"], begin, end)
    rfin = phasor(t, wave["rfin"], begin, end)
    rfout = phasor(t, wave["rfout"], begin, end)
    current_in = (source - rfin) / SOURCE_OHM

    pavs = abs(source) ** 2 / (8 * SOURCE_OHM)
    pin = 0.5 * (rfin * current_in.conjugate()).real
    pout = abs(rfout) ** 2 / (2 * LOAD_OHM)
    pdc = vdd * average(t, wave["idd"], begin, end)
    if pdc <= 0:
        raise MeasureError(f"level {index}: supply current {pdc / vdd:g} A is not positive")
    phase = math.degrees(np.angle(rfout / source))
    return Level(
        pavs_dbm=dbm(pavs),
        pin_dbm=dbm(pin) if pin > 0 else float("-inf"),
        pout_dbm=dbm(pout),
        gain_db=10 * math.log10(pout / pavs),
        pdc_mw=pdc * 1e3,
        pae_pct=100 * (pout - pin) / pdc,
        phase_deg=phase,
    )


# STAIRCASE

def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


@dataclass
class Staircase:
    gain_db: float
    op1db_dbm: float
    pae_op1db_pct: float
    pdc_op1db_mw: float
    ampm_deg: float
    psat_dbm: float
    phase_op1db_deg: float
    ip1db_dbm: float
    fraction: float
    bracket: int


def compression(levels):
    """OP1dB, and the other figures at it, from levels in rising input power."""
    if len(levels) < 2:
        raise MeasureError("a staircase needs two levels or more")
    drive = [level.pavs_dbm for level in levels]
    if any(b <= a for a, b in zip(drive, drive[1:])):
        raise MeasureError("levels must rise in input power")

    reference = levels[0].gain_db
    loss = [reference - level.gain_db for level in levels]
    phase = [wrapped(level.phase_deg - levels[0].phase_deg) for level in levels]
    upper = next((k for k in range(1, len(levels)) if loss[k] >= 1.0), None)
    if upper is None:
        raise MeasureError(f"compression not bracketed: largest gain drop {max(loss):.2f} dB")

    lower = upper - 1
    fraction = (1.0 - loss[lower]) / (loss[upper] - loss[lower])

    def at_op1db(values):
        return values[lower] + fraction * (values[upper] - values[lower])

    phase_op1db = at_op1db(phase)
    ip1db = at_op1db(drive)
    if drive[0] > ip1db - BACKOFF_DB:
        raise MeasureError(
            f"lowest level {drive[0]:.2f} dBm lies {ip1db - drive[0]:.2f} dB under the input compression point "
            f"{ip1db:.2f} dBm, less than {BACKOFF_DB:g} dB"
        )
    return Staircase(
        gain_db=reference,
        op1db_dbm=at_op1db([level.pout_dbm for level in levels]),
        pae_op1db_pct=at_op1db([level.pae_pct for level in levels]),
        pdc_op1db_mw=at_op1db([level.pdc_mw for level in levels]),
        ampm_deg=max([abs(value) for value in phase[1:upper]] + [abs(phase_op1db)]),
        psat_dbm=levels[-1].pout_dbm,
        phase_op1db_deg=phase_op1db,
        ip1db_dbm=ip1db,
        fraction=fraction,
        bracket=upper,
    )


def peak_difference(wave, pairs):
    """Largest magnitude of v(a) - v(b) over the whole record, for node pairs (b may be None for ground)."""
    largest = 0.0
    for high, low in pairs:
        difference = wave[high] - (wave[low] if low else 0.0)
        largest = max(largest, float(np.max(np.abs(difference))))
    return largest


def measure_staircase(path, vdd, count, start=0.0, extra=()):
    wave = read_waveforms(path, ["source", "rfin", "rfout", "idd", *extra])
    levels = [measure_level(wave, index, vdd, start) for index in range(count)]
    return wave, levels, compression(levels)
