# Adds EXTBlock (111/0) over every poly resistor body and nSD (7/0) over every rhigh body,
# both of which Magic leaves out of its GDS.
# Run as: klayout -b -r layout/extblock.py -rd gds=build/layout/zh_ota.gds

import klayout.db as db

layout = db.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
nsd = layout.layer(7, 0)
resistor_marker = layout.layer(128, 0)
extblock = layout.layer(111, 0)

# GDS keeps no trace of the resistor type, so rhigh is told from rppd by the name of its generated cell
for cell in layout.each_cell():
    marker = db.Region(cell.shapes(resistor_marker))
    if marker.is_empty():
        continue
    bodies = (db.Region(cell.shapes(poly)).interacting(marker) + marker).merged()
    grown = bodies.sized(int(round(0.18 / layout.dbu))).merged()
    cell.shapes(extblock).insert(grown)
    if "rhigh" in cell.name:
        cell.shapes(nsd).insert(grown)

layout.write(gds)
