import os
import sys
from collections import Counter
from itertools import groupby

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import GRID, Canvas, snap, via_count  # noqa: E402

NETLIST = "netlist/pa_core.spice"
OUT = "build/gds/pa_core.gds"

# NETLIST
NET = {}                            # instance: (model, nodes, parameters)
for fields in (line.split() for line in open(NETLIST)):
    if fields and fields[0][0] in "Xx":
        nodes = [f for f in fields[1:] if "=" not in f]
        NET[fields[0]] = (nodes[-1], nodes[:-1], dict(f.split("=") for f in fields[1:] if "=" in f))

def microns(text):
    return float(text.rstrip("u"))

(CS_W, CS_L), (CG_W, CG_L), (CM_W, CM_L), (CAP_W, CAP_L) = (
    (microns(NET[name][2]["w"]), microns(NET[name][2]["l"])) for name in ("XCSP1", "XCGP1", "XCMP1", "XCNP"))
STEMS = Counter(name.rstrip("0123456789") for name in NET)
CS_FINGERS, CG_FINGERS, CM_FINGERS, REP_CG_FINGERS = STEMS["XCSP"], STEMS["XCGP"], STEMS["XCMP"], STEMS["XREPCG"]
CAP_BOTTOM = {"INP": "CASN", "INN": "CASP"}     # each top plate's other-side cascode node

# STRAPS (process specification's current limits, 11 years at 105 C)
PEAK_MA, BAR_W = 25.0, 6.5          # a side, and the ground bars
J_METAL_MA_UM, J_TOPMETAL1_MA_UM, J_TOPMETAL2_MA_UM = 2.0, 15.0, 16.0   # Metal2 to Metal4, TM1, TM2
I_M1_NARROW_MA, I_M2_NARROW_MA = 0.36, 0.6      # lines of 0.16 to 0.36 um and 0.2 to 0.3 um
I_VIA_MA, I_TOPVIA1_MA, I_TOPVIA2_MA = 0.4, 1.4, 10.0
assert BAR_W >= PEAK_MA / 2 / J_METAL_MA_UM

# LAYERS (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
V1, V2, V3, V4, TV1, TV2 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)
METAL, VIA = [M1, M2, M3, M4, M5], [V1, V2, V3, V4]
NO_METAL_FILL = (160, 0)
MODELS = {"nmos": "sg13_lv_nmos", "nmosHV": "sg13_hv_nmos", "pmos": "sg13_lv_pmos"}

# GEOMETRY (um; kit PCells as first strip centre, strip pitch, first poly edge, end strip)
LV = dict(strip0=0.15, pitch=0.51, poly0=0.34, edge=0.30)
HV = dict(strip0=0.15, pitch=0.83, poly0=0.34, edge=0.30)
UNIT_GAP = 0.5                      # Activ between neighbouring PMOS units
PAD_NEAR, PAD_FAR = 0.25, 0.55      # gate pad poly, from the Activ edge
TIE_W = 0.8
COLUMN_CS, COLUMN_CG = 2, 5         # fingers of one column
SPINE_GAP, COLUMN_GAP = 1.0, 3.0    # Activ to spine, and between neighbouring columns
OTHER = {"P": "N", "N": "P"}

canvas = Canvas("pa_core")
layout, top = canvas.layout, canvas.top
drawn = []                          # (model, gate or top plate, w, l) of every finger and capacitor

# SHAPES
rect, label, place = canvas.rect, canvas.label, canvas.place
vias = canvas.vias
stack = canvas.stack

def tie(x0, y0, x1, y1):            # substrate tie on VSS
    x0, x1 = sorted((x0, x1))
    for layer in (ACTIV, M1):
        rect(layer, x0, y0, x1, y1)
    rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    vias(CONT, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, space=0.18, size=0.16)

# UNITS (one PCell each: strip nets from left to right, and each finger's gate)
class Unit:
    def __init__(self, kind, strips, gates):
        self.kind, self.strips, self.geometry = kind, strips, HV if kind == "nmosHV" else LV
        self.gates = gates if isinstance(gates, list) else [gates] * (len(strips) - 1)

    def width(self):
        return self.geometry["edge"] + len(self.gates) * self.geometry["pitch"]

def draw_unit(unit, y0, w, l, widen=True):
    g, fingers = unit.geometry, len(unit.gates)
    cell = place(unit.kind, unit.x, y0, w=w * fingers, l=l, ng=str(fingers))
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
    assert abs(activ.width() * layout.dbu - unit.width()) < 1e-6, f"{unit.kind} PCell geometry changed"
    unit.y0, unit.y1, unit.l = y0, y0 + w, l
    unit.strip_x = [unit.x + g["strip0"] + k * g["pitch"] for k in range(fingers + 1)]
    unit.poly_x = [unit.x + g["poly0"] + k * g["pitch"] for k in range(fingers)]
    drawn.extend((MODELS[unit.kind], gate, w, l) for gate in unit.gates)
    for x in unit.strip_x if widen else []:     # Metal1 wide enough for Via1
        rect(M1, x - 0.105, y0, x + 0.105, y0 + w)

def strips_of(unit, net):
    return [x for strip, x in zip(unit.strips, unit.strip_x) if strip == net]

def gate_pads(unit, where):
    # A pad a run of fingers on one gate. A dummy run at either end takes the net of the strip
    # beside it and is tied to that strip; the Metal1 boxes of the other gates are returned.
    bottom = where == "bottom"
    y0, y1 = (unit.y0 - PAD_FAR, unit.y0 - PAD_NEAR) if bottom else (unit.y1 + PAD_NEAR, unit.y1 + PAD_FAR)
    ym, ext, edge = (y0 + y1) / 2, max(0.0, (0.30 - unit.l) / 2), unit.y0 if bottom else unit.y1
    boxes = {}
    for gate, run in groupby(range(len(unit.gates)), key=lambda k: unit.gates[k]):
        run = list(run)
        xs = unit.poly_x[run[0]:run[-1] + 1]
        rect(GATPOLY, xs[0] - ext, y0, xs[-1] + unit.l + ext, y1)
        for px in xs:
            rect(GATPOLY, px, edge, px + unit.l, y0 if bottom else y1)
            rect(CONT, px + unit.l / 2 - 0.08, ym - 0.08, px + unit.l / 2 + 0.08, ym + 0.08)
        box = [xs[0] + unit.l / 2 - 0.13, ym - 0.08, xs[-1] + unit.l / 2 + 0.13, ym + 0.08]
        ends = [k for k in (0, -1) if unit.strips[k] == gate and run[k] == (0, len(unit.gates) - 1)[k]]
        if ends:
            strip = unit.strip_x[ends[0]]
            box = [min(box[0], strip - 0.105), box[1], max(box[2], strip + 0.105), box[3]]
            rect(M1, strip - 0.105, ym, strip + 0.105, edge + (0.2 if bottom else -0.2))
        else:
            boxes[gate] = box
        rect(M1, *box)
    return boxes

def stub(box, bus):                 # Metal1 to the Metal2 bus beyond the pad
    cx, up = (box[0] + box[2]) / 2, bus > box[1]
    rect(M1, cx - 0.13, box[1] if up else bus + 0.15, cx + 0.13, bus + 0.85 if up else box[3])
    vias(V1, cx - 0.095, bus + 0.1, cx + 0.095, bus + 0.9, space=0.22)

def riser(box, via_y, bus):         # Metal1 to via_y, then Metal3 over whatever lies between
    cx, up = (box[0] + box[2]) / 2, bus > via_y
    rect(M1, cx - 0.13, box[1] if up else via_y, cx + 0.13, via_y if up else box[3])
    for layer, via in ((M1, V1), (M2, V2)):
        rect(layer, cx - 0.31, via_y - 0.15, cx + 0.31, via_y + 0.15)
        vias(via, cx - 0.3, via_y - 0.095, cx + 0.3, via_y + 0.095, space=0.22)
    rect(M3, cx - 0.31, via_y - (0.15 if up else -0.15), cx + 0.31, bus + (0.85 if up else 0.15))
    vias(V2, cx - 0.3, bus + 0.1, cx + 0.3, bus + 0.9, space=0.22)

# COLUMNS
# Two common-source fingers under five cascode fingers of the same side, so the cascode node
# stays inside the column between two Metal4 spines. The halves read P N N P and N P P N
# about the replica, so both sides centre on x = 0.
COLUMNS = CS_FINGERS // COLUMN_CS   # per side
assert COLUMNS * COLUMN_CS == CS_FINGERS and COLUMNS * COLUMN_CG == CG_FINGERS
COLUMN_MA = PEAK_MA / COLUMNS

class Column:
    def __init__(self, side, size, mirrored):
        self.side, self.size, self.cas, self.out = side, size, "CAS" + side, "OUT" + side
        cg_strips = [(self.cas, self.out)[k % 2] for k in range(COLUMN_CG * size + 1)]
        self.cs = Unit("nmos", [("VSS", self.cas)[k % 2] for k in range(COLUMN_CS * size + 1)], "IN" + side)
        self.cg = Unit("nmosHV", cg_strips[::-1] if mirrored else cg_strips, "VCAS" + side)
        self.spine_w, self.riser_w = 1.6 * size, 2.0 * size
        self.width = self.cg.width() + 2 * (SPINE_GAP + self.spine_w)

class Replica:
    # A dummy a side at the main pitch. The one on the drain side shares the REP strip, so it
    # is shorted on REP rather than on VSS.
    cs = Unit("nmos", ["VSS", "VSS", "REP", "REP"], ["VSS", "GREP", "REP"])
    cg = Unit("nmosHV", [("REPD", "REP")[k % 2] for k in range(REP_CG_FINGERS + 1)], "VCASP")
    side, width = None, cg.width()

left = [[side, len(list(run))] for side, run in groupby("PNNP"[i % 4] for i in range(COLUMNS))]
replica = Replica()
columns = [Column(side, size, False) for side, size in left]
columns += [Column(OTHER[side], size, True) for side, size in reversed(left)]
order = columns[:len(left)] + [replica] + columns[len(left):]
x = -(sum(part.width for part in order) + COLUMN_GAP * (len(order) - 1)) / 2
for part in order:
    part.x0, part.x1, part.xc = x, x + part.width, x + part.width / 2
    for unit in (part.cs, part.cg):
        unit.x = snap(part.xc - unit.width() / 2)
    if part is not replica:
        part.spines = [(part.x0, part.x0 + part.spine_w), (part.x1 - part.spine_w, part.x1)]
    x = part.x1 + COLUMN_GAP
XA = order[-1].x1                   # outer edge of the outermost spines
for kind, geometry, l in (("cs", LV, CS_L), ("cg", HV, CG_L)):  # one centroid for both sides
    for side in "PN":
        centres = [getattr(c, kind).x + geometry["poly0"] + k * geometry["pitch"] + l / 2
                   for c in columns if c.side == side for k in range(len(getattr(c, kind).gates))]
        assert abs(sum(centres) / len(centres)) < GRID, f"{kind} row: {side} side off centre"

# PMOS ROW UNITS
# The sense finger has a dummy a side, the one on the drain side shorted on ISENSE.
pmos_left = [[side, len(list(run))] for side, run in groupby("PNNP"[i % 4] for i in range(CM_FINGERS))]
sense = Unit("pmos", ["VPP", "VPP", "ISENSE", "ISENSE"], ["VPP", "GREP", "ISENSE"])
cm_row = [Unit("pmos", ["VPP", "VPP"], "VPP")] + [Unit("pmos", ["VPP"] * (n + 1), "IN" + side) for side, n in pmos_left]
cm_row += [sense] + [Unit("pmos", ["VPP"] * (n + 1), "IN" + OTHER[side]) for side, n in reversed(pmos_left)]
cm_row.append(Unit("pmos", ["VPP", "VPP"], "VPP"))
x = -(sum(u.width() for u in cm_row) + UNIT_GAP * (len(cm_row) - 1)) / 2
for unit in cm_row:
    unit.x, x = snap(x), x + unit.width() + UNIT_GAP

# HEIGHTS (bottom of each row's Activ, of each 1 um bus and of each tie row)
P0, RING_LOW, GREP_LOW = 8.0, 0.4, 7.0     # PMOS row, n-well ring, GREP and ISENSE leaving it
CM_BUS = {"INN": P0 - 2.6, "INP": P0 - 5.6}
PMOS_VIA, GREP_HIGH, TIE_PMOS = P0 + CM_W + 0.85, P0 + CM_W + 1.0, P0 + CM_W + 1.6
BUS_OF = {"INN": P0 + CM_W + 3.2, "INP": P0 + CM_W + 6.2}
# Metal5 joins of the cascode-node columns, Metal5 tabs from the capacitors, common-source row
JOIN_LOW, CAP_TAB, C0 = BUS_OF["INP"] + 1.5, BUS_OF["INP"] + 3.0, BUS_OF["INP"] + 6.5
TIE_CS, CS_VIA, CS_TOP, GREP_TOP = C0 - 2.4, C0 - 1.0, C0 + CS_W, C0 + CS_W + 1.0
CS_BUS = {"INP": CS_TOP + 1.6, "INN": CS_TOP + 4.6}
TIE_GAP = CS_TOP + 6.2
CG_BUS_LOW = {"VCASP": CS_TOP + 7.8, "VCASN": CS_TOP + 9.4}
JOIN_HIGH = {"CASP": CG_BUS_LOW["VCASP"], "CASN": CG_BUS_LOW["VCASN"]}  # Metal5 over the buses
REPD_JOIN, REP_JOIN = CS_TOP + 11.0, CS_TOP + 11.8                      # Metal4 and Metal3
H0, CG_TOP = CS_TOP + 12.4, CS_TOP + 12.4 + CG_W   # cascode row
CG_BUS_HIGH, TIE_TOP = {"VCASN": CG_TOP + 1.6, "VCASP": CG_TOP + 3.2}, CG_TOP + 5.0
OUT_Y, OUT_H = {"OUTP": CG_TOP + 7.0, "OUTN": CG_TOP + 12.0}, 3.0       # TopMetal2 tracks

# BANDS
def bands(y0, height, slots, gap):              # [(net, y0, y1)], one band a slot
    pitch = height / len(slots)
    return [(net, snap(y0 + i * pitch + gap / 2), snap(y0 + (i + 1) * pitch - gap / 2))
            for i, net in enumerate(slots)]
def spans(row_bands, net):
    return [(b0, b1) for n, b0, b1 in row_bands if n == net]

def strap(unit, row_bands, m2_half, along=()):
    # Metal2 and Via1 along the strips of the nets named, or else only under their bands
    for net, x in zip(unit.strips, unit.strip_x):
        if net in along:
            rect(M2, x - m2_half, unit.y0, x + m2_half, unit.y1)
            vias(V1, x - 0.095, unit.y0 + 0.1, x + 0.095, unit.y1 - 0.1, space=0.22)
        for b0, b1 in spans(row_bands, net):
            rect(M2, x - m2_half, b0, x + m2_half, b1)
            for layer, via in ((M2, V2), (M1, V1))[:1 if net in along else 2]:
                rect(layer, x - 0.105, b0, x + 0.105, b1)
                vias(via, x - 0.095, b0 + 0.1, x + 0.095, b1 - 0.1, space=0.22)

# PMOS ROW
cm_bands = bands(P0, CM_W, ["VPP", "ISENSE"] * 3 + ["VPP"], 0.6)
for unit in cm_row:
    draw_unit(unit, P0, CM_W, CM_L)
    strap(unit, cm_bands, 0.14, {"VPP", "ISENSE"})
rect(PSD, cm_row[0].x - 0.3, P0 - 0.3, cm_row[-1].x + cm_row[-1].width() + 0.3, P0 + CM_W + 0.3)
NTAP_X = cm_row[-1].x + cm_row[-1].width() + 1.2
for sign in (-1, 1):
    place("ntap1", sign * NTAP_X - (1.0 if sign < 0 else 0.0), P0, w=1.0, l=CM_W)
rect(NWELL, -NTAP_X - 1.6, P0 - 1.0, NTAP_X + 1.6, P0 + CM_W + 0.6)
sense_x = strips_of(sense, "ISENSE")
for b0, b1 in spans(cm_bands, "VPP"):
    rect(M3, -NTAP_X - 1.0, b0, NTAP_X + 1.0, b1)
    for x in (-NTAP_X - 0.5, NTAP_X + 0.5):
        stack(0, 2, x, (b0 + b1) / 2)
for b0, b1 in spans(cm_bands, "ISENSE"):
    rect(M3, sense_x[0] - 0.25, b0, sense_x[-1] + 0.25, b1)
b0, b1 = spans(cm_bands, "ISENSE")[0]
vias(V3, sense_x[-1] - 0.1, b0 + 0.1, sense_x[-1] + 0.1, b1 - 0.1)
rect(M4, sense_x[-1] - 0.2, GREP_LOW, sense_x[-1] + 0.2, b1)
stack(2, 3, sense_x[-1], GREP_LOW)
rect(M3, sense_x[-1] - 0.2, RING_LOW + 1.4, sense_x[-1] + 0.2, GREP_LOW)
label(M3, "ISENSE", sense_x[-1], RING_LOW + 1.8)
label(M3, "VPP", 0.0, sum(spans(cm_bands, "VPP")[0]) / 2)

# COMMON-SOURCE ROW
# Bands 0.3 um apart, so that a 1.7 um band holds the four Via2 that a crossing of 1.25 mA needs
cs_bands = bands(C0, CS_W, ["VSS", "CAS"] * 10, 0.3)
for part in order:
    draw_unit(part.cs, C0, CS_W, CS_L)
    cas = "REP" if part is replica else part.cas
    strap(part.cs, [(cas if net == "CAS" else net, b0, b1) for net, b0, b1 in cs_bands], 0.14, {"VSS", cas})

# CASCODE ROW
# Strips meet Metal2 only under their own bands, so no drain strip runs beside a cascode node.
cg_bands = bands(H0, CG_W, ["CAS", "OUT"] * 6, 2.0)
for part in order:
    draw_unit(part.cg, H0, CG_W, CG_L, widen=part is replica)
    rect(TGO, part.cg.x - 0.6, H0 - 0.8, part.cg.x + part.cg.width() + 0.6, CG_TOP + 0.8)
strap(replica.cg, [], 0.20, {"REP", "REPD"})
for column in columns:
    strap(column.cg, [(column.cas if n == "CAS" else column.out, b0, b1) for n, b0, b1 in cg_bands], 0.20)
    outs = strips_of(column.cg, column.out)
    a, b = column.xc - column.riser_w / 2, column.xc + column.riser_w / 2
    for b0, b1 in spans(cg_bands, "OUT"):
        rect(M3, min(outs) - 0.25, b0, max(outs) + 0.25, b1)
        for layer, via in ((M4, V3), (M5, V4)):
            rect(layer, a, b0, b, b1)
            vias(via, a + 0.1, b0 + 0.1, b - 0.1, b1 - 0.1)
        vias(TV1, a + 0.42, b0 + 0.42, b - 0.42, b1 - 0.42, space=0.42, size=0.42)

# STRAP CURRENTS
def collection(y0, w, per_um, band_spans):
    # longest strip stretch, most current one strip gives one band (mA), and that band's share
    edges = [y0] + [(a[1] + b[0]) / 2 for a, b in zip(band_spans, band_spans[1:])] + [y0 + w]
    line = max(per_um * max(b0 - low, high - b1) for (b0, b1), low, high in zip(band_spans, edges, edges[1:]))
    widest = max(high - low for low, high in zip(edges, edges[1:]))
    return line, per_um * widest, widest / w

cs_per_um, cg_per_um = PEAK_MA / CS_FINGERS / CS_W * 2, PEAK_MA / CG_FINGERS / CG_W * 2
(cs_line, cs_through, cs_share), vss = (collection(C0, CS_W, cs_per_um, spans(cs_bands, n)) for n in ("CAS", "VSS"))
cs_line, cs_through, ground_end = max(cs_line, vss[0]), max(cs_through, vss[1]), PEAK_MA * vss[2]
cg_line, cg_through, cg_share = map(max, zip(*(collection(H0, CG_W, cg_per_um, spans(cg_bands, n)) for n in ("CAS", "OUT"))))
cs_h, cg_h = (min(b1 - b0 for b0, b1 in spans(row_bands, "CAS")) for row_bands in (cs_bands, cg_bands))
assert cs_line <= I_M2_NARROW_MA and cg_line <= I_M1_NARROW_MA, "strip"
assert cs_through <= I_VIA_MA * via_count(cs_h - 0.2, 0.22), "Via2 at a common-source crossing"
assert cg_through <= I_VIA_MA * via_count(cg_h - 0.2, 0.22), "Via1 and Via2 at a cascode crossing"
assert ground_end <= J_METAL_MA_UM * cs_h, "ground band"
assert ground_end <= I_VIA_MA * via_count(cs_h - 0.2, 0.29) * via_count(BAR_W - 0.2, 0.29), "Via3 at a ground bar"
for column in columns:
    current, band = COLUMN_MA * column.size, COLUMN_MA * column.size * cg_share
    for h, share in ((cs_h, cs_share), (cg_h, cg_share)):
        assert current * share / 2 <= J_METAL_MA_UM * h, "cascode-node band"
        assert current * share / 2 <= I_VIA_MA * via_count(h - 0.2, 0.29) * via_count(column.spine_w - 0.2, 0.29)
    assert band <= I_VIA_MA * via_count(cg_h - 0.2, 0.29) * via_count(column.riser_w - 0.2, 0.29)
    assert band <= I_TOPVIA1_MA * via_count(cg_h - 0.84, 0.42, 0.42) * via_count(column.riser_w - 0.84, 0.42, 0.42)
    assert current <= I_TOPVIA2_MA * column.size, "TopVia2 at an output track"
spine_ma = max(COLUMN_MA * c.size / 2 / c.spine_w for c in columns)
band_ma = max(COLUMN_MA * c.size * cg_share for c in columns)
riser_ma = max(COLUMN_MA * c.size / c.riser_w for c in columns)
assert spine_ma <= J_METAL_MA_UM and riser_ma <= J_TOPMETAL1_MA_UM and PEAK_MA <= J_TOPMETAL2_MA_UM * OUT_H

# SUBSTRATE TIES
# Rings around the n-well, every column and the replica, sharing sides, so that no part of an
# NMOS lies more than 20 um from a tie (LU.b)
PTAP_X, RING_X = XA + 2.0, NTAP_X + 1.9
uprights = [PTAP_X + TIE_W / 2] + [part.x1 + COLUMN_GAP / 2 for part in order[len(left):-1]]
for y in (TIE_CS, TIE_GAP, TIE_TOP):
    tie(-PTAP_X - TIE_W, y, PTAP_X + TIE_W, y + TIE_W)
for y in (RING_LOW, TIE_PMOS):
    tie(-RING_X - TIE_W, y, RING_X + TIE_W, y + TIE_W)
for sign in (-1, 1):
    for x in uprights:
        for y0, y1 in ((TIE_CS, TIE_GAP), (TIE_GAP, TIE_TOP)):
            tie(sign * x - TIE_W / 2, y0 + TIE_W, sign * x + TIE_W / 2, y1)
        for b0, b1 in spans(cs_bands, "VSS"):
            stack(0, 2, sign * x, (b0 + b1) / 2)
    for y0, y1 in ((RING_LOW, TIE_PMOS), (TIE_PMOS, TIE_CS)):
        tie(sign * RING_X, y0 + TIE_W, sign * (RING_X + TIE_W), y1)

# GATES (both ends)
def connect(unit, grep_y, signal):  # signal(gate, box, at_bottom) routes the other gates
    for where in ("bottom", "top"):
        for gate, box in gate_pads(unit, where).items():
            if gate == "GREP":      # Metal1 to a stack up to the GREP riser
                y, cx = grep_y[where == "top"], (box[0] + box[2]) / 2
                rect(M1, cx - 0.13, min(box[1], y), cx + 0.13, max(box[3], y))
                stack(0, 3, cx, y)
            else:
                signal(gate, box, where == "bottom")

for unit in cm_row:
    connect(unit, (GREP_LOW, GREP_HIGH),
            lambda g, box, low: stub(box, CM_BUS[g]) if low else riser(box, PMOS_VIA, BUS_OF[g]))
for part in order:
    connect(part.cs, (CS_VIA, GREP_TOP),
            lambda g, box, low: riser(box, CS_VIA, BUS_OF[g]) if low else stub(box, CS_BUS[g]))
    connect(part.cg, None, lambda g, box, low: stub(box, (CG_BUS_HIGH, CG_BUS_LOW)[low][g]))

# REPLICA NETS
rep_cs_x, rep_cg_x, repd_x = strips_of(replica.cs, "REP"), strips_of(replica.cg, "REP"), strips_of(replica.cg, "REPD")
rep_x = max(rep_cg_x)
for b0, b1 in spans(cs_bands, "CAS"):
    rect(M3, rep_cs_x[0] - 0.25, b0, rep_x + 0.25, b1)
    vias(V3, rep_x - 0.1, b0 + 0.1, rep_x + 0.1, b1 - 0.1)
rect(M4, rep_x - 0.2, spans(cs_bands, "CAS")[0][0], rep_x + 0.2, REP_JOIN)
stack(2, 3, rep_x, REP_JOIN)
for xs, y, upper in ((rep_cg_x, REP_JOIN, 2), (repd_x, REPD_JOIN, 3)):
    for x in xs:
        rect(M2, x - 0.2, y, x + 0.2, H0)
        stack(1, upper, x, y)
    rect(METAL[upper], min(xs) - 0.25, y - 0.25, max(xs) + 0.25, y + 0.25)
rect(M4, -0.25, GREP_LOW - 0.25, 0.25, GREP_TOP + 0.25)
label(M4, "GREP", 0.0, (TIE_CS + C0) / 2)
label(M4, "REPD", (min(repd_x) + max(repd_x)) / 2, REPD_JOIN)

# SPINES AND JOINS
# The columns of one side carry equal currents, so their Metal5 joins carry none and stay thin.
for column in columns:              # cascode-node bands of both rows between the spines
    for b0, b1 in spans(cs_bands, "CAS") + spans(cg_bands, "CAS"):
        rect(M3, column.x0, b0, column.x1, b1)
        for s0, s1 in column.spines:
            vias(V3, s0 + 0.1, b0 + 0.1, s1 - 0.1, b1 - 0.1)
    for s0, s1 in column.spines:
        rect(M4, s0, JOIN_LOW, s1, CG_TOP)

def join(net, pair, y):
    x0, x1 = pair[0].spines[1][0], pair[1].spines[0][1]
    rect(M5, x0, y, x1, y + 0.6)
    for s0, s1 in (s for c in columns if c.cas == net for s in c.spines if x0 - GRID <= s[0] and s[1] <= x1 + GRID):
        vias(V4, s0 + 0.05, y + 0.05, s1 - 0.05, y + 0.55)

for side in "PN":
    for group in (columns[:len(left)], columns[len(left):]):
        if len([c for c in group if c.side == side]) == 2:
            join("CAS" + side, [c for c in group if c.side == side], JOIN_LOW + 0.2)
    inner = min((c for c in columns if c.side == side and c.size == 1), key=lambda c: abs(c.xc))
    double = [c for c in columns if c.side == side and c.size == 2][0]
    join("CAS" + side, sorted((inner, double), key=lambda c: c.xc), JOIN_HIGH["CAS" + side] + 0.2)

# GROUND BARS
BAR_X = XA + 3.0
for b0, b1 in spans(cs_bands, "VSS"):
    rect(M3, -(BAR_X + BAR_W), b0, BAR_X + BAR_W, b1)
    for x0 in (-BAR_X - BAR_W, BAR_X):
        vias(V3, x0 + 0.1, b0 + 0.1, x0 + BAR_W - 0.1, b1 - 0.1)
for x0 in (-BAR_X - BAR_W, BAR_X):
    rect(M4, x0, C0, x0 + BAR_W, TIE_GAP + TIE_W)
label(M4, "VSS", -(BAR_X + BAR_W / 2), (C0 + TIE_GAP) / 2)

# OUTPUTS
# Mirror images but for the 5 um that OUTN's risers climb further, under the OUTP track
for column in columns:
    a, b, y = column.xc - column.riser_w / 2, column.xc + column.riser_w / 2, OUT_Y[column.out]
    rect(TM1, a, H0, b, y + OUT_H)
    vias(TV2, a + 0.5, y + 0.5, b - 0.5, y + OUT_H - 0.5, space=1.06, size=0.9)
for net, sign in (("OUTP", -1), ("OUTN", 1)):
    own = [c for c in columns if c.out == net]
    x0, x1 = min(c.xc - c.riser_w / 2 for c in own), max(c.xc + c.riser_w / 2 for c in own)
    rect(TM2, x0, OUT_Y[net], x1, OUT_Y[net] + OUT_H)
    label(TM2, net, x0 + 1.0 if sign < 0 else x1 - 1.0, OUT_Y[net] + OUT_H / 2)

# GATE BUSES
LINKS = [(NTAP_X + 2.2, CM_BUS["INN"], BUS_OF["INN"]), (NTAP_X + 5.2, CM_BUS["INP"], BUS_OF["INP"]),
         (BAR_X + BAR_W + 2.0, BUS_OF["INN"], CS_BUS["INN"]), (BAR_X + BAR_W + 5.0, BUS_OF["INP"], CS_BUS["INP"]),
         (XA + 3.5, CG_BUS_LOW["VCASN"], CG_BUS_HIGH["VCASN"]), (XA + 4.5, CG_BUS_LOW["VCASP"], CG_BUS_HIGH["VCASP"])]
for link_x, low, high in LINKS:
    for y in (low, high):
        rect(M2, -link_x - 0.25, y, link_x + 0.25, y + 1.0)
        for sign in (-1, 1):
            stack(1, 3, sign * link_x, y + 0.5)
    for sign in (-1, 1):
        rect(M4, sign * link_x - 0.25, low + 0.25, sign * link_x + 0.25, high + 0.75)
land_x = LINKS[3][0] + 2.5
land_y = CAP_TAB - 1.6 - CAP_L / 2          # capacitor centre
for net, sign in (("INP", -1), ("INN", 1)):
    y = BUS_OF[net]
    rect(M2, sign * (land_x + 0.5), y, -sign * (LINKS[2 if net == "INN" else 3][0] + 0.25), y + 1.0)
    rect(M2, sign * land_x - 0.5, land_y - 0.5, sign * land_x + 0.5, y + 1.0)
    label(M2, net, -sign * (LINKS[2 if net == "INN" else 3][0] + 0.25), y + 0.5)
for net in ("VCASP", "VCASN"):
    label(M2, net, 0.0, CG_BUS_HIGH[net] + 0.5)

# NEUTRALISING CAPACITORS
CAP_X = land_x + 2.0 + CAP_W / 2 + 0.6
for sign, plate in ((-1, "INP"), (1, "INN")):
    centre, lx = sign * CAP_X, sign * land_x
    place("cmim", centre - CAP_W / 2, land_y - CAP_L / 2, w=CAP_W, l=CAP_L)
    drawn.append(("cap_cmim", plate, CAP_W, CAP_L))
    rect(M5, centre - CAP_W / 2 - 0.6, land_y + CAP_L / 2, centre + CAP_W / 2 + 0.6, CAP_TAB + 1.0)
    own = [c for c in columns if c.cas == CAP_BOTTOM[plate] and c.xc * sign > 0]
    s0, s1 = max(own, key=lambda c: abs(c.xc)).spines[0 if sign < 0 else 1]
    rect(M5, min(centre, s0), CAP_TAB, max(centre, s1), CAP_TAB + 1.0)
    vias(V4, s0 + 0.1, CAP_TAB + 0.1, s1 - 0.1, CAP_TAB + 0.9)
    rect(TM1, centre, land_y - 1.0, lx - sign * 0.8, land_y + 1.0)
    rect(M5, lx - 0.5, land_y - 0.5, lx + 0.5, land_y + 0.5)
    rect(TV1, lx - 0.21, land_y - 0.21, lx + 0.21, land_y + 0.21)
    stack(1, 4, lx, land_y, half=0.5)

# NO-FILL
# Magic reads Activ.nofill and GatPoly.nofill as obstructions that replace the poly or the
# diffusion they cover, so each leaves out the other layer's own shapes, where no fill can land
# anyway. The metals take NoMetFiller, which the kit's fill scripts honour like the metal
# no-fill layers: Magic reads those as shields, and the extraction lost 1.1 of 1.34 pF with them.
bbox, whole = top.dbbox(), db.Region(top.bbox())
activ, poly = (db.Region(top.begin_shapes_rec(layout.layer(*layer))) for layer in (ACTIV, GATPOLY))
top.shapes(layout.layer(ACTIV[0], 23)).insert(whole - (poly - activ).sized(100))
top.shapes(layout.layer(GATPOLY[0], 23)).insert(whole - (activ - poly).sized(100))
top.shapes(layout.layer(*NO_METAL_FILL)).insert(whole)

# NETLIST CHECK
# LVS compares only each net's total W and L, so every drawn finger and capacitor is paired
# here with a netlist instance of its model on its gate (top plate). The extraction gives
# rfmode = 1 to every MOS on a gate that has it in the netlist.
rf_gates = {nodes[1] for model, nodes, params in NET.values() if params.get("rfmode") == "1"}
schematic = Counter((model, nodes[0], microns(p["w"]), microns(p["l"])) if model == "cap_cmim" else
                    (model, nodes[1], microns(p["w"]), microns(p["l"]), int(p.get("ng", 1)), int(p.get("rfmode", 0)))
                    for model, nodes, p in NET.values())
layout_side = Counter(d if d[0] == "cap_cmim" else d + (1, int(d[1] in rf_gates)) for d in drawn)
if schematic != layout_side:
    for text, items in (("not drawn", schematic - layout_side), ("not in the netlist", layout_side - schematic)):
        print("".join(f"pa_core: {text}: {item}\n" for item in sorted(items)), end="", file=sys.stderr)
    canvas.refuse(OUT, "pa_core: (model, gate, w, l, ng, rfmode) differ between layout and netlist; no GDS written")

# OUTPUT
canvas.write(OUT)
print(f"pa_core: {bbox.width():.2f} um x {bbox.height():.2f} um, {len(drawn)} devices as in {NETLIST}, written to {OUT}")
print(f"straps at {PEAK_MA:g} mA a side: strips {cs_line:.2f} (CS) and {cg_line:.2f} mA (cascode), crossing "
      f"{max(cs_through, cg_through):.2f} mA, ground band end {ground_end:.2f} mA, spine {spine_ma:.2f} mA/um, "
      f"drain band {band_ma:.2f} mA, riser {riser_ma:.2f} mA/um")
