# EXTBlock cases from a GDS of rppd resistors: none, grown 0.17 um, grown 0.18 um, and the
# 0.18 um block with a second block 0.30 um or 0.31 um beyond its right edge

import sys

import klayout.db as db

source, folder = sys.argv[1:]
for case, grow, beside in (("none", None, None), ("short", 0.17, None), ("exact", 0.18, None),
                           ("apart", 0.18, 0.30), ("spaced", 0.18, 0.31)):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    block = layout.layer(111, 0)
    layout.clear_layer(block)
    if grow is not None:
        poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
        bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
        resistors = (poly + bodies).merged().interacting(bodies)
        blocks = resistors.sized(round(grow / layout.dbu))
        blocks = blocks.sized(round(0.16 / layout.dbu)).sized(-round(0.16 / layout.dbu))
        top.shapes(block).insert(blocks)
        if beside is not None:
            edge = blocks.bbox()
            left = edge.right + round(beside / layout.dbu)
            top.shapes(block).insert(db.Box(left, edge.bottom, left + round(0.5 / layout.dbu), edge.top))
    layout.write(f"{folder}/{case}.gds")
