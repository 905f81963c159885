"""Drawn pa_core: the kit's PCells placed one at a time and wired with plain shapes.

Fingers stand vertical. From the bottom up come the PMOS row (compensation and V_PP sense in
one n-well at VPP), the common-source row and the cascode row. Each side's cascode fingers
stand in columns over its own common-source fingers, mirror symmetric about x = 0 with the
replica in the centre. Every finger of the two sides has its gate contacted at both ends.
"""

import os

import klayout.db as db

# DEVICES (must follow netlist/pa_core.spice)
CS_W, CS_L, CS_FINGERS = 40.0, 0.13, 8      # sg13_lv_nmos fingers per side
CG_W, CG_L, CG_FINGERS = 50.0, 0.45, 20     # sg13_hv_nmos fingers per side
CM_W, CM_L, CM_FINGERS = 20.0, 0.13, 8      # sg13_lv_pmos fingers per side
REP_CG_FINGERS = 5                          # replica cascode, one PCell
CAP_SIDE = 9.0                              # cap_cmim, square
# The bottom plate of each neutralising capacitor lands on the other side's cascode node.
CAP_LEFT_BOTTOM = "CASN"                    # top plate INP
CAP_RIGHT_BOTTOM = "CASP"                   # top plate INN

# STRAPS
# Limits from the process specification's maximum current densities, 11 years at 105 C.
# A side peaks at 25 mA. The checks under STRAP CURRENTS assert every strip, crossing, band,
# spine and riser against them, and the script prints the worst of each.
PEAK_MA = 25.0
J_METAL_MA_UM = 2.0         # Metal2 to Metal4
I_M2_NARROW_MA = 0.6        # a Metal2 line of 0.2 to 0.3 um
I_VIA_MA = 0.4              # Via1 to Via3, each
BAR_W = 6.5
assert BAR_W >= PEAK_MA / 2 / J_METAL_MA_UM

OUT = "build/gds/pa_core.gds"

# LAYERS (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
V1, V2, V3, V4, TV1, TV2 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)
METAL = [M1, M2, M3, M4, M5]
VIA = [V1, V2, V3, V4]

# PCell geometry of the kit (um): first strip centre, strip pitch, left edge of the first poly
LV = dict(strip0=0.15, pitch=0.51, poly0=0.34, edge=0.30)
HV = dict(strip0=0.15, pitch=0.83, poly0=0.34, edge=0.30)
GRID = 0.005
UNIT_GAP = 0.5                      # Activ between neighbouring PCells
PAD_NEAR, PAD_FAR = 0.25, 0.55      # gate pad poly, from the Activ edge
VIA_SIZE = 0.19

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pa_core")
LIB = "SG13_dev"


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, snap(x), snap(y)))


def via_count(length, space, size=VIA_SIZE):
    return max(1, int((length - size) / (size + space) + 1e-6) + 1)


def vias(layer, x0, y0, x1, y1, space=0.29, size=VIA_SIZE):
    """As many vias as fit in the box, centred."""
    pitch = size + space
    nx, ny = via_count(x1 - x0, space, size), via_count(y1 - y0, space, size)
    sx = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    sy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def stack(lower, upper, x, y, half=0.25):
    """Via stack from metal index lower to upper (0 is Metal1), centred at (x, y)."""
    x, y = snap(x), snap(y)
    for level in range(lower, upper + 1):
        rect(METAL[level], x - half, y - half, x + half, y + half)
    for level in range(lower, upper):
        rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(name, x, y, **params):
    cell = layout.create_cell(name, LIB, {key: um(v) if isinstance(v, float) else v for key, v in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} was not found; set KLAYOUT_PATH")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


# COLUMNS
# Each side's common-source fingers stand under its own cascode fingers, two under five, so
# that the cascode node is a short vertical link inside one column. A column is a Metal4 spine
# at each side of its devices; the cascode-node bands run between its two spines and nowhere
# else, and the drains leave upward on TopMetal1, clear of every cascode-node shape.
# The halves read P N N P and N P P N about the replica, so both sides centre on x = 0.

class Unit:
    def __init__(self, kind, fingers, strips, gate, side=None):
        self.kind, self.fingers, self.strips, self.gate, self.side = kind, fingers, strips, gate, side

    def geometry(self):
        return LV if self.kind in ("nmos", "pmos") else HV

    def width(self):
        g = self.geometry()
        return g["edge"] + self.fingers * g["pitch"]


def abba(count):
    """Sides of one half's columns, P N N P ..."""
    return ["PNNP"[i % 4] for i in range(count)]


def runs(sides):
    """Neighbouring columns of one side, two at most, as [side, columns]: one PCell pair each."""
    out = []
    for side in sides:
        if out and out[-1][0] == side and out[-1][1] < 2:
            out[-1][1] += 1
        else:
            out.append([side, 1])
    return out


OTHER = {"P": "N", "N": "P"}
COLUMN_CS, COLUMN_CG = 2, 5         # fingers of one column
COLUMNS = CS_FINGERS // COLUMN_CS   # per side
assert COLUMNS * COLUMN_CG == CG_FINGERS
COLUMN_MA = PEAK_MA / COLUMNS       # one column's share of a side
SPINE_GAP = 1.0                     # Activ to spine
COLUMN_GAP = 3.0                    # between the spines of neighbouring columns


class Column:
    def __init__(self, side, size, mirrored):
        self.side, self.size = side, size
        self.cas, self.out = "CAS" + side, "OUT" + side
        cs_strips = [("VSS", self.cas)[k % 2] for k in range(COLUMN_CS * size + 1)]
        cg_strips = [(self.cas, self.out)[k % 2] for k in range(COLUMN_CG * size + 1)]
        if mirrored:
            cg_strips = cg_strips[::-1]
        self.cs = Unit("nmos", COLUMN_CS * size, cs_strips, "IN" + side, side)
        self.cg = Unit("nmosHV", COLUMN_CG * size, cg_strips, "VCAS" + side, side)
        self.spine_w = 1.6 * size
        assert self.spine_w >= COLUMN_MA * size / 2 / J_METAL_MA_UM
        self.riser_w = 2.0 * size

    def width(self):
        return self.cg.width() + 2 * (SPINE_GAP + self.spine_w)

    def place(self, x):
        self.x0, self.x1 = x, x + self.width()
        self.xc = (self.x0 + self.x1) / 2
        for unit in (self.cs, self.cg):
            unit.x = snap(self.xc - unit.width() / 2)
        self.spines = [(self.x0, self.x0 + self.spine_w), (self.x1 - self.spine_w, self.x1)]


class Replica:
    def __init__(self):
        self.cs = Unit("nmos", 1, ["VSS", "REP"], "GREP")
        self.cg = Unit("nmosHV", REP_CG_FINGERS, [("GREP", "REP")[k % 2] for k in range(REP_CG_FINGERS + 1)],
                       "VCASP")

    def width(self):
        return self.cg.width()

    def place(self, x):
        self.x0, self.x1 = x, x + self.width()
        for unit in (self.cs, self.cg):
            unit.x = snap((self.x0 + self.x1) / 2 - unit.width() / 2)


left = runs(abba(COLUMNS))
right = [[OTHER[side], size] for side, size in reversed(left)]
replica = Replica()
columns = [Column(side, size, False) for side, size in left]
columns += [Column(side, size, True) for side, size in right]
order = columns[:len(left)] + [replica] + columns[len(left):]
ARRAY_W = sum(part.width() for part in order) + COLUMN_GAP * (len(order) - 1)
x = -ARRAY_W / 2
for part in order:
    part.place(x)
    x += part.width() + COLUMN_GAP
XA = ARRAY_W / 2            # outer edge of the outermost spines

# one centroid for both sides
for kind, geometry, l in (("cs", LV, CS_L), ("cg", HV, CG_L)):
    for side in "PN":
        centres = [getattr(c, kind).x + geometry["poly0"] + k * geometry["pitch"] + l / 2
                   for c in columns if c.side == side for k in range(getattr(c, kind).fingers)]
        assert abs(sum(centres) / len(centres)) < GRID, f"{kind} row: {side} side off centre"

def cm_units():
    """PMOS row from left to right: dummy, left half, dummy, sense, dummy, right half, dummy."""
    sides = ["PNNP"[i % 4] for i in range(CM_FINGERS)]
    left_runs = runs(sides)
    right_runs = [[OTHER[side], n] for side, n in reversed(left_runs)]
    gates = {"P": "INP", "N": "INN"}
    dummy = lambda: Unit("pmos", 1, ["VPP", "VPP"], "VPP")
    units = [dummy()]
    units += [Unit("pmos", n, ["VPP"] * (n + 1), gates[side], side) for side, n in left_runs]
    units += [dummy(), Unit("pmos", 1, ["VPP", "ISENSE"], "GREP"), dummy()]
    units += [Unit("pmos", n, ["VPP"] * (n + 1), gates[side], side) for side, n in right_runs]
    units.append(dummy())
    for unit in units:
        unit.dummy = unit.gate == "VPP"
    total = sum(u.width() for u in units) + UNIT_GAP * (len(units) - 1)
    x = -total / 2
    for unit in units:
        unit.x = snap(x)
        x += unit.width() + UNIT_GAP
    return units


cm_row = cm_units()

# HEIGHTS (bottom of each row's Activ and of each bus, 1 um high)
# INP and INN buses stand 2 um apart, and the two cascode-node joins under the
# common-source row share one height, as they never overlap.
P0 = 6.0                    # PMOS row
CM_BUS = {"INN": P0 - 2.6, "INP": P0 - 5.6}
BUS_INN = P0 + CM_W + 1.6
BUS_INP = BUS_INN + 3.0
GREP_LAND = BUS_INP + 1.0 + 0.9     # GREP via stack between the INP bus and the CS gate pads
JOIN_LOW = BUS_INP + 2.0    # Metal5 joins of the cascode-node columns, under the CS row
CAP_TAB = JOIN_LOW + 2.5    # Metal5 from each capacitor to its column spine
C0 = CAP_TAB + 2.5          # common-source row
CS_TOP = C0 + CS_W
REP_LAND = CS_TOP + 0.95    # REP from Metal2 to Metal3
CS_BUS = {"INP": CS_TOP + 1.6, "INN": CS_TOP + 4.6}
TIE_Y = CS_TOP + 6.2        # substrate tie in the gap
CG_BUS_LOW = {"VCASP": CS_TOP + 7.8, "VCASN": CS_TOP + 9.4}
JOIN_HIGH = {"CASP": CG_BUS_LOW["VCASP"], "CASN": CG_BUS_LOW["VCASN"]}  # Metal5 over the buses
GREP_JOIN = CS_TOP + 11.0   # replica cascode drains joined on Metal4
REP_JOIN = CS_TOP + 11.8    # and its sources on Metal3
H0 = CS_TOP + 12.4          # cascode row
CG_TOP = H0 + CG_W
CG_BUS_HIGH = {"VCASN": CG_TOP + 1.6, "VCASP": CG_TOP + 3.2}
OUT_LOW = CG_TOP + 6.0      # TopMetal2 output buses, 3 um high
OUT_HIGH = OUT_LOW + 10.0
OUT_BRIDGE = OUT_LOW + 5.5  # TopMetal1 where OUTN passes under OUTP
IN_BUS = {"INP": [BUS_INP, CS_BUS["INP"]], "INN": [BUS_INN, CS_BUS["INN"]]}
CM_IN_BUS = {"INP": [CM_BUS["INP"], BUS_INP], "INN": [CM_BUS["INN"], BUS_INN]}
CAS_BUS = {net: [CG_BUS_LOW[net], CG_BUS_HIGH[net]] for net in ("VCASP", "VCASN")}


# DEVICES AND THEIR STRIPS

def draw_unit(unit, y0, w, l, widen=True):
    g = unit.geometry()
    cell = place(unit.kind, unit.x, y0, w=w * unit.fingers, l=l, ng=str(unit.fingers))
    # the strip and poly positions below hold for the kit's PCell geometry only
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
    assert abs(activ.width() * layout.dbu - unit.width()) < 1e-6, f"{unit.kind} PCell geometry changed"
    unit.y0, unit.y1 = y0, y0 + w
    unit.strip_x = [unit.x + g["strip0"] + k * g["pitch"] for k in range(unit.fingers + 1)]
    unit.poly_x = [unit.x + g["poly0"] + k * g["pitch"] for k in range(unit.fingers)]
    unit.l = l
    # Metal1 widened to hold Via1 along the strip
    if widen:
        for x in unit.strip_x:
            rect(M1, x - 0.105, y0, x + 0.105, y0 + w)


def strap_strips(unit, nets, m2_half):
    """Metal2 with Via1 along each strip of the nets named."""
    for net, x in zip(unit.strips, unit.strip_x):
        if net in nets:
            rect(M2, x - m2_half, unit.y0, x + m2_half, unit.y1)
            vias(V1, x - 0.095, unit.y0 + 0.1, x + 0.095, unit.y1 - 0.1, space=0.22)


def gate_pad(unit, where):
    """Poly pad joining the unit's fingers beyond the Activ, a contact a finger; returns its Metal1 box."""
    if where == "bottom":
        y0, y1 = unit.y0 - PAD_FAR, unit.y0 - PAD_NEAR
        fy0, fy1 = y0, unit.y0
    else:
        y0, y1 = unit.y1 + PAD_NEAR, unit.y1 + PAD_FAR
        fy0, fy1 = unit.y1, y1
    ext = max(0.0, (0.30 - unit.l) / 2)
    x0, x1 = unit.poly_x[0] - ext, unit.poly_x[-1] + unit.l + ext
    rect(GATPOLY, x0, y0, x1, y1)
    for px in unit.poly_x:
        rect(GATPOLY, px, fy0, px + unit.l, fy1)
    ym = (y0 + y1) / 2
    centres = [px + unit.l / 2 for px in unit.poly_x]
    for cx in centres:
        rect(CONT, cx - 0.08, ym - 0.08, cx + 0.08, ym + 0.08)
    box = (centres[0] - 0.13, ym - 0.08, centres[-1] + 0.13, ym + 0.08)
    rect(M1, *box)
    return box


def gate_stub(unit, where, bus):
    """Gate pad at one end of the unit, run in Metal1 to the bus beyond it and dropped on it."""
    box = gate_pad(unit, where)
    cx = (box[0] + box[2]) / 2
    if where == "top":
        rect(M1, cx - 0.13, box[1], cx + 0.13, bus + 0.8)
    else:
        rect(M1, cx - 0.13, bus + 0.2, cx + 0.13, box[3])
    rect(V1, cx - 0.095, bus + 0.405, cx + 0.095, bus + 0.595)
    return box


# BANDS

def bands(y0, height, slots, gap):
    """One band a slot: [(net, y0, y1)]."""
    pitch = height / len(slots)
    return [(net, snap(y0 + i * pitch + gap / 2), snap(y0 + (i + 1) * pitch - gap / 2))
            for i, net in enumerate(slots)]


def band_vias(unit, row_bands, m2_half, via1=False):
    """Metal2 and Via2 where a strip meets a band of its net; Via1 too where the strip has none."""
    for net, x in zip(unit.strips, unit.strip_x):
        for band_net, b0, b1 in row_bands:
            if net == band_net:
                rect(M2, x - m2_half, b0, x + m2_half, b1)
                vias(V2, x - 0.095, b0 + 0.1, x + 0.095, b1 - 0.1, space=0.22)
                if via1:
                    rect(M1, x - 0.105, b0, x + 0.105, b1)
                    vias(V1, x - 0.095, b0 + 0.1, x + 0.095, b1 - 0.1, space=0.22)


def collection(y0, w, per_um, spans):
    """Longest strip stretch and most current one strip gives one band, in mA."""
    spans = sorted(spans)
    edges = [y0] + [(spans[i][1] + spans[i + 1][0]) / 2 for i in range(len(spans) - 1)] + [y0 + w]
    line = max(per_um * max(b0 - low, high - b1) for (b0, b1), low, high in zip(spans, edges, edges[1:]))
    through = max(per_um * (high - low) for low, high in zip(edges, edges[1:]))
    return line, through, max(high - low for low, high in zip(edges, edges[1:])) / w


# PMOS ROW
for unit in cm_row:
    draw_unit(unit, P0, CM_W, CM_L)
    strap_strips(unit, {"VPP", "ISENSE"}, 0.14)
cm_x0, cm_x1 = cm_row[0].x, cm_row[-1].x + cm_row[-1].width()
rect(PSD, cm_x0 - 0.3, P0 - 0.3, cm_x1 + 0.3, P0 + CM_W + 0.3)
NTAP_X = cm_x1 + 1.2
for sign in (-1, 1):
    x = sign * NTAP_X - (1.0 if sign < 0 else 0.0)
    place("ntap1", x, P0, w=1.0, l=CM_W)
rect(NWELL, -NTAP_X - 1.6, P0 - 1.0, NTAP_X + 1.6, P0 + CM_W + 0.6)
cm_bands = [band for band in bands(P0, CM_W, ["VPP", None] * 3 + ["VPP"], 0.6) if band[0]]
for net, b0, b1 in cm_bands:
    rect(M3, -NTAP_X - 1.0, b0, NTAP_X + 1.0, b1)
    for x in (-NTAP_X - 0.5, NTAP_X + 0.5):
        stack(0, 2, x, (b0 + b1) / 2)
for unit in cm_row:
    band_vias(unit, cm_bands, 0.14)
label(M3, "VPP", 0.0, (cm_bands[0][1] + cm_bands[0][2]) / 2)

# COMMON-SOURCE ROW
# Ground and cascode-node bands take turns, 0.3 um apart, so that a 1.7 um band holds the
# four Via2 that a crossing of 1.25 mA needs. Ground runs the whole row; each cascode-node
# band only spans its own column.
cs_bands = bands(C0, CS_W, ["VSS", "CAS"] * 10, 0.3)
for part in order:
    draw_unit(part.cs, C0, CS_W, CS_L)
for column in columns:
    strap_strips(column.cs, {"VSS", column.cas}, 0.14)
    named = [(column.cas if net == "CAS" else net, b0, b1) for net, b0, b1 in cs_bands]
    band_vias(column.cs, named, 0.14)
    for net, b0, b1 in cs_bands:
        if net == "CAS":
            rect(M3, column.x0, b0, column.x1, b1)
            for s0, s1 in column.spines:
                vias(V3, s0 + 0.1, b0 + 0.1, s1 - 0.1, b1 - 0.1)
strap_strips(replica.cs, {"VSS", "REP"}, 0.14)
band_vias(replica.cs, cs_bands, 0.14)

# CASCODE ROW
# The strips keep their PCell Metal1 and meet Metal2 only under a band of their own net, so
# no drain strip runs beside a cascode-node Metal2. Bands 2 um apart take turns; the drain
# bands stop over the devices and rise through Via3, Via4 and TopVia1 to a TopMetal1 riser.
cg_bands = bands(H0, CG_W, ["CAS", "OUT"] * 6, 2.0)
for part in order:
    draw_unit(part.cg, H0, CG_W, CG_L, widen=part is replica)
strap_strips(replica.cg, {"REP", "GREP"}, 0.20)
cg_x0, cg_x1 = order[0].cg.x, order[-1].cg.x + order[-1].cg.width()
rect(TGO, cg_x0 - 0.6, H0 - 0.8, cg_x1 + 0.6, H0 + CG_W + 0.8)
for column in columns:
    named = [(column.cas if net == "CAS" else column.out, b0, b1) for net, b0, b1 in cg_bands]
    band_vias(column.cg, named, 0.20, via1=True)
    outs = [x for net, x in zip(column.cg.strips, column.cg.strip_x) if net == column.out]
    pad = (column.xc - column.riser_w / 2, column.xc + column.riser_w / 2)
    for net, b0, b1 in cg_bands:
        if net == "CAS":
            rect(M3, column.x0, b0, column.x1, b1)
            for s0, s1 in column.spines:
                vias(V3, s0 + 0.1, b0 + 0.1, s1 - 0.1, b1 - 0.1)
        else:
            rect(M3, min(outs) - 0.25, b0, max(outs) + 0.25, b1)
            rect(M4, pad[0], b0, pad[1], b1)
            rect(M5, pad[0], b0, pad[1], b1)
            vias(V3, pad[0] + 0.1, b0 + 0.1, pad[1] - 0.1, b1 - 0.1)
            vias(V4, pad[0] + 0.1, b0 + 0.1, pad[1] - 0.1, b1 - 0.1)
            vias(TV1, pad[0] + 0.42, b0 + 0.42, pad[1] - 0.42, b1 - 0.42, space=0.42, size=0.42)


# STRAP CURRENTS
# Ground in the CS row carries both sides. A column's share leaves its cascode-node bands by
# both spines, and its drain bands by one riser each.
I_M1_NARROW_MA = 0.36       # a Metal1 line of 0.16 to 0.36 um
I_TOPVIA1_MA = 1.4
J_TOPMETAL1_MA_UM = 15.0
J_TOPMETAL2_MA_UM = 16.0
I_TOPVIA2_MA = 10.0


def band_height(row_bands, net):
    return min(b1 - b0 for band_net, b0, b1 in row_bands if band_net == net)


cs_per_um = PEAK_MA / CS_FINGERS / CS_W * 2
cg_per_um = PEAK_MA / CG_FINGERS / CG_W * 2
cs_line, cs_through, cs_share = collection(C0, CS_W, cs_per_um, [(b0, b1) for n, b0, b1 in cs_bands if n == "CAS"])
vss = collection(C0, CS_W, cs_per_um, [(b0, b1) for n, b0, b1 in cs_bands if n == "VSS"])
cs_line, cs_through = max(cs_line, vss[0]), max(cs_through, vss[1])
cs_h = band_height(cs_bands, "CAS")
assert cs_line <= I_M2_NARROW_MA, "common-source strip"
assert cs_through <= I_VIA_MA * via_count(cs_h - 0.2, 0.22), "Via2 at a common-source crossing"
# ground band, half to each end
ground_end = 2 * PEAK_MA * vss[2] / 2
assert ground_end <= J_METAL_MA_UM * cs_h, "ground band"
assert ground_end <= I_VIA_MA * via_count(cs_h - 0.2, 0.29) * via_count(BAR_W - 0.2, 0.29), "Via3 at a ground bar"
cg_line = cg_through = cg_share = 0.0
for net in ("CAS", "OUT"):
    line, through, share = collection(H0, CG_W, cg_per_um, [(b0, b1) for n, b0, b1 in cg_bands if n == net])
    cg_line, cg_through, cg_share = max(cg_line, line), max(cg_through, through), max(cg_share, share)
cg_h = band_height(cg_bands, "CAS")
assert cg_line <= I_M1_NARROW_MA, "cascode strip"
assert cg_through <= I_VIA_MA * via_count(cg_h - 0.2, 0.22), "Via1 and Via2 at a cascode crossing"
spine_ma = band_ma = riser_ma = 0.0
for column in columns:
    current = COLUMN_MA * column.size
    spine_ma = max(spine_ma, current / 2 / column.spine_w)
    for h, share in ((cs_h, cs_share), (cg_h, cg_share)):
        end = current * share / 2
        assert end <= J_METAL_MA_UM * h, "cascode-node band"
        assert end <= I_VIA_MA * via_count(h - 0.2, 0.29) * via_count(column.spine_w - 0.2, 0.29), "Via3 at a spine"
    out_band = current * cg_share
    band_ma = max(band_ma, out_band)
    assert out_band <= I_VIA_MA * via_count(cg_h - 0.2, 0.29) * via_count(column.riser_w - 0.2, 0.29)
    assert out_band <= I_TOPVIA1_MA * via_count(cg_h - 0.84, 0.42, 0.42) * via_count(column.riser_w - 0.84, 0.42, 0.42)
    riser_ma = max(riser_ma, current / column.riser_w)
    assert current <= I_TOPVIA2_MA * column.size, "TopVia2 at an output bus"
assert spine_ma <= J_METAL_MA_UM and riser_ma <= J_TOPMETAL1_MA_UM

# SUBSTRATE TIES
# One strip in the gap between the NMOS rows and one at each end of them, all on VSS
PTAP_X = XA + 2.0
place("ptap1", -PTAP_X + 0.6, TIE_Y, w=2 * PTAP_X - 1.2, l=1.0)
for sign in (-1, 1):
    x = sign * PTAP_X - (1.0 if sign < 0 else 0.0)
    place("ptap1", x, C0, w=1.0, l=CG_TOP - C0)
    # Metal1 bridge from the end strip to the gap strip, their Activ kept apart
    rect(M1, sign * (PTAP_X - 1.2), TIE_Y + 0.2, sign * (PTAP_X + 0.5), TIE_Y + 0.8)

# GATES
# Every finger of the two sides is contacted at both ends. The replica's common source and
# the sense carry bias current only and take their gate at one end.
for unit in cm_row:
    if unit.dummy:
        box = gate_pad(unit, "bottom")
        rect(M1, unit.strip_x[0] - 0.105, box[1], unit.strip_x[-1] + 0.105, box[3])
        rect(M1, unit.strip_x[0] - 0.105, box[1], unit.strip_x[0] + 0.105, P0)
        rect(M1, unit.strip_x[-1] - 0.105, box[1], unit.strip_x[-1] + 0.105, P0)
    elif unit.gate == "GREP":
        # sense gate up to the replica's gate pad
        box = gate_pad(unit, "top")
        rect(M1, -0.13, box[1], 0.13, C0 - PAD_NEAR - 0.15)
    else:
        # The top stubs rise in Metal3, clear of the common-source stubs that come down in
        # Metal1 between the same two buses.
        box = gate_pad(unit, "top")
        cx = (box[0] + box[2]) / 2
        via_y = P0 + CM_W + 0.72
        rect(M1, cx - 0.13, box[1], cx + 0.13, via_y + 0.15)
        rect(M2, cx - 0.2, via_y - 0.2, cx + 0.2, via_y + 0.2)
        rect(V1, cx - 0.095, via_y - 0.095, cx + 0.095, via_y + 0.095)
        rect(V2, cx - 0.095, via_y - 0.095, cx + 0.095, via_y + 0.095)
        bus = BUS_INP if unit.gate == "INP" else BUS_INN
        rect(M3, cx - 0.2, via_y - 0.2, cx + 0.2, bus + 0.7)
        rect(V2, cx - 0.095, bus + 0.405, cx + 0.095, bus + 0.595)
        gate_stub(unit, "bottom", CM_BUS[unit.gate])

for part in order:
    if part is replica:
        gate_pad(part.cs, "bottom")
    else:
        gate_stub(part.cs, "bottom", BUS_INP if part.cs.gate == "INP" else BUS_INN)
        gate_stub(part.cs, "top", CS_BUS[part.cs.gate])
    gate_stub(part.cg, "top", CG_BUS_HIGH[part.cg.gate])
    gate_stub(part.cg, "bottom", CG_BUS_LOW[part.cg.gate])

# REPLICA AND SENSE NETS
cs_rep, cg_rep = replica.cs, replica.cg
sense = cm_row[len(cm_row) // 2]


def strips_of(unit, net):
    return [x for strip, x in zip(unit.strips, unit.strip_x) if strip == net]


# REP, the cascode sources joined on Metal3 under the cascode row and run down the gap to
# the replica's drain
rep_cs_x, rep_cg_x = strips_of(cs_rep, "REP"), strips_of(cg_rep, "REP")
for x in rep_cs_x:
    rect(M2, x - 0.14, CS_TOP, x + 0.14, REP_LAND)
    stack(1, 2, x, REP_LAND)
for x in rep_cg_x:
    rect(M2, x - 0.2, REP_JOIN, x + 0.2, H0)
    stack(1, 2, x, REP_JOIN)
rect(M3, min(rep_cg_x) - 0.25, REP_JOIN - 0.25, max(rep_cg_x) + 0.25, REP_JOIN + 0.25)
rep_x = min(rep_cg_x, key=abs)
rect(M3, rep_x - 0.2, REP_LAND, rep_x + 0.2, REP_JOIN)
rect(M3, min(rep_cs_x + [rep_x]) - 0.25, REP_LAND - 0.25, max(rep_cs_x + [rep_x]) + 0.25, REP_LAND + 0.25)

# GREP, the cascode drains joined on Metal4 below the REP join, then over the CS row
grep_x = strips_of(cg_rep, "GREP")
for x in grep_x:
    rect(M2, x - 0.2, GREP_JOIN, x + 0.2, H0)
    stack(1, 3, x, GREP_JOIN)
rect(M4, min(grep_x) - 0.25, GREP_JOIN - 0.25, max(grep_x) + 0.25, GREP_JOIN + 0.25)
stack(0, 3, 0.0, GREP_LAND)
rect(M4, -0.25, GREP_LAND - 0.25, 0.25, GREP_JOIN + 0.25)
label(M4, "GREP", 0.0, (GREP_LAND + C0) / 2)

# ISENSE, the sense drain down to Metal3 and under the PMOS gate buses
xs = strips_of(sense, "ISENSE")[0]
rect(M2, xs - 0.14, P0 - 1.0, xs + 0.14, P0)
stack(1, 2, xs, P0 - 1.0)
rect(M3, xs - 0.2, 0.3, xs + 0.2, P0 - 1.0)
label(M3, "ISENSE", xs, 1.0)

# SPINES AND JOINS
# The columns of one side carry equal currents, so their joins carry none and stay thin, on
# Metal5 over the spines. Under the CS row each half joins its two outer columns of one side;
# in the gap one join a side crosses the centre, over its own cascode gate bus.
JOIN_W = 0.6
for column in columns:
    for s0, s1 in column.spines:
        rect(M4, s0, JOIN_LOW, s1, CG_TOP)


def join(net, x0, x1, y):
    rect(M5, x0, y, x1, y + JOIN_W)
    for column in columns:
        if column.cas == net:
            for s0, s1 in column.spines:
                if s0 >= x0 - GRID and s1 <= x1 + GRID:
                    vias(V4, s0 + 0.05, y + 0.05, s1 - 0.05, y + JOIN_W - 0.05)


half = len(left)
for group in (columns[:half], columns[half:]):
    for side in "PN":
        own = [c for c in group if c.side == side]
        if len(own) == 2:
            join("CAS" + side, own[0].spines[1][0], own[1].spines[0][1], JOIN_LOW + 0.2)
for side in "PN":
    inner = [c for c in columns if c.side == side and c.size == 1]
    inner = min(inner, key=lambda c: abs(c.xc))
    double = [c for c in columns if c.side == side and c.size == 2][0]
    pair = sorted((inner, double), key=lambda c: c.xc)
    join("CAS" + side, pair[0].spines[1][0], pair[1].spines[0][1], JOIN_HIGH["CAS" + side] + 0.2)

# GROUND BARS
# Beyond the end ties, beside the CS row and the gap
BAR_X = XA + 3.0
vss_y0, vss_y1 = C0, TIE_Y + 1.0
for net, b0, b1 in cs_bands:
    if net == "VSS":
        rect(M3, -(BAR_X + BAR_W), b0, BAR_X + BAR_W, b1)
for sign in (-1, 1):
    rect(M4, sign * BAR_X, vss_y0, sign * (BAR_X + BAR_W), vss_y1)
    for net, b0, b1 in cs_bands:
        if net == "VSS":
            xs_bar = sorted((sign * BAR_X, sign * (BAR_X + BAR_W)))
            vias(V3, xs_bar[0] + 0.1, b0 + 0.1, xs_bar[1] - 0.1, b1 - 0.1)
            stack(0, 2, sign * (PTAP_X + 0.5), (b0 + b1) / 2)
label(M4, "VSS", -(BAR_X + BAR_W / 2), (vss_y0 + vss_y1) / 2)

# OUTPUTS
# A TopMetal1 riser over each column up to its side's TopMetal2 bus. OUTP runs low on the
# left and high on the right, OUTN the other way round, and OUTN passes under OUTP's step at
# x = 0 on TopMetal1; so the two sides see the same buses.
OUT_BUS_H = 3.0
assert PEAK_MA <= J_TOPMETAL2_MA_UM * OUT_BUS_H
STEP_W = 3.0
BUS_SPACE = 2.0


def out_height(net, x):
    return OUT_LOW if (net == "OUTP") == (x < 0) else OUT_HIGH


for column in columns:
    y = out_height(column.out, column.xc)
    a, b = column.xc - column.riser_w / 2, column.xc + column.riser_w / 2
    rect(TM1, a, H0, b, y + OUT_BUS_H)
    vias(TV2, a + 0.5, y + 0.5, b - 0.5, y + OUT_BUS_H - 0.5, space=1.06, size=0.9)
for net in ("OUTP", "OUTN"):
    for sign in (-1, 1):
        far = max(abs(c.xc) + c.riser_w / 2 for c in columns if c.out == net and c.xc * sign > 0)
        near = -sign * STEP_W / 2 if net == "OUTP" else sign * (STEP_W / 2 + BUS_SPACE)
        y = out_height(net, sign)
        rect(TM2, sign * far, y, near, y + OUT_BUS_H)
        if sign < 0:
            label(TM2, net, -far + 1.0, y + OUT_BUS_H / 2)
rect(TM2, -STEP_W / 2, OUT_LOW, STEP_W / 2, OUT_HIGH + OUT_BUS_H)
BRIDGE_X = STEP_W / 2 + BUS_SPACE + 2.0
for sign, y in ((-1, OUT_HIGH), (1, OUT_LOW)):
    a, b = sorted((sign * (BRIDGE_X - 2.0), sign * BRIDGE_X))
    rect(TM1, a, min(y, OUT_BRIDGE), b, max(y + OUT_BUS_H, OUT_BRIDGE + 2.0))
    vias(TV2, a + 0.5, y + 0.5, b - 0.5, y + OUT_BUS_H - 0.5, space=1.06, size=0.9)
rect(TM1, -BRIDGE_X, OUT_BRIDGE, BRIDGE_X, OUT_BRIDGE + 2.0)

# GATE BUSES
# Inner links join the PMOS buses to the buses under the CS row; outer links, beyond the
# ground bars, join those to the buses over it. INP reaches the left capacitor and INN the
# right one.
CG_LINK_X = {"VCASN": XA + 3.5, "VCASP": XA + 4.5}
CM_LINK_X = {"INN": NTAP_X + 2.2, "INP": NTAP_X + 5.2}
IN_LINK_X = {"INN": BAR_X + BAR_W + 2.0, "INP": BAR_X + BAR_W + 5.0}


def link(x, buses):
    for y in buses:
        stack(1, 3, x, y + 0.5)
    rect(M4, x - 0.25, min(buses) + 0.25, x + 0.25, max(buses) + 0.75)


land_x = IN_LINK_X["INP"] + 2.5
land_y = CAP_TAB - 1.6 - CAP_SIDE / 2       # capacitor centre
for net, y in (("INP", BUS_INP), ("INN", BUS_INN)):
    sign = -1 if net == "INP" else 1
    far = -(IN_LINK_X[net] + 0.25) * sign
    rect(M2, sign * land_x + 0.5 * sign, y, far, y + 1.0)
    rect(M2, sign * land_x - 0.5, land_y - 0.5, sign * land_x + 0.5, y + 1.0)
    label(M2, net, far, y + 0.5)
for net, y in CM_BUS.items():
    rect(M2, -CM_LINK_X[net] - 0.25, y, CM_LINK_X[net] + 0.25, y + 1.0)
for net, y in CS_BUS.items():
    rect(M2, -IN_LINK_X[net] - 0.25, y, IN_LINK_X[net] + 0.25, y + 1.0)
for net, buses in CAS_BUS.items():
    for y in buses:
        rect(M2, -CG_LINK_X[net] - 0.25, y, CG_LINK_X[net] + 0.25, y + 1.0)
    label(M2, net, 0.0, CG_BUS_HIGH[net] + 0.5)
for sign in (-1, 1):
    for net in ("INP", "INN"):
        link(sign * CM_LINK_X[net], CM_IN_BUS[net])
        link(sign * IN_LINK_X[net], IN_BUS[net])
    for net, buses in CAS_BUS.items():
        link(sign * CG_LINK_X[net], buses)

# NEUTRALISING CAPACITORS
# Mirrored about x = 0, beyond the outer links. A Metal5 tab from the bottom plate runs in
# to the outermost spine on its half of the net named for it.
CAP_X = land_x + 2.0 + CAP_SIDE / 2 + 0.6
CAP_Y = land_y - CAP_SIDE / 2
for sign, bottom in ((-1, CAP_LEFT_BOTTOM), (1, CAP_RIGHT_BOTTOM)):
    centre = sign * CAP_X
    place("cmim", centre - CAP_SIDE / 2, CAP_Y, w=CAP_SIDE, l=CAP_SIDE)
    plate = (centre - CAP_SIDE / 2 - 0.6, centre + CAP_SIDE / 2 + 0.6)
    rect(M5, plate[0], CAP_Y + CAP_SIDE, plate[1], CAP_TAB + 1.0)
    own = [c for c in columns if c.cas == bottom and c.xc * sign > 0]
    target = max(own, key=lambda c: abs(c.xc))
    s0, s1 = target.spines[0] if sign < 0 else target.spines[1]
    rect(M5, min(centre, s0), CAP_TAB, max(centre, s1), CAP_TAB + 1.0)
    vias(V4, s0 + 0.1, CAP_TAB + 0.1, s1 - 0.1, CAP_TAB + 0.9)

    # top plate on TopMetal1 out to a via stack beside the links
    lx = sign * land_x
    rect(TM1, centre, land_y - 1.0, lx - sign * 0.8, land_y + 1.0)
    rect(M5, lx - 0.5, land_y - 0.5, lx + 0.5, land_y + 0.5)
    rect(TV1, lx - 0.21, land_y - 0.21, lx + 0.21, land_y + 0.21)
    stack(1, 4, lx, land_y, half=0.5)

# OUTPUT
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"pa_core: {bbox.width():.2f} um x {bbox.height():.2f} um, written to {OUT}")
print(f"straps at {PEAK_MA:g} mA a side: strips {cs_line:.2f} mA (CS, Metal2) and {cg_line:.2f} mA "
      f"(cascode, Metal1), crossing {max(cs_through, cg_through):.2f} mA, ground band end {ground_end:.2f} mA, "
      f"spine {spine_ma:.2f} mA/um, drain band {band_ma:.2f} mA, riser {riser_ma:.2f} mA/um")
