import sys

import klayout.db as db

POLY, POLY_RES = (5, 0), (52, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
NOTCH_UM = 0.31

# Magic writes rppd without EXTBlock, which covers the resistor's poly with 0.18 um to spare. No nSD is
# added, because nSD over the body would make the resistor an rhigh. Gaps narrower than the EXTBlock
# space (EXTB.b) between bars side by side are filled.
layout = db.Layout()
layout.read(sys.argv[1])
grow = round(ENCLOSURE_UM / layout.dbu)
close = round(NOTCH_UM / 2 / layout.dbu) + 1
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(layout.layer(*POLY_RES)))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(layout.layer(*POLY))).interacting(bodies)
    resistors = (bodies + heads).merged().sized(grow).sized(close).sized(-close)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(resistors)
layout.write(sys.argv[1])
