# EXTBlock over the rppd resistors

import sys

import klayout.db as db

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/alotone_core.gds"

layout = db.Layout()
layout.read(gds)
gatpoly = layout.layer(5, 0)
salblock = layout.layer(28, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)

# Magic writes rppd without EXTBlock, so its extraction would not see the
# device when the GDS is read back. Cover the body and heads of every rppd.
count = 0
for cell in layout.each_cell():
    blocked = db.Region(cell.shapes(salblock))
    if blocked.is_empty():
        continue
    body = db.Region(cell.shapes(polyres)).interacting(blocked)
    poly = (db.Region(cell.shapes(gatpoly)).interacting(body) + body).merged()
    cell.shapes(extblock).insert(poly.sized(180))
    count += 1

layout.write(gds)
print(f"EXTBlock added in {count} rppd cells of {gds}")
