"""Boxes, labels, via arrays and kit PCells on the top cell of one drawn cell."""

import os
import sys

import klayout.db as db

GRID = 0.005
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]    # Metal1 to Metal5
VIA = [(19, 0), (29, 0), (49, 0), (66, 0)]              # Via1 to Via4


def snap(value):
    return round(value / GRID) * GRID


def via_count(length, space, size=0.19):
    return max(1, int((length - size) / (size + space) + 1e-6) + 1)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], 25)).insert(db.DText(text, snap(x), snap(y)))

    def vias(self, layer, x0, y0, x1, y1, space=0.29, size=0.19):     # as many as fit, centred
        pitch = size + space
        nx, ny = via_count(x1 - x0, space, size), via_count(y1 - y0, space, size)
        sx = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
        sy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, lower, upper, x, y, half=0.25):      # metal indices, 0 for Metal1
        x, y = snap(x), snap(y)
        for level in range(lower, upper + 1):
            self.rect(METAL[level], x - half, y - half, x + half, y + half)
            if level < upper:
                self.vias(VIA[level], x - half + 0.1, y - half + 0.1, x + half - 0.1, y + half - 0.1, space=0.22)

    def place(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev",
                                       {k: f"{v:g}u" if isinstance(v, float) else v for k, v in params.items()})
        assert cell is not None, f"the kit's PCell {name} was not found; set KLAYOUT_PATH"
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def refuse(self, path, message):
        """Stop without a GDS, and remove an older one, so that a stale layout is never checked."""
        print(message, file=sys.stderr)
        if os.path.exists(path):
            os.remove(path)
        sys.exit(1)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
