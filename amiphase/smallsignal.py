"""Small-signal benches at the codes the trim and V_PP table give at each corner."""

import math
import re
import sys

import numpy as np

from amiphase import fixture, trim

HIGHEST_BIAS = 15
SWEEP = "lin 991 0.1g 10g"
# Below 0.5 GHz S21 falls past -45 dB and mu tends to 1 whatever the circuit does
INBAND_GHZ = 0.5


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor, elementwise; above 1 is unconditionally stable."""
    s11, s12, s21, s22 = map(np.asarray, (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least_in_band(frequency_ghz, values, lowest_ghz=INBAND_GHZ):
    """Least value at or above lowest_ghz, and its frequency."""
    frequency_ghz = np.asarray(frequency_ghz)
    values = np.asarray(values)
    if frequency_ghz.shape != values.shape:
        raise ValueError(f"{frequency_ghz.size} frequencies against {values.size} values")
    band = np.flatnonzero(frequency_ghz >= lowest_ghz)
    if band.size == 0:
        raise ValueError(f"no point of the sweep lies at or above {lowest_ghz} GHz")
    index = band[int(np.argmin(values[band]))]
    return float(values[index]), float(frequency_ghz[index])


def db(value):
    return 20 * math.log10(abs(value))


def two_port(simulator):
    return [simulator.complex_vector(f"s_{row}_{column}") for row, column in ((1, 1), (1, 2), (2, 1), (2, 2))]


# DEVICE VIEWS

def restore_prelayout(text):
    """The netlist with the kit's pre-layout capacitance estimate switched back on."""
    restored, count = re.subn(r"\bpre_layout\s*=\s*0\b", "pre_layout=1", text)
    if count == 0:
        raise ValueError("no device has pre_layout=0, so there is no extracted core to restore")
    return restored


def prelayout_view(corner):
    """Simulate a copy of the corner's netlist, kept in the run folder, on the pre-layout view."""
    path = corner.folder / "cells_prelayout.spice"
    path.write_text(restore_prelayout(corner.netlist.read_text()))
    corner.netlist = path


# Each neutralising capacitor runs from one gate to the other side's common-source drain
NEUTRALISING_NETS = ({"inp", "casn"}, {"inn", "casp"})


def scale_neutralisation(text, factor):
    """The netlist with both neutralising cap_cmim scaled in area by factor (w and l by its root)."""
    side = math.sqrt(factor)
    found = []

    def scaled(match):
        value = float(match.group(2)) * side
        return f"{match.group(1)}={value:.4f}u"

    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x") or "cap_cmim" not in (f.lower() for f in fields):
            continue
        if {fields[1].lower(), fields[2].lower()} in NEUTRALISING_NETS:
            lines[index], count = re.subn(r"\b([wl])=([0-9.]+)u\b", scaled, line)
            if count != 2:
                raise ValueError(f"cannot read w and l in microns from {line.strip()}")
            found.append(fields[0])
    if len(found) != 2:
        raise ValueError(f"expected two neutralising capacitors, found {found}")
    return "".join(lines)


def neutralisation_view(factor):
    def view(corner):
        path = corner.folder / "cells_neutralisation.spice"
        path.write_text(scale_neutralisation(corner.netlist.read_text(), factor))
        corner.netlist = path
    return view


# BENCHES

def sparam(simulator, corner, codes):
    trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code)
    simulator.command("sp lin 1 2.44g 2.44g")
    s11, _, s21, _ = two_port(simulator)
    print(f"s11_db = {db(s11[-1]):.4f}")
    print(f"s21_db = {db(s21[-1]):.4f}")
    least_mu(simulator, corner.folder / "sparam_sweep.csv")

    trim.at_corner(simulator, corner, bcode=HIGHEST_BIAS, vcode=codes.vpp_code)
    least_mu(simulator)


def sparam_off(simulator, corner, codes):
    """S21 at 2.44 GHz with EN high and with EN low, at the same codes."""
    s21 = {}
    for en in (1, 0):
        trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code, en=en)
        simulator.command("sp lin 1 2.44g 2.44g")
        s21[en] = db(two_port(simulator)[2][-1])
    print(f"s21_on_db = {s21[1]:.4f}")
    print(f"s21_off_db = {s21[0]:.4f}")
    print(f"isolation_off_db = {s21[1] - s21[0]:.4f}")


def least_mu(simulator, sweep_path=None):
    simulator.command(f"sp {SWEEP}")
    s11, s12, s21, s22 = two_port(simulator)
    values = mu(s11, s12, s21, s22)
    index = int(np.argmin(values))
    # The least mu sits where the networks are nearly lossless, so its frequency is printed beside it
    print(f"mu_min = {float(values[index]):.5f}")
    frequency = simulator.complex_vector("frequency").real
    print(f"mu_min_freq_ghz = {frequency[index] / 1e9:.3f}")
    inband, inband_ghz = least_in_band(frequency / 1e9, values)
    print(f"mu_inband_min = {inband:.5f}")
    print(f"mu_inband_ghz = {inband_ghz:.3f}")
    if sweep_path is not None:
        # datasheet curves
        columns = [frequency / 1e9, 20 * np.log10(np.abs(s11)), 20 * np.log10(np.abs(s21)), values]
        np.savetxt(sweep_path, np.column_stack(columns), fmt="%.6g", delimiter=",",
                   header="freq_ghz,s11_db,s21_db,mu", comments="")


def noise(simulator, corner, codes):
    trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code)
    # the spectrum is the current plot after the analysis, whatever its number
    simulator.command("noise v(rfout) vsource lin 1 2.44g 2.44g")
    density = simulator.vector("onoise_spectrum")[-1]
    # noise power delivered into the 50 ohm load, per hertz
    print(f"floor_dbm_hz = {10 * math.log10(density ** 2 / 50 / 1e-3):.4f}")


def stability_cm(simulator, corner, codes):
    # every value printed as cm_re_min_ohm is judged: gates, cascode nodes, drains
    for probe, node in (("at_gate", "xdut.inp"), ("at_cascode", "xdut.xcore.casp"), ("at_drain", "xdut.outp")):
        probes = {"at_gate": 0, "at_cascode": 0, "at_drain": 0, probe: 1}
        trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code, **probes)
        simulator.command(f"ac {SWEEP}")
        print(f"cm_re_min_ohm = {float(np.min(simulator.complex_vector(f'v({node})').real)):.4f}")


BENCHES = {
    "sparam": (sparam, fixture.PORTS, None),
    "sparam_prelayout": (sparam, fixture.PORTS, prelayout_view),
    "sparam_off": (sparam_off, fixture.PORTS, None),
    "sparam_neutral_high": (sparam, fixture.PORTS, neutralisation_view(1.15)),
    "sparam_neutral_low": (sparam, fixture.PORTS, neutralisation_view(0.85)),
    "noise": (noise, fixture.NOISE, None),
    "stability_cm": (stability_cm, fixture.COMMON_MODE, None),
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m amiphase.smallsignal {{{'|'.join(BENCHES)}}}")
    bench, terminations, view = BENCHES[argv[0]]
    corner = fixture.Corner()
    if view is not None:
        view(corner)
    simulator, codes = trim.trimmed(corner, terminations)
    bench(simulator, corner, codes)
    return 0


if __name__ == "__main__":
    fixture.run_command(" ".join(sys.argv[1:]), lambda: main(sys.argv[1:]))
