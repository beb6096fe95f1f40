# Adds EXTBlock (111/0) over every rppd body, which Magic leaves out of its GDS.
# Run as: klayout -b -r layout/extblock.py -rd gds=build/layout/zh_ota.gds

import klayout.db as db

layout = db.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
rppd_marker = layout.layer(128, 0)
extblock = layout.layer(111, 0)

for cell in layout.each_cell():
    marker = db.Region(cell.shapes(rppd_marker))
    if marker.is_empty():
        continue
    bodies = (db.Region(cell.shapes(poly)).interacting(marker) + marker).merged()
    cell.shapes(extblock).insert(bodies.sized(int(round(0.18 / layout.dbu))).merged())

layout.write(gds)
