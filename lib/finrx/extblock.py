# EXTBlock over the rppd resistors of a GDS, or a check that pSD and EXTBlock cover them

import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# pSD and EXTBlock enclose the resistor's poly by 0.18 um (Rppd.b, Rppd.d). Blocks closer
# than 0.31 um (EXTB.b) are merged, as the kit's arrays draw them.
ENCLOSURE = 0.18
SPACE = 0.31


def read(path, bodies_needed=True):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"extblock: cannot read {path}: {error}")
    if len(layout.top_cells()) != 1:
        sys.exit(f"extblock: {path} must hold one top cell")
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty() and bodies_needed:
        sys.exit(f"extblock: {path} holds no rppd body")

    # The resistors' poly, heads and bodies
    resistors = (poly + bodies).merged().interacting(bodies)
    return layout, top, resistors


def add(path):
    layout, top, resistors = read(path)
    grow = round(ENCLOSURE / layout.dbu)
    close = round(SPACE / 2 / layout.dbu) + 1
    block = resistors.sized(grow).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)

    # The build writes to a temporary name, so the format is given
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(path, options)
    print(f"extblock: EXTBlock over {resistors.count()} rppd resistors in {block.count()} blocks in {path}")


def check(path):
    layout, top, resistors = read(path, bodies_needed=False)
    if resistors.is_empty():
        print(f"extblock: no rppd resistor in {path}")
        return
    layers = {name: db.Region(top.begin_shapes_rec(layout.layer(*number))).merged()
              for name, number in (("pSD", PSD), ("EXTBlock", EXTBLOCK))}
    block = layers["EXTBlock"]
    grow = round(ENCLOSURE / layout.dbu)
    problems = 0
    for resistor in resistors.each():
        need = db.Region(resistor).sized(grow)
        for name, region in layers.items():
            if not (need - region).is_empty():
                box = resistor.bbox()
                print(f"extblock: the rppd resistor at {box.center().x * layout.dbu:.3f} "
                      f"{box.center().y * layout.dbu:.3f} is not enclosed by {name} by {ENCLOSURE} um")
                problems += 1
    narrow = block.space_check(round(SPACE / layout.dbu))
    if not narrow.is_empty():
        print(f"extblock: {narrow.count()} EXTBlock spaces under {SPACE} um in {path}")
        problems += 1
    if problems:
        sys.exit(1)
    print(f"extblock: {resistors.count()} rppd resistors enclosed by pSD and EXTBlock in {path}")


def main(arguments):
    if len(arguments) == 1:
        add(arguments[0])
    elif len(arguments) == 2 and arguments[0] == "--check":
        check(arguments[1])
    else:
        sys.exit("extblock: usage: extblock.py [--check] FILE.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
