"""Block simulations for the model, run in the bench's own ngspice at its corner."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from amiphase import fixture, measure, trim
from amiphase.model_types import ATTENUATOR_STATES, CASCODE, DRAIN, GATE, HARMONICS, V_PP_CODES, Curve, ModelError, Networks, Surface, Tables

# GRIDS
# Uniform about the idle point, so that the idle point is a node of every table and the small
# signal is read at a node.
GATE_STEP = 0.16
GATE_BELOW, GATE_ABOVE = 6, 6
# The gate curves at each tap carry the AM-PM of every V_PP code; halving this step moves no
# code's AM-PM by more than 0.05 deg (runs/gate_grid.md).
GATE_CURVE_STEP = 0.04
NODE_STEP = 0.1
NODE_LOW, NODE_HIGH = 0.0, 0.9
DRAIN_STEP = 0.3
DRAIN_LOW, DRAIN_HIGH = 0.0, 2.75

# Low point stands in for DC, the others are the harmonics
AC_SWEEP = f"ac lin {len(HARMONICS) + 1} 1k {len(HARMONICS) * measure.F0:.6g}"
# Odd harmonics are differential and see the coupling between the sides negated
COUPLING_SIGN = np.array([-1 if harmonic % 2 else 1 for harmonic in HARMONICS])
SIDES = {"p": ("vgp", "vxp", "vdp"), "n": ("vgn", "vxn", "vdn")}


@dataclass
class Corner:
    """What fixture.deck needs of a corner, with another netlist."""

    name: str
    header: Path
    netlist: Path


# NETLIST COPIES

def subckt_block(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ModelError(f"no subckt {name} in the netlist")
    return match


def stub_netlist(text, gate_bias):
    """pa_core replaced by a sink at REPD that holds GREP at the gate bias, so the networks are seen alone.

    The sink stands in for the replica with a transconductance of 1 S, so GREP sits within a
    millivolt of the bias and VREPLICA reads the replica's current.
    """
    block = subckt_block(text, "pa_core")
    header = block.group(0).splitlines()[0]
    ports = [port.upper() for port in header.split()[2:]]
    missing = [port for port in ("GREP", "REPD", "VSS") if port not in ports]
    if missing:
        raise ModelError(f"pa_core ports {ports} lack {', '.join(missing)}")
    stub = (f"{header}\nVTARGET target VSS {gate_bias:.6f}\nGREPLICA REPD sink GREP target 1\n"
            f"VREPLICA sink VSS 0\n.ends pa_core")
    return text[:block.start()] + stub + text[block.end():]


GATE_PMOS = re.compile(r"(?im)^x\S*\s+\S+\s+(inp|inn)\s+\S+\s+\S+\s+sg13_lv_pmos\b.*\n?")


def bare_netlist(text):
    """pa_core without the compensation PMOS on either gate."""
    block = subckt_block(text, "pa_core")
    body = block.group(0)
    found = [match.group(1).lower() for match in GATE_PMOS.finditer(body)]
    if not found or found.count("inp") != found.count("inn"):
        raise ModelError(f"compensation PMOS not found on both gates ({found.count('inp')} on INP, {found.count('inn')} on INN)")
    return text[:block.start()] + GATE_PMOS.sub("", body) + text[block.end():]


def core_deck(corner, netlist, gate_bias):
    return f"""amiphase model core bench at {corner.name}
.include "{corner.header}"
.include "{netlist}"
.option reltol=1e-4 klu

* PORTS, EACH SIDE ITS OWN
VGP inp 0 dc {gate_bias:.6f} ac 0
VGN inn 0 dc {gate_bias:.6f} ac 0
VXP xcore.casp 0 dc 0.4 ac 0
VXN xcore.casn 0 dc 0.4 ac 0
VDP outp 0 dc {{vdd}} ac 0
VDN outn 0 dc {{vdd}} ac 0

* BIAS
* The cascode gates keep their own feeds and decoupling, because at f0 they carry about 6 % of
* the cascode node's swing.
VDD vdd 0 {{vdd}}
XCASCODE vcasp vcasn vdd 0 casc_bias
VREPLICA grep 0 {gate_bias:.6f}
VREPD repd 0 {{vdd}}
VPP vpp 0 0.9
VSENSE isense 0 0

XCORE inp inn outp outn vcasp vcasn grep repd vpp isense 0 pa_core

* Short-circuit current of the P cascode node as a voltage, for .noise
HNOISE xnoise 0 VXP 1
.end
"""


NETWORK_PROBES = """
* GATE AND DRAIN PROBES
IGATEP 0 xdut.inp dc 0 ac 0
IGATEN 0 xdut.inn dc 0 ac 0
IDRAINP 0 xdut.outp dc 0 ac 0
IDRAINN 0 xdut.outn dc 0 ac 0
"""


# CORE BENCH

class CoreBench:
    """The core alone with every port on a source; the P and N sides can sit at different points."""

    def __init__(self, simulator, corner, netlist, gate_bias, name):
        self.simulator = simulator
        self.vdd = corner.vdd
        path = corner.folder / f"model_{name}.sp"
        path.write_text(core_deck(corner, netlist, gate_bias))
        simulator.load(path)
        self.cross = {}

    def save_ports(self):
        """Keep only the port currents and voltages, which shortens every later analysis.

        It must follow the noise run, which needs every vector saved.
        """
        self.simulator.command("save i(vgp) i(vxp) i(vdp) i(vgn) i(vxn) i(vdn) v(inp) v(xcore.casp) v(outp)")

    def hold(self, side, voltages):
        for source, value in zip(SIDES[side], voltages):
            self.simulator.command(f"alter {source} dc={value:.6f}")

    def currents_into(self, side):
        """AC current into the core at each port of a side, (3 ports, DC and each harmonic)."""
        return np.array([-self.simulator.complex_vector(f"i({source})") for source in SIDES[side]])

    def excite(self, column, sides):
        for side in SIDES:
            level = 1 if side in sides else 0
            self.simulator.command(f"alter {SIDES[side][column]} ac={level}")
        self.simulator.command(AC_SWEEP)
        result = {side: self.currents_into(side) for side in SIDES}
        for side in sides:
            self.simulator.command(f"alter {SIDES[side][column]} ac=0")
        return result

    def calibrate(self, point, columns):
        """Coupling between the sides (linear capacitance), from one side driven alone at the idle point."""
        self.hold("p", point)
        self.hold("n", point)
        for column in columns:
            self.cross[column] = self.excite(column, ("p",))["n"]

    def columns(self, points, column):
        """Small-signal column at each point: conductance, then dynamic admittance at each harmonic.

        Two points go in one run, one on each side, and the calibrated coupling is taken out. By the
        symmetry of the halves the differential admittance (odd harmonics) is self minus coupling,
        and the common-mode one (even harmonics) self plus coupling.
        """
        cross = self.cross[column]
        conductance = np.zeros((len(points), 3))
        dynamic = np.zeros((len(points), 3, len(HARMONICS)), dtype=complex)
        for start in range(0, len(points), 2):
            pair = [start, min(start + 1, len(points) - 1)]
            self.hold("p", points[pair[0]])
            self.hold("n", points[pair[1]])
            result = self.excite(column, ("p", "n"))
            for index, side in zip(pair, ("p", "n")):
                own = result[side] - cross
                conductance[index] = own[:, 0].real
                dynamic[index] = own[:, 1:] + COUPLING_SIGN * cross[:, 1:] - own[:, :1].real
        self.simulator.command("destroy all")
        return conductance, dynamic

    def dc_surface(self, first, second, sources, nodes):
        """DC port currents over a grid by one two-source DC sweep."""
        command = "dc " + " ".join(
            f"{source} {axis[0]:.6f} {axis[-1] + 0.25 * (axis[1] - axis[0]):.6f} {axis[1] - axis[0]:.6f}"
            for source, axis in zip(sources, (first, second))
        )
        self.simulator.command(command)
        swept = [self.simulator.vector(f"v({node})") for node in nodes]
        currents = np.stack([-self.simulator.vector(f"i({source})") for source in SIDES["p"]], axis=-1)
        self.simulator.command("destroy all")
        if currents.shape[0] != first.size * second.size:
            raise ModelError(f"DC sweep gave {currents.shape[0]} points for a {first.size} x {second.size} grid")
        table = np.full((first.size, second.size, 3), np.nan)
        rows = np.rint((swept[0] - first[0]) / (first[1] - first[0])).astype(int)
        columns = np.rint((swept[1] - second[0]) / (second[1] - second[0])).astype(int)
        table[rows, columns] = currents
        if not np.all(np.isfinite(table)):
            raise ModelError("DC sweep left grid points empty")
        return table

    def surface(self, name, first, second, columns, fixed):
        """DC currents and both swept columns over a grid; fixed(a, b) gives the port voltages."""
        points = [fixed(a, b) for a in first for b in second]
        size = (first.size, second.size)
        slope = np.zeros((*size, 3, 2))
        dynamic = np.zeros((*size, 3, 2, len(HARMONICS)), dtype=complex)
        for k, column in enumerate(columns):
            conductance, admittance = self.columns(points, column)
            slope[..., k] = conductance.reshape(*size, 3)
            dynamic[..., k, :] = admittance.reshape(*size, 3, len(HARMONICS))
        sources = [SIDES["p"][column] for column in columns]
        nodes = [("inp", "xcore.casp", "outp")[column] for column in columns]
        for column, value in enumerate(points[0]):
            if column not in columns:
                self.simulator.command(f"alter {SIDES['p'][column]} dc={value:.6f}")
        current = self.dc_surface(first, second, sources, nodes)
        return Surface(name, first, second, current, slope, dynamic)

    def gate_curve(self, name, gates, node):
        points = [(gate, node, self.vdd) for gate in gates]
        conductance, dynamic = self.columns(points, GATE)
        return Curve(name, gates, dynamic[:, GATE, :])

    def idle_node(self, gate_bias):
        """Cascode node at which the cascode passes exactly the common-source current."""
        self.hold("p", (gate_bias, 0.4, self.vdd))
        self.simulator.command("dc vxp 0 1.2 0.005")
        node = self.simulator.vector("v(xcore.casp)")
        current = -self.simulator.vector("i(vxp)")
        self.simulator.command("destroy all")
        crossing = np.nonzero(np.diff(np.sign(current)) != 0)[0]
        if not crossing.size:
            raise ModelError("the cascode node has no idle point between 0 and 1.2 V")
        k = crossing[0]
        return float(node[k] + (node[k + 1] - node[k]) * current[k] / (current[k] - current[k + 1]))

    def noise(self, point):
        """Short-circuit noise current density of the P cascode node at point, A^2/Hz."""
        self.hold("p", point)
        self.hold("n", point)
        # ngspice runs .noise only with its default sparse solver
        self.simulator.command("option sparse")
        self.simulator.command(f"noise v(xnoise) vgp lin 1 {measure.F0:.6g} {measure.F0:.6g}")
        density = float(self.simulator.vector("onoise_spectrum")[-1])
        self.simulator.command("destroy all")
        self.simulator.command("option klu")
        return density ** 2


def aligned_axis(centre, step, low, high):
    """Uniform axis through centre that covers low to high."""
    below = int(np.ceil((centre - low) / step - 1e-9))
    above = int(np.ceil((high - centre) / step - 1e-9))
    return centre + step * np.arange(-below, above + 1)


# NETWORKS AND DC

def per_side(values, high, low, harmonic):
    """One side's share at a harmonic: half the difference for odd ones, the mean for even ones (and DC)."""
    sign = -1 if harmonic % 2 else 1
    return complex((values[high][harmonic] + sign * values[low][harmonic]) / 2)


def network_tables(simulator, corner, codes, gate_bias):
    """Networks in each attenuator state, DAC currents, taps and bias supply from the IP top with pa_core stubbed."""
    path = corner.folder / "model_stub.spice"
    path.write_text(stub_netlist(Path(corner.netlist).read_text(), gate_bias))
    stub = Corner(corner.name, corner.header, path)
    deck = corner.folder / "model_networks.sp"
    deck.write_text(fixture.deck(stub, fixture.NOISE + NETWORK_PROBES, codes.bias_code, codes.vpp_code))
    simulator.load(deck)
    replica = "i(v.xdut.xcore.vreplica)"

    # Every tap is read off the string in one operating point; the select switches carry no DC.
    trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code)
    simulator.command("op")
    bias_supply = -simulator.value("i(vvdd)")
    taps = {code: simulator.value(f"v(xdut.xvpp.tap{code})") for code in trim.VPP_CODES}

    # Bias codes by their pin sources, which costs no reload of the deck
    dac = {}
    for code in trim.BIAS_CODES:
        for bit in range(4):
            level = corner.vdd * ((code >> bit) & 1)
            simulator.command(f"alter vbias{bit} pulse = [ {level:.6f} {level:.6f} 0 50p 50p 1 2 ]")
        simulator.command("op")
        dac[code] = simulator.value(replica)
    trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code)

    def ac(**levels):
        for source, level in levels.items():
            simulator.command(f"alter {source} ac={level}")
        simulator.command(AC_SWEEP)
        values = {node: simulator.complex_vector(f"v({node})") for node in
                  ("xdut.inp", "xdut.inn", "xdut.outp", "xdut.outn", "rfin", "rfout")}
        simulator.command("destroy all")
        return values

    # NETWORKS IN EACH ATTENUATOR STATE
    states = {}
    for state in ATTENUATOR_STATES:
        trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code, acode=state)
        emf = ac(vsource=1, igatep=0, igaten=0, idrainp=0, idrainn=0)
        antiphase = ac(vsource=0, igatep=1, igaten=-1, idrainp=1, idrainn=-1)
        inphase = ac(vsource=0, igatep=1, igaten=1, idrainp=1, idrainn=1)

        simulator.command("alter vsource ac=1")
        for probe in ("igatep", "igaten", "idrainp", "idrainn"):
            simulator.command(f"alter {probe} ac=0")
        simulator.command(f"noise v(xdut.inp,xdut.inn) vsource lin 1 {measure.F0:.6g} {measure.F0:.6g}")
        gate_noise = float(simulator.vector("onoise_spectrum")[-1]) ** 2
        simulator.command("destroy all")

        driven = {0: inphase, 1: antiphase}  # by the parity of the harmonic
        gate_open = per_side(emf, "xdut.inp", "xdut.inn", 1)
        states[state] = Networks(
            gate_open=gate_open,
            gate_impedance=tuple(per_side(driven[k % 2], "xdut.inp", "xdut.inn", k) for k in HARMONICS),
            rfin_open=complex(emf["rfin"][1]),
            rfin_transfer=complex(antiphase["rfin"][1]),
            load_impedance=(complex(per_side(inphase, "xdut.outp", "xdut.outn", 0).real),
                            *(per_side(driven[k % 2], "xdut.outp", "xdut.outn", k) for k in HARMONICS)),
            rfout_transfer=complex(antiphase["rfout"][1]),
            # the differential open-circuit voltage is twice the per-side value
            emf_noise=gate_noise / abs(2 * gate_open) ** 2,
        )
    trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code, acode=0)
    return states, dac, taps, bias_supply


# ALL TABLES

def build(simulator, corner, codes, gate_step=GATE_CURVE_STEP):
    """Tables at the corner for the trimmed codes; the simulator holds the trimmed testbench.

    The surfaces come from the core without its compensation PMOS, and the gate from its own run
    at every tap, so no table depends on the applied V_PP code.
    """
    trim.at_corner(simulator, corner, bcode=codes.bias_code, vcode=codes.vpp_code)
    simulator.command("op")
    gate_bias = simulator.value("v(xdut.inp)")

    attenuator_networks, dac, taps, bias_supply = network_tables(simulator, corner, codes, gate_bias)

    # CORE WITHOUT PMOS
    bare_path = corner.folder / "model_bare.spice"
    bare_path.write_text(bare_netlist(Path(corner.netlist).read_text()))
    core = CoreBench(simulator, corner, bare_path, gate_bias, "bare")
    vdd = corner.vdd
    node = core.idle_node(gate_bias)
    idle = (gate_bias, node, vdd)
    gates = aligned_axis(gate_bias, GATE_STEP, gate_bias - GATE_BELOW * GATE_STEP, gate_bias + GATE_ABOVE * GATE_STEP)
    nodes = aligned_axis(node, NODE_STEP, NODE_LOW, NODE_HIGH)
    drains = aligned_axis(vdd, DRAIN_STEP, DRAIN_LOW, DRAIN_HIGH)

    cascode_noise = core.noise(idle)
    core.save_ports()
    core.calibrate(idle, (GATE, CASCODE, DRAIN))
    common_source = core.surface("common source", gates, nodes, (GATE, CASCODE), lambda g, x: (g, x, vdd))
    cascode = core.surface("cascode", nodes, drains, (CASCODE, DRAIN), lambda x, d: (gate_bias, x, d))
    check_shared_points(common_source, cascode, gate_bias, vdd)
    curve_gates = aligned_axis(gate_bias, gate_step, gates[0], gates[-1])
    gate_bare = core.gate_curve("gate without PMOS", curve_gates, node)

    # GATE AT EVERY TAP
    full = CoreBench(simulator, corner, corner.netlist, gate_bias, "core")
    full.save_ports()
    gate_by_code = {}
    for code in V_PP_CODES:
        full.simulator.command(f"alter vpp dc={taps[code]:.6f}")
        full.calibrate(idle, (GATE,))
        gate_by_code[code] = full.gate_curve(f"gate at V_PP code {code}", curve_gates, node)

    return Tables(
        corner=corner.name,
        vdd=vdd,
        temp=corner.temp,
        bias_code=codes.bias_code,
        vpp_code=codes.vpp_code,
        gate_bias=gate_bias,
        bias_supply=bias_supply,
        common_source=common_source,
        cascode=cascode,
        gate_by_code=gate_by_code,
        gate_bare=gate_bare,
        taps=taps,
        dac_currents=dac,
        sense_tester=dict(codes.sense),
        cascode_noise=cascode_noise,
        networks=attenuator_networks[0],
        attenuator_networks=attenuator_networks,
    )


def check_shared_points(common_source, cascode, gate_bias, vdd):
    """Both sweeps pass through (gate bias, x, VDD); their DC currents must agree there."""
    row = int(np.argmin(np.abs(common_source.first - gate_bias)))
    column = int(np.argmin(np.abs(cascode.second - vdd)))
    first = common_source.current[row]
    second = cascode.current[:, column]
    if first.shape != second.shape:
        raise ModelError("the common-source and cascode tables do not share the cascode node axis")
    mismatch = np.abs(first - second)
    if np.any(mismatch > 1e-6 + 1e-3 * np.abs(first)):
        raise ModelError(f"the two sweeps disagree at their shared points by {mismatch.max() * 1e3:.4f} mA")
