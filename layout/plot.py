"""Picture of a drawn cell, written to doc/CELL_layout.png (klayout -zz -r layout/plot.py -rd cell=CELL)."""

import os

import klayout.db as db
import klayout.lay as lay

CELL = globals().get("cell", "pa_core")     # klayout's -rd sets it
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}_layout.png"
HEIGHT = 1000           # pixels

# LAYERS SHOWN
# In drawing order: (layer, datatype, name, colour, stipple)
SHOWN = [
    (31, 0, "NWell", 0x9fc5e8, 1),
    (44, 0, "ThickGateOx", 0xd9d2e9, 1),
    (1, 0, "Activ", 0x38a800, 0),
    (5, 0, "GatPoly", 0xc00000, 0),
    (10, 0, "Metal2", 0x8e7cc3, 1),
    (30, 0, "Metal3", 0xf1c232, 2),
    (50, 0, "Metal4", 0x45818e, 3),
    (67, 0, "Metal5", 0xe69138, 4),
    (36, 0, "MIM", 0x674ea7, 5),
    (126, 0, "TopMetal1", 0x999999, 6),
    (134, 0, "TopMetal2", 0x6aa84f, 7),
]

# VIEW
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.max_hier()
view.clear_layers()                 # the file's own layers include no-fill over the whole cell
for number, datatype, name, colour, stipple in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{name} {number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

# IMAGE
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(2.0, 2.0))
width = int(HEIGHT * (box.width() + 4.0) / (box.height() + 4.0))
view.save_image_with_options(PNG, width, HEIGHT, 0, 0, 0, db.DBox(), False)
print(f"{PNG}: {width} x {HEIGHT}, {os.path.getsize(PNG)} bytes")
