"""The testbench around the IP top for the command benches, written into the run folder."""

import math
import os
import re
import resource
import sys
from pathlib import Path

from amiphase import measure

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "amiphase.spice"
PINS = ROOT / "bench" / "pins.inc"

# Fixed input powers (available from 50 ohm), the same at every corner. The lowest lies more
# than 20 dB under the input compression point of every corner, and the others are 3 dB apart
# from the slow corners' compression (near -15 dBm) to past ff_cold's (near -5.5 dBm).
LEVELS_DBM = [-40.0, -16.0, -13.0, -10.0, -7.0, -4.0]

IREF_AMPS = 10e-6  # as in bench/pins.inc
RAMP_CYCLES = 1.0
STEPS_PER_CYCLE = 80  # of the carrier, through the staircase transient
MAX_STEP = 1 / (measure.F0 * STEPS_PER_CYCLE)
ATTENUATOR_STEP_DB = 3.0
TRAP_CAPACITORS = ("XTRAPC1", "XTRAPC2")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def print_figures(figures, times=None):
    """Each figure as signoff reads it, then CPU times (the parts, and the whole command)."""
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in (times or {}).items():
        print(f"{name} = {value:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def run_command(name, main):
    """Run a command bench's main and turn every failure into a non-zero exit, never a figure."""
    try:
        status = main()
    except Exception as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)


class Corner:
    """The corner signoff runs this command at, from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set") from None
        for path in (self.header, self.netlist, TOP, PINS):
            if not path.is_file():
                raise SystemExit(f"{path} is missing")


def emf_for_dbm(pavs_dbm):
    """Peak open-circuit source voltage for an available power from 50 ohm."""
    return math.sqrt(8 * measure.SOURCE_OHM * 1e-3 * 10 ** (pavs_dbm / 10))


def envelope(levels_dbm=LEVELS_DBM):
    """PWL points of the source amplitude, each level ramped in over one cycle."""
    period = 1 / measure.F0
    points = [(0.0, emf_for_dbm(levels_dbm[0]))]
    for index, level in enumerate(levels_dbm[1:], start=1):
        start = index * measure.CYCLES_PER_LEVEL * period
        points.append((start, emf_for_dbm(levels_dbm[index - 1])))
        points.append((start + RAMP_CYCLES * period, emf_for_dbm(level)))
    points.append((len(levels_dbm) * measure.CYCLES_PER_LEVEL * period, emf_for_dbm(levels_dbm[-1])))
    return " ".join(f"{time:.6e} {{drive*{value:.6e}}}" for time, value in points)


def stop_time(levels_dbm=LEVELS_DBM):
    return len(levels_dbm) * measure.CYCLES_PER_LEVEL / measure.F0


def staircase_terminations(levels_dbm=LEVELS_DBM):
    return f"""* RF SOURCE AND LOAD
VENVELOPE envelope 0 PWL({envelope(levels_dbm)})
BSOURCE source 0 V=v(envelope)*sin(2*pi*{measure.F0}*time)
RSOURCE source rfin {measure.SOURCE_OHM}
RLOAD rfout 0 {measure.LOAD_OHM}
"""


def attenuated_levels(att_code, levels_dbm=LEVELS_DBM):
    """The staircase raised by the attenuator state's nominal loss, so the stage sees the same drive."""
    return [level + ATTENUATOR_STEP_DB * att_code for level in levels_dbm]


# PASSIVE TOLERANCE
# rsil as the kit models it: sheet resistance over the drawn length and width plus one head
# resistance at each end. The length is solved for the scaled resistance at the nominal sheet, so
# the ends, which do not scale with the length, keep their share.
RSIL_SHEET_OHM = 7.0
RSIL_HEAD_OHM_M = 4.5e-6
RSIL_WIDTH_BIAS_M = 0.01e-6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise ValueError(f"{word} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def rsil_ohm(width, length, sheet_ohm=RSIL_SHEET_OHM):
    return sheet_ohm * length / (width + RSIL_WIDTH_BIAS_M) + 2 * RSIL_HEAD_OHM_M / width


def rsil_length_for(width, ohm, sheet_ohm=RSIL_SHEET_OHM):
    head = 2 * RSIL_HEAD_OHM_M / width
    if ohm <= head:
        raise ValueError(f"{ohm:.3f} ohm is below the heads of a {width * 1e6:g} um rsil alone")
    return (ohm - head) * (width + RSIL_WIDTH_BIAS_M) / sheet_ohm


def instance_line(text, name):
    """Match of the one line of text that starts with the instance name."""
    matches = list(re.finditer(rf"^{re.escape(name)}\s.*$", text, flags=re.IGNORECASE | re.MULTILINE))
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} instances named {name} in the netlist, not 1")
    return matches[0]


def with_size(text, name, scale_width, scale_length):
    """Instance name's w and l multiplied by the scales."""
    match = instance_line(text, name)
    sizes = {}

    def scaled(word):
        key, value = word.group(1).lower(), spice_number(word.group(2))
        sizes[key] = value * (scale_width if key == "w" else scale_length)
        return f"{word.group(1)}={sizes[key] * 1e6:.4f}u"

    line = re.sub(r"\b([wl])=(\S+)", scaled, match.group(0), flags=re.IGNORECASE)
    if set(sizes) != {"w", "l"}:
        raise ValueError(f"{name} has no w and l: {match.group(0)}")
    return text[:match.start()] + line + text[match.end():], line


def with_coupling(text, name, coupling):
    match = instance_line(text, name)
    words = match.group(0).split()
    if len(words) != 4 or not 0 < coupling < 1:
        raise ValueError(f"{name} is not a coupling between two inductors, or {coupling} is out of range")
    line = " ".join([*words[:3], f"{coupling:g}"])
    return text[:match.start()] + line + text[match.end():], line


def termination_view(corner, resistance=1.0, capacitance=1.0, coupling=None):
    """Simulate a copy of the corner's netlist, kept in the run folder, with the gate
    common-mode termination and the gate halves' coupling moved; the changed lines are printed."""
    if resistance == 1.0 and capacitance == 1.0 and coupling is None:
        return
    text = corner.netlist.read_text()
    changed = []
    if resistance != 1.0:
        match = instance_line(text, "XTRAPR")
        sizes = dict(re.findall(r"\b([wl])=(\S+)", match.group(0).lower()))
        width, length = spice_number(sizes["w"]), spice_number(sizes["l"])
        target = rsil_length_for(width, resistance * rsil_ohm(width, length))
        text, line = with_size(text, "XTRAPR", 1.0, target / length)
        changed.append(f"{line} ; {rsil_ohm(width, target):.3f} ohm at the nominal sheet")
    if capacitance != 1.0:
        side = math.sqrt(capacitance)
        for name in TRAP_CAPACITORS:
            text, line = with_size(text, name, side, side)
            changed.append(line)
    if coupling is not None:
        text, line = with_coupling(text, "KGATE", coupling)
        changed.append(line)
    path = corner.folder / "cells_termination.spice"
    path.write_text(text)
    corner.netlist = path
    for line in changed:
        print(f"termination: {line}")


PORTS = """* TWO-PORT
VPORT1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 0 portnum 2 z0 50
"""

NOISE = """* NOISE SOURCE AND LOAD
VSOURCE source 0 dc 0 ac 1
RSOURCE source rfin 50
RLOAD rfout 0 50
"""

# One ampere into both sides in phase, so each node's voltage is the common-mode
# impedance per side. A passive one-port keeps its real part positive.
COMMON_MODE = """* COMMON-MODE PROBES
.param at_gate=0 at_cascode=0 at_drain=0
RSOURCE rfin 0 50
RLOAD rfout 0 50
IGATEP 0 xdut.inp dc 0 ac {at_gate}
IGATEN 0 xdut.inn dc 0 ac {at_gate}
ICASP 0 xdut.xcore.casp dc 0 ac {at_cascode}
ICASN 0 xdut.xcore.casn dc 0 ac {at_cascode}
IDRAINP 0 xdut.outp dc 0 ac {at_drain}
IDRAINN 0 xdut.outn dc 0 ac {at_drain}
"""


def deck(corner, terminations, bias_code=7, vpp_code=4):
    return f"""amiphase command testbench at {corner.name}
.include "{corner.header}"
.include "{corner.netlist}"
.include "{TOP}"
.option method=gear reltol=1e-4
.param bcode={bias_code} vcode={vpp_code} drive=0
.include "{PINS}"

{terminations}
XDUT rfin rfout vdd 0 iref bias3 bias2 bias1 bias0 vppsel2 vppsel1 vppsel0 att1 att0 en isense amiphase
.end
"""
