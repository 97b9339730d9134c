# Texts without pin shapes, as KLayout writes a label: on Metal1 over a Metal1 box, on Metal4
# over a Metal4 box, on Metal1 over nothing, and on Metal1 at the corner where two Metal1 boxes
# meet, each in a cell of its own

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001


def case(name, boxes, text, layer):
    cell = layout.create_cell(name)
    for box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    label, x, y = text
    cell.shapes(layout.layer(layer[0], 25)).insert(db.Text(label, db.Trans(db.Vector(x, y))))


case("t_text_m1", [(0, 0, 2000, 500)], ("VSS", 500, 250), (8, 0))
case("t_text_m4", [(0, 0, 2000, 500)], ("VDD", 1500, 250), (50, 0))
case("t_text_bare", [(0, 0, 2000, 500)], ("X", 5000, 5000), (8, 0))
case("t_text_corner", [(0, 0, 1000, 1000), (1000, 1000, 2000, 2000)], ("Y", 1000, 1000), (8, 0))
layout.write(sys.argv[1])
print(f"label_cases: wrote {sys.argv[1]}")
