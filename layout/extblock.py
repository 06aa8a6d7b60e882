import sys

import klayout.db as db

# Magic writes rppd without EXTBlock; draw it as Magic does for rsil, over the
# resistor's body and heads grown by 0.18 um
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    blocked = db.Region(cell.shapes(salblock))
    if blocked.is_empty():
        continue
    body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()
    body = body.interacting(blocked)
    cell.shapes(extblock).insert(body.sized(180))
layout.write(sys.argv[1])
