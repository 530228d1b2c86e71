"""Adds EXTBlock over every rppd body of a GDS written by Magic."""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# usage: python3 layout/extblock.py IN.gds OUT.gds
if len(sys.argv) != 3:
    sys.exit("usage: extblock.py IN.gds OUT.gds")
source, target = sys.argv[1:]
layout = db.Layout()
layout.read(source)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
grow = int(round(0.18 / layout.dbu))

# Cover each body 0.18 um wider across the bar (Rppd.d) and flush with its ends, so
# the head contacts stay outside EXTBlock. Magic reads rppd back only under EXTBlock.
count = 0
for cell in layout.each_cell():
    for body in db.Region(cell.shapes(polyres)).each():
        box = body.bbox()
        cover = box.enlarged(grow, 0) if box.width() < box.height() else box.enlarged(0, grow)
        cell.shapes(extblock).insert(cover)
        count += 1
if count == 0:
    sys.exit(f"error: no rppd body in {source}")
layout.write(target)
print(f"extblock: {count} rppd bodies covered, wrote {target}")
