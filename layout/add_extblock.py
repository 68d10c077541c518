"""Add EXTBlock over the rppd resistors of a GDS that Magic wrote."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.2


def main(source, target, top):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"{source} has no cell {top}")

    # Magic leaves EXTBlock out, and without it the kit's decks see no resistor.
    # Magic draws the body on PolyRes alone and only the heads on GatPoly.
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
    resistors = (poly.interacting(bodies) + bodies).merged()
    block = resistors.sized(round(ENCLOSURE_UM / layout.dbu))
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
    print(f"EXTBlock over {resistors.count()} resistors")

    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: add_extblock.py SOURCE.gds TARGET.gds TOP")
    main(*sys.argv[1:])
