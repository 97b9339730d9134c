# Pictures of built cells for the user guide

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
BACKGROUND = 0xff000000

# Margin around the cell, as a share of its longer side, so that edge labels stay whole
MARGIN = 0.03


def layer_properties():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        sys.exit("picture: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        sys.exit(f"picture: no layer properties of the kit at {path}")
    return path


def render(gds, png, properties, width):
    # Read the layout into an editable view, so that texts can be removed
    view = lay.LayoutView(True)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#ffffff")
    view.set_config("inst-visible", "false")
    try:
        index = view.load_layout(gds, False)
    except RuntimeError as error:
        sys.exit(f"picture: cannot read {gds}: {error}")
    layout = view.cellview(index).layout()
    if len(layout.top_cells()) != 1:
        sys.exit(f"picture: {gds} must hold one top cell, it holds {len(layout.top_cells())}")
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"picture: {top.name} in {gds} is empty")

    # Keep the labels of the top cell only, because the kit cells' own text covers the units
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            for shape in list(cell.shapes(layer).each(db.Shapes.STexts)):
                cell.shapes(layer).erase(shape)

    # Show every layer in the kit's colours, at every level of the hierarchy. The kit's file
    # marks some drawn layers, such as Vmim and EmWind, as not valid, which would hide them.
    view.load_layer_props(properties)
    view.add_missing_layers()
    node = view.begin_layers()
    while not node.at_end():
        node.current().valid = True
        node.current().visible = True
        node.next()
    view.max_hier()

    # Draw the cell and a margin, and stop if nothing shows
    frame = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, round(width * frame.height() / frame.width()))
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, frame)
    blank = lay.PixelBuffer(width, height)
    blank.fill(BACKGROUND)
    # PixelBuffer's == compares every pixel; to_bytes is missing from the module of 0.30.8
    if pixels == blank:
        sys.exit(f"picture: nothing was drawn for {top.name}")

    # Write beside the picture and rename, so that a failed write leaves the old one
    part = png + ".part"
    pixels.write_png(part)
    if os.path.getsize(part) == 0:
        os.remove(part)
        sys.exit(f"picture: KLayout wrote an empty {png}")
    os.replace(part, png)
    print(f"picture: {png}, {top.name} {box.width():.2f} x {box.height():.2f} um at {width} x {height} px")


def main(arguments):
    if len(arguments) < 2:
        sys.exit("picture: usage: picture.py FOLDER FILE.gds ...")
    folder, layouts = arguments[0], arguments[1:]
    properties = layer_properties()

    # Stop before the first picture if any layout is missing
    for gds in layouts:
        if not os.path.isfile(gds):
            sys.exit(f"picture: no built layout {gds}; run make first")
    os.makedirs(folder, exist_ok=True)
    for gds in layouts:
        name = os.path.splitext(os.path.basename(gds))[0]
        render(gds, os.path.join(folder, name + ".png"), properties, WIDTH)


if __name__ == "__main__":
    main(sys.argv[1:])
