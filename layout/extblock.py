import sys

import klayout.db as db

# magic writes rppd without EXTBlock: cover each resistor's poly, heads included
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    marker = db.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    bodies = db.Region(cell.shapes(poly)).interacting(marker) + marker
    cell.shapes(extblock).insert(bodies.merged().sized(int(0.18 / layout.dbu)))
layout.write(sys.argv[1])
