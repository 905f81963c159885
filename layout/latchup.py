# Latch-up spacing of the drawn cells, rule LU.b of the kit's layout rules: every part of N+ Activ
# outside NWell lies within 20 um of a substrate tie (contacted P+ Activ outside NWell). The
# kit's KLayout deck flags only an N+ Activ shape that no tie reaches at all, so a long
# multi-finger device with one end near a tie passes there; this check takes every part.
# Usage: python3 layout/latchup.py build/gds/CELL.gds ...; exits 1 on any part found, or on a
# file that can't be read.
import sys

import klayout.db as db

LU_B_UM = 20.0
ACTIV, CONT, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (31, 0), (14, 0), (46, 21)

def far_parts(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    activ, psd = region(ACTIV), region(PSD)
    pwell = db.Region(top.bbox().enlarged(1, 1)) - region(NWELL) - region(PWELL_BLOCK)
    n_activ = (activ - psd - region(NSD_BLOCK)) & pwell
    ties = ((activ & psd) & pwell).interacting(region(CONT))
    reach = int(round(LU_B_UM / layout.dbu))
    return top.name, layout.dbu, n_activ - ties.sized(reach, reach, 2)

failed = len(sys.argv) < 2
for path in sys.argv[1:]:
    try:
        cell, dbu, parts = far_parts(path)
    except Exception as error:      # a missing or unreadable GDS is a failure, never a pass
        print(f"{path}: LU.b not checked: {error}")
        failed = True
        continue
    for box in sorted(part.bbox() for part in parts.each()):
        print(f"{cell}: LU.b: N+ Activ farther than {LU_B_UM:g} um from a substrate tie, "
              f"{box.width() * dbu:.2f} by {box.height() * dbu:.2f} um at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
    print(f"{cell}: LU.b: {parts.count()} part(s) of N+ Activ farther than {LU_B_UM:g} um from a substrate tie")
    failed |= not parts.is_empty()
sys.exit(1 if failed else 0)
