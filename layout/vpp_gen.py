import os
import sys
from collections import Counter

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import Canvas, snap  # noqa: E402

NETLIST = "netlist/vpp_gen.spice"
OUT = "build/gds/vpp_gen.gds"

# NETLIST
SUBCKTS, body = {}, None            # name: (ports, [(instance, model, nodes, parameters)])
for fields in (line.split(";")[0].split() for line in open(NETLIST)):
    if fields and fields[0] == ".subckt":
        body = SUBCKTS[fields[1]] = (fields[2:], [])
    elif fields and fields[0][0] in "Xx" and body:
        nodes = [f for f in fields[1:] if "=" not in f]
        body[1].append((fields[0], nodes[-1], nodes[:-1], dict(f.split("=") for f in fields[1:] if "=" in f)))

def microns(text):
    return float(text.rstrip("u"))

def size(cell, name):               # w, l and ng of one instance
    params = next(p for instance, model, nodes, p in SUBCKTS[cell][1] if instance == name)
    return microns(params["w"]), microns(params["l"]), int(params.get("ng", 1))

def flatten(cell, nets, path=""):   # kit devices as (model, nodes, parameters)
    ports, instances = SUBCKTS[cell]
    local = dict(zip(ports, nets))
    for instance, model, nodes, params in instances:
        mapped = [local.get(node, path + node) for node in nodes]
        if model in SUBCKTS:
            yield from flatten(model, mapped, f"{path}{instance}.")
        else:
            yield model, mapped, params

P_SWITCH, N_SWITCH = size("vpp_gen_select", "XPLOW"), size("vpp_gen_select", "XNLOW")
P_INV, N_INV = size("vpp_gen_inv", "XMP"), size("vpp_gen_inv", "XMN")
P_ON = size("vpp_gen", "XSTRING_ON")
UNIT, BYPASS, DECAP = size("vpp_gen", "XR1"), size("vpp_gen", "XC1"), size("vpp_gen", "XDECAP")
UNITS = sum(1 for model, nodes, params in flatten("vpp_gen", SUBCKTS["vpp_gen"][0]) if model == "rppd")
TAPS = [28 + 3 * k for k in range(8)]   # units below each tap

# LAYERS (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METAL, VIA = [M1, M2, M3, M4, M5], [V1, V2, V3, V4]

# GEOMETRY (um; kit PCells as first strip centre, strip pitch and first poly edge)
STRIP0, PITCH, POLY0 = 0.15, 0.51, 0.34
UNIT_PITCH = 2.0                    # string, so that a Metal3 tap line runs between two bodies
PB, NT = 0.0, -6.4                  # PMOS Activ bottoms, NMOS Activ tops
PT, NB = PB + P_SWITCH[0] / P_SWITCH[2], NT - N_SWITCH[0]
LEVEL_A, LEVEL_B, RAIL = PT + 0.55, PT + 1.25, PT + 2.0     # Metal2 above the PMOS row
LOW_A, LOW_B = NB - 0.55, NB - 1.25                         # and below the NMOS row
TRACK_Y = {net: PB - 1.2 - 0.6 * k for k, net in
           enumerate(["input", "en_n", "bit0", "bit0_n", "bit1", "bit1_n", "bit2", "bit2_n"])}
TRACK_Y.update({f"pair{k}": NB - 2.0 for k in range(4)}, quad0=NB - 2.7, quad1=NB - 2.7)
RING_LOW, RING_MID = NB - 3.9, RAIL + 0.8
SY = RING_MID + 2.0                 # string body bottom
RING_TOP = SY + UNIT[1] + 1.2
RING_LEFT, RING_RIGHT = -1.6, (UNITS + 1) * UNIT_PITCH + 2.2
CAP_TOP, ISLAND = RING_LOW - 3.0, RING_LOW - 1.4
TIE_W = 0.8

canvas = Canvas("vpp_gen")
layout, top = canvas.layout, canvas.top
drawn = []                          # (model, gate or nets, w, l ...) as the netlist check keys them

# SHAPES
rect, label, place = canvas.rect, canvas.label, canvas.place
vias = canvas.vias
stack = canvas.stack

def via(layer, x, y, size=0.19):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

def tie(x0, y0, x1, y1):            # substrate tie on VSS
    for layer in (ACTIV, M1):
        rect(layer, x0, y0, x1, y1)
    rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    vias(CONT, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, space=0.18, size=0.16)

# WIRING
tracks = {}                         # net: x of every via on its track

def riser(x, edge, level):          # strip Metal1 from the Activ edge to Via1 on a Metal2 level
    rect(M1, x - 0.105, edge, x + 0.105, level + (0.145 if level > edge else -0.145))
    via(V1, x, level)

def bar(x0, x1, level):             # Metal2 on a level
    rect(M2, min(x0, x1) - 0.25, level - 0.15, max(x0, x1) + 0.25, level + 0.15)

def line(x, y0, y1):                # Metal3
    rect(M3, x - 0.2, min(y0, y1) - 0.15, x + 0.2, max(y0, y1) + 0.15)

def land(x, y0, net):               # Metal3 on to a track (Via2), a tap or the V_PP island
    y = TRACK_Y.get(net, TAP_Y.get(net, ISLAND))
    line(x, y0, y)
    if net in TRACK_Y:
        via(V2, x, y)
        tracks.setdefault(net, []).append(x)

def mos(kind, x, y, sizes, strips, gate):       # PCell and its strip centres
    w, l, ng = sizes
    place(kind, x, y, w=w, l=l, ng=str(ng))
    drawn.append(("sg13_lv_" + kind, gate, frozenset(strips), w, l, ng))
    return [x + STRIP0 + k * PITCH for k in range(ng + 1)]

def pad(x, sizes, edge, net, end=None):
    # Poly pad across the fingers, 0.25 to 0.55 um beyond the Activ edge, and Metal1 from its
    # left or right 0.26 um (end) or from its whole length to Via1 on the net's track
    l, ng, y = sizes[1], sizes[2], TRACK_Y.get(net, TRACK_Y["input"])
    sign = 1 if y > edge else -1
    near, far = edge + sign * 0.25, edge + sign * 0.55
    ym, ext = (near + far) / 2, max(0.0, (0.30 - l) / 2)
    fingers = [x + POLY0 + k * PITCH for k in range(ng)]
    rect(GATPOLY, fingers[0] - ext, near, fingers[-1] + l + ext, far)
    for px in fingers:
        rect(GATPOLY, px, edge, px + l, near)
        via(CONT, px + l / 2, ym, 0.16)
    x0, x1 = fingers[0] + l / 2 - 0.13, fingers[-1] + l / 2 + 0.13
    rect(M1, x0, ym - 0.08, x1, ym + 0.08)
    x0, x1 = {None: (x0, x1), "left": (x0, x0 + 0.26), "right": (x1 - 0.26, x1)}[end]
    rect(M1, x0, ym, x1, y + sign * 0.145)
    via(V1, (x0 + x1) / 2, y)
    tracks.setdefault(net, []).append((x0 + x1) / 2)

# STRING
# One row at a 2 um pitch with a dummy at each end, shorted on VSS. Neighbours join head to
# head, alternately at the bottom and the top, so every unit has the same heads and contacts.
def unit_x(i):                      # 0 and UNITS + 1 are the dummies
    return i * UNIT_PITCH
def gap_x(k):                       # between unit k and unit k + 1
    return unit_x(k) + (UNIT_PITCH + UNIT[0]) / 2
def net_at(k):                      # k units above VSS
    return "VSS" if k == 0 else "top" if k == UNITS else f"tap{TAPS.index(k)}" if k in TAPS else f"s{k}"

HEAD_LOW, HEAD_HIGH = (SY - 0.43, SY - 0.13), (SY + UNIT[1] + 0.13, SY + UNIT[1] + 0.43)
TAP_Y = {}
for i in range(UNITS + 2):
    place("rppd", unit_x(i), SY, w=UNIT[0], l=UNIT[1], b="0")
drawn += [("rppd", frozenset((net_at(i - 1), net_at(i))), UNIT[0], UNIT[1]) for i in range(1, UNITS + 1)]
for k in range(UNITS + 1):
    y0, y1 = HEAD_HIGH if k % 2 else HEAD_LOW
    rect(M1, unit_x(k) + 0.02, y0, unit_x(k + 1) + UNIT[0] - 0.02 if k < UNITS else gap_x(k) + 0.25, y1)
    if k in TAPS or k == UNITS:     # up to Metal3 between the two bodies
        TAP_Y[net_at(k)] = (y0 + y1) / 2
        stack(0, 2, gap_x(k), TAP_Y[net_at(k)])
for i in (0, UNITS + 1):
    rect(M1, unit_x(i) + 0.02, RING_MID + TIE_W, unit_x(i) + UNIT[0] - 0.02, HEAD_LOW[1])
    rect(M1, unit_x(i) + 0.02, HEAD_HIGH[0], unit_x(i) + UNIT[0] - 0.02, RING_TOP)

# TAP SELECT
# Each first-level cell spans its two taps, whose Metal3 lines drop straight onto its LOW and
# HIGH bars. The second and third levels sit in the gaps between them.
def select(xl, xh, low, high, out, bit):
    xo = (xl + xh) / 2
    p_low = mos("pmos", xl - STRIP0, PB, P_SWITCH, [low, out, low], bit)
    p_high = mos("pmos", xh - STRIP0 - 2 * PITCH, PB, P_SWITCH, [high, out, high], bit + "_n")
    n_low = mos("nmos", xl - STRIP0, NB, N_SWITCH, [low, out], bit + "_n")
    n_high = mos("nmos", xh - STRIP0 - PITCH, NB, N_SWITCH, [out, high], bit)
    pad(xl - STRIP0, P_SWITCH, PB, bit, "right")
    pad(xh - STRIP0 - 2 * PITCH, P_SWITCH, PB, bit + "_n", "left")
    pad(xl - STRIP0, N_SWITCH, NT, bit + "_n")
    pad(xh - STRIP0 - PITCH, N_SWITCH, NT, bit)
    for strips, nets, edge, near, far in ((p_low, [low, out, low], PT, LEVEL_A, LEVEL_B),
                                          (p_high, [high, out, high], PT, LEVEL_A, LEVEL_B),
                                          (n_low, [low, out], NB, LOW_A, LOW_B), (n_high, [out, high], NB, LOW_A, LOW_B)):
        for x, net in zip(strips, nets):
            riser(x, edge, near if net == out else far)
    bar(p_low[1], p_high[1], LEVEL_A)
    bar(n_low[1], n_high[0], LOW_A)
    for x0, x1, level in ((xl, p_low[2], LEVEL_B), (p_high[0], xh, LEVEL_B), (xl, xl, LOW_B), (xh, xh, LOW_B)):
        bar(x0, x1, level)
    for x, net, upper, lower in ((xl, low, LEVEL_B, LOW_B), (xo, out, LEVEL_A, LOW_A), (xh, high, LEVEL_B, LOW_B)):
        via(V2, x, upper)
        via(V2, x, lower)
        line(x, upper, lower)
        land(x, upper if net in TAP_Y else lower, net)
    return xo

for j in range(4):
    select(gap_x(TAPS[2 * j]), gap_x(TAPS[2 * j + 1]), f"tap{2 * j}", f"tap{2 * j + 1}", f"pair{j}", "bit0")
for j, (a, b) in enumerate(((1, 2), (5, 6))):
    select(gap_x(TAPS[a]) + 1.2, gap_x(TAPS[b]) - 1.2, f"pair{2 * j}", f"pair{2 * j + 1}", f"quad{j}", "bit1")
XV = select(gap_x(TAPS[3]) + 1.2, gap_x(TAPS[4]) - 1.2, "quad0", "quad1", "VPP", "bit2")

# ENABLE SWITCH
# Beside the top of the string, with its drain strips on the top unit's Metal3 line
x_on = gap_x(UNITS) - 2.5
on_nets = ["VDD", "top"] * P_ON[2] + ["VDD"]
on = mos("pmos", x_on, PB, P_ON, on_nets[:P_ON[2] + 1], "en_n")
pad(x_on, P_ON, PB, "en_n", "left")
for x, net in zip(on, on_nets):
    riser(x, PB + P_ON[0] / P_ON[2], LEVEL_A if net == "top" else RAIL)
bar(on[1], gap_x(UNITS), LEVEL_A)
via(V2, gap_x(UNITS), LEVEL_A)
land(gap_x(UNITS), LEVEL_A, "top")

# INVERTERS
# The NMOS sits 0.6 um to the right of its PMOS, so the two gate stubs pass each other.
def inverter(x, a, y):
    n_x, n_y = x + 0.6, NT - N_INV[0]
    p = mos("pmos", x, PB, P_INV, ["VDD", y], a)
    n = mos("nmos", n_x, n_y, N_INV, ["VSS", y], a)
    pad(x, P_INV, PB, a)
    pad(n_x, N_INV, NT, a)
    riser(p[0], PB + P_INV[0], RAIL)
    riser(p[1], PB + P_INV[0], LEVEL_A)
    riser(n[1], n_y, LOW_A)
    rect(M1, n[0] - 0.105, RING_LOW + TIE_W, n[0] + 0.105, n_y)
    bar(p[1], n[1], LEVEL_A)
    bar(n[1], n[1], LOW_A)
    via(V2, n[1], LEVEL_A)
    via(V2, n[1], LOW_A)
    line(n[1], LEVEL_A, LOW_A)
    via(V2, n[1], TRACK_Y[y])
    tracks.setdefault(y, []).append(n[1])

for k, (a, y) in enumerate((("EN", "en_n"), ("VPPSEL0", "bit0_n"), ("bit0_n", "bit0"), ("VPPSEL1", "bit1_n"),
                            ("bit1_n", "bit1"), ("VPPSEL2", "bit2_n"), ("bit2_n", "bit2"))):
    inverter(2.0 + 2.2 * k, a, y)

# TRACKS
for net, xs in tracks.items():
    y = TRACK_Y.get(net, TRACK_Y["input"])
    rect(M2, min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)
    if net not in TRACK_Y:
        label(M2, net, min(xs), y)

# WELL AND TIES
# Every PMOS lies within 15 um of an n-well tap: one at each end of the row and one inside each
# first-level select cell. The p-tap ring has a bar between the string and the n-well.
NTAPS = [0.2] + [gap_x(TAPS[2 * j]) + 2.5 for j in range(4)] + [RING_RIGHT - 1.8]
for x in NTAPS:
    place("ntap1", x, PT - 2.0, w=1.0, l=2.0)
    rect(M1, x + 0.08, PT - 1.0, x + 0.92, RAIL + 0.25)
    vias(V1, x + 0.1, RAIL - 0.2, x + 0.9, RAIL + 0.2, space=0.22)
rect(NWELL, -0.1, PB - 0.31, RING_RIGHT - 0.5, PT + 0.31)
rect(M2, NTAPS[0], RAIL - 0.25, NTAPS[-1] + 1.0, RAIL + 0.25)
label(M2, "VDD", NTAPS[0] + 0.5, RAIL)
for y in (RING_LOW, RING_MID, RING_TOP):
    tie(RING_LEFT, y, RING_RIGHT + TIE_W, y + TIE_W)
for x in (RING_LEFT, RING_RIGHT):
    for y0, y1 in ((RING_LOW, RING_MID), (RING_MID, RING_TOP)):
        tie(x, y0 + TIE_W, x + TIE_W, y1)
label(M1, "VSS", RING_LEFT + TIE_W / 2, RING_LOW + TIE_W / 2)

# CAPACITORS
# The bypass pair sits either side of the V_PP line, the decoupling plate to their left. Each
# top plate reaches a Metal5 island between the plates and the ring by TopMetal1.
def cap(x, sizes, plate):
    w, l = sizes[0], sizes[1]
    place("cmim", x, CAP_TOP - l, w=w, l=l)
    drawn.append(("cap_cmim", plate, "VSS", w, l))
    return x, x + w

def island(x, x0, x1):              # TopVia1 on a Metal5 island, TopMetal1 over to the plates
    rect(M5, x - 0.5, ISLAND - 0.5, x + 0.5, ISLAND + 0.5)
    via(TV1, x, ISLAND, 0.42)
    rect(TM1, x0, CAP_TOP - 3.0, x1, ISLAND + 1.0)

c1 = cap(XV - 2.5 - BYPASS[0], BYPASS, "VPP")
c2 = cap(XV + 2.5, BYPASS, "VPP")
decap = cap(c1[0] - 3.0 - DECAP[0], DECAP, "VDD")
stack(2, 4, XV, ISLAND, half=0.5)
island(XV, c1[1] - 2.0, c2[0] + 2.0)
label(M3, "VPP", XV, RING_LOW - 0.5)
x_vdd = NTAPS[0] + 0.5
stack(1, 3, x_vdd, RAIL)
rect(M4, x_vdd - 0.2, ISLAND, x_vdd + 0.2, RAIL)
stack(3, 4, x_vdd, ISLAND, half=0.5)
island(x_vdd, x_vdd - 1.0, x_vdd + 1.0)
for x in (5.0, (c1[0] + c1[1]) / 2 - 5.0, RING_RIGHT - 2.2):     # bottom plates to the ring
    stack(0, 4, x, RING_LOW + TIE_W / 2)
    rect(M5, x - 1.0, CAP_TOP, x + 1.0, RING_LOW + TIE_W / 2 + 0.25)

# NETLIST CHECK
# LVS merges the string and compares no resistor body, so every drawn device is paired here
# with a netlist instance of its model, size and nets (gate and strips of a MOS).
def key(model, nodes, params):
    w, l = microns(params["w"]), microns(params["l"])
    if model == "rppd":
        return (model, frozenset(nodes[:2]), w, l)
    if model == "cap_cmim":
        return (model, nodes[0], nodes[1], w, l)
    return (model, nodes[1], frozenset((nodes[0], nodes[2])), w, l, int(params.get("ng", 1)))

schematic = Counter(key(*device) for device in flatten("vpp_gen", SUBCKTS["vpp_gen"][0]))
layout_side = Counter(drawn)
if schematic != layout_side:
    for text, items in (("not drawn", schematic - layout_side), ("not in the netlist", layout_side - schematic)):
        print("".join(f"vpp_gen: {text}: {item}\n" for item in sorted(items, key=str)), end="", file=sys.stderr)
    canvas.refuse(OUT, "vpp_gen: devices differ between layout and netlist; no GDS written")

# OUTPUT
bbox = top.dbbox()
canvas.write(OUT)
print(f"vpp_gen: {bbox.width():.2f} um x {bbox.height():.2f} um, {len(drawn)} devices as in {NETLIST} "
      f"and 2 dummy units, written to {OUT}")
