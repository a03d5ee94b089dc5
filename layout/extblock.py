"""Add EXTBlock (111/0) over every rppd in a GDS that Magic wrote, in place.

Magic's IHP output leaves EXTBlock out, and the kit's deck and extraction only see an rppd
under it. We cover each resistor with its own pSD shape, as the kit's PCell does.
Usage: python extblock.py FILE.gds
"""
import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        print(f"extblock: {path} has no rppd")
        return 0
    if psd is None:
        print(f"extblock: {path} has PolyRes but no pSD", file=sys.stderr)
        return 1
    extblock = layout.layer(*EXTBLOCK)
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(polyres))
    cover = db.Region(top.begin_shapes_rec(psd)).merged().interacting(bodies)
    # Magic writes the implant at whatever level it merges, so we cover from the top cell.
    if cover.count() < bodies.count():
        print(f"extblock: an rppd in {path} shares its pSD with another shape", file=sys.stderr)
        return 1
    top.shapes(extblock).insert(cover)
    added = cover.count()
    layout.write(path)
    print(f"extblock: {added} rppd covered in {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
