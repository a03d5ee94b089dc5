"""Writes the GDS cases of tests/extblock.test into the folder given: an rppd body with its
pSD, one without, and a layout with no resistor. Generated at test time, never committed."""
import sys

import klayout.db as db


def write(path, psd, polyres):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    if polyres:
        top.shapes(layout.layer(128, 0)).insert(db.Box(0, 430, 500, 10030))
        top.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 500, 10460))
    if psd:
        top.shapes(layout.layer(14, 0)).insert(db.Box(-180, -180, 680, 10640))
    layout.write(path)


folder = sys.argv[1]
write(f"{folder}/with_psd.gds", psd=True, polyres=True)
write(f"{folder}/bare.gds", psd=False, polyres=True)
write(f"{folder}/no_rppd.gds", psd=True, polyres=False)
