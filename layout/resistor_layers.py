import sys

import klayout.db as db

POLY, POLY_RES = (5, 0), (52, 0)
NSD, EXTBLOCK = (7, 0), (111, 0)
ENCLOSURE_UM = 0.18

# Magic writes rhigh without nSD and EXTBlock; both cover the resistor's poly with 0.18 um to spare
layout = db.Layout()
layout.read(sys.argv[1])
grow = round(ENCLOSURE_UM / layout.dbu)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(layout.layer(*POLY_RES)))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(layout.layer(*POLY))).interacting(bodies)
    resistors = (bodies + heads).merged().sized(grow)
    for layer in (NSD, EXTBLOCK):
        cell.shapes(layout.layer(*layer)).insert(resistors)
layout.write(sys.argv[1])
