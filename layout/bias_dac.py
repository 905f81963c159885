import os
import sys
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import Canvas, snap  # noqa: E402

NETLIST = "netlist/bias_dac.spice"
OUT = "build/gds/bias_dac.gds"

# NETLIST
NET = {}                            # instance: (model, nodes, parameters)
for fields in (line.split(";")[0].split() for line in open(NETLIST)):
    if fields and fields[0][0] in "Xx":
        nodes = [f for f in fields[1:] if "=" not in f]
        NET[fields[0]] = (nodes[-1], nodes[:-1], dict(f.split("=") for f in fields[1:] if "=" in f))

def microns(text):
    return float(text.rstrip("u"))

# LAYERS (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PCELL = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}

# GEOMETRY (um)
WIDE = {"VDD", "VSS", "GREP", "REPD"}   # supply and output currents up to 0.8 mA
TRACK_GAP, RISER_GAP, UNIT_GAP, DEVICE_GAP, TIE_W = 0.3, 0.4, 0.8, 1.0, 0.8
CHANNEL = ["GREP", "REPD", "VSS", "code0_n", "code1_n", "code2_n", "code3_n", "BIAS0", "BIAS1", "BIAS2", "BIAS3",
           "EN", "en_n", "en_i", "IREF", "mirror", "VDD", "ped", "cell0", "cell1", "cell2", "cell3"]

def track_w(net):
    return 0.6 if net in WIDE else 0.24
def riser_w(net):
    return 1.0 if net in WIDE else 0.3

canvas = Canvas("bias_dac")
layout, top = canvas.layout, canvas.top
drawn = defaultdict(list)           # instance: [(model, gate, finger w, l, fingers) or (model, w, l)]
tracks = []                         # [net, y0, y1, x0, x1]
ties = []                           # (net, Metal1 box) of the tap rings and bars

# SHAPES
rect, label, place = canvas.rect, canvas.label, canvas.place
def vias(*args, space=0.22, **kwargs):
    canvas.vias(*args, space=space, **kwargs)

def ring(x0, y0, x1, y1, net):      # tap ring just outside the box, n-tap on VDD or p-tap on VSS
    sides = [(x0 - TIE_W, y0 - TIE_W, x0, y1 + TIE_W), (x1, y0 - TIE_W, x1 + TIE_W, y1 + TIE_W),
             (x0, y0 - TIE_W, x1, y0), (x0, y1, x1, y1 + TIE_W)]
    for box in sides:
        tap(net, *box)
    if net == "VDD":
        rect(NWELL, x0 - TIE_W - 0.5, y0 - TIE_W - 0.5, x1 + TIE_W + 0.5, y1 + TIE_W + 0.5)

def tap(net, x0, y0, x1, y1):
    for layer in (ACTIV, M1):
        rect(layer, x0, y0, x1, y1)
    if net == "VSS":
        rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    vias(CONT, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, space=0.18, size=0.16)
    ties.append((net, (x0, y0, x1, y1)))

# DEVICES AND ROWS
# A row of kit PCells: each device's gate pad lies below it and its strips rise on Metal1 to one
# Metal2 track a net above the row; a gate on one of the device's own strip nets is tied there.
class Device:                       # sizes from the netlist, or the unit's for a mirror dummy
    def __init__(self, name, strips, gate, fingers=None):
        model, _, p = NET.get(name, ("sg13_lv_pmos", None, {"w": "5u", "l": "1u", "ng": "1"}))
        self.name, self.model, self.gate = name, model, gate
        self.ng = fingers or int(p["ng"])
        self.w = snap(microns(p["w"]) / int(p["ng"]))
        self.l = microns(p["l"])
        self.pitch = self.l + 0.38
        self.width = 0.30 + self.ng * self.pitch
        self.strips = strips if isinstance(strips, list) else [strips[k % 2] for k in range(self.ng + 1)]

def row(devices, base, above=()):  # above: tracks held even where no strip uses them
    below = list(dict.fromkeys(d.gate for d in devices if d.gate not in d.strips))
    above = list(dict.fromkeys(list(above) + [n for d in devices for n in d.strips]))
    level, at, gate_at = base, {}, {}
    for net in reversed(below):
        gate_at[net], level = (level, level + track_w(net)), level + track_w(net) + TRACK_GAP
    y0 = level - TRACK_GAP + 0.75 if below else base + 0.6
    level = y0 + max(d.w for d in devices) + 0.5
    for net in above:
        at[net], level = (level, level + track_w(net)), level + track_w(net) + TRACK_GAP
    span, gate_span = defaultdict(list), defaultdict(list)
    for d in devices:
        place(PCELL[d.model], d.x, y0, w=d.w * d.ng, l=d.l, ng=str(d.ng))
        drawn[d.name].append((d.model, d.gate, round(d.w, 6), d.l, d.ng))
        strip_x = [d.x + 0.15 + k * d.pitch for k in range(d.ng + 1)]
        gate_x = [d.x + 0.34 + k * d.pitch + d.l / 2 for k in range(d.ng)]
        ym, ext = y0 - 0.4, max(0.0, (0.30 - d.l) / 2)
        rect(GATPOLY, gate_x[0] - d.l / 2 - ext, y0 - 0.55, gate_x[-1] + d.l / 2 + ext, y0 - 0.25)
        bar = [gate_x[0] - 0.13, gate_x[-1] + 0.13]
        for x in gate_x:
            rect(GATPOLY, x - d.l / 2, y0 - 0.25, x + d.l / 2, y0)
            rect(CONT, x - 0.08, ym - 0.08, x + 0.08, ym + 0.08)
        for net, x in zip(d.strips, strip_x):
            t0, t1 = at[net]
            rect(M1, x - 0.105, y0, x + 0.105, t1 + 0.05)
            vias(V1, x - 0.095, t0 + 0.05, x + 0.095, t1 - 0.05)
            span[net].append(x)
            if net == d.gate:       # tied on its own strip
                rect(M1, x - 0.105, ym - 0.08, x + 0.105, y0)
                bar = [min(bar[0], x - 0.105), max(bar[1], x + 0.105)]
        rect(M1, bar[0], ym - 0.08, bar[1], ym + 0.08)
        if d.gate not in d.strips:
            cx, (t0, t1) = snap((gate_x[0] + gate_x[-1]) / 2), gate_at[d.gate]
            rect(M1, cx - 0.105, t0 - 0.05, cx + 0.105, ym)
            vias(V1, cx - 0.095, t0 + 0.025, cx + 0.095, t1 - 0.025)
            gate_span[d.gate].append(cx)
    for where, spans in ((gate_at, gate_span), (at, span)):
        for net, (t0, t1) in where.items():
            if spans[net]:
                tracks.append([net, t0, t1, min(spans[net]) - 0.3, max(spans[net]) + 0.3])
    return level

def pack(devices, x):
    for d in devices:
        d.x, x = snap(x), x + d.width + DEVICE_GAP
    return devices
# FLOORPLAN
# Left column from the bottom: decoupling plate, NMOS logic, feeds. Right of the channel: the
# switches, then the mirror array. Tracks from the left column enter the channel from the left,
# so the NMOS logic lies level with the array, whose nets have their risers right of the others.
CAP_X, CAP_SIZE = 2.0, 72.0
CHANNEL_X = CAP_X + CAP_SIZE + 8.0
riser_x, x = {}, CHANNEL_X
for net in CHANNEL:
    riser_x[net], x = x, x + riser_w(net) + RISER_GAP
ROWS_X = x + 3.0                    # rows start beyond their n-tap rings

# MIRROR ARRAY
# Single fingers on a 7 x 7 grid. The centre holds a pedestal finger and the reference pair
# sits either side of it; every other finger's partner is its point image, strips mirrored, so
# every group centres on the middle. A ring of dummy fingers surrounds the grid.
N = 7
PAIRS = {"xped": 8, "xsrc3": 8, "xsrc2": 4, "xsrc1": 2, "xsrc0": 1}
ROW_PITCH, COLUMN_PITCH = 11.1, 2.48    # as drawn, for the order of the slots only
centre = (N // 2, N // 2)
def image(slot):
    return (N - 1 - slot[0], N - 1 - slot[1])
owner = {centre: "xped", (centre[0], centre[1] - 1): "xref", (centre[0], centre[1] + 1): "xref"}
slots = sorted({min(s, image(s)) for s in ((r, c) for r in range(N) for c in range(N))} - set(owner),
               key=lambda s: (((s[0] - centre[0]) * ROW_PITCH) ** 2 + ((s[1] - centre[1]) * COLUMN_PITCH) ** 2, s))
assert len(slots) == sum(PAIRS.values())
done = dict.fromkeys(PAIRS, 0)
for i, s in enumerate(slots):       # each next pair to the group furthest behind its share
    name = max(PAIRS, key=lambda n: ((i + 1) * PAIRS[n] / len(slots) - done[n], PAIRS[n]))
    owner[s] = owner[image(s)] = name
    done[name] += 1

for name in set(owner.values()):    # centroid on the middle
    cells = [s for s, n in owner.items() if n == name]
    assert sum(r for r, c in cells) == centre[0] * len(cells) and sum(c for r, c in cells) == centre[1] * len(cells)
    assert len(cells) == int(NET[name][2]["ng"])

# Tracks from the row upward. The mirror line runs only beside quiet nets (VDD, ped, IREF):
# a code edge coupled onto it settles with about 30 ns (3.5 pF on the reference diode) and
# shows in the DNL, which the bench reads 70 ns after each edge.
ARRAY_TRACKS = ["ped", "cell0", "cell1", "cell2", "cell3", "VDD"]
array_rows, held = [], {}           # held: id of a row, the tracks it keeps
for r in range(-1, N + 1):
    units = []
    for c in range(-1, N + 1):
        name = owner.get((r, c), "xmirdum")
        drain = {"xref": "mirror", "xmirdum": "VDD", "xped": "ped"}.get(name, "cell" + name[-1])
        unit = Device(name, ("VDD", drain)[::-1 if (r, c) != min((r, c), image((r, c))) else 1],
                      "VDD" if name == "xmirdum" else "mirror", fingers=1)
        unit.x = snap(ROWS_X + 2.0 + (c + 1) * (unit.width + UNIT_GAP))
        units.append(unit)
    array_rows.append(units)
    if 0 <= r < N:                  # equal rows, so the array keeps its point symmetry
        held[id(units)] = ["mirror"] * (r == centre[0]) + ARRAY_TRACKS

# LOWER ROWS (code switches and logic)
def switches(bits):
    return [Device(f"x{kind}{k}", (drain, f"cell{k}"), gate) for k in bits
            for kind, drain, gate in (("on", "REPD", f"code{k}_n"), ("off", "VSS", f"BIAS{k}"))]

upper_switch = pack([Device("xped_sw", ("REPD", "ped"), "VSS")] + switches([0, 1]) +
                    [Device("xeninvp", ["en_n", "VDD"], "EN"), Device("xenbufp", ["en_i", "VDD"], "en_n"),
                     Device("xrefsp", ["IREF", "mirror", "IREF"], "en_n"), Device("xmiroff", ["mirror", "VDD"], "EN")] +
                    [Device(f"xinvp{k}", [f"code{k}_n", "VDD"], f"BIAS{k}") for k in range(4)], ROWS_X + 2.0)
lower_switch = pack(switches([2, 3]), ROWS_X + 2.0)
held[id(upper_switch)] = ["REPD", "ped", "cell0", "cell1", "VSS", "en_n", "en_i", "code0_n", "code1_n", "code2_n",
                          "code3_n", "VDD", "IREF", "mirror"]
logic_n = pack([Device("xeninvn", ["en_n", "VSS"], "EN"), Device("xenbufn", ["en_i", "VSS"], "en_n"),
                Device("xrefsn", ["IREF", "mirror"], "en_i"), Device("xgrepoff", ["GREP", "VSS"], "en_n")] +
               [Device(f"xinvn{k}", [f"code{k}_n", "VSS"], f"BIAS{k}") for k in range(4)], CAP_X + 2.0)
held[id(logic_n)] = ["en_n", "en_i", "code0_n", "code1_n", "code2_n", "code3_n", "GREP", "VSS", "IREF", "mirror"]

def group(rows, base, net, bars=False):     # rows stacked from base inside one tap ring
    first, level, between = len(tracks), base + 1.5, []
    for k, devices in enumerate(rows):
        if bars and k:
            between.append(level)
            level += 1.0
        level = row(devices, level, held.get(id(devices), ()))
    x0 = min(d.x for devices in rows for d in devices) - 1.5
    x1 = max(d.x + d.width for devices in rows for d in devices) + 1.5
    ring(x0, base, x1, level + 0.5, net)
    for y in between:
        tap(net, x0, y, x1, y + 0.6)
    for t in tracks[first:]:        # the group's supply tracks reach both sides of its ring
        if t[0] == net:
            t[3], t[4] = min(t[3], x0 - TIE_W), max(t[4], x1 + TIE_W)
    return x0, x1, level + 0.5 + TIE_W

RING_Y0 = 0.0                       # bottom side of the outer p-tap ring
_, switch_x1, level = group([lower_switch, upper_switch], RING_Y0 + TIE_W + 3.0, "VDD")
bar_y = level + 1.5
# A tap bar between every two rows of the array keeps each unit within the 20 um of LU.a and
# gives every row the same surroundings.
array_y0 = bar_y + TIE_W + 2.5
_, array_x1, level = group(array_rows, array_y0, "VDD", bars=True)
TOP = level + 1.5
RIGHT = max(array_x1, switch_x1) + 2.5
cap_y = RING_Y0 + TIE_W + 2.0
logic_y0 = cap_y + CAP_SIZE + 3.0
_, _, logic_y1 = group([logic_n], logic_y0, "VSS")
assert array_y0 < logic_y0 and logic_y1 < TOP, "NMOS logic must lie level with the array"

# SUBSTRATE TIES
# The outer ring, and a bar between the switches and the array from the channel to the right side
ring(0.0 + TIE_W, RING_Y0 + TIE_W, RIGHT, TOP, "VSS")
tap("VSS", CHANNEL_X - 1.0, bar_y, RIGHT, bar_y + TIE_W)

# GATE FEEDS
# Segments from left to right: dummy, INP, INN, GREP to INN, GREP to INP, dummy. Each feed is
# two 19.2 um segments in series, so it centres on the middle like the other, and the dummies
# are shorted onto the ring above.
SEG_L, SEG_PITCH, FEED_Y = 19.2, 2.0, logic_y1 + 3.0
assert FEED_Y + SEG_L + 1.5 < TOP
feed_w = microns(NET["xfeedp"][2]["w"])
seg_x = [CAP_X + 6.0 + k * SEG_PITCH for k in range(6)]
for k, (x, name) in enumerate(zip(seg_x, ["xfeeddum", "xfeedp", "xfeedn", "xfeedn", "xfeedp", "xfeeddum"])):
    place("rppd", x, FEED_Y, w=feed_w, l=SEG_L, b="0")
    drawn[name].append(("rppd", feed_w, SEG_L))
    low, high = (x + 0.02, FEED_Y - 0.43, x + 0.98, FEED_Y - 0.13), (x + 0.02, FEED_Y + SEG_L + 0.13, x + 0.98, FEED_Y + SEG_L + 0.43)
    if name == "xfeeddum":
        outer = x - 0.6 if k == 0 else x + 1.6
        rect(M1, min(outer, x + 0.02), high[1], max(outer, x + 0.98), high[3])
        rect(M1, outer - 0.2, low[1], outer + 0.2, TOP)
        rect(M1, min(outer, x + 0.02), low[1], max(outer, x + 0.98), low[3])
    elif k in (1, 2):
        rect(M2, low[0], low[1], low[2], low[3])
        vias(V1, *low)
        label(M2, "INP" if k == 1 else "INN", x + 0.5, FEED_Y - 0.28)
rect(M1, seg_x[2] + 0.5, FEED_Y + SEG_L + 0.13, seg_x[3] + 0.5, FEED_Y + SEG_L + 0.43)     # INN segments
rect(M1, seg_x[3] + 0.5, FEED_Y - 0.43, seg_x[4] + 0.5, FEED_Y - 0.13)                    # GREP ends
for x in (seg_x[1], seg_x[4]):      # INP segments over the INN link
    vias(V1, x + 0.02, FEED_Y + SEG_L + 0.13, x + 0.98, FEED_Y + SEG_L + 0.43)
rect(M2, seg_x[1] + 0.02, FEED_Y + SEG_L + 0.13, seg_x[4] + 0.98, FEED_Y + SEG_L + 0.43)
grep_y = FEED_Y - 1.6
rect(M1, seg_x[4] + 0.3, grep_y, seg_x[4] + 0.7, FEED_Y - 0.13)
tracks.append(["GREP", grep_y, grep_y + track_w("GREP"), seg_x[4] + 0.3, seg_x[4] + 0.7])
vias(V1, seg_x[4] + 0.3, grep_y + 0.05, seg_x[4] + 0.7, grep_y + track_w("GREP") - 0.05)

# LEVEL SHIFT
# Eight equal units in one row between two dummies, joined end to end: the five of the bleed
# from VSS, then GREP, then the three to REPD. GREP drops onto the feeds' GREP track below.
CHAIN = ["xbleed5", "xbleed4", "xbleed3", "xbleed2", "xbleed1", "xshift3", "xshift2", "xshift1"]
div_w, div_l = microns(NET["xshift1"][2]["w"]), microns(NET["xshift1"][2]["l"])
div_x = [seg_x[-1] + 4.0 + k * SEG_PITCH for k in range(len(CHAIN) + 2)]
for k, (x, name) in enumerate(zip(div_x, ["xdivdum"] + CHAIN + ["xdivdum"])):
    place("rppd", x, FEED_Y, w=div_w, l=div_l, b="0")
    drawn[name].append(("rppd", div_w, div_l))
    low, high = (FEED_Y - 0.43, FEED_Y - 0.13), (FEED_Y + div_l + 0.13, FEED_Y + div_l + 0.43)
    if name == "xdivdum":
        outer = x - 0.6 if k == 0 else x + 1.6
        for y0, y1 in (low, high):
            rect(M1, min(outer, x + 0.02), y0, max(outer, x + 0.98), y1)
        rect(M1, outer - 0.2, low[0], outer + 0.2, TOP)
    elif k < len(CHAIN):            # to the next unit, at the bottom after odd units
        y0, y1 = low if k % 2 else high
        rect(M1, x + 0.02, y0, div_x[k + 1] + 0.98, y1)
rect(M1, div_x[1] + 0.3, FEED_Y + div_l + 0.13, div_x[1] + 0.7, TOP)                # bleed onto the ring
tap_x = (div_x[5] + div_x[6] + 1.0) / 2
rect(M1, tap_x - 0.2, grep_y, tap_x + 0.2, FEED_Y - 0.13)
vias(V1, tap_x - 0.2, grep_y + 0.05, tap_x + 0.2, grep_y + track_w("GREP") - 0.05)
repd_y = FEED_Y + div_l + 0.13
rect(M2, div_x[-2] + 0.02, repd_y, div_x[-2] + 0.98, repd_y + track_w("REPD"))
vias(V1, div_x[-2] + 0.02, repd_y, div_x[-2] + 0.98, FEED_Y + div_l + 0.43)
tracks.append(["REPD", repd_y, repd_y + track_w("REPD"), div_x[-2] + 0.02, div_x[-2] + 0.98])

# SUPPLY DECOUPLING
# Bottom plate (VSS) by a Metal5 tab and the top plate (VDD) by a TopMetal1 tab, each onto a
# Metal4 bar over the channel
place("cmim", CAP_X + 0.6, cap_y, w=CAP_SIZE, l=CAP_SIZE)
drawn["XDECAP"].append(("cap_cmim", CAP_SIZE, CAP_SIZE))
plate_x1 = CAP_X + 0.6 + CAP_SIZE + 0.6
bars = {"VSS": cap_y + 4.0, "VDD": cap_y + CAP_SIZE - 8.0}
rect(M5, plate_x1 - 0.6, bars["VSS"], plate_x1 + 2.0, bars["VSS"] + 4.0)
rect(TM1, CAP_X + 0.6 + CAP_SIZE - 2.0, bars["VDD"], plate_x1 + 5.0, bars["VDD"] + 4.0)
rect(M5, plate_x1 + 2.5, bars["VDD"], plate_x1 + 4.5, bars["VDD"] + 4.0)
vias(TV1, plate_x1 + 3.0, bars["VDD"] + 0.5, plate_x1 + 4.0, bars["VDD"] + 3.5, space=0.42, size=0.42)
for net, y in bars.items():
    x0 = plate_x1 + (0.2 if net == "VSS" else 2.7)
    rect(M4, x0 - 0.2, y, riser_x[net] + riser_w(net), y + 4.0)
    vias(V4, x0, y + 0.1, x0 + 1.6, y + 3.9, space=0.29)
    vias(V3, riser_x[net] + 0.05, y + 0.1, riser_x[net] + riser_w(net) - 0.05, y + 3.9)

# TRACKS AND RISERS
# Metal2 tracks run to their net's Metal3 riser in the channel; a supply track drops Via1 onto
# every tap ring side of its own net that it crosses.
reach = defaultdict(list)
for net, y0, y1, x0, x1 in tracks:
    rx, rw = riser_x[net], riser_w(net)
    rect(M2, min(x0, rx), y0, max(x1, rx + rw), y1)
    vias(V2, rx + 0.05, y0 + 0.025, rx + rw - 0.05, y1 - 0.025)
    reach[net] += [y0, y1]
    for tie_net, (a0, b0, a1, b1) in ties:
        if tie_net == net and min(x0, rx) <= a0 and a1 <= max(x1, rx + rw) and b0 <= y0 and y1 <= b1:
            vias(V1, a0 + 0.1, y0 + 0.05, a1 - 0.1, y1 - 0.05)
for net, y in bars.items():
    reach[net] += [y, y + 4.0]
for tie_net, (a0, b0, a1, b1) in ties:      # the VSS riser onto the bars and the ring's bottom side
    if tie_net == "VSS" and a0 <= riser_x["VSS"] and riser_x["VSS"] + 1.0 <= a1 and b1 - b0 < 1.0:
        for metal, via in ((M1, V1), (M2, V2)):
            rect(metal, riser_x["VSS"], b0, riser_x["VSS"] + 1.0, b1)
            vias(via, riser_x["VSS"] + 0.05, b0 + 0.1, riser_x["VSS"] + 0.95, b1 - 0.1)
        reach["VSS"] += [b0, b1]
for net in CHANNEL:
    rx, rw = riser_x[net], riser_w(net)
    rect(M3, rx, min(reach[net]) - 0.1, rx + rw, max(reach[net]) + 0.1)
    if net in ("GREP", "REPD", "VSS", "VDD", "EN", "IREF") or net.startswith("BIAS"):
        label(M3, net, rx + rw / 2, max(reach[net]))

# NETLIST CHECK
# LVS compares only each device's total W and L, so every drawn PCell is summed here by
# instance and compared with the netlist: model, gate, finger width, length and fingers of a
# MOS, width and summed segment length of a resistor, plate size of the capacitor. A finger off the
# 5 nm grid fails here too.
DROPPED = {"xmirdum", "xfeeddum", "xdivdum"}  # dummies that LVS drops, so not in the netlist
def netlist_view(model, nodes, p):
    if model in ("rppd", "cap_cmim"):
        return model, microns(p["w"]), microns(p["l"])
    return model, nodes[1], round(microns(p["w"]) / int(p["ng"]), 6), microns(p["l"]), int(p["ng"])
def layout_view(parts):             # the last field adds up over the parts
    kinds = {part[:-1] for part in parts}
    return kinds.pop() + (round(sum(part[-1] for part in parts), 6),) if len(kinds) == 1 else kinds
schematic = {name: netlist_view(*NET[name]) for name in NET}
drawn_view = {name: layout_view(parts) for name, parts in drawn.items() if name not in DROPPED}
problems = [f"{name}: netlist {schematic.get(name)}, layout {drawn_view.get(name)}"
            for name in sorted(set(schematic) | set(drawn_view)) if schematic.get(name) != drawn_view.get(name)]
if problems:
    print("".join(f"bias_dac: {text}\n" for text in problems), end="", file=sys.stderr)
    canvas.refuse(OUT, "bias_dac: layout and netlist differ; no GDS written")

# OUTPUT
canvas.write(OUT)
bbox = top.dbbox()
print(f"bias_dac: {bbox.width():.2f} um x {bbox.height():.2f} um, {len(NET)} netlist devices, written to {OUT}")
print(f"bias_dac: {len(drawn['xmirdum'])} dummy fingers around the mirror grid")
for r in reversed(range(N)):        # top row first, as drawn
    print("  " + " ".join({"xped": "P", "xref": "R"}.get(owner[(r, c)], owner[(r, c)][-1]) for c in range(N)))
