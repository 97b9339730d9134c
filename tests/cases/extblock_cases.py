# EXTBlock and pSD cases from a GDS of rppd resistors: no EXTBlock, EXTBlock grown 0.17 um or
# 0.18 um, the 0.18 um block with a second block 0.30 um or 0.31 um beyond its right edge, with
# EXTBlock as drawn, no pSD or pSD grown 0.17 um or 0.18 um, and the cell placed turned and
# mirrored in a parent, as drawn and without EXTBlock

import sys

import klayout.db as db


def resistors(layout, top):
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    return (poly + bodies).merged().interacting(bodies)


def grown(layout, region, grow):
    step = round(0.16 / layout.dbu)
    return region.sized(round(grow / layout.dbu)).sized(step).sized(-step)


def cleared(source, layer):
    layout = db.Layout()
    layout.read(source)
    index = None
    if layer is not None:
        index = layout.layer(*layer)
        layout.clear_layer(index)
    return layout, layout.top_cell(), index


source, folder = sys.argv[1:]
for case, grow, beside in (("none", None, None), ("short", 0.17, None), ("exact", 0.18, None),
                           ("apart", 0.18, 0.30), ("spaced", 0.18, 0.31)):
    layout, top, block = cleared(source, (111, 0))
    if grow is not None:
        blocks = grown(layout, resistors(layout, top), grow)
        top.shapes(block).insert(blocks)
        if beside is not None:
            edge = blocks.bbox()
            left = edge.right + round(beside / layout.dbu)
            top.shapes(block).insert(db.Box(left, edge.bottom, left + round(0.5 / layout.dbu), edge.top))
    layout.write(f"{folder}/{case}.gds")

for case, grow in (("psd_none", None), ("psd_short", 0.17), ("psd_exact", 0.18)):
    layout, top, implant = cleared(source, (14, 0))
    if grow is not None:
        top.shapes(implant).insert(grown(layout, resistors(layout, top), grow))
    layout.write(f"{folder}/{case}.gds")

for case, layer in (("turned", None), ("turned_none", (111, 0))):
    layout, child, index = cleared(source, layer)
    parent = layout.create_cell("turned")
    step = round(20 / layout.dbu)
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.M45, step, 0)))
    layout.write(f"{folder}/{case}.gds")
